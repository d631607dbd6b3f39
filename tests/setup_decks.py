"""The written 0.50 V setups and the decks of tests/cases/constraint that simulate them apart from the benches."""

from pathlib import Path

from opvar import liberty, spice
from opvar.kit import BUILD, expand

CASES = Path(__file__).parent / "cases" / "constraint"
LIBRARY = Path(__file__).resolve().parents[1] / "lib" / "opvar_asap7sc7p5t_SEQ_RVT_TT_0p50v_25c.lib"


def written_setup(spec, cell, table, i, j):
    """The committed library's setup of cell at index positions (i, j), in ps."""
    return liberty.constraint_values(spec, liberty.library_figures(LIBRARY), "tt_0p50v_25c")[cell, table, i, j]


def run_case(spec, name, cell, folder, measures, **fields):
    """ngspice output of the case deck name for cell, with its fields filled, and the named measures."""
    deck = (CASES / name).read_text().format(
        models=expand(spec["kit"]["models_dir"]) / "7nm_TT.pm", netlist=(BUILD / f"{cell}.sp").resolve(), **fields)
    output = spice.run(deck, folder, expand(spec["kit"]["osdi"]))
    return output, spice.parse_results(output, measures)

import json
import re
from pathlib import Path

import pytest

from opvar import synth
from opvar.spec import SpecError

CASES = Path(__file__).parent / "cases"
GATES = CASES / "yosys" / "clock_gate_cells.lib"
LATCHES_ONLY = CASES / "synth" / "mapping_test_latches.lib"
LOW_LATCH = "DLLx2_ASAP7_75t_R"
HIGH_LATCH = "DHLx1_ASAP7_75t_R"
SMALL_GATE = "ICGx1_ASAP7_75t_R"
LARGE_GATE = "ICGx3_ASAP7_75t_R"


def settings(spec, **changes):
    return {**spec, "yosys": {**spec["yosys"], **changes}}


def without_cell(text, cell):
    start = text.index(f"  cell ({cell})")
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[:start] + text[end + 1:]
    raise ValueError(f"unclosed cell {cell}")


def library(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def with_area(text, cell, area):
    start = text.index(f"  cell ({cell})")
    return text[:start] + re.sub(r"area : [\d.]+;", f"area : {area};", text[start:], count=1)


# MAPPED NETLIST
@pytest.fixture(scope="module")
def mapped(spec, tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("mapped")
    problems = synth.map_library(spec, GATES, out_dir)
    return problems, synth.outputs(GATES, out_dir)


def edited(files, tmp_path, edit):
    data = json.loads(files["json"].read_text())
    edit(data["modules"]["latch_pipe"])
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(data))
    return path


def driver(module, bit):
    return next(cell for cell in module["cells"].values()
                if any(bits == [bit] for pin, bits in cell["connections"].items()
                       if cell["port_directions"][pin] == "output"))


def gate_of(module):
    return next(cell for cell in module["cells"].values() if cell["type"] == SMALL_GATE)


# MAPPING
def test_clock_gate_library_gates_the_bank(spec, mapped):
    problems, files = mapped
    assert problems == []
    counts = synth.cell_counts(files["stat"], spec["yosys"]["top"])
    # four of each latch from the latch stages, twelve of each from the register and bank latch pairs
    assert {cell: counts.get(cell) for cell in [HIGH_LATCH, LOW_LATCH, SMALL_GATE, LARGE_GATE]} == \
        {HIGH_LATCH: 16, LOW_LATCH: 16, SMALL_GATE: 1, LARGE_GATE: None}
    assert not [cell for cell in counts if cell.startswith("$")]

    cells, nets = synth.read_netlist(files["json"], "latch_pipe")
    gate = next(cell for cell in cells.values() if cell["type"] == SMALL_GATE)
    assert gate["input"] == {"CLK": nets["clk"], "ENA": nets["load"], "SE": ["0"]}
    gated = [cell for cell in cells.values() if cell["input"].get("CLK") == gate["output"]["GCLK"]]
    assert sorted(cell["type"] for cell in gated) == [HIGH_LATCH] * 8 + [LOW_LATCH] * 8
    assert f"{SMALL_GATE} " in files["netlist"].read_text()


@pytest.mark.parametrize("areas, picked", [((0.26244, 0.2916), SMALL_GATE), ((0.2916, 0.26244), LARGE_GATE)])
def test_clock_gate_with_smaller_area_is_picked(spec, tmp_path, areas, picked):
    text = with_area(with_area(GATES.read_text(), SMALL_GATE, areas[0]), LARGE_GATE, areas[1])
    path = library(tmp_path, "areas.lib", text)
    problems = synth.map_library(spec, path, tmp_path)
    log = synth.outputs(path, tmp_path)["log"].read_text()
    assert f"Selected rising edge ICG \\{picked} from Liberty file" in log
    if picked == SMALL_GATE:
        assert problems == []
    else:
        assert problems == [f"areas.lib: {SMALL_GATE} is not used in the mapped netlist",
                            f"areas.lib: clockgate picked {LARGE_GATE}, not {SMALL_GATE}",
                            f"areas.lib: bank[0:7] not clocked by GCLK of {SMALL_GATE} "
                            "(the netlist has 0 instances of it)"]


def test_library_without_expected_clock_gate_fails(spec, tmp_path):
    path = library(tmp_path, "no_icgx1.lib", without_cell(GATES.read_text(), SMALL_GATE))
    problems = synth.map_library(spec, path, tmp_path)
    assert problems == [f"no_icgx1.lib: {SMALL_GATE} is not used in the mapped netlist (the library has no such cell)",
                        f"no_icgx1.lib: clockgate picked {LARGE_GATE}, not {SMALL_GATE}",
                        f"no_icgx1.lib: bank[0:7] not clocked by GCLK of {SMALL_GATE} "
                        "(the netlist has 0 instances of it)"]


def test_library_without_clock_gate_fails(spec, tmp_path):
    problems = synth.map_library(spec, LATCHES_ONLY, tmp_path)
    name = LATCHES_ONLY.name
    assert problems == [f"{name}: {SMALL_GATE} is not used in the mapped netlist (the library has no such cell)",
                        f"{name}: clockgate found no rising-edge clock gate in the library "
                        "(no cell has clock_gating_integrated_cell)",
                        f"{name}: bank[0:7] not clocked by GCLK of {SMALL_GATE} (the netlist has 0 instances of it)",
                        f"{name}: enable multiplexer left on bank[0:7], whose next value depends on bank"]


def test_clock_gate_pin_without_role_warns_and_fails(spec, tmp_path):
    text = GATES.read_text().replace("      clock_gate_test_pin : true;\n", "")
    problems = synth.map_library(spec, library(tmp_path, "no_test_pin.lib", text), tmp_path)
    assert "no_test_pin.lib: Yosys log: Warning: Malformed liberty file - extra pin SE in cell " \
        f"{SMALL_GATE}" in problems


def test_library_without_low_latch_fails_naming_it(spec, tmp_path):
    path = library(tmp_path, "no_low_latch.lib", without_cell(GATES.read_text(), LOW_LATCH))
    problems = synth.map_library(spec, path, tmp_path)
    assert f"no_low_latch.lib: {LOW_LATCH} is not used in the mapped netlist (the library has no such cell)" \
        in problems
    assert any("$_DLATCH_N_ cell(s) left unmapped" in problem for problem in problems)
    assert "no_low_latch.lib: bank[0:7] not stored in a pair of latches" in problems


def test_garbled_library_fails(spec, tmp_path):
    text = GATES.read_text().replace("    area : 0.2187;", "    area 0.2187", 1)
    problems = synth.map_library(spec, library(tmp_path, "garbled.lib", text), tmp_path)
    assert problems[0] == "garbled.lib: Yosys failed (exit 1)"
    assert any("Syntax error in liberty file" in problem for problem in problems)


def test_missing_yosys_fails(spec, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert synth.map_library(spec, GATES, tmp_path) == [f"{GATES.name}: yosys is not on PATH"]


def test_time_out_fails(spec, tmp_path):
    problems = synth.map_library(settings(spec, timeout_s=0.01), GATES, tmp_path)
    assert problems == [f"{GATES.name}: Yosys timed out after 0.01 s"]


def test_missing_library_fails(spec, tmp_path):
    assert "missing library" in synth.map_library(spec, tmp_path / "absent.lib", tmp_path)[0]


def test_unknown_kit_family_fails(spec, tmp_path):
    problems = synth.map_library(settings(spec, logic_families=["nokit", "INVBUF"]), GATES, tmp_path)
    assert problems == [f"{GATES.name}: no kit Liberty for family nokit"]


def test_every_library_of_a_folder_is_mapped(spec, tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    library(folder, GATES.name, GATES.read_text())
    library(folder, "no_low_latch.lib", without_cell(GATES.read_text(), LOW_LATCH))
    problems = synth.map_all(settings(spec, out_dir=str(tmp_path / "out")), folder)
    assert problems and all(problem.startswith("no_low_latch.lib: ") for problem in problems)


def test_empty_folder_fails(spec, tmp_path):
    assert synth.map_all(spec, tmp_path) == [f"no library in {tmp_path}"]


# GATED BANK
def test_bank_bit_on_ungated_clock_fails(spec, mapped, tmp_path):
    def edit(module):
        driver(module, module["netnames"]["bank"]["bits"][3])["connections"]["CLK"] = module["ports"]["clk"]["bits"]
    path = edited(mapped[1], tmp_path, edit)
    assert synth.bank_problems(spec, path) == [f"bank[3] not clocked by GCLK of {SMALL_GATE}"]


def test_bank_bit_fed_from_the_bank_fails(spec, mapped, tmp_path):
    def edit(module):
        bank = module["netnames"]["bank"]["bits"]
        master = driver(module, driver(module, bank[0])["connections"]["D"][0])
        master["connections"]["D"] = [bank[5]]
    path = edited(mapped[1], tmp_path, edit)
    assert synth.bank_problems(spec, path) == \
        ["enable multiplexer left on bank[0], whose next value depends on bank"]


def test_second_clock_gate_fails(spec, mapped, tmp_path):
    def edit(module):
        module["cells"]["second_gate"] = gate_of(module)
    path = edited(mapped[1], tmp_path, edit)
    assert synth.bank_problems(spec, path) == \
        [f"bank[0:7] not clocked by GCLK of {SMALL_GATE} (the netlist has 2 instances of it)"]


def test_unconnected_gated_clock_fails(spec, mapped, tmp_path):
    path = edited(mapped[1], tmp_path, lambda module: gate_of(module)["connections"].pop("GCLK"))
    assert synth.bank_problems(spec, path) == \
        [f"bank[0:7] not clocked by GCLK of {SMALL_GATE} (its GCLK is not connected)"]


def test_missing_bank_net_fails(spec, mapped):
    assert synth.bank_problems(settings(spec, gated_bank="stored"), mapped[1]["json"]) == \
        ["no net stored in the mapped netlist"]


def test_clock_gate_not_in_spec_fails(spec, mapped):
    with pytest.raises(SpecError, match="ICGx1_nokit is not in the specification"):
        synth.bank_problems(settings(spec, clock_gate="ICGx1_nokit"), mapped[1]["json"])
    with pytest.raises(SpecError, match=f"{LOW_LATCH} is not a clock gate"):
        synth.bank_problems(settings(spec, clock_gate=LOW_LATCH), mapped[1]["json"])


def test_garbled_or_missing_netlist_fails(spec, mapped, tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(mapped[1]["json"].read_text()[:-200])
    with pytest.raises(synth.SynthError, match="unreadable netlist"):
        synth.bank_problems(spec, path)
    with pytest.raises(synth.SynthError, match="no netlist"):
        synth.bank_problems(spec, tmp_path / "absent.json")


def test_bit_list_joins_runs():
    assert synth.bit_list("bank", [0, 1, 2, 5, 7, 8]) == "bank[0:2,5,7:8]"
    assert synth.bit_list("bank", [4]) == "bank[4]"


# LOG AND STATISTICS
def test_harmless_abc_warnings_pass():
    log = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").\n'
           'ABC: Warning: Detected 1 multi-output cells (for example, "FAx1_ASAP7_75t_R").\n')
    assert synth.log_problems(log) == []


def test_dropped_kit_library_and_doubled_error_are_named():
    log = ("ABC: Library with only 2 cell classes cannot be used.\n"
           "Warning: Wire top.\\q is used but has no driver.\n"
           "ERROR: ABC failed with status B\n"
           "ERROR: ABC failed with status B\n")
    assert synth.log_problems(log) == ["ABC: Library with only 2 cell classes cannot be used.",
                                       "Warning: Wire top.\\q is used but has no driver.",
                                       "ERROR: ABC failed with status B"]


def test_garbled_statistics_fail(tmp_path):
    path = tmp_path / "top.stat.json"
    path.write_text('{"modules": {"\\\\top": {"num_cells": 3}}}')
    with pytest.raises(synth.SynthError, match="unreadable statistics"):
        synth.cell_counts(path, "top")

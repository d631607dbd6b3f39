"""Regenerates the recorded ngspice outputs of the flip-flop and latch benches and the small CLK to QN library
used by tests/test_bench.py and tests/test_latch_bench.py.

Run from the project root after `opvar kit`: build/venv/bin/python tests/cases/bench/make_cases.py
"""

import re
import shutil
from pathlib import Path

from opvar import bench, nldm, spice
from opvar import spec as specification
from opvar.kit import expand

HERE = Path(__file__).parent
SHARD = bench.Shard("DFFHQNx2_ASAP7_75t_R", "tt_0p50v_25c", 0.0)
LATCHES = {"dhlx1": bench.Shard("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 0.0),
           "dllx2": bench.Shard("DLLx2_ASAP7_75t_R", "tt_0p50v_25c", 0.0)}
POSITIONS = [(0, 1), (0, 2), (1, 1), (1, 2)]   # slews 10 and 20 ps, loads 1.44 and 2.88 fF at 0.50 V


def record(name, deck, spec):
    folder = specification.ROOT / "build" / "runs" / f"cases-bench-{name}"
    try:
        output = spice.execute(deck, folder, str(expand(spec["kit"]["osdi"])))
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    (HERE / name).write_text(f"* recorded by tests/cases/bench/make_cases.py\n{output}")
    print(f"wrote {HERE / name}")


def table_text(kind, rows):
    slews = sorted({row["slew_ps"] for row in rows})
    loads = sorted({row["load_ff"] for row in rows})
    delay = {(row["slew_ps"], row["load_ff"]): row["delay_ps"] for row in rows}
    values = ", ".join('"' + ", ".join(f"{delay[slew, load]:.4f}" for load in loads) + '"' for slew in slews)
    return [f"        {kind} (delay_2x2) {{",
            f'          index_1 ("{", ".join(f"{value:g}" for value in slews)}");',
            f'          index_2 ("{", ".join(f"{value:g}" for value in loads)}");',
            f"          values ({values});", "        }"]


def library(spec):
    """CLK to QN delays of four table points from the nominal straight-ramp bench, in a library of one arc."""
    folder = specification.ROOT / "build" / "runs" / "cases-bench-library"
    lines = ["/* written by tests/cases/bench/make_cases.py from nldm.run_arc at four points */",
             "library (bench_case) {", '  time_unit : "1ps";', "  capacitive_load_unit (1, ff);",
             '  leakage_power_unit : "1pW";', '  voltage_unit : "1V";',
             "  lu_table_template (delay_2x2) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", "  }",
             f"  cell ({SHARD.cell}) {{", "    pin (CLK) {", "      direction : input;", "      clock : true;", "    }",
             "    pin (QN) {", "      direction : output;", "      timing () {", '        related_pin : "CLK";',
             "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
    try:
        for edge in ("rise", "fall"):
            rows, _ = nldm.run_arc(spec, SHARD.cell, SHARD.corner, f"clk_qn_{edge}", POSITIONS, folder / edge)
            lines += table_text(f"cell_{edge}", rows)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    lines += ["      }", "    }", "  }", "}"]
    (HERE / "dffhqnx2_clock_to_q.lib").write_text("\n".join(lines) + "\n")
    print(f"wrote {HERE / 'dffhqnx2_clock_to_q.lib'}")


def held_low(deck):
    """The deck with D held low throughout, so that no measured edge moves the output."""
    held, count = re.subn(r"^Vd d 0 PWL\(.*\)$", "Vd d 0 0", deck, flags=re.M)
    if count != 1:
        raise SystemExit("no D source in the deck")
    return held


def latches(spec):
    for label, shard in LATCHES.items():
        deck, _ = bench.build_deck(spec, shard, 0)
        record(f"{label}_s0_sample0.out", deck, spec)
    deck, _ = bench.build_deck(spec, LATCHES["dhlx1"], 0)
    record("dhlx1_s0_sample0_d_held_low.out", held_low(deck), spec)


def main():
    spec = specification.load()
    deck, _ = bench.build_deck(spec, SHARD, 0)
    record("dffhqnx2_s0_sample0.out", deck, spec)
    record("dffhqnx2_s0_sample0_d_held_low.out", held_low(deck), spec)
    library(spec)
    latches(spec)


if __name__ == "__main__":
    main()

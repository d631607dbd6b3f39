"""Regenerates the recorded ngspice outputs and the bisection sequence used by tests/test_constraint.py.

Run from the project root after `opvar kit`: build/venv/bin/python tests/cases/constraint/make_cases.py
Every session takes its values from the case records copied from results/constraint: the passing and
the last failing end of one point, under the moved history, and for setup_fall under the settled and
the transparent ones.
"""

import json
import shutil
from pathlib import Path

from opvar import constraint, spice
from opvar import spec as specification

HERE = Path(__file__).parent
CELL = "DHLx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"
POINT = (1, 1)
SESSIONS = [("setup_fall", "moved"), ("hold_rise", "moved"), ("setup_fall", "settled"), ("setup_fall", "transparent")]
GATE = "ICGx1_ASAP7_75t_R"
GATE_POINT = (1, 1)
GATE_PULSE_SLEW = 1


def main():
    spec = specification.load()
    current = constraint.setting(spec, CELL, CORNER)
    osdi = constraint.expand(spec["kit"]["osdi"])
    folder = constraint.RUNS / "cases"

    # one session per table and history: the passing end, then the last failing end
    records = constraint.read_records(CELL, CORNER, HERE)
    i, j = POINT
    for table, history in SESSIONS:
        each = records.histories[history]
        values = [each.tables[table][i][j], each.failing[table][i][j]]
        bracket = current.brackets[constraint.kind_of(table)]
        benches = [constraint.bench_for(current, table, POINT, str(n), value, bracket, history)
                   for n, value in enumerate(values)]
        output = spice.run(constraint.deck(spec, current, table, constraint.runs_of(benches)), folder, osdi)
        name = f"{table}_session.out" if history == "moved" else f"{table}_{history}_session.out"
        (HERE / name).write_text(f"* recorded by tests/cases/constraint/make_cases.py\n{output}")

    # the trial sequence of one full search
    found, _ = constraint.search_points(spec, CELL, CORNER, "setup_fall", [POINT], folder)
    result = found[("moved", POINT)]
    (HERE / "setup_fall_sequence.json").write_text(json.dumps(dict(
        point=f"{CELL}/{CORNER}/setup_fall at {POINT}", bracket_ps=list(current.brackets["setup"]),
        steps=current.steps, trials=result.trials, passing_ps=result.passing, failing_ps=result.failing), indent=1) + "\n")
    gate_cases(spec, folder)
    shutil.rmtree(folder, ignore_errors=True)


def gate_cases(spec, folder):
    """The clock gate's recorded passing and failing ends of the hold of a falling ENA and of both pulses."""
    osdi = constraint.expand(spec["kit"]["osdi"])
    gate = constraint.setting(spec, GATE, CORNER)
    records = constraint.read_records(GATE, CORNER, HERE).histories["moved"]
    i, j = GATE_POINT
    trials = {"ENA_hold_fall": [(GATE_POINT, records.tables["ENA_hold_fall"][i][j]),
                                (GATE_POINT, records.failing["ENA_hold_fall"][i][j])],
              constraint.PULSE: [((side, GATE_PULSE_SLEW), values[side][GATE_PULSE_SLEW])
                                 for side in constraint.SIDES
                                 for values in (records.pulse, records.pulse_failing)]}
    for table, points in trials.items():
        bracket = gate.brackets[constraint.kind_of(table)]
        benches = [constraint.bench_for(gate, table, point, str(n), value, bracket)
                   for n, (point, value) in enumerate(points)]
        output = spice.run(constraint.deck(spec, gate, table, benches), folder, osdi)
        (HERE / f"{GATE}_{table}_session.out").write_text(f"* recorded by tests/cases/constraint/make_cases.py\n{output}")


if __name__ == "__main__":
    main()

"""Regenerates the recorded ngspice outputs and the bisection sequence used by tests/test_constraint.py.

Run from the project root after `opvar kit`: build/venv/bin/python tests/cases/constraint/make_cases.py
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
SESSIONS = {"setup_fall": [17.1875, 16.796875], "hold_rise": [3.515625, 3.125]}


def main():
    spec = specification.load()
    current = constraint.setting(spec, CELL, CORNER)
    osdi = constraint.expand(spec["kit"]["osdi"])
    folder = constraint.RUNS / "cases"

    # one session per table: the passing end, then the last failing end
    for table, values in SESSIONS.items():
        bracket = current.brackets[constraint.kind_of(table)]
        benches = [constraint.bench_for(current, table, POINT, str(n), value, bracket) for n, value in enumerate(values)]
        output = spice.run(constraint.deck(spec, current, table, benches), folder, osdi)
        (HERE / f"{table}_session.out").write_text(f"* recorded by tests/cases/constraint/make_cases.py\n{output}")

    # the trial sequence of one full search
    found, _ = constraint.search_points(spec, CELL, CORNER, "setup_fall", [POINT], folder)
    result = found[POINT]
    (HERE / "setup_fall_sequence.json").write_text(json.dumps(dict(
        point=f"{CELL}/{CORNER}/setup_fall at {POINT}", bracket_ps=list(current.brackets["setup"]),
        steps=current.steps, trials=result.history, passing_ps=result.passing, failing_ps=result.failing), indent=1) + "\n")
    shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    main()

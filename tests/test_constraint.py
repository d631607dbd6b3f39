import argparse
import copy
import json
import shutil
from pathlib import Path

import pytest

from opvar import constraint, spice
from waves import crossings
from opvar import spec as specification

CASE = Path(__file__).parent / "cases" / "constraint"
CELL = "DHLx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"
POINT = (1, 1)


@pytest.fixture
def current():
    return constraint.setting(specification.load(), CELL, CORNER)


# BISECTION
def test_recorded_sequence_replays():
    case = json.loads((CASE / "setup_fall_sequence.json").read_text())
    verdicts = {value: passed for value, passed in case["trials"]}
    asked = []

    def passes(value):
        asked.append(value)
        return verdicts[value]

    low, high = case["bracket_ps"]
    assert constraint.bisect(passes, low, high, case["steps"]) == (case["passing_ps"], case["failing_ps"])
    assert asked == [value for value, _ in case["trials"]]


@pytest.mark.parametrize("steps", [1, 4, 10])
def test_exactly_steps_trials_after_the_end_checks(steps):
    asked = []

    def passes(value):
        asked.append(value)
        return value >= 3.3

    passing, failing = constraint.bisect(passes, -10, 54, steps)
    assert asked[:2] == [54, -10]
    assert len(asked) == steps + 2
    assert failing < 3.3 <= passing
    assert passing - failing == 64 / 2 ** steps


def test_search_that_never_passes_names_table_and_point():
    with pytest.raises(constraint.BracketError, match=r"^setup_rise at \(1, 2\) never passes in \[-200, 400\] ps$"):
        constraint.bisect(lambda value: False, -200, 400, 5, constraint.label("setup_rise", (1, 2)))


def test_search_that_passes_at_the_low_end_fails():
    with pytest.raises(constraint.BracketError, match=r"^hold_fall at \(3, 0\) passes at the low end of \[-150, 250\] ps$"):
        constraint.bisect(lambda value: True, -150, 250, 5, constraint.label("hold_fall", (3, 0)))


def test_lockstep_runs_every_point_in_one_session_per_step():
    boundaries = {(0, 0): 1.0, (0, 1): -3.0, (2, 3): 7.5}
    sessions = []

    def session(trials):
        sessions.append(dict(trials))
        return {key: constraint.Trial(value >= boundaries[key], reference_ps=value) for key, value in trials.items()}

    found = constraint.lockstep(session, {key: (-10, 10) for key in boundaries}, 6)
    assert len(sessions) == 8
    assert all(set(trials) == set(boundaries) for trials in sessions)
    for key, boundary in boundaries.items():
        assert found[key].failing < boundary <= found[key].passing
        assert found[key].trial.reference_ps == found[key].passing
        assert len(found[key].trials) == 8


# CRITERIA
@pytest.mark.parametrize("excess, passes", [(-1e-9, True), (1e-9, False)])
def test_push_out_limit(current, excess, passes):
    reference = 38.86
    delay = (1 + current.criteria["push_out"]) * reference * (1 + excess)
    assert constraint.capture_passes(delay, reference, 0.0, 0.0, 0.7, current.criteria) is passes


@pytest.mark.parametrize("end, passes", [(0.069, True), (0.071, False), (0.35, False)])
def test_capture_must_hold_the_new_value_at_the_stop(current, end, passes):
    assert constraint.capture_passes(30.0, 30.0, 0.7 - end, 0.7, 0.7, current.criteria) is passes


def test_capture_without_a_crossing_fails(current):
    assert constraint.capture_passes(None, 30.0, 0.7, 0.7, 0.7, current.criteria) is False


@pytest.mark.parametrize("stored", [0.0, 0.7])
@pytest.mark.parametrize("excess, passes", [(-1e-9, True), (1e-9, False)])
def test_hold_excursion_limit(current, stored, excess, passes):
    away = current.criteria["hold_excursion"] * 0.7 + excess
    peak = stored + away if stored == 0.0 else stored - away
    assert constraint.hold_passes(peak, stored, stored, 0.7, current.criteria) is passes


def test_hold_must_end_on_the_stored_value(current):
    assert constraint.hold_passes(0.01, 0.0, 0.0, 0.7, current.criteria) is True
    assert constraint.hold_passes(0.01, 0.071, 0.0, 0.7, current.criteria) is False


# PULSE WIDTH
@pytest.mark.parametrize("rise, fall, greater", [(23.9, 30.1, 30.1), (30.1, 23.9, 30.1), (12.0, 12.0, 12.0)])
def test_greater_of_the_two_edges(rise, fall, greater):
    assert constraint.greater_edge(rise, fall) == greater


@pytest.mark.parametrize("rise, fall", [(23.875, 30.125), (30.125, 23.875)])
def test_pulse_rows_keep_both_edges_and_the_greater(current, rise, fall):
    found = {}
    for j in range(4):
        found[("rise", j)] = constraint.Found(rise + j, rise + j - 0.4, constraint.Trial(True, 50.0, 51.0))
        found[("fall", j)] = constraint.Found(fall + j, fall + j - 0.4, constraint.Trial(True, 55.0, 56.0))
    rows = constraint.pulse_rows(current, found)
    assert [row["value_ps"] for row in rows] == [max(rise, fall) + j for j in range(4)]
    assert rows[0]["rise_ps"] == rise and rows[0]["fall_ps"] == fall
    assert rows[0]["fall_reference_ps"] == 56.0


@pytest.mark.parametrize("cell", ["DHLx1_ASAP7_75t_R", "DLLx2_ASAP7_75t_R"])
@pytest.mark.parametrize("width, peak", [(100.0, 0.625), (400.0, 1.0), (600.0, 1.0)])
def test_pulse_narrower_than_its_edges(cell, width, peak):
    current = constraint.setting(specification.load(), cell, CORNER)
    bench = constraint.pulse_bench(current, "0", "rise", current.slews[3], width)
    trial = [point for point in bench.clk if point[0] > 1.2e-9]
    levels = [level for _, level in trial]
    half = current.vdd / 2
    if current.enabling == "high":
        assert max(levels) == pytest.approx(peak * current.vdd)
    else:
        assert min(levels) == pytest.approx((1 - peak) * current.vdd, abs=1e-12)
    opening, closing = crossings(trial, half)
    assert (closing - opening) / constraint.PS == pytest.approx(width)
    assert all(later[0] > earlier[0] for earlier, later in zip(bench.clk, bench.clk[1:]))


def test_setup_bench_places_d_ahead_of_the_closing_edge(current):
    bench = constraint.setup_bench(current, "0", "rise", 80, 320, 17.0, current.brackets["setup"])
    half = current.vdd / 2
    d_trial = crossings(bench.d, half)[-1]
    clk_close = crossings(bench.clk, half)[-1]
    assert (clk_close - d_trial) / constraint.PS == pytest.approx(17.0)


# RECORDED SESSIONS
def session_benches(current, table, values):
    bracket = current.brackets[constraint.kind_of(table)]
    return [constraint.bench_for(current, table, POINT, str(n), value, bracket) for n, value in enumerate(values)]


def judged(current, table, output):
    benches = session_benches(current, table, [0.0, 0.0])
    values = constraint.read_session(output, benches)
    return [constraint.judge(current, bench, values, table) for bench in benches]


@pytest.mark.parametrize("table", ["setup_fall", "hold_rise"])
def test_recorded_session_passes_then_fails(current, table):
    output = (CASE / f"{table}_session.out").read_text()
    verdicts = judged(current, table, output)
    assert [bool(verdict) for verdict in verdicts] == [True, False]


def test_recorded_setup_delays(current):
    passing, failing = judged(current, "setup_fall", (CASE / "setup_fall_session.out").read_text())
    assert passing.delay_ps <= 1.1 * passing.reference_ps < failing.delay_ps
    assert passing.reference_ps == failing.reference_ps


def judged_referenced(current, output, history="settled"):
    bracket = current.brackets["setup"]
    benches = [constraint.bench_for(current, "setup_fall", POINT, str(n), 0.0, bracket, history) for n in range(2)]
    constraint.runs_of(benches)
    values = constraint.read_session(output, benches)
    return [constraint.judge(current, bench, values, "setup_fall") for bench in benches]


@pytest.mark.parametrize("history", ["settled", "transparent"])
def test_recorded_session_with_a_reference_run_passes_then_fails(current, history):
    passing, failing = judged_referenced(current, (CASE / f"setup_fall_{history}_session.out").read_text(), history)
    assert bool(passing) and not failing
    assert passing.reference_ps == failing.reference_ps
    assert passing.delay_ps <= 1.1 * passing.reference_ps
    assert failing.delay_ps is None or failing.delay_ps > 1.1 * failing.reference_ps


@pytest.mark.parametrize("history", ["settled", "transparent"])
def test_recorded_session_without_its_reference_run_fails(current, history):
    output = (CASE / f"setup_fall_{history}_session.out").read_text()
    with pytest.raises(spice.ToolFailure, match="missing measurement delay_0r"):
        judged_referenced(current, drop("delay_0r")(output), history)


def drop(name):
    return lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(name)) + "\n"


def swap(name, value):
    return lambda text: "\n".join(f"{name} = {value}" if line.startswith(f"{name} ") else line
                                  for line in text.splitlines()) + "\n"


@pytest.mark.parametrize("garble, message", [
    (drop("delay_1"), "disagree"),
    (drop("pre_1"), "missing measurement pre_1"),
    (drop("ref_0"), "missing measurement ref_0"),
    (swap("end_0", "1.2.3"), "end_0 has no number"),
    (swap("pre_0", "3.5e-01"), "before the event"),
    (lambda text: text + "end_0 = 0\n", "printed twice"),
])
def test_garbled_session_fails(current, garble, message):
    output = garble((CASE / "setup_fall_session.out").read_text())
    with pytest.raises(spice.ToolFailure, match=message):
        judged(current, "setup_fall", output)


# RECORDS
@pytest.fixture
def records_root(tmp_path):
    root = tmp_path / "constraint"
    shutil.copytree(CASE / CELL, root / CELL)
    return root


def test_case_reads(records_root):
    records = constraint.read_records(CELL, CORNER, records_root)
    assert records.slews == [5, 20, 80, 320]
    assert set(records.tables) == set(constraint.TABLES)
    assert set(records.reference) == {"setup_rise", "setup_fall"}
    assert all(len(row) == 4 for grid in records.tables.values() for row in grid)
    assert records.min_pulse_width == [max(rise, fall) for rise, fall in
                                       zip(records.pulse_edges["rise"], records.pulse_edges["fall"])]


def first_row(table, root=CASE):
    return (root / CELL / CORNER / f"{table}.csv").read_text().splitlines()[1]


def with_field(row, column, text):
    fields = row.split(",")
    fields[column] = text
    return ",".join(fields)


def replace_first_row(table, make_row):
    return lambda text: text.replace(first_row(table), make_row(first_row(table)), 1)


@pytest.mark.parametrize("table, garble", [
    ("setup_rise", lambda text: text.replace("value_ps", "value", 1)),
    ("setup_rise", lambda text: "\n".join(text.splitlines()[:-1]) + "\n"),
    ("setup_fall", lambda text: text + text.splitlines()[1] + "\n"),
    ("setup_fall", replace_first_row("setup_fall", lambda row: with_field(row, 0, "6"))),
    ("hold_fall", replace_first_row("hold_fall", lambda row: with_field(row, 2, "1.2.3"))),
    ("hold_fall", replace_first_row("hold_fall", lambda row: with_field(row, 2, "nan"))),
    ("hold_fall", replace_first_row("hold_fall", lambda row: row + ",7")),
    ("hold_rise", replace_first_row("hold_rise", lambda row: with_field(row, 3, f"{float(row.split(',')[2]) + 1:g}"))),
    ("min_pulse_width", replace_first_row("min_pulse_width", lambda row: with_field(row, 2, "abc"))),
    ("min_pulse_width", lambda text: "\n".join(text.splitlines()[:2]) + "\n"),
])
def test_garbled_record_fails(records_root, table, garble):
    path = records_root / CELL / CORNER / f"{table}.csv"
    path.write_text(garble(path.read_text()))
    with pytest.raises(constraint.RecordError):
        constraint.read_records(CELL, CORNER, records_root)


def test_pulse_value_that_is_not_the_greater_edge_fails(records_root):
    path = records_root / CELL / CORNER / "min_pulse_width.csv"
    row = first_row(constraint.PULSE)
    fields = row.split(",")
    lesser = min(float(fields[2]), float(fields[5]))
    path.write_text(path.read_text().replace(row, with_field(row, 1, f"{lesser - 1:g}"), 1))
    with pytest.raises(constraint.RecordError, match="not the greater D edge"):
        constraint.read_records(CELL, CORNER, records_root)


@pytest.mark.parametrize("damage", [
    lambda directory: (directory / "manifest.json").unlink(),
    lambda directory: (directory / "hold_rise.csv").unlink(),
    lambda directory: (directory / "manifest.json").write_text((directory / "manifest.json").read_text()[:-30]),
])
def test_missing_or_garbled_file_fails(records_root, damage):
    damage(records_root / CELL / CORNER)
    with pytest.raises(constraint.RecordError):
        constraint.read_records(CELL, CORNER, records_root)


# CI RERUN
@pytest.fixture
def case_spec():
    """The specification with the case's brackets and steps, and two ci points on the case."""
    spec = copy.deepcopy(specification.load())
    manifest = constraint.read_manifest(CASE / CELL / CORNER)
    constraints = spec["constraints"]
    constraints["slew_index_ps"][CORNER] = manifest["slew_index_ps"]
    constraints["steps"] = manifest["steps"]
    for kind, key in (("setup", "setup"), ("hold", "hold"), (constraint.PULSE, "pulse")):
        constraints[f"{key}_bracket_ps"][CORNER] = manifest["brackets_ps"][kind]
    spec.setdefault("profiles", {}).setdefault("ci", {})["constraint_points"] = [
        {"table": f"{CELL}/{CORNER}/setup_fall", "d_slew": 1, "clk_slew": 2},
        {"table": f"{CELL}/{CORNER}/min_pulse_width", "clk_slew": 3},
    ]
    return spec


def replayed(monkeypatch, directory, tables=None):
    """Reruns that give back exactly what the untouched case records, under every history; returns the calls."""
    manifest = constraint.read_manifest(directory, tables)
    calls = []

    def rerun(spec, cell_name, corner_name, table, keys, folder, log=None):
        records = constraint.read_records(cell_name, corner_name, CASE)
        calls.append((table, keys))
        found = {}
        for history in constraint.histories_of(constraint.setting(spec, cell_name, corner_name).logic, table):
            each = records.histories[history]
            for key in keys:
                failing = (each.pulse_failing if table == constraint.PULSE else each.failing[table])[key[0]][key[1]]
                found[(history, key)] = constraint.Found(constraint.recorded_value(each, table, key), failing,
                                                         constraint.Trial(True))
        return found, 0.0

    monkeypatch.setattr(constraint, "search_points", rerun)
    monkeypatch.setattr(spice, "versions", lambda osdi: manifest["versions"])
    return calls


@pytest.fixture
def recorded_rerun(monkeypatch):
    return replayed(monkeypatch, CASE / CELL / CORNER)


def test_rerun_of_unchanged_records_passes(case_spec, records_root, recorded_rerun):
    assert constraint.ci_rerun(case_spec, records_root) == []
    assert recorded_rerun == [("setup_fall", [(1, 2)]), ("min_pulse_width", [("rise", 3), ("fall", 3)])]


def changed(path, row, column, factor):
    columns = path.read_text().splitlines()[0].split(",")
    fields = row.split(",")
    fields[columns.index(column)] = f"{float(fields[columns.index(column)]) * factor:g}"
    return ",".join(fields)


def row_at(path, first, second=None):
    for line in path.read_text().splitlines()[1:]:
        fields = [float(value) for value in line.split(",")]
        if fields[0] == first and (second is None or fields[1] == second):
            return line
    raise AssertionError(f"no row {first}, {second} in {path}")


LATCH_HISTORIES = constraint.HISTORIES + (constraint.TRANSPARENT,)


def record_files(directory, table):
    """A table's file and each history's, so that an edit made to all of them keeps the table the worst history."""
    logic = constraint.cell_logic(specification.cell(specification.load(), directory.parent.name))
    histories = constraint.histories_of(logic, table)
    return [directory / f"{table}.csv"] + [directory / history / f"{table}.csv" for history in histories]


def test_changed_record_fails_rerun(case_spec, records_root, recorded_rerun):
    for path in record_files(records_root / CELL / CORNER, "setup_fall"):
        row = row_at(path, 20, 80)
        path.write_text(path.read_text().replace(row, changed(path, row, "value_ps", 1.5)))
    problems = constraint.ci_rerun(case_spec, records_root)
    assert [problem.split(": rerun")[0] for problem in problems] == [
        f"{CELL}/{CORNER}/setup_fall at (1, 2), {history}" for history in LATCH_HISTORIES]


def test_changed_pulse_edge_fails_rerun(case_spec, records_root, recorded_rerun):
    for path in record_files(records_root / CELL / CORNER, "min_pulse_width"):
        row = row_at(path, 320)
        fields = row.split(",")
        fields[5] = f"{float(fields[5]) * 0.5:g}"
        fields[1] = f"{constraint.greater_edge(float(fields[2]), float(fields[5])):g}"
        fields[6] = f"{float(fields[5]) - 1:g}"
        path.write_text(path.read_text().replace(row, ",".join(fields)))
    problems = constraint.ci_rerun(case_spec, records_root)
    assert len(problems) == 2 and all("min_pulse_width D fall at (3), " in problem for problem in problems)


@pytest.mark.parametrize("history", LATCH_HISTORIES)
def test_changed_record_of_one_history_alone_fails_rerun(case_spec, records_root, recorded_rerun, history):
    """One history's value moved 20 ps below the others, with the table the worst of the rest."""
    directory = records_root / CELL / CORNER
    changed_file, top = directory / history / "setup_fall.csv", directory / "setup_fall.csv"
    row = row_at(changed_file, 20, 80)
    rest = [row_at(directory / other / "setup_fall.csv", 20, 80) for other in LATCH_HISTORIES if other != history]
    greatest = max(rest, key=lambda line: float(line.split(",")[2]))
    fields = row.split(",")
    fields[2] = f"{min(float(line.split(',')[2]) for line in rest + [row]) - 20:g}"
    fields[3] = f"{float(fields[2]) - 1:g}"
    changed_file.write_text(changed_file.read_text().replace(row, ",".join(fields)))
    top.write_text(top.read_text().replace(row_at(top, 20, 80), greatest))
    problems = constraint.ci_rerun(case_spec, records_root)
    assert len(problems) == 1 and problems[0].startswith(f"{CELL}/{CORNER}/setup_fall at (1, 2), {history}: rerun")


def test_garbled_record_fails_rerun(case_spec, records_root, recorded_rerun):
    path = records_root / CELL / CORNER / "hold_rise.csv"
    path.write_text(path.read_text().replace(first_row("hold_rise"), first_row("hold_rise") + ",x", 1))
    problems = constraint.ci_rerun(case_spec, records_root)
    assert len(problems) == 2 and all("hold_rise.csv" in problem for problem in problems)
    assert recorded_rerun == []


def test_other_versions_fail_rerun(case_spec, records_root, recorded_rerun, monkeypatch):
    monkeypatch.setattr(spice, "versions", lambda osdi: {"ngspice": "44", "osdi": "bsimcmg.osdi sha256:000000000000"})
    problems = constraint.ci_rerun(case_spec, records_root)
    assert len(problems) == 2 and "'ngspice': '44'" in problems[0]
    assert recorded_rerun == []


def test_changed_bracket_fails_rerun(case_spec, records_root, recorded_rerun):
    case_spec["constraints"]["setup_bracket_ps"][CORNER] = [-100, 300]
    problems = constraint.ci_rerun(case_spec, records_root)
    assert len(problems) == 2 and "brackets" in problems[0]


@pytest.mark.parametrize("recorded, limit", [(100.0, 1.0), (10.0, 0.5), (0.2, 0.5)])
def test_rerun_limit_is_the_largest_of_percent_ps_and_one_step(current, recorded, limit):
    limits = dict(nominal_rerun_pct=1, nominal_rerun_ps=0.5)
    step = constraint.final_step(current, "setup")
    assert constraint.rerun_limit(current, "setup_rise", recorded, limits) == max(limit, step)
    coarse = copy.copy(current)
    coarse.steps = 6
    assert constraint.rerun_limit(coarse, "setup_rise", recorded, limits) == 400 / 64


# SECOND SIMULATION
class ThresholdSession:
    """Stands in for ngspice: a trial passes at or above the boundary of its table point, or of its
    history and table point where one is given."""

    boundaries = {}
    asked = []

    def __init__(self, spec, setting, table, folder, extents, points=None, log=None):
        self.table, self.points = table, points or {}

    def boundary(self, key):
        history, point = self.points.get(key, key)
        return self.boundaries.get((self.table, history, point), self.boundaries.get((self.table, point)))

    def __call__(self, trials):
        ThresholdSession.asked.append(dict(trials))
        return {key: constraint.Trial(value >= self.boundary(key)) for key, value in trials.items()}


@pytest.fixture
def threshold_session(monkeypatch):
    ThresholdSession.boundaries = {("setup_fall", (1, 1)): 17.1875, ("setup_rise", (1, 1)): 1.171875,
                                   ("min_pulse_width", ("rise", 1)): 23.875,
                                   ("min_pulse_width", ("fall", 1)): 25.5}
    ThresholdSession.asked = []
    monkeypatch.setattr(constraint, "Session", ThresholdSession)
    return ThresholdSession


def test_confirm_margin_is_a_count_of_final_steps(current, threshold_session):
    margin = current.confirm_steps * constraint.final_step(current, "setup")
    assert constraint.confirm(specification.load(), CELL, CORNER, "setup_fall", 1, 1, 17.1875) == []
    (trials,) = threshold_session.asked
    assert sorted(trials.values()) == [17.1875 - margin] * 3 + [17.1875 + margin] * 3
    assert {key[1] for key in trials} == set(LATCH_HISTORIES)


def test_confirm_of_a_latch_pulse_width_takes_two_histories(threshold_session):
    assert constraint.confirm(specification.load(), CELL, CORNER, constraint.PULSE, None, 1, 25.5) == []
    (trials,) = threshold_session.asked
    assert {key[1] for key in trials} == set(constraint.HISTORIES)


@pytest.mark.parametrize("history", LATCH_HISTORIES)
def test_confirm_needs_every_history_to_pass_above_the_value(threshold_session, history):
    threshold_session.boundaries[("setup_fall", history, (1, 1))] = 21.0
    problems = constraint.confirm(specification.load(), CELL, CORNER, "setup_fall", 1, 1, 17.1875)
    assert len(problems) == 1 and "fails at" in problems[0] and problems[0].endswith(history)


@pytest.mark.parametrize("history", LATCH_HISTORIES)
def test_confirm_passes_when_one_history_fails_below_the_value(threshold_session, history):
    threshold_session.boundaries[("setup_fall", history, (1, 1))] = 10.0
    assert constraint.confirm(specification.load(), CELL, CORNER, "setup_fall", 1, 1, 17.1875) == []


@pytest.mark.parametrize("table, value, side", [
    ("setup_fall", 2 * 17.1875, "passes at"),
    ("setup_fall", 1.171875, "fails at"),
    ("setup_rise", 17.1875, "passes at"),
    ("min_pulse_width", 2 * 25.5, "passes at"),
    ("min_pulse_width", 23.875, "fails at"),
])
def test_confirm_catches_a_doubled_or_exchanged_value(threshold_session, table, value, side):
    d_slew = None if table == constraint.PULSE else 1
    problems = constraint.confirm(specification.load(), CELL, CORNER, table, d_slew, 1, value)
    assert len(problems) == 1 and side in problems[0]


def test_confirm_of_the_greater_pulse_edge_passes(threshold_session):
    assert constraint.confirm(specification.load(), CELL, CORNER, constraint.PULSE, None, 1, 25.5) == []


def test_confirm_below_zero_width_fails(threshold_session):
    problems = constraint.confirm(specification.load(), CELL, CORNER, constraint.PULSE, None, 1, 0.5)
    assert len(problems) == 1 and "cannot be confirmed" in problems[0]
    assert threshold_session.asked == []


@pytest.mark.spice
def test_confirm_in_ngspice_catches_a_doubled_setup():
    spec = specification.load()
    assert constraint.confirm(spec, CELL, CORNER, "setup_fall", 1, 1, 17.1875) == []
    problems = constraint.confirm(spec, CELL, CORNER, "setup_fall", 1, 1, 2 * 17.1875)
    assert len(problems) == 1 and "passes at" in problems[0]


# SETTINGS AND COMMAND
def test_cell_outside_the_constraint_list_fails():
    with pytest.raises(specification.SpecError, match="not in \\[constraints\\] cells"):
        constraint.setting(specification.load(), "INVx1_ASAP7_75t_R", CORNER)


def test_points_of_each_table(current):
    assert len(constraint.table_keys(current, "hold_rise")) == 16
    assert sorted(constraint.table_keys(current, constraint.PULSE)) == sorted(
        (edge, j) for edge in ("rise", "fall") for j in range(4))


def test_study_command_is_registered():
    parser = argparse.ArgumentParser()
    constraint.register_study(parser.add_subparsers(dest="study"))
    args = parser.parse_args(["constraint", "--cell", CELL, "--corner", CORNER, "--jobs", "2"])
    assert (args.cell, args.corner, args.jobs, args.run) == (CELL, CORNER, 2, constraint.study_command)


# CLOCK GATES
GATE = "ICGx1_ASAP7_75t_R"
GATE_TABLES = ["ENA_setup_rise", "ENA_setup_fall", "ENA_hold_rise", "ENA_hold_fall",
               "SE_setup_rise", "SE_setup_fall", "SE_hold_rise", "SE_hold_fall", constraint.PULSE]


@pytest.fixture
def gate():
    return constraint.setting(specification.load(), GATE, CORNER)


def gate_at(corner):
    return constraint.setting(specification.load(), GATE, corner)


def test_gate_tables_and_keys(gate):
    assert gate.tables == GATE_TABLES
    assert gate.enabling == "low"
    assert sorted(constraint.table_keys(gate, constraint.PULSE)) == sorted(
        (side, j) for side in ("high", "low") for j in range(4))
    assert constraint.label(constraint.PULSE, ("low", 2)) == "min_pulse_width low at (2)"


@pytest.mark.parametrize("table, parts", [
    ("setup_rise", (None, "setup", "rise")),
    ("SE_hold_fall", ("SE", "hold", "fall")),
    ("min_pulse_width", (None, constraint.PULSE, None)),
    ("min_pulse_width_low", (None, constraint.PULSE, "low")),
])
def test_table_names_split(table, parts):
    assert constraint.split_table(table) == parts


@pytest.mark.parametrize("table", ["setup", "ENA_setup", "ENA_setup_high", "_setup_rise", "min_pulse_width_rise",
                                   "ENA_SE_setup_rise"])
def test_unknown_table_name_fails(table):
    with pytest.raises(constraint.KitError):
        constraint.split_table(table)


def test_tables_belong_to_their_cell(current, gate):
    constraint.check_table(gate, "SE_setup_fall")
    constraint.check_table(gate, "min_pulse_width_high")
    for setting, table in ((gate, "setup_rise"), (gate, "D_setup_rise"), (current, "ENA_setup_rise"),
                           (current, "min_pulse_width_high")):
        with pytest.raises(constraint.KitError):
            constraint.check_table(setting, table)


def test_gate_start_below_the_settle_time_fails():
    spec = copy.deepcopy(specification.load())
    spec["constraints"]["start_ps"][CORNER] = spec["nominal"]["settle_ps"][CORNER] - 1
    with pytest.raises(specification.SpecError, match="settle time"):
        constraint.setting(spec, GATE, CORNER)


@pytest.mark.parametrize("abstol", [0, -1e-10, 1.1e-9])
def test_gate_abstol_must_be_a_small_current(abstol):
    spec = copy.deepcopy(specification.load())
    spec["constraints"]["gate_abstol_a"] = abstol
    with pytest.raises(specification.SpecError, match="gate_abstol_a"):
        constraint.setting(spec, GATE, CORNER)


def test_rail_share_must_be_inside_the_hold_excursion():
    spec = copy.deepcopy(specification.load())
    spec["constraints"]["rail_share"] = spec["constraints"]["hold_excursion"]
    with pytest.raises(specification.SpecError, match="rail_share"):
        constraint.setting(spec, GATE, CORNER)


# CLOCK GATE BENCHES
def gate_benches(setting, values):
    for table in setting.tables:
        bracket = setting.brackets[constraint.kind_of(table)]
        for key in constraint.table_keys(setting, table):
            for value in values(bracket):
                yield table, key, constraint.bench_for(setting, table, key, "0", value, bracket)


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


@pytest.mark.parametrize("corner", ["tt_0p70v_25c", "tt_0p50v_25c"])
def test_gate_benches_hold_clk_low_before_any_edge(corner):
    setting = gate_at(corner)
    settle = specification.load()["nominal"]["settle_ps"][corner] * constraint.PS
    assert setting.start >= settle
    for table, key, bench in gate_benches(setting, lambda bracket: [bracket[0], bracket[1]]):
        clk = bench.waves["CLK"]
        assert clk[0] == (0.0, 0.0)
        assert clk[1][1] == 0.0 and clk[1][0] == pytest.approx(setting.start), (table, key)
        assert all(level == 0.0 for time, level in clk if time <= setting.start)
        assert all(later[0] > earlier[0] for earlier, later in zip(clk, clk[1:]))
        measured = [line for line in bench.measures if line.startswith(("idle_", "ref_"))]
        assert f"at={setting.start:.9g}" in measured[0] and f"td={setting.start:.9g}" in measured[1]


def test_gate_latch_loads_the_pin_high_during_the_start(gate):
    for table, key, bench in gate_benches(gate, lambda bracket: [bracket[1]]):
        pin = constraint.split_table(table)[0] or "ENA"
        assert level_at(bench.waves[pin], gate.start) == gate.vdd
        for other in set(gate.logic.data) - {pin}:
            assert bench.waves[other] == [(0.0, 0.0)]


def gate_edge(bench, pin, level):
    """Last 50 % crossing of a pin's wave."""
    return crossings(bench.waves[pin], level)[-1]


@pytest.mark.parametrize("table", ["ENA_setup_rise", "SE_setup_fall", "ENA_hold_fall", "SE_hold_rise"])
@pytest.mark.parametrize("value", [-37.5, 0.0, 41.25])
def test_gate_pin_edge_against_the_closing_clk_edge(gate, table, value):
    pin, check, edge = constraint.split_table(table)
    bench = constraint.bench_for(gate, table, (2, 1), "0", value, gate.brackets[check])
    half = gate.vdd / 2
    close = gate_edge(bench, "CLK", half)
    moved = gate_edge(bench, pin, half)
    assert ((close - moved) if check == "setup" else (moved - close)) / constraint.PS == pytest.approx(value)
    assert bench.waves["CLK"][-1][1] == gate.vdd and bench.stop > max(close, moved)
    stored = 0.0 if edge == "rise" else gate.vdd
    storing = [line for line in bench.measures if line.startswith("pre_")][0]
    time = float(storing.split("at=")[1])
    assert bench.old == stored and level_at(bench.waves[pin], time) == stored
    assert level_at(bench.waves["CLK"], time) == pytest.approx(gate.vdd)


@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("width", [6.0, 150.0, 402.0])
def test_gate_pulse_width_between_half_points(gate, side, width):
    bench = constraint.gate_pulse_bench(gate, "0", side, gate.slews[3], width)
    times = crossings(bench.waves["CLK"], gate.vdd / 2)
    assert (times[-1] - times[-2]) / constraint.PS == pytest.approx(width)
    assert bench.waves["SE"] == [(0.0, 0.0)] and bench.criterion == f"{side}_pulse"
    storing = float([line for line in bench.measures if line.startswith("pre_")][0].split("at=")[1])
    if side == "high":
        assert bench.waves["ENA"] == [(0.0, gate.vdd)] and bench.old == gate.vdd
    else:
        # ENA falls and rises again while CLK is high, with a low pulse between that stores 0
        assert bench.old == 0.0 and level_at(bench.waves["ENA"], storing) == gate.vdd
        drop, back = crossings(bench.waves["ENA"], gate.vdd / 2)
        clock = crossings(bench.waves["CLK"], gate.vdd / 2)
        assert [time for time in clock if drop < time < back] == clock[1:3]
        assert level_at(bench.waves["CLK"], drop) == level_at(bench.waves["CLK"], back) == gate.vdd
        assert back < storing <= times[-2]


def test_gate_deck_drives_every_data_pin(gate):
    benches = [constraint.bench_for(gate, "ENA_hold_fall", (0, 0), str(n), 5.0, gate.brackets["hold"]) for n in range(2)]
    text = constraint.deck(specification.load(), gate, "ENA_hold_fall", benches)
    for pin in ("clk", "ena", "se"):
        assert f"\nV{pin.upper()} {pin} 0 PWL(" in text and text.count(f"alter @v{pin}[pwl]") == 2
    assert "xdut vss vdd ena se clk gclk icgx1_asap7_75t_r" in text.lower()
    assert "droop_1 min v(gclk) from=$&reach_1" in text
    assert "\n.options noinit klu abstol=1e-10\n" in text


def test_latch_deck_keeps_the_default_abstol(current):
    benches = [constraint.bench_for(current, "hold_fall", (0, 0), "0", 5.0, current.brackets["hold"])]
    assert "\n.options noinit klu\n" in constraint.deck(specification.load(), current, "hold_fall", benches)


# CLOCK GATE CRITERIA
VDD = 0.7


@pytest.mark.parametrize("excess, passes", [(-1e-9, True), (1e-9, False)])
def test_held_push_out_limit(gate, excess, passes):
    delay = (1 + gate.criteria["push_out"]) * 26.4 * (1 + excess)
    assert constraint.held_passes(delay, 26.4, VDD, VDD, VDD, gate.criteria) is passes


@pytest.mark.parametrize("excess, passes", [(-1e-9, True), (1e-9, False)])
def test_held_droop_limit(gate, excess, passes):
    droop = VDD - gate.criteria["hold_excursion"] * VDD - excess
    assert constraint.held_passes(26.4, 26.4, droop, VDD, VDD, gate.criteria) is passes


def test_held_fails_without_a_rise_or_a_reach(gate):
    assert constraint.held_passes(None, 26.4, VDD, VDD, VDD, gate.criteria) is False
    assert constraint.held_passes(26.4, 26.4, None, VDD, VDD, gate.criteria) is False
    assert constraint.held_passes(26.4, 26.4, VDD, VDD - 0.071, VDD, gate.criteria) is False


@pytest.mark.parametrize("excess, passes", [(-1e-9, True), (1e-9, False)])
def test_high_pulse_rail_limit(gate, excess, passes):
    peak = VDD - gate.criteria["end_share"] * VDD - excess
    assert constraint.high_pulse_passes(30.0, 30.0, peak, VDD, gate.criteria) is passes


@pytest.mark.parametrize("excess, passes", [(-1e-9, True), (1e-9, False)])
def test_high_pulse_push_out_limit(gate, excess, passes):
    delay = (1 + gate.criteria["push_out"]) * 30.0 * (1 + excess)
    assert constraint.high_pulse_passes(delay, 30.0, VDD, VDD, gate.criteria) is passes
    assert constraint.high_pulse_passes(None, 30.0, VDD, VDD, gate.criteria) is False


@pytest.mark.parametrize("excess, passes", [(-1e-9, True), (1e-9, False)])
def test_low_pulse_trough_limit(gate, excess, passes):
    trough = gate.criteria["end_share"] * VDD + excess
    assert constraint.low_pulse_passes(trough, 30.0, 30.0, VDD, VDD, gate.criteria) is passes


@pytest.mark.parametrize("excess, passes", [(-1e-9, True), (1e-9, False)])
def test_low_pulse_push_out_limit(gate, excess, passes):
    delay = (1 + gate.criteria["push_out"]) * 30.0 * (1 + excess)
    assert constraint.low_pulse_passes(0.0, delay, 30.0, VDD, VDD, gate.criteria) is passes


def test_low_pulse_must_rise_again_and_hold(gate):
    assert constraint.low_pulse_passes(0.0, None, 30.0, VDD, VDD, gate.criteria) is False
    assert constraint.low_pulse_passes(0.0, 30.0, 30.0, VDD - 0.071, VDD, gate.criteria) is False


@pytest.mark.parametrize("excess, passes", [(-1e-9, True), (1e-9, False)])
def test_gate_stays_low_limit(gate, excess, passes):
    peak = gate.criteria["hold_excursion"] * VDD + excess
    assert constraint.hold_passes(peak, 0.0, 0.0, VDD, gate.criteria) is passes


# CLOCK GATE RECORDS
@pytest.fixture
def gate_root(tmp_path):
    root = tmp_path / "constraint"
    shutil.copytree(CASE / GATE, root / GATE)
    return root


def gate_file(root, table):
    return root / GATE / CORNER / f"{table}.csv"


def test_gate_case_reads(gate_root):
    records = constraint.read_records(GATE, CORNER, gate_root)
    assert list(records.tables) == GATE_TABLES[:-1]
    assert set(records.reference) == {table for table in GATE_TABLES if "_setup_" in table}
    assert all(len(row) == 4 for grid in records.tables.values() for row in grid)
    assert set(records.pulse) == {"high", "low"} and all(len(widths) == 4 for widths in records.pulse.values())
    assert records.min_pulse_width is None and records.pulse_edges == {}
    assert all(failing < passing for side in ("high", "low")
               for failing, passing in zip(records.pulse_failing[side], records.pulse[side]))


def test_latch_records_carry_their_enabling_pulse(records_root):
    records = constraint.read_records(specification.cell(specification.load(), CELL), CORNER, records_root)
    assert records.pulse == {"high": records.min_pulse_width}


def gate_row(table, root=CASE):
    return gate_file(root, table).read_text().splitlines()[1]


def replace_gate_row(table, make_row):
    return lambda text: text.replace(gate_row(table), make_row(gate_row(table)), 1)


@pytest.mark.parametrize("table, garble", [
    ("ENA_setup_rise", lambda text: text.replace("reference_ps", "ref_ps", 1)),
    ("SE_hold_fall", lambda text: "\n".join(text.splitlines()[:-1]) + "\n"),
    ("ENA_hold_rise", lambda text: text + text.splitlines()[1] + "\n"),
    ("SE_setup_fall", replace_gate_row("SE_setup_fall", lambda row: with_field(row, 1, "7"))),
    ("ENA_setup_fall", replace_gate_row("ENA_setup_fall", lambda row: with_field(row, 4, ""))),
    ("ENA_hold_fall", replace_gate_row("ENA_hold_fall", lambda row: with_field(row, 2, "inf"))),
    ("min_pulse_width", lambda text: text.replace("high_ps", "rise_ps", 1)),
    ("min_pulse_width", replace_gate_row("min_pulse_width", lambda row: with_field(row, 4, "1.2.3"))),
    ("min_pulse_width", replace_gate_row("min_pulse_width", lambda row: with_field(row, 2, row.split(",")[1]))),
    ("min_pulse_width", replace_gate_row("min_pulse_width", lambda row: with_field(row, 6, "0"))),
    ("min_pulse_width", lambda text: "\n".join(text.splitlines()[:-1]) + "\n"),
    ("min_pulse_width", lambda text: (CASE / CELL / CORNER / "min_pulse_width.csv").read_text()),
])
def test_garbled_gate_record_fails(gate_root, table, garble):
    path = gate_file(gate_root, table)
    path.write_text(garble(path.read_text()))
    with pytest.raises(constraint.RecordError):
        constraint.read_records(GATE, CORNER, gate_root)


@pytest.mark.parametrize("damage", [
    lambda directory: (directory / "SE_setup_rise.csv").unlink(),
    lambda directory: (directory / "min_pulse_width.csv").unlink(),
    lambda directory: (directory / "manifest.json").write_text(
        (directory / "manifest.json").read_text().replace('"SE_hold_fall",', "", 1)),
])
def test_missing_gate_file_or_table_fails(gate_root, damage):
    damage(gate_root / GATE / CORNER)
    with pytest.raises(constraint.RecordError):
        constraint.read_records(GATE, CORNER, gate_root)


def test_latch_directory_does_not_read_as_a_gate(tmp_path):
    shutil.copytree(CASE / CELL / CORNER, tmp_path / GATE / CORNER)
    with pytest.raises(constraint.RecordError, match="no table ENA_setup_rise"):
        constraint.read_records(GATE, CORNER, tmp_path)


# CLOCK GATE RERUN AND CONFIRM
@pytest.fixture
def gate_spec():
    spec = copy.deepcopy(specification.load())
    spec["profiles"]["ci"]["constraint_points"] = [
        {"table": f"{GATE}/{CORNER}/ENA_setup_rise", "d_slew": 1, "clk_slew": 2},
        {"table": f"{GATE}/{CORNER}/min_pulse_width_low", "clk_slew": 3},
    ]
    return spec


@pytest.fixture
def gate_rerun(monkeypatch):
    return replayed(monkeypatch, CASE / GATE / CORNER, GATE_TABLES)


def test_gate_rerun_of_unchanged_records_passes(gate_spec, gate_root, gate_rerun):
    assert constraint.ci_rerun(gate_spec, gate_root) == []
    assert gate_rerun == [("ENA_setup_rise", [(1, 2)]), (constraint.PULSE, [("low", 3)])]


def test_changed_gate_record_fails_rerun(gate_spec, gate_root, gate_rerun):
    for path in record_files(gate_root / GATE / CORNER, "ENA_setup_rise"):
        row = row_at(path, 20, 80)
        path.write_text(path.read_text().replace(row, changed(path, row, "value_ps", 1.5)))
    problems = constraint.ci_rerun(gate_spec, gate_root)
    assert len(problems) == 2 and all(problem.startswith(f"{GATE}/{CORNER}/ENA_setup_rise at (1, 2), ")
                                      for problem in problems)


def test_changed_gate_pulse_fails_rerun(gate_spec, gate_root, gate_rerun):
    for path in record_files(gate_root / GATE / CORNER, constraint.PULSE):
        row = row_at(path, 320)
        fields = row.split(",")
        fields[4] = f"{float(fields[4]) * 2:g}"
        path.write_text(path.read_text().replace(row, ",".join(fields)))
    problems = constraint.ci_rerun(gate_spec, gate_root)
    assert len(problems) == 2 and all(f"{GATE}/{CORNER}/min_pulse_width low at (3), " in problem for problem in problems)


@pytest.mark.parametrize("table", ["setup_rise", "D_hold_fall", "min_pulse_width_rise"])
def test_gate_rerun_of_a_table_it_lacks_fails(gate_spec, gate_root, gate_rerun, table):
    gate_spec["profiles"]["ci"]["constraint_points"] = [{"table": f"{GATE}/{CORNER}/{table}", "d_slew": 0, "clk_slew": 0}]
    problems = constraint.ci_rerun(gate_spec, gate_root)
    assert len(problems) == 1 and gate_rerun == []


@pytest.fixture
def gate_threshold(threshold_session):
    threshold_session.boundaries = {("ENA_hold_fall", (1, 1)): -20.3125,
                                    (constraint.PULSE, ("high", 1)): 34.375,
                                    (constraint.PULSE, ("low", 1)): 28.125}
    return threshold_session


@pytest.mark.parametrize("table, value", [("ENA_hold_fall", -20.3125), ("min_pulse_width_high", 34.375),
                                          ("min_pulse_width_low", 28.125)])
def test_gate_confirm_of_the_recorded_value_passes(gate_threshold, table, value):
    d_slew = 1 if table.startswith("ENA") else None
    assert constraint.confirm(specification.load(), GATE, CORNER, table, d_slew, 1, value) == []
    (trials,) = gate_threshold.asked
    assert len(trials) == 4


@pytest.mark.parametrize("table, value, side", [
    ("ENA_hold_fall", 2 * 20.3125, "passes at"),
    ("min_pulse_width_high", 2 * 34.375, "passes at"),
    ("min_pulse_width_high", 28.125, "fails at"),
    ("min_pulse_width_low", 34.375, "passes at"),
])
def test_gate_confirm_catches_a_doubled_or_exchanged_value(gate_threshold, table, value, side):
    d_slew = 1 if table.startswith("ENA") else None
    problems = constraint.confirm(specification.load(), GATE, CORNER, table, d_slew, 1, value)
    assert len(problems) == 1 and side in problems[0]


@pytest.mark.parametrize("table", [constraint.PULSE, "setup_rise"])
def test_gate_confirm_of_an_unnamed_side_or_latch_table_fails(gate_threshold, table):
    d_slew = None if table == constraint.PULSE else 1
    problems = constraint.confirm(specification.load(), GATE, CORNER, table, d_slew, 1, 30.0)
    assert len(problems) == 1 and gate_threshold.asked == []


# CLOCK GATE SESSIONS
GATE_POINTS = {"ENA_hold_fall": [(1, 1), (1, 1)],
               constraint.PULSE: [("high", 1), ("high", 1), ("low", 1), ("low", 1)]}


def judged_gate(gate, table, output):
    bracket = gate.brackets[constraint.kind_of(table)]
    benches = [constraint.bench_for(gate, table, point, str(n), bracket[1], bracket)
               for n, point in enumerate(GATE_POINTS[table])]
    values = constraint.read_session(output, benches)
    return [constraint.judge(gate, bench, values, table) for bench in benches]


def gate_session(table):
    return (CASE / f"{GATE}_{table}_session.out").read_text()


@pytest.mark.parametrize("table, verdicts", [("ENA_hold_fall", [True, False]),
                                             (constraint.PULSE, [True, False, True, False])])
def test_recorded_gate_session_passes_then_fails(gate, table, verdicts):
    assert [bool(trial) for trial in judged_gate(gate, table, gate_session(table))] == verdicts


def test_recorded_gate_hold_measures_its_droop(gate):
    passing, failing = judged_gate(gate, "ENA_hold_fall", gate_session("ENA_hold_fall"))
    assert passing.delay_ps <= 1.1 * passing.reference_ps
    assert passing.droop > (1 - gate.criteria["hold_excursion"]) * gate.vdd
    assert failing.droop is None or failing.droop <= (1 - gate.criteria["hold_excursion"]) * gate.vdd \
        or failing.delay_ps > 1.1 * failing.reference_ps


@pytest.mark.parametrize("table, garble, message", [
    ("ENA_hold_fall", drop("droop_0"), "droop measurement disagree"),
    ("ENA_hold_fall", drop("delay_0"), "delay measurement disagree"),
    ("ENA_hold_fall", swap("idle_1", "3.5e-01"), "after CLK was held low"),
    ("ENA_hold_fall", swap("pre_0", "0"), "storing pulse"),
    (constraint.PULSE, drop("ref_2"), "missing measurement ref_2"),
    (constraint.PULSE, swap("pre_3", "0.2"), "storing pulse"),
])
def test_garbled_gate_session_fails(gate, table, garble, message):
    with pytest.raises(spice.ToolFailure, match=message):
        judged_gate(gate, table, garble(gate_session(table)))


# FLIP-FLOP BENCHES
FLOP = "DFFHQNx2_ASAP7_75t_R"
SCAN = "SDFHx1_ASAP7_75t_R"


@pytest.fixture
def scan():
    return constraint.setting(specification.load(), SCAN, CORNER)


def test_flip_flop_tables_and_keys(scan):
    flop = constraint.setting(specification.load(), FLOP, CORNER)
    assert flop.tables == ["D_setup_rise", "D_setup_fall", "D_hold_rise", "D_hold_fall", "min_pulse_width"]
    assert len(scan.tables) == 13 and scan.tables[4:6] == ["SE_setup_rise", "SE_setup_fall"]
    assert constraint.table_keys(scan, constraint.PULSE)[:4] == [(pulse, 0) for pulse in constraint.FLIP_FLOP_PULSES]
    assert constraint.label(constraint.PULSE, ("low_fall", 2)) == "min_pulse_width low D fall at (2)"


@pytest.mark.parametrize("pin, edge, old, new", [
    ("D", "rise", 0, 1), ("D", "fall", 1, 0), ("SI", "rise", 0, 1), ("SI", "fall", 1, 0),
    ("SE", "rise", 0, 1), ("SE", "fall", 1, 0),
])
def test_scan_mux_sides_give_the_captured_values(scan, pin, edge, old, new):
    assert constraint.captured_values(scan.logic, pin, edge) == (old, new)


def test_side_levels_that_do_not_move_the_capture_fail(scan):
    class Broken(type(scan.logic)):
        def side_levels(self, pin):
            return {"SE": 1, "SI": 0}

    logic = scan.logic
    broken = Broken(logic.name, logic.clock, logic.d, logic.output, logic.scan_enable, logic.scan_input)
    with pytest.raises(constraint.KitError, match="does not change"):
        constraint.captured_values(broken, "D", "rise")


@pytest.mark.parametrize("table", ["D_setup_rise", "SE_setup_fall", "SI_hold_rise", "D_hold_fall", "SE_hold_rise"])
@pytest.mark.parametrize("value", [-37.5, 0.0, 41.25])
def test_flip_flop_pin_edge_against_the_rising_clk_edge(scan, table, value):
    pin, check, edge = constraint.split_table(table)
    bench = constraint.bench_for(scan, table, (2, 1), "0", value, scan.brackets[check])
    half = scan.vdd / 2
    close = crossings(bench.waves["CLK"], half)[-1]
    moved = crossings(bench.waves[pin], half)[-1]
    assert ((close - moved) if check == "setup" else (moved - close)) / constraint.PS == pytest.approx(value)
    assert bench.waves["CLK"][-1][1] == scan.vdd and bench.stop > max(close, moved)
    first, second = constraint.captured_values(scan.logic, pin, edge)
    if check == "hold":
        first, second = second, first
    assert (bench.old, bench.new) == ((1 - first) * scan.vdd, (1 - second) * scan.vdd)

    # the measured edge must move QN: setup stores the value of the pin's first level, hold that of its second
    storing = float([line for line in bench.measures if line.startswith("pre_")][0].split("at=")[1])
    last_store = [time for time in crossings(bench.waves["CLK"], half) if time < storing][-2]
    first_level = scan.vdd if edge == "fall" else 0.0
    assert level_at(bench.waves[pin], last_store) == (first_level if check == "setup" else scan.vdd - first_level)
    assert level_at(bench.waves[pin], storing) == first_level
    for other, level in scan.logic.side_levels(pin).items():
        assert bench.waves[other] == [(0.0, level * scan.vdd)]
    assert level_at(bench.waves["CLK"], storing) == 0.0


@pytest.mark.parametrize("table, qn_edge, d_level", [("D_setup_rise", "fall", 1), ("D_hold_rise", "rise", 0),
                                                      ("D_setup_fall", "rise", 0), ("D_hold_fall", "fall", 1)])
def test_flip_flop_check_takes_a_reference_capture_first(scan, table, qn_edge, d_level):
    bench = constraint.bench_for(scan, table, (1, 3), "0", 20.0, scan.brackets[table.split("_")[1]])
    reference = [line for line in bench.measures if line.startswith("ref_")][0]
    td = float(reference.split("td=")[1].split()[0])
    clk_rises = crossings(bench.waves["CLK"], scan.vdd / 2)[::2]
    assert "trig v(clk)" in reference and "rise=1" in reference and "targ v(qn)" in reference
    assert f"{qn_edge}=1" in reference and bench.criterion == "capture"
    assert [time for time in clk_rises if time > td][0] < float(bench.measures[1].split("at=")[1])
    assert level_at(bench.waves["D"], td) == d_level * scan.vdd


@pytest.mark.parametrize("pulse", constraint.FLIP_FLOP_PULSES)
@pytest.mark.parametrize("width", [6.0, 150.0, 402.0])
def test_flip_flop_pulse_width_between_half_points(scan, pulse, width):
    bench = constraint.bench_for(scan, constraint.PULSE, (pulse, 3), "0", width, scan.brackets[constraint.PULSE])
    times = crossings(bench.waves["CLK"], scan.vdd / 2)
    assert (times[-1] - times[-2]) / constraint.PS == pytest.approx(width)
    side, edge = pulse.split("_")
    assert bench.waves["CLK"][-1][1] == (0.0 if side == "high" else scan.vdd)
    old, new = constraint.captured_values(scan.logic, "D", edge)
    assert (bench.old, bench.new) == ((1 - old) * scan.vdd, (1 - new) * scan.vdd)
    # D holds the new value from before the pulse to the stop, and the master saw it only while CLK was low
    start = float([line for line in bench.measures if line.startswith("pre_")][0].split("at=")[1])
    assert level_at(bench.waves["D"], start) == new * scan.vdd == bench.waves["D"][-1][1]
    assert level_at(bench.waves["CLK"], start) == (0.0 if side == "high" else scan.vdd)


def test_flip_flop_pulse_rows_keep_every_edge_and_the_greater(scan, tmp_path):
    class Reference:
        reference_ps = 100.0

    found = {(pulse, j): constraint.Found(40.0 + j + (7.0 if pulse == "low_fall" else 0.0)
                                          + (3.0 if pulse == "high_rise" else 0.0), 39.0 + j, Reference())
             for pulse in constraint.FLIP_FLOP_PULSES for j in range(4)}
    rows = constraint.pulse_rows(scan, found)
    path = tmp_path / "min_pulse_width.csv"
    constraint.write_csv(path, constraint.columns(constraint.PULSE, False, True), rows)
    widths, edges, failing, reference = constraint.read_flip_flop_pulse(path, scan.slews)
    assert widths == {"high": [43.0, 44.0, 45.0, 46.0], "low": [47.0, 48.0, 49.0, 50.0]}
    assert edges["high_fall"] == [40.0, 41.0, 42.0, 43.0] and reference["low_rise"] == [100.0] * 4

    text = path.read_text().splitlines()
    fields = text[1].split(",")
    fields[1] = "40"                   # high width no longer the greater edge
    path.write_text("\n".join([text[0], ",".join(fields)] + text[2:]) + "\n")
    with pytest.raises(constraint.RecordError, match="greater D edge"):
        constraint.read_flip_flop_pulse(path, scan.slews)
    path.write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(constraint.RecordError, match="missing"):
        constraint.read_flip_flop_pulse(path, scan.slews)
    path.write_text(text[0].replace("low_ps", "lo_ps") + "\n" + "\n".join(text[1:]) + "\n")
    with pytest.raises(constraint.RecordError, match="header"):
        constraint.read_flip_flop_pulse(path, scan.slews)


def test_flip_flop_pulse_rerun_and_confirm_take_both_d_edges(scan):
    table, keys = constraint.rerun_keys(scan, "min_pulse_width_low", {"clk_slew": 2})
    assert (table, keys) == (constraint.PULSE, [("low_rise", 2), ("low_fall", 2)])
    with pytest.raises(constraint.KitError):
        constraint.rerun_keys(constraint.setting(specification.load(), CELL, CORNER), "min_pulse_width_low", {"clk_slew": 2})


def test_rerun_of_named_tables_replaces_them_and_says_why(scan, tmp_path, monkeypatch):
    spec = specification.load()
    directory = tmp_path / FLOP / CORNER
    shutil.copytree(Path(constraint.ROOT) / "results" / "constraint" / FLOP / CORNER, directory)
    kept = (directory / "D_setup_rise.csv").read_text()

    def fake_task(job):
        _, _, _, table, _ = job
        rows = [dict(d_slew_ps=d, clk_slew_ps=c, value_ps=7.5, failing_ps=7.0) for d in scan.slews for c in scan.slews]
        return table, (rows, {history: rows for history in constraint.HISTORIES}), 12.5

    class Pool:
        def __init__(self, max_workers):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *args):
            return False

        def map(self, function, jobs):
            return [fake_task(job) for job in jobs]

    monkeypatch.setattr(constraint, "ProcessPoolExecutor", Pool)
    monkeypatch.setattr(constraint.spice, "versions", lambda osdi: json.loads((directory / "manifest.json").read_text())["versions"])
    _, manifest = constraint.rerun_tables(spec, FLOP, CORNER, ["D_hold_rise"], "a test reason", root=tmp_path)
    assert manifest["reruns"]["D_hold_rise"]["reason"] == "a test reason" and "D_setup_rise" not in manifest["reruns"]
    assert manifest["cpu_seconds"]["D_hold_rise"] == 12.5
    assert (directory / "D_setup_rise.csv").read_text() == kept
    records = constraint.read_records(specification.cell(spec, FLOP), CORNER, tmp_path)
    assert records.tables["D_hold_rise"][3][3] == 7.5
    for tables, reason, message in ((["D_hold_sideways"], "why", "no constraint table"), ([], "why", "no constraint table"),
                                    (["D_hold_rise"], " ", "reason")):
        with pytest.raises(constraint.KitError, match=message):
            constraint.rerun_tables(spec, FLOP, CORNER, tables, reason, root=tmp_path)

import copy
import itertools
import math
import re
import shutil
from pathlib import Path

import pytest

from opvar import cells, power, spice
from opvar import spec as specification
from opvar.kit import KitError
from opvar.nldm import RecordError

CASES = Path(__file__).parent / "cases" / "power"
CELL = "DHLx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"


@pytest.fixture(autouse=True)
def runs_apart(tmp_path, monkeypatch):
    """Run folders under the test's own path, because ci_rerun clears its folder and would pull it from
    under an `opvar leakage` running beside the tests."""
    monkeypatch.setattr(power, "RUNS", tmp_path / "runs")


def cell(name=CELL):
    return specification.cell(specification.load(), name)


def latch(kind):
    return dict(name=f"nokit_{kind}", kind=kind, input="D", output="Q", held={"CLK": "VDD"})


# STATES
@pytest.mark.parametrize("kind, open_level", [("latch_high", 1), ("latch_low", 0)])
def test_states_follow_the_latch_function(kind, open_level):
    states = power.leakage_states(latch(kind))
    assert len(states) == 6
    allowed = []
    for clk, d, q in itertools.product((0, 1), repeat=3):
        transparent = clk == open_level
        if not (transparent and q != d):
            allowed.append({"CLK": clk, "D": d, "Q": q})
    assert sorted(tuple(sorted(state.levels)) for state in states) == sorted(tuple(sorted(levels.items()))
                                                                             for levels in allowed)
    for state in states:
        levels = dict(state.levels)
        assert state.transparent == (levels["CLK"] == open_level)
        if state.transparent:
            assert levels["Q"] == levels["D"]
    for state in states:
        assert sum(power.when_holds(state.when, other.levels) for other in states) == 1
    for levels in allowed:
        assert sum(power.when_holds(state.when, levels.items()) for state in states) == 1


def test_when_strings_of_the_two_cells():
    high = [state.when for state in power.leakage_states(cell())]
    low = [state.when for state in power.leakage_states(cell("DLLx2_ASAP7_75t_R"))]
    assert "CLK & D & Q" in high and "!CLK & D & !Q" in high and "CLK & D & !Q" not in high
    assert "!CLK & D & Q" in low and "CLK & D & !Q" in low and "!CLK & D & !Q" not in low


@pytest.mark.parametrize("entry", [
    dict(name="nokit", kind="flip_flop", input="CLK", output="QN"),
    dict(name="nokit", kind="latch_high", input="D", output="Q"),
    dict(name="nokit", kind="latch_high", input="D", output="Q", held={"CLK": "VDD", "SE": "VSS"}),
])
def test_unhandled_cell_fails(entry):
    with pytest.raises(KitError):
        power.leakage_states(entry)


def test_when_with_an_unknown_pin_fails():
    with pytest.raises(KitError, match="SE"):
        power.when_holds("CLK & SE", {"CLK": 1, "D": 0, "Q": 0})


def test_energy_tables_leave_q_alone():
    cases = {(case.pin, case.when): case for case in power.energy_cases(cell())}
    assert set(cases) == {("CLK", "D & Q"), ("CLK", "!D & !Q"), ("D", "!CLK & Q"), ("D", "!CLK & !Q")}
    assert cases[("CLK", "D & Q")].edges == ("fall", "rise")
    assert cases[("D", "!CLK & Q")].edges == ("fall", "rise")
    assert cases[("D", "!CLK & !Q")].edges == ("rise", "fall")
    low = {(case.pin, case.when): case for case in power.energy_cases(cell("DLLx2_ASAP7_75t_R"))}
    assert low[("CLK", "D & Q")].edges == ("rise", "fall")
    assert ("D", "CLK & Q") in low


# MEAN AND CHECKS
def test_mean_is_the_plain_mean():
    assert power.mean_leakage([100.0, 200.0, 600.0]) == pytest.approx(300.0)
    with pytest.raises(RecordError):
        power.mean_leakage([])


@pytest.mark.parametrize("transient, dc, passes", [
    (101.99, 100.0, True), (98.01, 100.0, True), (102.01, 100.0, False), (97.99, 100.0, False),
])
def test_dc_agreement_bound(transient, dc, passes):
    assert (power.dc_agreement(transient, dc, 2) is None) is passes
    settings = dict(settled_pct=1, dc_agreement_pct=2)
    problems = power.quiet_problems("CLK & D & Q", dict(first_pw=transient, late_pw=transient), dc, settings)
    assert (problems == []) is passes


@pytest.mark.parametrize("first, late, passes", [
    (100.0, 100.99, True), (100.0, 99.01, True), (100.0, 101.01, False), (100.0, 98.99, False),
])
def test_settling_bound(first, late, passes):
    row = dict(when="CLK & D & Q", total_pw=first, late_total_pw=late)
    assert (power.state_problems(row, dict(settled_pct=1)) == []) is passes
    problems = power.quiet_problems("CLK & D & Q", dict(first_pw=first, late_pw=late), first, dict(
        settled_pct=1, dc_agreement_pct=2))
    assert (problems == []) is passes


@pytest.mark.parametrize("energy, late, passes", [
    (0.5, 0.50499, True), (0.5, 0.49501, True), (0.5, 0.50501, False), (0.5, 0.49499, False),
    (0.01, 0.01199, True), (0.01, 0.00801, True), (0.01, 0.01201, False), (0.01, 0.00799, False),
])
def test_energy_window_bound(energy, late, passes):
    row = dict(pin="CLK", edge="rise", when="D & Q", slew_ps=5, energy_fj=energy, late_energy_fj=late)
    settings = dict(energy_settled_pct=1, energy_settled_fj=0.002)
    assert (power.energy_problems(row, settings) == []) is passes


def test_output_off_its_level_fails():
    power.check_level("s", 0.069, 0, 0.7, 0.1)
    with pytest.raises(power.CheckError):
        power.check_level("s", 0.071, 0, 0.7, 0.1)
    with pytest.raises(power.CheckError):
        power.check_level("s", 0.629, 1, 0.7, 0.1)


# MEASUREMENT FAILURES
def fake_run(text):
    return lambda deck, folder, osdi: text


def test_missing_measurement_fails(monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run("lk_a = 1.0e-10\n"))
    with pytest.raises(spice.ToolFailure, match="missing measurement lk_b"):
        power.simulate("deck", ["lk_a", "lk_b"], "folder", "osdi")


def test_failed_measurement_fails(monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run("lk_a = 1.0e-10\nlk_b = failed\n"))
    with pytest.raises(spice.ToolFailure, match="lk_b failed"):
        power.simulate("deck", ["lk_a", "lk_b"], "folder", "osdi")


@pytest.mark.parametrize("text", [
    "tran simulation(s) aborted\nlk_a = 1.0e-10\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1.9e-09\nlk_a = 1.0e-10\n",
    "lk_a = 0.00000e+00 from= nan to= 1.9e-09\n",
])
def test_aborted_transient_fails(monkeypatch, text):
    monkeypatch.setattr(spice, "run", fake_run(text))
    with pytest.raises(spice.ToolFailure):
        power.simulate("deck", ["lk_a"], "folder", "osdi")


# HAND CALCULATION
def stand_in_values():
    text = (CASES / f"{CELL}.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param"))
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    (tmp_path / "kit").mkdir()
    shutil.copy(CASES / f"{CELL}.sp", tmp_path / "kit" / f"{CELL}.sp")
    monkeypatch.setattr(power, "KIT_DIR", tmp_path / "kit")
    return stand_in_values()


@pytest.mark.spice
def test_leakage_of_resistors_by_hand(stand_in, tmp_path):
    spec = specification.load()
    vdd = specification.corner(spec, CORNER)["vdd"]
    assert stand_in["vrail"] == vdd
    states = {state.when: state for state in power.leakage_states(cell())}
    supply = vdd ** 2 / stand_in["rleak"] / 1e-12
    gate = vdd ** 2 / stand_in["rgate"] / 1e-12
    for when, data in (("CLK & D & Q", 1), ("!CLK & !D & Q", 0)):
        row, _ = power.run_state(spec, CELL, CORNER, states[when], tmp_path / when.replace(" ", ""))
        assert row["vdd_pw"] == pytest.approx(supply, rel=1e-3)
        assert row["d_pw"] == pytest.approx(data * gate, rel=1e-3, abs=1e-3)
        assert row["clk_pw"] == pytest.approx(0.0, abs=1e-3)
        assert row["total_pw"] == pytest.approx(supply + data * gate, rel=1e-3)
        assert row["late_total_pw"] == pytest.approx(row["total_pw"], rel=1e-3)
    quiet, _ = power.run_quiet(spec, CELL, CORNER, states["CLK & D & Q"], tmp_path / "quiet")
    assert quiet["first_pw"] == pytest.approx(supply + gate, rel=1e-3)


@pytest.mark.spice
def test_pin_energy_of_a_capacitor_by_hand(stand_in, tmp_path):
    spec = specification.load()
    vdd = specification.corner(spec, CORNER)["vdd"]
    case = next(case for case in power.energy_cases(cell()) if case.pin == "D" and case.stored == 0)
    rows, _ = power.run_energy(spec, CELL, CORNER, case, [0], tmp_path / "energy")
    half = stand_in["cgate"] * vdd ** 2 / 2 / 1e-15
    energy = {row["edge"]: row for row in rows}
    assert energy["rise"]["energy_fj"] == pytest.approx(half, rel=0.01)
    assert energy["fall"]["energy_fj"] == pytest.approx(-half, rel=0.01)
    assert energy["rise"]["vdd_fj"] == pytest.approx(0.0, abs=1e-4)


# RECORDS
@pytest.fixture
def records_root(tmp_path):
    root = tmp_path / "leakage"
    shutil.copytree(CASES / "records", root)
    return root


def record(root, name):
    return root / CELL / CORNER / name


def test_case_reads(records_root):
    records = power.read_records(cell(), CORNER, records_root)
    assert [state.when for state in records.states] == [state.when for state in power.leakage_states(cell())]
    assert records.mean_pw == pytest.approx(sum(state.power_pw for state in records.states) / 6)
    assert len(records.energy) == 8
    assert all(len(values) == len(records.slews) for values in records.energy.values())
    assert records.state("CLK & D & Q").supplies["vdd"] > 0


def replace_line(path, start, new):
    lines = path.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(start))
    lines[index] = new(lines[index])
    path.write_text("\n".join(line for line in lines if line is not None) + "\n")


def drop_line(path, start):
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith(start)) + "\n")


def garble_number(line):
    fields = line.split(",")
    fields[4] = fields[4] + "x"
    return ",".join(fields)


def twice(path):
    path.write_text(path.read_text() + path.read_text().splitlines()[1] + "\n")


def rename_column(old, new):
    return lambda line: line.replace(old, new)


GARBLES = {
    "leakage header": ("leakage.csv", lambda path: replace_line(path, "CLK,", rename_column("vdd_pw", "vdd"))),
    "missing state": ("leakage.csv", lambda path: drop_line(path, "1,1,1,")),
    "leakage number": ("leakage.csv", lambda path: replace_line(path, "1,1,1,", garble_number)),
    "state twice": ("leakage.csv", twice),
    "energy header": ("pin_energy.csv", lambda path: replace_line(path, "pin,", rename_column("slew_ps", "slew"))),
    "energy number": ("pin_energy.csv", lambda path: replace_line(path, "CLK,rise", garble_number)),
    "energy point": ("pin_energy.csv", lambda path: drop_line(path, "D,rise")),
    "manifest": ("manifest.json", lambda path: path.write_text(path.read_text()[:-30])),
    "missing file": ("leakage.csv", lambda path: path.unlink()),
}


@pytest.mark.parametrize("name", GARBLES)
def test_garbled_record_fails_reader(records_root, name):
    filename, garble = GARBLES[name]
    garble(record(records_root, filename))
    with pytest.raises(RecordError):
        power.read_records(cell(), CORNER, records_root)


# CI RERUN
@pytest.fixture
def case_spec():
    spec = copy.deepcopy(specification.load())
    spec["profiles"]["ci"]["leakage_points"] = [
        {"cell": CELL, "corner": CORNER, "state": "!CLK & D & !Q"},
        {"cell": CELL, "corner": CORNER, "pin": "CLK", "when": "D & Q", "slew": 3},
    ]
    return spec


@pytest.fixture
def recorded_rerun(monkeypatch):
    """Reruns that give back exactly what the untouched case records."""
    records = power.read_records(cell(), CORNER, CASES / "records")
    calls = []

    def recorded(cell_name, corner_name):
        return power.read_records(cell(cell_name), corner_name, CASES / "records")

    def state(spec, cell_name, corner_name, leakage_state, folder):
        calls.append(leakage_state.when)
        found = recorded(cell_name, corner_name).state(leakage_state.when)
        row = {f"{name}_pw": value for name, value in found.supplies.items()}
        return dict(row, total_pw=found.power_pw, late_total_pw=found.late_pw), 0.0

    def energy(spec, cell_name, corner_name, case, positions, folder):
        calls.append((case.pin, case.when, list(positions)))
        records = recorded(cell_name, corner_name)
        slews = [records.slews[i] for i in positions]
        return [dict(records.energy_points[(case.pin, edge, case.when, slew)]) for slew in slews
                for edge in case.edges], 0.0

    monkeypatch.setattr(power, "run_state", state)
    monkeypatch.setattr(power, "run_energy", energy)
    monkeypatch.setattr(spice, "versions", lambda osdi: records.manifest["versions"])
    return calls


def test_rerun_of_unchanged_records_passes(case_spec, records_root, recorded_rerun):
    assert power.ci_rerun(case_spec, records_root) == []
    assert recorded_rerun == ["!CLK & D & !Q", ("CLK", "D & Q", [3])]


def shift_fields(line, indices, delta):
    fields = line.split(",")
    for index in indices:
        fields[index] = f"{float(fields[index]) + delta:.6g}"
    return ",".join(fields)


@pytest.mark.parametrize("filename, start, indices, delta, words", [
    ("leakage.csv", "0,1,0,", [4, 7], 3.5, "leakage vdd_pw"),
    ("leakage.csv", "0,1,0,", [4, 7], -3.5, "leakage total_pw"),
    ("leakage.csv", "0,1,0,", [6, 7], 1.1, "leakage d_pw"),
    ("pin_energy.csv", "CLK,rise,D & Q,40,", [4], 0.011, "rise energy_fj"),
])
def test_changed_record_fails_rerun(case_spec, records_root, recorded_rerun, filename, start, indices, delta, words):
    replace_line(record(records_root, filename), start, lambda line: shift_fields(line, indices, delta))
    problems = power.ci_rerun(case_spec, records_root)
    assert problems
    assert any(words in problem for problem in problems)
    assert not any("RecordError" in problem for problem in problems)


@pytest.mark.parametrize("name", ["leakage header", "missing state", "leakage number", "missing file"])
def test_garbled_record_fails_rerun(case_spec, records_root, recorded_rerun, name):
    filename, garble = GARBLES[name]
    garble(record(records_root, filename))
    problems = power.ci_rerun(case_spec, records_root)
    assert len(problems) == 2
    assert all("RecordError" in problem for problem in problems)


def test_other_versions_fail_rerun(case_spec, records_root, recorded_rerun, monkeypatch):
    monkeypatch.setattr(spice, "versions", lambda osdi: {"ngspice": "44", "osdi": "bsimcmg.osdi sha256:0"})
    problems = power.ci_rerun(case_spec, records_root)
    assert len(problems) == 2 and all("recorded under" in problem for problem in problems)


def test_rerun_without_points_fails(case_spec, records_root):
    del case_spec["profiles"]["ci"]["leakage_points"]
    assert power.ci_rerun(case_spec, records_root) == ["[profiles.ci] has no leakage_points"]


@pytest.mark.parametrize("recorded, new, passes", [
    (200.0, 201.99, True), (200.0, 198.01, True), (200.0, 202.01, False), (200.0, 197.99, False),
    (50.0, 50.99, True), (50.0, 49.01, True), (50.0, 51.01, False), (50.0, 48.99, False),
])
def test_rerun_limit(recorded, new, passes):
    assert power.within(new, recorded, 1, 1) is passes


# CLOCK GATE
ICG = "ICGx1_ASAP7_75t_R"
ICG_CASES = {
    ("CLK", "!ENA & !SE & !GCLK", ("rise", "fall")),
    ("ENA", "CLK & !SE & GCLK", ("fall", "rise")),
    ("ENA", "CLK & !SE & !GCLK", ("rise", "fall")),
    ("SE", "CLK & !ENA & GCLK", ("fall", "rise")),
    ("SE", "CLK & !ENA & !GCLK", ("rise", "fall")),
    ("ENA", "!CLK & !SE & !GCLK", ("rise", "fall")),
    ("SE", "!CLK & !ENA & !GCLK", ("rise", "fall")),
}


@pytest.mark.parametrize("name", ["ICGx1_ASAP7_75t_R", "ICGx3_ASAP7_75t_R"])
def test_clock_gate_states(name):
    states = power.leakage_states(cell(name))
    assert len(states) == 12
    assert sum(state.transparent for state in states) == 4
    for state in states:
        levels = dict(state.levels)
        assert state.transparent == (levels["CLK"] == 0)
        if state.transparent:
            assert state.stored == levels["ENA"] | levels["SE"]
            assert levels["GCLK"] == 0
        else:
            assert levels["GCLK"] == state.stored
        assert sum(power.when_holds(state.when, other.levels) for other in states) == 1
    assert "CLK & !ENA & !SE & GCLK" in [state.when for state in states]
    assert power.leakage_columns(cell(name))[:6] == ["CLK", "ENA", "SE", "GCLK", "IQ", "when"]


def test_hidden_stored_value_is_read_out_with_clk_high():
    logic = cells.logic(cell(ICG))
    for state in power.leakage_states(cell(ICG)):
        shown = power.readout(logic, state)
        assert (shown is None) is (not state.transparent)
        if shown:
            assert shown == (1, state.stored)
    assert all(power.readout(cells.logic(cell()), state) is None for state in power.leakage_states(cell()))


def pwl_points(value):
    """(time, level) corners of a source, with the edge ramp taken as zero."""
    if not value.startswith("PWL("):
        return [(0.0, float(value))]
    words = [re.sub(r"[{}]|\+ramp", "", word) for word in value[4:-1].split()]
    return [(float(words[i]), float(words[i + 1])) for i in range(0, len(words), 2)]


def first_move(value):
    points = pwl_points(value)
    return next((start for (start, level), (_, after) in zip(points, points[1:]) if after != level), math.inf)


@pytest.mark.parametrize("corner_name", ["tt_0p70v_25c", "tt_0p50v_25c"])
def test_state_setting_holds_clk_low_first(corner_name):
    spec = specification.load()
    corner = specification.corner(spec, corner_name)
    settings = power.corner_settings(spec, corner, cell(ICG))
    vdd = corner["vdd"]
    settle = spec["nominal"]["settle_ps"][corner_name] * 1e-12
    for state in power.leakage_states(cell(ICG)):
        sources = dict(power.state_sources(cell(ICG), state, vdd, settings))
        assert list(sources) == ["CLK", "ENA", "SE"]
        assert pwl_points(sources["CLK"])[0] == (0.0, 0.0)
        clock = first_move(sources["CLK"])
        assert clock >= settle
        loaded = [pwl_points(sources[pin])[0][1] > vdd / 2 for pin in ("ENA", "SE")]
        assert int(any(loaded)) == state.stored
        for pin in ("ENA", "SE"):
            assert first_move(sources[pin]) > clock
            assert pwl_points(sources[pin])[-1][1] == pytest.approx(state.level(pin) * vdd)
        if not state.transparent:
            assert pwl_points(sources["CLK"])[2][1] == pytest.approx(vdd)


@pytest.mark.parametrize("shortfall, passes", [(0, True), (1, False)])
def test_open_time_below_the_nominal_settle_fails(shortfall, passes):
    spec = specification.load()
    corner = specification.corner(spec, CORNER)
    settle = spec["nominal"]["settle_ps"][CORNER]
    settings = dict(power.corner_settings(spec, corner), load_ps=settle - shortfall)
    if passes:
        power.check_open_time(spec, corner, settings)
    else:
        with pytest.raises(specification.SpecError, match="settle"):
            power.check_open_time(spec, corner, settings)


def test_clock_gate_passive_cases_leave_gclk_alone():
    logic = cells.logic(cell(ICG))
    cases = power.energy_cases(cell(ICG))
    assert {(case.pin, case.when, case.edges) for case in cases} == ICG_CASES
    assert len(set(power.energy_tables(cell(ICG)))) == 14
    for case in cases:
        levels = dict(case.levels)
        stored = levels["ENA"] | levels["SE"]
        gclk = logic.output_level(levels, stored)
        assert (stored, gclk) == (case.stored, case.output)
        assert power.when_holds(case.when, dict(levels, GCLK=gclk))
        for edge in case.edges:
            levels[case.pin] = int(edge == "rise")
            if levels["CLK"] == 0:
                stored = levels["ENA"] | levels["SE"]
            assert logic.output_level(levels, stored) == gclk
        assert levels == dict(case.levels) and stored == case.stored

    # with ENA high the opening and closing CLK edges would move GCLK
    assert logic.output_level({"CLK": 0, "ENA": 1, "SE": 0}, 1) != logic.output_level({"CLK": 1, "ENA": 1, "SE": 0}, 1)
    assert not any(case.pin == "CLK" and dict(case.levels)["ENA"] for case in cases)


def test_clock_gate_energy_sources_hold_clk_low_first():
    spec = specification.load()
    corner = specification.corner(spec, CORNER)
    settings = power.corner_settings(spec, corner, cell(ICG))
    timing = power.energy_timing(settings, [1e-11])
    settle = spec["nominal"]["settle_ps"][CORNER] * 1e-12
    for case in power.energy_cases(cell(ICG)):
        sources = dict(power.energy_sources(cell(ICG), case, corner["vdd"], settings, timing))
        assert pwl_points(sources["CLK"])[0] == (0.0, 0.0)
        assert first_move(sources["CLK"]) >= settle
        assert first_move(sources[case.pin]) == pytest.approx(timing["first"])
        for pin in ("ENA", "SE"):
            if pin != case.pin:
                assert first_move(sources[pin]) == math.inf


ICG_CORNER = "tt_0p70v_25c"


def icg_record(root, name):
    return root / ICG / ICG_CORNER / name


def test_clock_gate_case_reads(records_root):
    records = power.read_records(cell(ICG), ICG_CORNER, records_root)
    assert [state.when for state in records.states] == [state.when for state in power.leakage_states(cell(ICG))]
    assert records.mean_pw == pytest.approx(sum(state.power_pw for state in records.states) / 12)
    assert len(records.energy) == 14
    assert all(len(values) == len(records.slews) for values in records.energy.values())
    assert records.state("!CLK & ENA & !SE & !GCLK").stored == 1
    assert records.state("!CLK & ENA & !SE & !GCLK").levels == {"CLK": 0, "ENA": 1, "SE": 0, "GCLK": 0}


def flip_stored(line):
    fields = line.split(",")
    fields[4] = "0" if fields[4] == "1" else "1"
    return ",".join(fields)


def garble_icg_number(line):
    fields = line.split(",")
    fields[6] = fields[6] + "x"
    return ",".join(fields)


ICG_GARBLES = {
    "stored value": ("leakage.csv", lambda path: replace_line(path, "0,1,0,0,", flip_stored)),
    "no stored column": ("leakage.csv", lambda path: replace_line(path, "CLK,", rename_column(",IQ,", ","))),
    "missing state": ("leakage.csv", lambda path: drop_line(path, "1,0,0,1,")),
    "leakage number": ("leakage.csv", lambda path: replace_line(path, "1,1,1,1,", garble_icg_number)),
    "latch when": ("leakage.csv", lambda path: replace_line(path, "0,0,0,0,", rename_column("!ENA & !SE", "!D"))),
    "energy when": ("pin_energy.csv", lambda path: replace_line(path, "ENA,rise,!CLK", rename_column("!SE", "!ENA"))),
    "energy point": ("pin_energy.csv", lambda path: drop_line(path, "SE,fall,CLK & !ENA & GCLK,")),
    "energy number": ("pin_energy.csv", lambda path: replace_line(path, "CLK,rise", garble_number)),
    "manifest": ("manifest.json", lambda path: path.write_text(path.read_text()[:-30])),
    "missing file": ("pin_energy.csv", lambda path: path.unlink()),
}


@pytest.mark.parametrize("name", ICG_GARBLES)
def test_garbled_clock_gate_record_fails_reader(records_root, name):
    filename, garble = ICG_GARBLES[name]
    garble(icg_record(records_root, filename))
    with pytest.raises(RecordError):
        power.read_records(cell(ICG), ICG_CORNER, records_root)


@pytest.fixture
def icg_spec():
    spec = copy.deepcopy(specification.load())
    spec["profiles"]["ci"]["leakage_points"] = [
        {"cell": ICG, "corner": ICG_CORNER, "state": "!CLK & ENA & !SE & !GCLK"},
        {"cell": ICG, "corner": ICG_CORNER, "pin": "ENA", "when": "!CLK & !SE & !GCLK", "slew": 3},
    ]
    return spec


def test_rerun_of_unchanged_clock_gate_records_passes(icg_spec, records_root, recorded_rerun):
    assert power.ci_rerun(icg_spec, records_root) == []
    assert recorded_rerun == ["!CLK & ENA & !SE & !GCLK", ("ENA", "!CLK & !SE & !GCLK", [3])]


@pytest.mark.parametrize("filename, start, indices, delta, words", [
    ("leakage.csv", "0,1,0,0,1,", [6, 10], 3.5, "leakage vdd_pw"),
    ("leakage.csv", "0,1,0,0,1,", [8, 10], 1.1, "leakage ena_pw"),
    ("pin_energy.csv", "ENA,rise,!CLK & !SE & !GCLK,40,", [4], -0.011, "rise energy_fj"),
    ("pin_energy.csv", "ENA,fall,!CLK & !SE & !GCLK,40,", [4, 5], 0.011, "fall vdd_fj"),
])
def test_changed_clock_gate_record_fails_rerun(icg_spec, records_root, recorded_rerun, filename, start, indices,
                                               delta, words):
    replace_line(icg_record(records_root, filename), start, lambda line: shift_fields(line, indices, delta))
    problems = power.ci_rerun(icg_spec, records_root)
    assert problems
    assert any(words in problem for problem in problems)
    assert not any("RecordError" in problem for problem in problems)


# CLOCK GATE BENCH
def test_clock_gate_settings_override_only_their_kind():
    spec = specification.load()
    corner = specification.corner(spec, CORNER)
    plain = power.corner_settings(spec, corner)
    assert power.corner_settings(spec, corner, cell()) == plain
    gate = power.corner_settings(spec, corner, cell(ICG))
    table = spec["leakage"]["clock_gate"]
    assert gate["state_max_step_ps"] == table["state_max_step_ps"][CORNER]
    assert gate["resistor_floor_ohm"] == table["resistor_floor_ohm"]
    assert {key: value for key, value in gate.items() if key not in table} == {
        key: value for key, value in plain.items() if key not in table}


@pytest.mark.parametrize("change, words", [
    (lambda table: table.update(settle_pct=2), "unknown keys"),
    (lambda table: table.pop("energy_coarse_step_ps"), "together"),
    (lambda table: table.update(edge_gap_ps={"tt_0p50v_25c": 20000}), "no value for tt_0p70v_25c"),
])
def test_bad_clock_gate_table_fails(change, words):
    spec = copy.deepcopy(specification.load())
    change(spec["leakage"]["clock_gate"])
    with pytest.raises(specification.SpecError, match=words):
        power.corner_settings(spec, specification.corner(spec, CORNER), cell(ICG))


def test_resistor_floor():
    text = "* cell\nr1 a b 1e-05\nR2 a c 0.01\nr3 b c 0.0100001\nr4 c d 9.999e-3\nc1 a 0 1f\n"
    floored, raised = power.raise_resistors(text, 0.01)
    assert raised == 2
    assert floored.splitlines() == ["* cell", "r1 a b 0.01", "R2 a c 0.01", "r3 b c 0.0100001", "r4 c d 0.01",
                                    "c1 a 0 1f"]
    for line in ("r5 a b", "r5 a b 1k m=2", "r5 a b tenohm"):
        with pytest.raises(KitError, match="resistor line"):
            power.raise_resistors(line + "\n", 0.01)


def test_clock_gate_netlist_has_no_resistance_below_the_floor():
    path, raised = power.bench_netlist(ICG, 0.01)
    assert raised > 0
    values = [spice.spice_number(line.split()[3]) for line in path.read_text().splitlines()
              if line[:1] in ("r", "R")]
    assert min(values) == pytest.approx(0.01)
    assert power.bench_netlist(CELL)[0] == (power.KIT_DIR / f"{CELL}.sp").resolve()


def test_edge_grid():
    grid = power.edge_grid([1e-9, 5e-9], 1.05e-12, 0.25e-12)
    assert grid[:6] == pytest.approx([1e-9, 1.00025e-9, 1.0005e-9, 1.00075e-9, 1.001e-9, 1.00125e-9])
    assert len(grid) == 12 and grid[6] == pytest.approx(5e-9)
    assert len(power.edge_grid([0.0], 1e-12, 0.25e-12)) == 5


def test_gridded_energy_deck_takes_one_slew_point():
    from opvar import liberty

    spec = specification.load()
    corner = specification.corner(spec, CORNER)
    case = power.energy_cases(cell(ICG))[0]
    deck, expected, ramps = power.energy_deck(spec, ICG, corner, case, [2], liberty.kit_header(spec))
    assert "VGRID grid 0 PWL(0 0" in deck and list(ramps) == [2]
    with pytest.raises(KitError, match="one slew point"):
        power.energy_deck(spec, ICG, corner, case, [2, 3], liberty.kit_header(spec))


# FLIP-FLOPS
DFF = "DFFHQNx2_ASAP7_75t_R"
SDFF = "SDFHx1_ASAP7_75t_R"
DFF_CASES = {
    ("CLK", "D & !QN", ("rise", "fall")),
    ("CLK", "!D & QN", ("rise", "fall")),
    ("D", "!CLK & !QN", ("fall", "rise")),
    ("D", "!CLK & QN", ("rise", "fall")),
    ("D", "CLK & !QN", ("fall", "rise")),
    ("D", "CLK & QN", ("rise", "fall")),
}


@pytest.mark.parametrize("name, count", [(DFF, 8), (SDFF, 32)])
def test_flip_flop_states(name, count):
    logic = cells.logic(cell(name))
    states = power.leakage_states(cell(name))
    assert len(states) == count
    combinations = set()
    for state in states:
        levels = dict(state.levels)
        assert not state.transparent
        assert levels["QN"] == 1 - state.stored
        combinations.add(tuple(levels[pin] for pin in logic.inputs) + (state.stored,))
        assert sum(power.when_holds(state.when, other.levels) for other in states) == 1
    assert combinations == set(itertools.product((0, 1), repeat=len(logic.inputs) + 1))
    assert power.leakage_columns(cell(name))[:len(logic.inputs) + 2] == list(logic.inputs) + ["QN", "when"]
    assert all(power.readout(logic, state) is None for state in states)


def level_at(value, time):
    """Level of a source at a time, with every edge ramp taken as zero."""
    return [level for start, level in pwl_points(value) if start <= time][-1]


def moves(value):
    points = pwl_points(value)
    return [start for (start, level), (_, after) in zip(points, points[1:]) if after != level]


@pytest.mark.parametrize("name", [DFF, SDFF])
@pytest.mark.parametrize("corner_name", ["tt_0p70v_25c", "tt_0p50v_25c"])
def test_flip_flop_state_clocks_the_value_in_first(name, corner_name):
    spec = specification.load()
    corner = specification.corner(spec, corner_name)
    settings = power.corner_settings(spec, corner, cell(name))
    timing = power.state_timing(settings, True)
    ramp = settings["setup_ramp_ps"] * 1e-12
    vdd = corner["vdd"]
    settle = spec["nominal"]["settle_ps"][corner_name] * 1e-12
    logic = cells.logic(cell(name))
    states = power.leakage_states(cell(name))
    assert {state.stored for state in states} == {0, 1}
    for state in states:
        sources = dict(power.state_sources(cell(name), state, vdd, settings))
        assert list(sources) == list(logic.inputs)
        rise = first_move(sources["CLK"])
        assert rise >= settle and rise == pytest.approx(timing["close"])
        assert level_at(sources["CLK"], 0.0) == 0.0
        assert level_at(sources["CLK"], rise + 1.01 * ramp) == pytest.approx(vdd)
        captured = {pin: round(level_at(sources[pin], rise) / vdd) for pin in logic.data}
        assert captured["D"] == state.stored and logic.captured(captured) == state.stored
        if name == SDFF:
            assert captured["SE"] == 0
        later = [start for pin in logic.inputs for start in moves(sources[pin]) if start > rise]
        assert all(start >= rise + 2 * ramp for start in later)
        if not state.level("CLK"):
            fall = moves(sources["CLK"])[1]
            assert all(start > fall + ramp for pin in logic.data for start in moves(sources[pin]))
        for pin in logic.inputs:
            assert len(moves(sources[pin])) <= (2 if pin == "CLK" else 1)
            assert level_at(sources[pin], timing["settled"]) == pytest.approx(state.level(pin) * vdd)
        assert timing["settled"] > max(later + [rise]) + ramp


def passive(logic, pin, levels, stored, edges):
    """QN through the edges by the rising-edge rule, independent of power.flip_flop_case."""
    levels, values = dict(levels), [stored]
    for edge in edges:
        if pin == "CLK" and edge == "rise":
            select = levels.get("SE", 0)
            stored = levels["SI"] if select else levels["D"]
        levels[pin] = int(edge == "rise")
        values.append(stored)
    return len(set(values)) == 1


@pytest.mark.parametrize("name", [DFF, SDFF])
def test_flip_flop_energy_cases_leave_qn_alone(name):
    logic = cells.logic(cell(name))
    cases = power.energy_cases(cell(name))
    if name == DFF:
        assert {(case.pin, case.when, case.edges) for case in cases} == DFF_CASES
    else:
        assert len(cases) == 14
        assert ("SE", "!CLK & D & !SI & !QN", ("rise", "fall")) in {(case.pin, case.when, case.edges) for case in cases}
    assert len(set(power.energy_tables(cell(name)))) == 2 * len(cases)
    assert {case.pin for case in cases} == set(logic.inputs)
    for case in cases:
        levels = dict(case.levels)
        assert case.output == 1 - case.stored
        assert passive(logic, case.pin, levels, case.stored, case.edges)
        assert power.when_holds(case.when, dict(levels, QN=case.output))
        assert case.edges == (("fall", "rise") if levels[case.pin] else ("rise", "fall"))
        if case.pin == "CLK":
            assert logic.captured(levels) == case.stored


@pytest.mark.parametrize("name, pin, levels, stored, edges, words", [
    (DFF, "CLK", {"CLK": 0, "D": 0}, 1, ("rise", "fall"), "moves QN"),
    (DFF, "CLK", {"CLK": 0, "D": 1}, 0, ("rise", "fall"), "moves QN"),
    (SDFF, "CLK", {"CLK": 0, "D": 1, "SE": 1, "SI": 0}, 1, ("rise", "fall"), "moves QN"),
    (DFF, "D", {"CLK": 0, "D": 1}, 1, ("rise", "fall"), "do not start"),
])
def test_flip_flop_case_that_moves_qn_is_refused(name, pin, levels, stored, edges, words):
    logic = cells.logic(cell(name))
    if words == "moves QN":
        assert not passive(logic, pin, levels, stored, edges)
    with pytest.raises(KitError, match=words):
        power.flip_flop_case(logic, pin, levels, stored, edges)
    flipped = dict(levels, **{pin: 1 - levels[pin]})
    if words == "do not start":
        assert power.flip_flop_case(logic, pin, flipped, stored, edges).pin == pin
    else:
        assert power.flip_flop_case(logic, pin, levels, 1 - stored, edges).output == stored


@pytest.mark.parametrize("name", [DFF, SDFF])
def test_flip_flop_energy_sources_clock_the_value_in_first(name):
    spec = specification.load()
    corner = specification.corner(spec, CORNER)
    settings = power.corner_settings(spec, corner, cell(name))
    timing = power.energy_timing(settings, [1e-11], True)
    vdd = corner["vdd"]
    logic = cells.logic(cell(name))
    for case in power.energy_cases(cell(name)):
        sources = dict(power.energy_sources(cell(name), case, vdd, settings, timing))
        assert list(sources) == list(logic.inputs)
        assert first_move(sources["CLK"]) == pytest.approx(timing["close"])
        captured = {pin: round(level_at(sources[pin], timing["close"]) / vdd) for pin in logic.data}
        assert logic.captured(captured) == case.stored
        for pin, level in case.levels:
            assert level_at(sources[pin], timing["first"] - 1e-15) == pytest.approx(level * vdd)
            after = [start for start in moves(sources[pin]) if start > timing["close"] + 1e-15]
            if pin == case.pin:
                assert after[-2:] == pytest.approx([timing["first"], timing["second"]])
            else:
                assert all(start < timing["first"] for start in after)
        assert timing["first"] - timing["data"] == pytest.approx(settings["edge_gap_ps"] * 1e-12)


def test_flip_flop_quiet_transient_holds_clk_low_states():
    spec = specification.load()
    corner = specification.corner(spec, CORNER)
    logic = cells.logic(cell(DFF))
    states = {state.when: state for state in power.leakage_states(cell(DFF))}
    held = {when for when, state in states.items() if power.quiet_held(logic, state)}
    assert held == {when for when in states if when.startswith("!CLK")}
    deck, expected = power.quiet_deck(spec, DFF, corner, states["!CLK & D & QN"])
    assert "VGRID grid 0 PWL(0 0" in deck and expected == ["q_first", "q_late", "q_out"]
    assert re.search(r"^VCLK clk 0 PWL\(", deck, re.M) and re.search(r"^VD d 0 PWL\(", deck, re.M)
    with pytest.raises(KitError, match="transparent"):
        power.quiet_deck(spec, DFF, corner, states["CLK & D & QN"])
    latch_states = power.leakage_states(cell())
    assert [power.quiet_held(cells.logic(cell()), state) for state in latch_states] == [
        state.transparent for state in latch_states]


def test_flip_flop_study_runs_the_quiet_transient_the_build_repeats():
    spec = copy.deepcopy(specification.load())
    named = {entry["cell"]: entry["state"] for entry in spec["profiles"]["ci"]["quiet_states"]}
    for name in (DFF, SDFF):
        states = power.leakage_states(cell(name))
        assert [states[i].when for i in power.quiet_runs(spec, cell(name))] == [named[name]]
    latch_states = power.leakage_states(cell())
    assert power.quiet_runs(spec, cell()) == [i for i, state in enumerate(latch_states) if state.transparent]
    entries = spec["profiles"]["ci"]["quiet_states"]
    for change in ("CLK & D & QN", "CLK & D & Q", None, "twice"):
        trial = [dict(entry) for entry in entries if entry["cell"] != DFF]
        if change == "twice":
            trial += [{"cell": DFF, "state": "!CLK & D & QN"}, {"cell": DFF, "state": "!CLK & !D & QN"}]
        elif change:
            trial.append({"cell": DFF, "state": change})
        spec["profiles"]["ci"]["quiet_states"] = trial
        with pytest.raises(specification.SpecError, match="quiet_states"):
            power.quiet_runs(spec, cell(DFF))


def test_flip_flop_settings_override_only_the_step():
    spec = specification.load()
    corner = specification.corner(spec, CORNER)
    plain = power.corner_settings(spec, corner)
    flip_flop = power.corner_settings(spec, corner, cell(DFF))
    assert {key for key in plain if plain[key] != flip_flop[key]} <= {"state_max_step_ps"}
    assert flip_flop["state_max_step_ps"] == spec["leakage"]["flip_flop"]["state_max_step_ps"][CORNER]


# FLIP-FLOP STAND-IN
@pytest.fixture
def flip_flop_stand_in(tmp_path, monkeypatch):
    (tmp_path / "kit").mkdir()
    shutil.copy(CASES / f"{DFF}.sp", tmp_path / "kit" / f"{DFF}.sp")
    monkeypatch.setattr(power, "KIT_DIR", tmp_path / "kit")
    text = (CASES / f"{DFF}.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param"))
    return {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}


@pytest.mark.spice
def test_flip_flop_leakage_of_resistors_by_hand(flip_flop_stand_in, tmp_path):
    spec = specification.load()
    vdd = specification.corner(spec, CORNER)["vdd"]
    assert flip_flop_stand_in["vrail"] == vdd
    states = {state.when: state for state in power.leakage_states(cell(DFF))}
    supply = vdd ** 2 / flip_flop_stand_in["rleak"] / 1e-12
    gate = vdd ** 2 / flip_flop_stand_in["rgate"] / 1e-12

    # D moves after the capture in both states, so QN holds only if the value was clocked in first
    for when, data in (("!CLK & D & QN", 1), ("CLK & !D & !QN", 0)):
        row, _ = power.run_state(spec, DFF, CORNER, states[when], tmp_path / when.replace(" ", ""))
        assert row["vdd_pw"] == pytest.approx(supply, rel=1e-3)
        assert row["d_pw"] == pytest.approx(data * gate, rel=1e-3, abs=1e-3)
        assert row["clk_pw"] == pytest.approx(0.0, abs=1e-3)
        assert row["total_pw"] == pytest.approx(supply + data * gate, rel=1e-3)
        assert row["levels_v"]["operating_point"] == pytest.approx(states[when].level("QN") * vdd, abs=1e-3)
    quiet, _ = power.run_quiet(spec, DFF, CORNER, states["!CLK & D & QN"], tmp_path / "quiet")
    assert quiet["first_pw"] == pytest.approx(supply + gate, rel=1e-3)


@pytest.mark.spice
def test_flip_flop_pin_energy_of_a_capacitor_by_hand(flip_flop_stand_in, tmp_path):
    spec = specification.load()
    vdd = specification.corner(spec, CORNER)["vdd"]
    cases = {(case.pin, case.when): case for case in power.energy_cases(cell(DFF))}
    rows, _ = power.run_energy(spec, DFF, CORNER, cases[("D", "CLK & QN")], [0], tmp_path / "data")
    half = flip_flop_stand_in["cgate"] * vdd ** 2 / 2 / 1e-15
    energy = {row["edge"]: row for row in rows}
    assert energy["rise"]["energy_fj"] == pytest.approx(half, rel=0.01)
    assert energy["fall"]["energy_fj"] == pytest.approx(-half, rel=0.01)
    assert energy["rise"]["vdd_fj"] == pytest.approx(0.0, abs=1e-4)
    rows, _ = power.run_energy(spec, DFF, CORNER, cases[("CLK", "D & !QN")], [0], tmp_path / "clock")
    for row in rows:
        assert row["energy_fj"] == pytest.approx(0.0, abs=1e-4)
        assert row["d_fj"] == pytest.approx(0.0, abs=1e-4)


# FLIP-FLOP RECORDS
def dff_record(root, name):
    return root / DFF / CORNER / name


def test_flip_flop_case_reads(records_root):
    records = power.read_records(cell(DFF), CORNER, records_root)
    assert [state.when for state in records.states] == [state.when for state in power.leakage_states(cell(DFF))]
    assert records.mean_pw == pytest.approx(sum(state.power_pw for state in records.states) / 8)
    assert len(records.energy) == 12
    assert all(len(values) == len(records.slews) for values in records.energy.values())
    assert records.state("!CLK & D & QN").stored == 0
    assert records.state("!CLK & D & QN").levels == {"CLK": 0, "D": 1, "QN": 1}


def flip_qn(line):
    fields = line.split(",")
    fields[2] = "0" if fields[2] == "1" else "1"
    return ",".join(fields)


DFF_GARBLES = {
    "QN level": ("leakage.csv", lambda path: replace_line(path, "0,1,1,", flip_qn)),
    "stored column": ("leakage.csv", lambda path: replace_line(path, "CLK,", rename_column(",QN,", ",QN,IQ,"))),
    "missing state": ("leakage.csv", lambda path: drop_line(path, "1,0,1,")),
    "leakage number": ("leakage.csv", lambda path: replace_line(path, "0,0,0,", garble_number)),
    "state twice": ("leakage.csv", twice),
    "energy when": ("pin_energy.csv",
                    lambda path: replace_line(path, "CLK,rise,D & !QN,5,", rename_column("!QN", "QN"))),
    "energy point": ("pin_energy.csv", lambda path: drop_line(path, "D,fall,CLK & !QN,80,")),
    "energy number": ("pin_energy.csv", lambda path: replace_line(path, "D,rise", garble_number)),
    "manifest": ("manifest.json", lambda path: path.write_text(path.read_text()[:-30])),
    "missing file": ("pin_energy.csv", lambda path: path.unlink()),
}


@pytest.mark.parametrize("name", DFF_GARBLES)
def test_garbled_flip_flop_record_fails_reader(records_root, name):
    filename, garble = DFF_GARBLES[name]
    garble(dff_record(records_root, filename))
    with pytest.raises(RecordError):
        power.read_records(cell(DFF), CORNER, records_root)


@pytest.fixture
def dff_spec():
    spec = copy.deepcopy(specification.load())
    spec["profiles"]["ci"]["leakage_points"] = [
        {"cell": DFF, "corner": CORNER, "state": "!CLK & D & QN"},
        {"cell": DFF, "corner": CORNER, "pin": "CLK", "when": "D & !QN", "slew": 3},
    ]
    return spec


def test_rerun_of_unchanged_flip_flop_records_passes(dff_spec, records_root, recorded_rerun):
    assert power.ci_rerun(dff_spec, records_root) == []
    assert recorded_rerun == ["!CLK & D & QN", ("CLK", "D & !QN", [3])]


@pytest.mark.parametrize("filename, start, indices, delta, words", [
    ("leakage.csv", "0,1,1,", [4, 7], 3.5, "leakage vdd_pw"),
    ("pin_energy.csv", "CLK,fall,D & !QN,40,", [4, 5], -0.011, "fall vdd_fj"),
])
def test_changed_flip_flop_record_fails_rerun(dff_spec, records_root, recorded_rerun, filename, start, indices,
                                              delta, words):
    replace_line(dff_record(records_root, filename), start, lambda line: shift_fields(line, indices, delta))
    problems = power.ci_rerun(dff_spec, records_root)
    assert problems
    assert any(words in problem for problem in problems)
    assert not any("RecordError" in problem for problem in problems)

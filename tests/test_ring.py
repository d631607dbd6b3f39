import copy
import functools
import re
from pathlib import Path

import numpy as np
import pytest

from opvar import ring, runner
from opvar import spec as specification
from opvar.runner import scan
from opvar.spice import ToolFailure

INPUTS = "0123456789abcdef"   # the hash of a shard's inputs, opaque to the runner

CASES = Path(__file__).parent / "cases" / "ring"
SPEC = specification.load()
LIMITS = SPEC["limits"]
GEOMETRY = ring.Geometry(11, 5)


def synthetic(rise, fall, geometry=GEOMETRY, noise=0.0, seed=1):
    """Per-setting measurements of a ring whose element delays are known."""
    rng = np.random.default_rng(seed)
    settings = []
    for s in range(geometry.elements):
        members = geometry.members(s)
        n = len(members)
        period = sum(rise[e] + fall[e] for e in members)
        highs = []
        for m in range(n):
            highs.append(sum(rise[members[(m + j) % n]] if j % 2 == 0 else fall[members[(m + j) % n]] for j in range(n)))
        settings.append({
            "setting": s, "members": members,
            "p": period + rng.normal(0, noise), "pskip": period,
            "h": [h + rng.normal(0, noise) for h in highs],
            "element_r": [rise[e] for e in members], "element_f": [fall[e] for e in members],
        })
    return settings


RISE = 70 + np.arange(11) * 0.7
FALL = 82 - np.arange(11) * 0.45


# SOLVER
def test_solver_exact_on_unequal_edges():
    solved = ring.solve(synthetic(RISE, FALL), GEOMETRY, 22)
    assert solved["rank"] == 22
    assert np.allclose(solved["r"], RISE, atol=1e-9)
    assert np.allclose(solved["f"], FALL, atol=1e-9)
    assert solved["max_residual"] < 1e-9


def test_solver_with_noise():
    solved = ring.solve(synthetic(RISE, FALL, noise=0.1), GEOMETRY, 22)
    assert np.max(np.abs(solved["r"] - RISE)) < 0.3
    assert np.max(np.abs(solved["f"] - FALL)) < 0.3
    assert 0.02 < solved["rms_residual"] < 0.2


def test_period_only_solve_gives_edge_sums():
    sums = ring.solve_periods(synthetic(RISE, FALL), GEOMETRY)
    assert np.allclose(sums, RISE + FALL)


@pytest.mark.parametrize("elements, length", [(10, 5), (9, 3), (12, 4)])
def test_geometry_sharing_a_factor_is_rejected_for_rank(elements, length):
    geometry = ring.Geometry(elements, length)
    rise, fall = 70 + np.arange(elements) * 0.1, 80 + np.zeros(elements)
    with pytest.raises(ring.RankError, match="rank"):
        ring.solve(synthetic(rise, fall, geometry), geometry)


def test_system_rank_and_shape():
    matrix = ring.system(GEOMETRY)
    assert matrix.shape == (66, 22)
    assert np.linalg.matrix_rank(matrix) == 22


# CHECKS PER SETTING
def test_consistent_setting_passes():
    for entry in synthetic(RISE, FALL):
        ring.check_setting(entry, LIMITS)


def test_harmonic_mode_record_is_rejected():
    entry = synthetic(RISE, FALL)[3]
    # three edges running: the node period is a third of the edge's lap
    entry["p"] = entry["pskip"] = (sum(entry["element_r"]) + sum(entry["element_f"])) / 3
    with pytest.raises(ring.CircuitOutcome, match="setting 3") as outcome:
        ring.check_setting(entry, LIMITS)
    assert outcome.value.kind == "harmonic mode"


def test_period_sum_just_inside_and_just_past():
    entry = synthetic(RISE, FALL)[0]
    direct = sum(entry["element_r"]) + sum(entry["element_f"])
    entry["p"] = entry["pskip"] = direct / 1.0099
    ring.check_setting(entry, LIMITS)
    entry["p"] = entry["pskip"] = direct / 1.0102
    with pytest.raises(ring.CircuitOutcome, match="harmonic"):
        ring.check_setting(entry, LIMITS)


def test_settling_just_inside_and_just_past():
    entry = synthetic(RISE, FALL)[5]
    entry["pskip"] = entry["p"] * 1.00099
    ring.check_setting(entry, LIMITS)
    entry["pskip"] = entry["p"] * 1.00101
    with pytest.raises(ring.CircuitOutcome, match="setting 5: skipped period") as outcome:
        ring.check_setting(entry, LIMITS)
    assert outcome.value.kind == "not settled"


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, "765"])
def test_missing_or_garbled_period_fails(value):
    entry = synthetic(RISE, FALL)[2]
    entry["pskip"] = value
    with pytest.raises(ToolFailure, match="setting 2"):
        ring.check_setting(entry, LIMITS)


# RECORDED OUTPUT
# tests/cases/ring/make_cases.py regenerates these from the current deck
def recorded(name="ref_tt_0p50v_25c_s0_sample0.out", only=None):
    text = (CASES / name).read_text()
    names = []
    for s in range(11) if only is None else only:
        _, setting_names = ring.measures(s, GEOMETRY, False, 0.25, 1e-10, 1, 1, 1)
        names.extend(setting_names)
    return text, names


def parse(text, names):
    failed = scan(text, names)
    if failed:
        raise ring.long_stop_failure(failed, names, 1.2e-9, 1.8e-9)
    return ring.settings_from(ring.read_values(text, names), GEOMETRY, False, 1, 1, 1)


def test_recorded_reference_sample_solves():
    settings = parse(*recorded())
    for entry in settings:
        ring.check_setting(entry, LIMITS)
    row = dict(ring.evaluate(settings, GEOMETRY, SPEC), sample=0)
    assert row["rank"] == 22
    assert ring.uniformity(row, 11, LIMITS) == []
    worst = ring.worst_direct([row], 11, LIMITS)
    assert abs(worst["error"]) < 0.05
    assert 26 < row["derived_r0"] < 27.5


def test_missing_measure_line_fails_the_sample():
    text, names = recorded()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("s7_l3_h3 "))
    with pytest.raises(ToolFailure, match="setting 7: .*s7_l3_h3"):
        parse(text, names)


def test_garbled_measure_line_fails_the_sample():
    text, names = recorded()
    text = text.replace("s4_l3_e6f           =  ", "s4_l3_e6f           =  x")
    with pytest.raises(ToolFailure, match="setting 4: .*s4_l3_e6f"):
        parse(text, names)


def test_failed_launch_lap_voids_the_sample_as_no_oscillation():
    text, names = recorded()
    lines = [line for line in text.splitlines() if not line.startswith(("s9_lap ", "s9_pskip ", "s9_l3_p "))]
    lines.append("Error: measure  s9_lap  when(WHEN) : out of interval")
    lines.append(" meas tran s9_lap when v(in_9)=0.25 rise=2 td=2.120000e-10 failed!")
    lines.append("Error: measure  s9_l3_p  trig : out of interval")
    lines.append(" meas tran s9_l3_p TRIG v(in_9) VAL=0.25 RISE=3 TD=3.18e-10 TARG v(in_9) VAL=0.25 RISE=4 TD=3.18e-10 failed!")
    with pytest.raises(ring.CircuitOutcome, match="setting 9: no lap completed by the long stop 1800 ps") as outcome:
        parse("\n".join(lines), names)
    assert outcome.value.kind == "no oscillation"


# TRIMMED STOP
class Session:
    """Serves recorded outputs in place of ngspice: the first pass, then the long-stop pass."""

    def __init__(self, first, long):
        self.outputs = [first, long]
        self.decks = []

    def __call__(self, deck, folder, osdi, expected):
        self.decks.append(deck)
        text = self.outputs[len(self.decks) - 1]
        return text, scan(text, expected)


def first_pass_with_short_setting():
    """The recorded sample with setting 3 replaced by its run to a stop that ends inside the measured lap."""
    full, _ = recorded()
    short, _ = recorded("ref_tt_0p50v_25c_s0_sample0_short.out", [3])
    kept = [line for line in full.splitlines() if not line.startswith("s3_")]
    return "\n".join(kept) + "\n" + short


def stop_of(deck):
    return float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))


def test_setting_that_ends_short_runs_again_to_the_long_stop(tmp_path):
    shard = ring.Shard("REF", "tt_0p50v_25c", 0.0)
    long, _ = recorded("ref_tt_0p50v_25c_s0_sample0_long.out", [3])
    session = Session(first_pass_with_short_setting(), long)
    row, measurements = ring.simulate(SPEC, shard, 0, tmp_path, session)

    assert len(session.decks) == 2
    assert session.decks[0].count("* SETTING ") == 11 and session.decks[1].count("* SETTING ") == 1
    assert "* SETTING 3" in session.decks[1]
    times = ring.timing(SPEC, "REF", "tt_0p50v_25c")
    assert stop_of(session.decks[0]) == pytest.approx(times["stop"])
    assert stop_of(session.decks[1]) == pytest.approx(ring.timing(SPEC, "REF", "tt_0p50v_25c", margin=2)["stop"])
    assert stop_of(session.decks[1]) > 1.4 * stop_of(session.decks[0])

    assert row["outcome"] == "ok" and row["long_stop_settings"] == 1
    stops = [entry["stop_ps"] for entry in measurements["settings"]]
    assert stops[3] == pytest.approx(1802.0) and stops.count(stops[0]) == 10
    reference = dict(ring.evaluate(parse(*recorded()), GEOMETRY, SPEC))
    assert row["derived_r3"] == pytest.approx(reference["derived_r3"], abs=0.01)


def test_setting_that_ends_short_twice_stops_the_shard(tmp_path):
    shard = ring.Shard("REF", "tt_0p50v_25c", 0.0)
    short, _ = recorded("ref_tt_0p50v_25c_s0_sample0_short.out", [3])
    session = Session(first_pass_with_short_setting(), short)
    with pytest.raises(ToolFailure, match="setting 3: ends short at the stop 1206 ps and again at the long stop 1802 ps"):
        ring.simulate(SPEC, shard, 0, tmp_path, session)
    assert len(session.decks) == 2


def test_full_first_pass_needs_no_second(tmp_path):
    shard = ring.Shard("REF", "tt_0p50v_25c", 0.0)
    session = Session(recorded()[0], None)
    row, _ = ring.simulate(SPEC, shard, 0, tmp_path, session)
    assert len(session.decks) == 1 and row["outcome"] == "ok" and row["long_stop_settings"] == 0


def test_other_ngspice_error_is_a_tool_failure():
    text, names = recorded()
    text += "\nError: unknown subckt: x0dut\n"
    with pytest.raises(ToolFailure, match="unknown subckt"):
        parse(text, names)


def test_failed_measure_of_an_undeclared_name_is_a_tool_failure():
    text, names = recorded()
    text += "\n meas tran s3_bogus WHEN v(in_3)=0.25 RISE=2 failed!\n"
    with pytest.raises(ToolFailure, match="s3_bogus"):
        parse(text, names)


# DECK
def test_deck_closes_one_ring_per_setting():
    shard = ring.Shard("REF", "tt_0p50v_25c", 0.0)
    deck, names = ring.build_deck(SPEC, shard, 0)
    control = deck.split(".control")[1]
    blocks = control.split("* SETTING ")[1:]
    assert len(blocks) == 11
    for s, block in enumerate(blocks):
        on = sorted(line.split()[1][2:] for line in block.splitlines()
                    if line.startswith("alter vg") and not line.split()[1].endswith("b") and line.endswith("= 0.5"))
        assert on == sorted(name for name in GEOMETRY.closed_switches(s))
        held = [line for line in block.splitlines() if line.startswith("alter @vctl")]
        assert sum("1.000000e+00" in line for line in held) == 11 - 5
    assert len(names) == 11 * (1 + 1 + 1 + 5 * 5)
    assert "uic" in deck and ".options klu" in deck and "destroy all" in deck
    assert "write" not in control


def test_dut_ring_ties_held_pins():
    shard = ring.Shard("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 0.0)
    deck, names = ring.build_deck(SPEC, shard, 0)
    assert "X4dut 0 vdd vdd in_4 q_4 DHLx1_ASAP7_75t_R" in deck
    assert "X4inv 0 vdd q_4 out_4 INVx1_ASAP7_75t_R" in deck
    assert len(names) == 11 * (1 + 1 + 1 + 5 * 7)


def test_misspelt_held_pin_fails_the_ring_deck():
    spec = copy.deepcopy(SPEC)
    gate = specification.cell(spec, "ICGx1_ASAP7_75t_R")
    gate["held"] = {"ENA": "VDD", "SEN": "VSS"}
    with pytest.raises(ToolFailure, match="ICGx1_ASAP7_75t_R: held pin SEN is not a port"):
        ring.build_deck(spec, ring.Shard("ICGx1_ASAP7_75t_R", "tt_0p50v_25c", 0.0), 0, GEOMETRY)


def test_sw_switch_takes_the_draws_of_the_s_switch_leaving_the_same_output():
    shard = ring.Shard("REF", "tt_0p50v_25c", 1.8)
    lengths = ring.element_lengths(SPEC, shard, 3, GEOMETRY, [], [2e-8, 2e-8])
    for k in range(11):
        source = GEOMETRY.sw_source(k)
        assert lengths[(3, k, "SW", 0)] == lengths[(3, source, "S", 0)]
        assert lengths[(3, k, "SW", 1)] == lengths[(3, source, "S", 1)]
    independent = ring.element_lengths(SPEC, ring.Shard("REF", "tt_0p50v_25c", 1.8, "swindep"), 3, GEOMETRY, [], [2e-8, 2e-8])
    assert independent[(3, 0, "SW", 0)] != lengths[(3, 0, "SW", 0)]
    assert independent[(3, 0, "S", 0)] == lengths[(3, 0, "S", 0)]


def test_shard_names():
    shard = ring.Shard.parse("DHLx1_ASAP7_75t_R/tt_0p50v_25c/s1p8")
    assert (shard.ring_type, shard.corner, shard.sigma_nm, shard.variant) == ("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8, "")
    halved = ring.Shard.parse("REF/tt_0p50v_25c/s0p0-step0p5")
    assert halved.step_scale == 0.5 and halved.name == "REF/tt_0p50v_25c/s0p0-step0p5"
    with pytest.raises(ValueError):
        ring.Shard.parse("REF/tt_0p50v_25c/1.8")


# PLANTED FAULT
def test_element4_fault_patch_applies_and_says_what_it_is():
    import shutil
    import subprocess

    patch = Path(__file__).parent / "faults" / "element4_length.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    proc = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=specification.ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr


# CLOCK-GATE START-UP
GATE = ring.Shard("ICGx1_ASAP7_75t_R", "tt_0p50v_25c", 0.0)


def gate_recorded(name):
    """A recorded ICGx1 sigma-0 setting 0; tests/cases/ring/make_cases.py regenerates it."""
    _, names = ring.measures(0, GEOMETRY, True, 0.25, 1e-10, 1, 1, 1)
    return (CASES / name).read_text(), names


def test_gate_ring_holds_every_clock_low_until_t1():
    deck, _ = ring.build_deck(SPEC, GATE, 0, GEOMETRY)
    times = ring.timing(SPEC, GATE.ring_type, GATE.corner)
    assert "X3dut 0 vdd vdd 0 in_3 q_3 ICGx1_ASAP7_75t_R" in deck
    blocks = deck.split(".control")[1].split("* SETTING ")[1:]
    for s, block in enumerate(blocks):
        releases = {int(index): float(when) for index, when in
                    re.findall(r"^alter @vctl(\d+)\[pulse\] = \[ 1 0 (\S+) ", block, re.M)}
        members = GEOMETRY.members(s)
        assert releases[members[0]] == pytest.approx(times["t2"])
        assert all(releases[e] == pytest.approx(times["t1"]) for e in members[1:])
        assert all(releases[e] == 1.0 for e in range(11) if e not in members)
    assert times["t1"] == pytest.approx(2 * 88.5e-12)


def test_gate_ring_without_phase1_is_stuck():
    text, names = gate_recorded("icgx1_tt_0p50v_25c_s0_sample0_setting0_no_phase1.out")
    failed = scan(text, names)
    assert "s0_lap" in failed and "s0_l3_p" in failed
    with pytest.raises(ToolFailure):
        ring.read_values(text, names)
    outcome = ring.long_stop_failure(failed, names, 1.3e-9, 2.1e-9)
    assert isinstance(outcome, ring.CircuitOutcome) and outcome.kind == "no oscillation"
    assert "setting 0: no lap completed" in str(outcome)


def test_gate_ring_with_phase1_runs_one_edge():
    text, names = gate_recorded("icgx1_tt_0p50v_25c_s0_sample0_setting0.out")
    assert scan(text, names) == []
    entry = ring.setting_entry(ring.read_values(text, names), 0, GEOMETRY, True, 1, 1, 1)
    ring.check_setting(entry, LIMITS)
    assert entry["p"] == pytest.approx(sum(entry["element_r"]) + sum(entry["element_f"]), rel=1e-3)
    assert entry["p"] == pytest.approx(2 * 5 * 88.5, rel=0.01)
    assert all(0 < dut < element for dut, element in zip(entry["dut_r"], entry["element_r"]))


def test_three_edges_in_the_gate_ring_are_a_harmonic_mode():
    text, names = gate_recorded("icgx1_tt_0p50v_25c_s0_sample0_setting0.out")
    entry = ring.setting_entry(ring.read_values(text, names), 0, GEOMETRY, True, 1, 1, 1)
    entry = dict(entry, p=entry["p"] / 3, pskip=entry["pskip"] / 3)
    with pytest.raises(ring.CircuitOutcome, match="harmonic mode"):
        ring.check_setting(entry, LIMITS)


# CLOCK-GATE SAMPLE
# every setting of ICGx1 at sigma 0; tests/cases/ring/make_cases.py regenerates it
GATE_SAMPLE = (CASES / "icgx1_tt_0p50v_25c_s0_sample0.out").read_text()
GATE_CROSSING = "s4_l3_d6r"        # q_6, the GCLK of element 6, rising in setting 4


class Replay:
    """Serves one recorded output for every pass of a sample; picklable for the shard's process pool."""

    def __init__(self, text):
        self.text = text

    def __call__(self, deck, folder, osdi, expected):
        return self.text, scan(self.text, expected)


def without_gclk_crossing(text):
    lines = [line for line in text.splitlines() if not line.startswith(f"{GATE_CROSSING} ")]
    assert len(lines) == len(text.splitlines()) - 1
    return "\n".join(lines)


def test_recorded_gate_sample_gives_the_committed_sigma0_row(tmp_path):
    row, _ = ring.simulate(SPEC, GATE, 0, tmp_path, Replay(GATE_SAMPLE))
    committed = ring.load_rows(GATE)[0]
    assert row["outcome"] == "ok"
    for e in range(11):
        for edge in ("r", "f"):
            assert row[f"dut_{edge}{e}"] == pytest.approx(float(committed[f"dut_{edge}{e}"]), abs=0.01)


def test_gate_row_with_a_missing_gclk_crossing_is_a_tool_failure(tmp_path):
    with pytest.raises(ToolFailure, match=f"setting 4: .*{GATE_CROSSING}"):
        ring.simulate(SPEC, GATE, 0, tmp_path, Replay(without_gclk_crossing(GATE_SAMPLE)))


def test_gate_row_whose_gclk_crossing_fails_in_both_passes_is_a_tool_failure(tmp_path):
    failed = (f"Error: measure  {GATE_CROSSING}  targ : out of interval\n"
              f" meas tran {GATE_CROSSING} TRIG v(in_6) VAL=0.25 RISE=3 TD=8.85e-10 TARG v(q_6) VAL=0.25 RISE=1 "
              f"TD=2.682977e-09 failed!\n")
    text = without_gclk_crossing(GATE_SAMPLE) + "\n" + failed
    with pytest.raises(ToolFailure, match=f"setting 4: the DUT output crossing {GATE_CROSSING} was not found in either pass"):
        ring.simulate(SPEC, GATE, 0, tmp_path, Replay(text))


def test_missing_gclk_crossing_stops_the_gate_shard_with_no_row(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    shard = ring.Shard("ICGx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8)
    simulate = functools.partial(ring.simulate, session=Replay(without_gclk_crossing(GATE_SAMPLE)))
    record = tmp_path / "record"
    written, error = runner.run_shard(SPEC, shard, [0, 1], 1, simulate, ring.columns(GEOMETRY), record,
                                      progress=False, inputs=INPUTS, identity=shard.identity())
    assert written == 0 and "sample 0" in error and GATE_CROSSING in error
    assert runner.read_rows(record / "samples.csv") == []
    manifest = runner.read_manifest(record)
    assert manifest["status"] == "incomplete" and GATE_CROSSING in manifest["stopped_by"]


# SLOWER SIZE
@pytest.mark.parametrize("means", [{"ICGx1": 55.1, "ICGx3": 65.9}, {"ICGx3": 65.9, "ICGx1": 55.1}])
def test_slower_size_in_either_order(means):
    assert ring.slower(means) == "ICGx3"


@pytest.mark.parametrize("means", [{"ICGx1": 65.9, "ICGx3": 55.1}, {"ICGx3": 55.1, "ICGx1": 65.9}])
def test_slower_size_follows_the_values(means):
    assert ring.slower(means) == "ICGx1"


@pytest.mark.parametrize("means", [{"ICGx1": 55.1}, {"ICGx1": 55.1, "ICGx3": 55.1}, {}])
def test_slower_size_needs_two_unequal_cells(means):
    with pytest.raises(ValueError):
        ring.slower(means)


# DUT ALONE
def test_gate_dut_alone_against_the_paired_difference():
    """DR1 on the recorded ICGx1 sigma-0 sample: the paired difference overstates the DUT, most on the
    falling input, because the CLK pin loads the previous inverter more than INVx1 does."""
    rows = ring.load_rows(ring.Shard("ICGx1_ASAP7_75t_R", "tt_0p50v_25c", 0.0))
    reference = ring.load_rows(ring.Shard("REF", "tt_0p50v_25c", 0.0))
    figures = ring.dut_figures(rows, reference, 11)
    assert figures["dut_r"]["mean"] == pytest.approx(55.124, abs=0.01)
    assert figures["paired_r"]["mean"] == pytest.approx(62.621, abs=0.01)
    assert figures["dut_f"]["mean"] == pytest.approx(48.146, abs=0.01)
    assert figures["paired_f"]["mean"] == pytest.approx(61.348, abs=0.01)
    assert figures["paired_r"]["mean"] - figures["dut_r"]["mean"] > 5
    assert figures["paired_f"]["mean"] - figures["dut_f"]["mean"] > 10


def dut_row(sample, dut, derived, outcome="ok"):
    row = {"sample": str(sample), "outcome": outcome}
    for e in range(3):
        row.update({f"dut_r{e}": str(dut + e), f"dut_f{e}": str(dut), f"derived_r{e}": str(derived + e),
                    f"derived_f{e}": str(derived)})
    return row


def test_dut_figures_against_a_hand_calculation():
    rows = [dut_row(0, 50.0, 80.0), dut_row(1, 52.0, 83.0), dut_row(2, 90.0, 90.0, "no oscillation")]
    reference = [dut_row(0, 0.0, 20.0), dut_row(1, 0.0, 21.0), dut_row(2, 0.0, 20.0)]
    figures = ring.dut_figures(rows, reference, 3)
    assert figures["samples"] == 2
    alone = [50, 51, 52, 52, 53, 54]
    paired = [60, 60, 60, 62, 62, 62]
    assert figures["dut_r"]["mean"] == pytest.approx(np.mean(alone))
    assert figures["dut_r"]["sigma"] == pytest.approx(np.std(alone, ddof=1))
    assert figures["paired_r"]["mean"] == pytest.approx(61.0)
    assert figures["paired_r"]["sigma"] == pytest.approx(np.std(paired, ddof=1))
    assert figures["paired_f"]["mean"] == pytest.approx(61.0) and figures["dut_f"]["mean"] == pytest.approx(51.0)


def test_dut_figures_need_a_common_valid_sample_and_numbers():
    with pytest.raises(ToolFailure, match="no sample is valid in both"):
        ring.dut_figures([dut_row(0, 50.0, 80.0)], [dut_row(1, 0.0, 20.0)], 3)
    garbled = dut_row(0, 50.0, 80.0)
    garbled["dut_f1"] = "nan"
    with pytest.raises(ToolFailure, match="dut_f1"):
        ring.dut_figures([garbled], [dut_row(0, 0.0, 20.0)], 3)

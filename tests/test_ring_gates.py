import numpy as np
import pytest

from opvar import ring
from opvar import spec as specification
from opvar.spice import ToolFailure

SPEC = specification.load()
LIMITS = SPEC["limits"]


def row(sample=0, rise=None, fall=None, direct_rise=None, direct_fall=None):
    rise = list(rise if rise is not None else [72.0] * 11)
    fall = list(fall if fall is not None else [81.0] * 11)
    direct_rise = list(direct_rise if direct_rise is not None else rise)
    direct_fall = list(direct_fall if direct_fall is not None else fall)
    entry = {"sample": str(sample), "outcome": "ok", "detail": "", "rank": "22"}
    for e in range(11):
        entry[f"derived_r{e}"] = repr(float(rise[e]))
        entry[f"derived_f{e}"] = repr(float(fall[e]))
        entry[f"direct_r{e}"] = repr(float(direct_rise[e]))
        entry[f"direct_f{e}"] = repr(float(direct_fall[e]))
    return entry


# UNIFORMITY
# median 72 ps, so the limit is max(0.36 ps, 0.3 ps) = 0.36 ps
@pytest.mark.parametrize("position", [0, 10])
def test_uniformity_just_inside(position):
    rise = [72.0] * 11
    rise[position] = 72.0 + 0.359
    assert ring.uniformity(row(rise=rise), 11, LIMITS) == []


@pytest.mark.parametrize("position", [0, 10])
def test_uniformity_just_past_names_the_element(position):
    rise = [72.0] * 11
    rise[position] = 72.0 - 0.361
    outside = ring.uniformity(row(rise=rise), 11, LIMITS)
    assert [(item["element"], item["edge"]) for item in outside] == [(position, "r")]
    assert ring.describe_outside(outside[0]).startswith(f"element {position} rise")


def test_uniformity_uses_the_picosecond_floor_on_a_fast_ring():
    fall = [26.0] * 11
    fall[4] = 26.29
    assert ring.uniformity(row(fall=fall), 11, LIMITS) == []
    fall[4] = 26.31
    assert [item["element"] for item in ring.uniformity(row(fall=fall), 11, LIMITS)] == [4]


def test_uniformity_with_a_garbled_delay_fails():
    entry = row()
    entry["derived_f6"] = "nan"
    with pytest.raises(ToolFailure, match="derived_f6"):
        ring.uniformity(entry, 11, LIMITS)
    entry["derived_f6"] = ""
    with pytest.raises(ToolFailure, match="derived_f6"):
        ring.uniformity(entry, 11, LIMITS)


# DERIVED AGAINST DIRECT
def test_worst_error_is_found_in_either_order():
    small, large = [72.0] * 11, [72.0] * 11
    small[2] = 72.5
    large[9] = 70.9
    rows = [row(0, rise=small, direct_rise=[72.0] * 11), row(1, rise=large, direct_rise=[72.0] * 11)]
    for ordered in (rows, rows[::-1]):
        worst = ring.worst_direct(ordered, 11, LIMITS)
        assert (worst["sample"], worst["element"], worst["edge"]) == (1, 9, "r")
        assert worst["error"] == pytest.approx(-1.1)


def test_worst_error_limit_is_five_percent_above_forty_ps():
    direct = [80.0] * 11
    inside, past = list(direct), list(direct)
    inside[3] = 80.0 + 3.99
    past[3] = 80.0 + 4.01
    worst = ring.worst_direct([row(rise=inside, direct_rise=direct)], 11, LIMITS)
    assert abs(worst["error"]) <= worst["limit"]
    worst = ring.worst_direct([row(rise=past, direct_rise=direct)], 11, LIMITS)
    assert abs(worst["error"]) > worst["limit"]


def test_worst_error_limit_is_two_ps_on_short_delays():
    direct = [26.0] * 11
    past = list(direct)
    past[0] = 28.01
    worst = ring.worst_direct([row(fall=past, direct_fall=direct)], 11, LIMITS)
    assert worst["limit"] == 2 and abs(worst["error"]) > worst["limit"]


# SIGMA
def sigma_rows(scale):
    rng = np.random.default_rng(5)
    rows = []
    for sample in range(10):
        direct = 72 + rng.normal(0, 3.0, 11)
        rows.append(row(sample, rise=72 + (direct - 72) * scale, direct_rise=direct))
    return rows


def test_sigma_just_inside_and_just_past():
    inside = ring.sigma_errors(sigma_rows(1.099), 11, LIMITS)
    assert all(abs(item["error"]) <= item["limit"] for item in inside)
    past = ring.sigma_errors(sigma_rows(1.101), 11, LIMITS)
    assert any(abs(item["error"]) > item["limit"] for item in past)


def test_sigma_needs_two_samples():
    assert ring.sigma_errors([row()], 11, LIMITS) == []


# GATES ON RECORDS
def test_missing_records_fail_every_gate(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "RESULTS", tmp_path)
    results = ring.gates(SPEC, misses={})
    assert results and all(not passed for _, passed, _ in results)
    assert any("missing records" in detail for _, _, detail in results)


def write_shard(folder, rows):
    folder.mkdir(parents=True)
    columns = list(rows[0])
    lines = [",".join(columns)] + [",".join(entry[c] for c in columns) for entry in rows]
    (folder / "samples.csv").write_text("\n".join(lines) + "\n")


def write_profile(folder, skip=()):
    """Records of every reported shard, alike within limits, and the step-halving shards."""
    for shard in ring.reported_shards(SPEC):
        if shard.name not in skip:
            write_shard(folder / shard.name, sigma_rows(1.0) if shard.sigma_nm else [row()])
    for ring_type in SPEC["profiles"]["full"]["step_halving"]:
        write_shard(folder / ring.Shard(ring_type, "tt_0p50v_25c", 0.0, "step0p5").name, [row(rise=[72.05] * 11)])


def test_gates_pass_and_fail_on_written_records(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "RESULTS", tmp_path)
    write_profile(tmp_path)
    results = {name: passed for name, passed, _ in ring.gates(SPEC, misses={})}
    assert all(results.values()), results

    bad = [72.0] * 11
    bad[4] = 73.0
    (tmp_path / "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s0p0/samples.csv").unlink()
    (tmp_path / "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s0p0").rmdir()
    write_shard(tmp_path / "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s0p0", [row(rise=bad, direct_rise=bad)])
    (tmp_path / "REF/tt_0p50v_25c/s0p0-step0p5/samples.csv").write_text(
        (tmp_path / "REF/tt_0p50v_25c/s0p0-step0p5/samples.csv").read_text().replace("72.05", "72.25"))
    results = {name: (passed, detail) for name, passed, detail in ring.gates(SPEC, misses={})}
    assert not results["ring uniformity at sigma 0"][0]
    assert "element 4 rise" in results["ring uniformity at sigma 0"][1]
    assert not results["ring step halving"][0]


def test_gates_cover_the_wide_shards_too(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "RESULTS", tmp_path)
    write_profile(tmp_path, skip=["REF/tt_0p50v_25c/s3p6-swindep"])
    write_shard(tmp_path / "REF/tt_0p50v_25c/s3p6-swindep", sigma_rows(1.3))
    results = {name: (passed, detail) for name, passed, detail in ring.gates(SPEC, misses={})}
    assert not results["ring sigma vs direct"][0]
    assert "REF/tt_0p50v_25c/s3p6-swindep rise" in results["ring sigma vs direct"][1]


# WORST OVER SHARDS
def test_worst_of_picks_the_largest_relative_error_in_either_order():
    small = {"error": -1.9, "limit": 2.0, "shard": "a"}
    large = {"error": 3.0, "limit": 3.6, "shard": "b"}
    assert ring.worst_of([small, large])["shard"] == "a"
    assert ring.worst_of([large, small])["shard"] == "a"
    assert ring.worst_of([]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_gate_names_the_worse_of_two_shards_in_either_order(tmp_path, monkeypatch, order):
    monkeypatch.setattr(ring, "RESULTS", tmp_path)
    write_profile(tmp_path, skip=["REF/tt_0p50v_25c/s3p6", "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s3p6"])
    lesser, greater = [72.0] * 11, [72.0] * 11
    lesser[2], greater[7] = 73.5, 69.9
    write_shard(tmp_path / "REF/tt_0p50v_25c/s3p6", [row(0, rise=lesser, direct_rise=[72.0] * 11), row(1)])
    write_shard(tmp_path / "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s3p6", [row(0), row(1, rise=greater, direct_rise=[72.0] * 11)])
    spec = dict(SPEC, profiles=dict(SPEC["profiles"], full=dict(SPEC["profiles"]["full"])))
    spec["profiles"]["full"]["ring_shards"] = SPEC["profiles"]["full"]["ring_shards"][::order]
    results = {name: (passed, detail) for name, passed, detail in ring.gates(spec, misses={})}
    passed, detail = results["ring derived vs direct"]
    assert passed
    assert "worst -2.100 ps" in detail and "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s3p6 sample 1 element 7 rise" in detail


# LISTED MISSES
def test_listed_miss_is_judged_apart_and_must_still_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "RESULTS", tmp_path)
    name = "REF/tt_0p50v_25c/s3p6"
    write_profile(tmp_path, skip=[name])
    write_shard(tmp_path / name, sigma_rows(1.3))

    results = {gate: (passed, detail) for gate, passed, detail in ring.gates(SPEC, misses={})}
    assert not results["ring sigma vs direct"][0]

    found = ring.shard_misses(ring.Shard.parse(name), ring.load_rows(ring.Shard.parse(name)), 11, LIMITS)
    reason = "measured miss: " + "; ".join(found)
    results = {gate: (passed, detail) for gate, passed, detail in ring.gates(SPEC, misses={name: reason})}
    assert all(passed for passed, _ in results.values()), results
    assert "REF/tt_0p50v_25c/s3p6: pooled sigma rise derived" in results["ring listed misses"][1]

    results = {gate: (passed, detail) for gate, passed, detail in ring.gates(SPEC, misses={name: "measured miss"})}
    assert not results["ring listed misses"][0]
    assert "does not carry the measured" in results["ring listed misses"][1]

    (tmp_path / name / "samples.csv").unlink()
    (tmp_path / name).rmdir()
    write_shard(tmp_path / name, sigma_rows(1.0))
    results = {gate: (passed, detail) for gate, passed, detail in ring.gates(SPEC, misses={name: "measured miss"})}
    assert not results["ring listed misses"][0]
    assert "passes every gate; remove its row" in results["ring listed misses"][1]


def test_listed_miss_of_an_unknown_shard_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "RESULTS", tmp_path)
    write_profile(tmp_path)
    results = {gate: (passed, detail) for gate, passed, detail in ring.gates(SPEC, misses={"REF/tt_0p50v_25c/s9p9": "x"})}
    assert not results["ring listed misses"][0] and "no reported shard" in results["ring listed misses"][1]


def test_listed_misses_are_read_from_ring_keys_only():
    rows = [("plan:aocv_tables", "not built"), ("ring:REF/tt_0p50v_25c/s3p6", "measured miss: x"),
            ("opvar:liberty:DHLx1_ASAP7_75t_R/tt_0p50v_25c/present", "y")]
    assert ring.listed_misses(rows) == {"REF/tt_0p50v_25c/s3p6": "measured miss: x"}


def test_outcome_rows_are_left_out_and_counted(tmp_path, monkeypatch):
    rows = sigma_rows(1.0)
    rows[3] = {"sample": "3", "outcome": "no oscillation", "detail": "setting 2: measurement s2_l2_p failed"}
    assert len(ring.valid(rows)) == 9
    assert ring.outcome_note(rows) == "1 of 10 samples left out: 3 (no oscillation)"


# CI RERUN
def test_rerun_under_other_versions_stops_naming_both(tmp_path, monkeypatch):
    import json
    from opvar import spice

    monkeypatch.setattr(ring, "RESULTS", tmp_path)
    monkeypatch.setattr(spice, "versions", lambda osdi: {"ngspice": "46", "osdi": "bsimcmg.osdi sha256:111111111111"})
    for name in SPEC["profiles"]["ci"]["ring_samples"]:
        write_shard(tmp_path / name, [row()])
        (tmp_path / name / "manifest.json").write_text(json.dumps({"versions": {"ngspice": "45", "osdi": "bsimcmg.osdi sha256:000000000000"}}))
    problems = ring.ci_rerun(SPEC)
    assert len(problems) == 1
    assert "ngspice 45" in problems[0] and "ngspice 46" in problems[0]
    assert "sha256:000000000000" in problems[0] and "sha256:111111111111" in problems[0]


def test_rerun_without_records_reports_each_shard(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "RESULTS", tmp_path)
    problems = ring.ci_rerun(SPEC)
    assert len(problems) == len(SPEC["profiles"]["ci"]["ring_samples"])
    assert all("no committed record" in problem for problem in problems)


def test_sigma_floor_applies_to_narrow_spreads():
    rows = [row(sample, rise=[72.0 + 0.1 * sample + 0.19 * (sample % 2)] * 11, direct_rise=[72.0 + 0.1 * sample] * 11)
            for sample in range(10)]
    rise = [item for item in ring.sigma_errors(rows, 11, LIMITS) if item["edge"] == "r"][0]
    assert rise["limit"] == LIMITS["sigma_vs_direct_ps"]


def test_sigma_ratios_per_element():
    ratios = ring.sigma_ratios(sigma_rows(1.2), 11)
    assert len(ratios) == 22
    assert max(item["ratio"] for item in ratios if item["edge"] == "r") == pytest.approx(1.2)


# FIRST POSITION
def crossings(first_extra, element=3, edge="element_r", base=26.0):
    """Per-setting direct delays of an 11-element ring where one element runs slow only when it is first."""
    geometry = ring.Geometry(11, 5)
    settings = []
    for s in range(11):
        members = geometry.members(s)
        entry = {"setting": s, "members": members, "element_r": [base] * 5, "element_f": [base + 1] * 5}
        if members[0] == element:
            entry[edge][0] += first_extra
        settings.append(entry)
    return settings


def test_first_position_against_a_hand_calculation():
    # element 3 is 0.8 ps slow only as first element: change +0.8 ps, and 0 for the other 21 element-edges
    changes = ring.first_position({0: crossings(0.8)}, 11)
    assert len(changes) == 22
    summary = ring.first_position_summary(changes)
    assert summary["r"]["worst"]["change"] == pytest.approx(0.8)
    assert (summary["r"]["worst"]["element"], summary["r"]["worst"]["sample"]) == (3, 0)
    assert summary["r"]["rms"] == pytest.approx(0.8 / np.sqrt(11))
    assert summary["f"]["rms"] == pytest.approx(0.0)


def test_first_position_worst_in_either_order():
    samples = {0: crossings(0.5, element=2), 1: crossings(-0.9, element=8)}
    for ordered in (samples, dict(reversed(list(samples.items())))):
        worst = ring.first_position_summary(ring.first_position(ordered, 11))["r"]["worst"]
        assert (worst["sample"], worst["element"]) == (1, 8) and worst["change"] == pytest.approx(-0.9)


def test_first_position_takes_the_other_four_settings_as_its_mean():
    settings = crossings(0.0)
    # element 3 sits at position 1 in setting 2; making it 1 ps slower there moves its mean over the others by 1/4
    settings[2]["element_r"][1] += 1.0
    change = [item for item in ring.first_position({0: settings}, 11) if item["element"] == 3 and item["edge"] == "r"][0]
    assert change["change"] == pytest.approx(-0.25)


def test_first_position_with_a_garbled_or_missing_setting_fails():
    settings = crossings(0.0)
    settings[4]["element_f"][2] = None
    with pytest.raises(ToolFailure, match="setting 4"):
        ring.first_position({0: settings}, 11)
    with pytest.raises(ToolFailure, match="lacks a setting"):
        ring.first_position({0: crossings(0.0)[:10]}, 11)


def test_taking_out_the_first_position_change_recovers_the_true_delays():
    geometry = ring.Geometry(11, 5)
    rise, fall = 26 + np.arange(11) * 0.3, 27 - np.arange(11) * 0.2
    settings = []
    for s in range(11):
        members = geometry.members(s)
        r = [rise[e] + (0.9 if m == 0 else 0.0) for m, e in enumerate(members)]
        f = [fall[e] - (0.4 if m == 0 else 0.0) for m, e in enumerate(members)]
        highs = [sum(r[(m + j) % 5] if j % 2 == 0 else f[(m + j) % 5] for j in range(5)) for m in range(5)]
        settings.append({"setting": s, "members": members, "p": sum(r) + sum(f), "pskip": sum(r) + sum(f),
                         "h": highs, "element_r": r, "element_f": f})

    measured = ring.solve(settings, geometry, 22)
    assert np.max(np.abs(measured["r"] - rise)) > 0.1
    row = ring.without_first_position(settings, geometry)
    assert [row[f"derived_r{e}"] for e in range(11)] == pytest.approx(list(rise), abs=1e-9)
    assert [row[f"derived_f{e}"] for e in range(11)] == pytest.approx(list(fall), abs=1e-9)
    assert [row[f"direct_f{e}"] for e in range(11)] == pytest.approx(list(fall), abs=1e-9)

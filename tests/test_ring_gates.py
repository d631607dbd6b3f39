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
    results = ring.gates(SPEC)
    assert results and all(not passed for _, passed, _ in results)
    assert any("missing records" in detail for _, _, detail in results)


def write_shard(folder, rows):
    folder.mkdir(parents=True)
    columns = list(rows[0])
    lines = [",".join(columns)] + [",".join(entry[c] for c in columns) for entry in rows]
    (folder / "samples.csv").write_text("\n".join(lines) + "\n")


def test_gates_pass_and_fail_on_written_records(tmp_path, monkeypatch):
    monkeypatch.setattr(ring, "RESULTS", tmp_path)
    for name in SPEC["profiles"]["full"]["ring_shards"]:
        shard = ring.Shard.parse(name)
        rows = sigma_rows(1.0) if shard.sigma_nm else [row()]
        write_shard(tmp_path / name, rows)
    for ring_type in SPEC["profiles"]["full"]["step_halving"]:
        write_shard(tmp_path / ring.Shard(ring_type, "tt_0p50v_25c", 0.0, "step0p5").name, [row(rise=[72.05] * 11)])
    results = {name: passed for name, passed, _ in ring.gates(SPEC)}
    assert all(results.values()), results

    bad = [72.0] * 11
    bad[4] = 73.0
    write_shard(tmp_path / "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s0p0-x", [row()])
    (tmp_path / "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s0p0/samples.csv").unlink()
    (tmp_path / "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s0p0").rmdir()
    write_shard(tmp_path / "DHLx1_ASAP7_75t_R/tt_0p50v_25c/s0p0", [row(rise=bad, direct_rise=bad)])
    results = {name: (passed, detail) for name, passed, detail in ring.gates(SPEC)}
    assert not results["ring uniformity at sigma 0"][0]
    assert "element 4 rise" in results["ring uniformity at sigma 0"][1]
    assert not results["ring step halving"][0]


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

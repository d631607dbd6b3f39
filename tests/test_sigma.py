import copy
import csv
import io
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from opvar import bench, recorded_sigma, ring, runner, sampling, sigma, spice
from opvar import spec as specification
from opvar.spice import ToolFailure
from opvar.kit import KitError

SPEC = specification.load()
CORNER = "tt_0p50v_25c"
CASES = Path(__file__).parent / "cases" / "sigma"
GATE = sigma.Shard("ICGx3_ASAP7_75t_R", "clk_gclk", CORNER, 1.8)
GATE_OUTPUT = (CASES / "icgx3_s1p8_sample0.out").read_text()
ENA_LOW = (CASES / "icgx3_s1p8_sample0_ena_low.out").read_text()
OPERATING_OUTPUT = (CASES / "dhlx1_operating_point.out").read_text()
STEP = 1e-12


def replay(text):
    return lambda deck, folder, osdi: text


def gate_points():
    return [point for point in sigma.points(SPEC, GATE) if point.name in ("1_1", "op")]


# DECK
@pytest.mark.parametrize("name", SPEC["sigma"]["arcs"])
def test_every_arc_has_a_deck_with_both_output_edges(name):
    shard = sigma.shard_of(SPEC, name, 1.8)
    text, names = sigma.build_deck(SPEC, shard, 3, sigma.points(SPEC, shard))
    cell, arc = sigma.arc_of(SPEC, shard.arc_name)
    for point in sigma.points(SPEC, shard):
        expected = {f"p{point.name}_{edge}_{what}" for edge in ("rise", "fall") for what in ("delay", "slew", "start", "end")}
        assert set(names[point.name]) == expected
    assert f"CLOAD {arc.output.lower()} 0 {{cl}}" in text
    assert text.count("\ntran ") == len(sigma.points(SPEC, shard))


def test_side_pins_sit_in_the_state_of_the_arc():
    gate = sigma.build_deck(SPEC, GATE, 0, gate_points())[0]
    assert "Vena ena 0 0.5\n" in gate and "Vse se 0 0\n" in gate
    latch = sigma.build_deck(SPEC, sigma.shard_of(SPEC, "DLLx2_ASAP7_75t_R/d_q", 1.8), 0,
                             [sigma.grid_point(specification.corner(SPEC, CORNER), 1, 1)])[0]
    assert "Vclk clk 0 0\n" in latch          # DLLx2 is transparent with CLK low
    scan = sigma.build_deck(SPEC, sigma.shard_of(SPEC, "SDFHx1_ASAP7_75t_R/clk_qn", 1.8), 0,
                            [sigma.grid_point(specification.corner(SPEC, CORNER), 1, 1)])[0]
    data = re.search(r"^Vd d 0 PWL\((.*)\)$", scan, re.M).group(1).split()
    scan_input = re.search(r"^Vsi si 0 PWL\((.*)\)$", scan, re.M).group(1).split()
    assert "Vse se 0 0\n" in scan
    # SI is the complement of D at every corner
    assert [float(level) for level in data[1::2]] == [0.5 - float(level) for level in scan_input[1::2]]


@pytest.mark.parametrize("name, opening, other", [("DLLx2_ASAP7_75t_R/clk_q", "rf", "rr"),
                                                   ("DHLx1_ASAP7_75t_R/clk_q", "rr", "rf")])
def test_latch_opening_edge_takes_the_ramp_of_its_own_direction(name, opening, other):
    shard = sigma.shard_of(SPEC, name, 1.8)
    text = sigma.build_deck(SPEC, shard, 0, [sigma.grid_point(specification.corner(SPEC, CORNER), 1, 1)])[0]
    clock = re.search(r"^Vclk clk 0 PWL\((.*)\)$", text, re.M).group(1)
    assert clock.count(f"+{opening}}}") == 2 and f"+{other}}}" not in clock
    # the latch opens at t = 0: DLLx2 with CLK low, DHLx1 with CLK high
    assert clock.split()[1] == ("0" if opening == "rf" else "0.5")


def corner_times(text):
    """Every PWL corner and stop of a rendered deck, point by point, in seconds."""
    found = []
    pwls = re.findall(r"PWL\(([^)]*)\)", text)
    for rr, rf, tb, stop in re.findall(r"alterparam rr=(\S+)\nalterparam rf=(\S+)\nalterparam tb=(\S+)\n"
                                       r"alterparam cl=\S+\nreset\ntran \S+ (\S+)", text):
        values = {"rr": float(rr), "rf": float(rf), "tb": float(tb)}
        found.append(float(stop))
        for body in pwls:
            for word in body.split()[0::2]:
                expression = word.strip("{}")
                # an expression of the parameters and numbers only
                assert re.fullmatch(r"[\d.e+\-*]+|(?:rr|rf|tb|[\d.e]+)(?:[+\-*](?:rr|rf|tb|[\d.e\-]+))*", expression)
                found.append(eval(expression, {"__builtins__": {}}, values))
    return found


@pytest.mark.parametrize("name", SPEC["sigma"]["arcs"])
def test_no_source_corner_and_no_stop_lies_on_the_step_grid(name):
    grids = ["study"] + ["pilot"] * (name in SPEC["sigma"]["pilot_arcs"]) + ["driven"] * (name in SPEC["sigma"]["ring_arcs"])
    for grid in grids:
        shard = sigma.shard_of(SPEC, name, 1.8, grid)
        times = corner_times(sigma.build_deck(SPEC, shard, 0, sigma.points(SPEC, shard))[0])
        on_grid = [value for value in times if value > 0 and abs(value / STEP - round(value / STEP)) < 1e-3]
        assert times and not on_grid


def test_a_corner_on_the_step_grid_would_be_seen():
    spec = copy.deepcopy(SPEC)
    spec["sigma"]["settle_ps"] = {CORNER: 500}
    times = corner_times(sigma.build_deck(spec, GATE, 0, gate_points())[0])
    assert any(abs(value / STEP - round(value / STEP)) < 1e-3 for value in times if value > 0)


def test_sample_takes_the_draws_of_ring_element_0_of_the_same_ring_sample():
    _, _, drawn = ring.subckt_header(GATE.cell)
    lengths = sigma.dut_lengths(SPEC, GATE, 7, drawn)
    geometry = ring.Geometry.from_spec(SPEC)
    _, _, inverter = ring.subckt_header(ring.INVERTER)
    in_ring = ring.element_lengths(SPEC, ring.Shard(GATE.cell, CORNER, 1.8), 7, geometry, drawn, inverter)
    assert lengths and all(in_ring[key] == value for key, value in lengths.items())
    assert all(key[1] == 0 and key[2] == "DUT" for key in lengths)


def test_short_draw_is_an_outcome_at_every_point(monkeypatch):
    def short(lengths, shortest):
        raise sampling.ShortLength((0, 0, "DUT", 3), 0.5e-9)
    monkeypatch.setattr(sampling, "check_lengths", short)
    row, _ = sigma.simulate(SPEC, GATE, 0, "unused", session=replay(""), points_=gate_points())
    assert [entry["outcome"] for entry in row["points"]] == ["short length", "short length"]


def test_driven_operating_point_drives_the_pin_through_the_ring_inverter_and_switch():
    shard = sigma.Shard("ICGx3_ASAP7_75t_R", "clk_gclk", CORNER, 1.8, "driven")
    assert [point.name for point in sigma.points(SPEC, shard)] == ["op"]
    text = sigma.build_deck(SPEC, shard, 0, sigma.points(SPEC, shard))[0]
    assert not re.search(r"^Vclk ", text, re.M)
    drive = re.search(r"^Vdrive drive 0 PWL\((.*)\)$", text, re.M).group(1).split()
    # the inverter's input falls when CLK is to rise, at the driver's own ramp (25 ps slew, 31.25 ps full)
    assert drive[1] == "0.5" and drive[5] == "0" and "+3.125e-11}" in drive[4]
    assert "Xdriver 0 vdd drive out INVx1_ASAP7_75t_R" in text
    assert "Nonn out vdd clk 0 nmos_rvt" in text and "Nonp out 0 clk vdd pmos_rvt" in text
    assert sigma.input_hash(SPEC, shard) != sigma.input_hash(SPEC, GATE)


def test_driven_operating_point_needs_a_ring():
    with pytest.raises(specification.SpecError, match="no driven operating point"):
        sigma.check_shard(SPEC, sigma.Shard.parse("DFFHQNx2_ASAP7_75t_R/clk_qn/tt_0p50v_25c/s1p8-driven"))


def test_the_driver_slew_moves_only_the_driven_hash():
    spec = copy.deepcopy(SPEC)
    spec["sigma"]["driver_slew_ps"] = 30
    driven = sigma.Shard("ICGx3_ASAP7_75t_R", "clk_gclk", CORNER, 1.8, "driven")
    assert sigma.input_hash(spec, GATE) == sigma.input_hash(SPEC, GATE)
    assert sigma.input_hash(spec, driven) != sigma.input_hash(SPEC, driven)


# RECORDED SAMPLE
def test_recorded_sample_gives_both_edges_at_both_points():
    row, _ = sigma.simulate(SPEC, GATE, 0, "unused", session=replay(GATE_OUTPUT), points_=gate_points())
    assert [entry["outcome"] for entry in row["points"]] == ["ok", "ok"]
    for entry in row["points"]:
        assert 20 < entry["rise_delay_ps"] < 120 and 20 < entry["fall_delay_ps"] < 120
        assert entry["rise_slew_ps"] > 0 and entry["fall_slew_ps"] > 0


def test_recorded_sample_reproduces_the_committed_record():
    row, _ = sigma.simulate(SPEC, GATE, 0, "unused", session=replay(GATE_OUTPUT), points_=gate_points())
    record = sigma.load_record(SPEC, GATE)
    for entry in row["points"]:
        for key in sigma.FIGURES:
            assert entry[key] == pytest.approx(record[0][entry["point"].name][key], abs=1e-3)


def test_a_gate_whose_output_never_moves_is_an_outcome_and_never_a_delay():
    row, _ = sigma.simulate(SPEC, GATE, 0, "unused", session=replay(ENA_LOW), points_=gate_points())
    for entry in row["points"]:
        assert entry["outcome"] == "no output edge"
        assert not any(key in entry for key in sigma.FIGURES)
    lines = sigma.point_rows(dict(row, cpu_s=3.0, peak_rss_mb=1.0, disk_kb=0.0, run_id="r"))
    assert all(line["outcome"] == "no output edge" and line["rise_delay_ps"] == "" for line in lines)


def test_an_error_line_is_a_tool_failure():
    with pytest.raises(ToolFailure, match="sample 0"):
        sigma.simulate(SPEC, GATE, 0, "unused", session=replay(GATE_OUTPUT + "\nError: no such vector gclk\n"),
                       points_=gate_points())


def test_a_missing_level_measurement_is_a_tool_failure():
    text = "\n".join(line for line in GATE_OUTPUT.splitlines() if not line.startswith("pop_fall_end"))
    with pytest.raises(ToolFailure, match="pop_fall_end"):
        sigma.simulate(SPEC, GATE, 0, "unused", session=replay(text), points_=gate_points())


# RECORDS
def write_record(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=sigma.COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def record_row(sample, point, delay=50.0, outcome="ok"):
    row = {"sample": sample, "point": point, "slew_rise_ps": 20, "slew_fall_ps": 20, "load_ff": 1.44,
           "outcome": outcome, "detail": "", "cpu_s": 1, "peak_rss_mb": 50, "disk_kb": 0, "run_id": "r"}
    figures = {"rise_delay_ps": delay, "fall_delay_ps": delay + 5, "rise_slew_ps": 30, "fall_slew_ps": 25}
    row.update(figures if outcome == "ok" else {key: "" for key in figures})
    return row


def test_record_reads_back(tmp_path):
    path = tmp_path / "samples.csv"
    write_record(path, [record_row(s, p) for s in range(3) for p in ("1_1", "op")])
    record = sigma.read_record(path, ["1_1", "op"])
    assert sorted(record) == [0, 1, 2] and record[2]["op"]["fall_delay_ps"] == 55.0


@pytest.mark.parametrize("change, words", [
    (lambda rows: rows[:-1], "sample 1 has no row for point op"),
    (lambda rows: rows + [record_row(1, "op")], "recorded twice"),
    (lambda rows: rows + [record_row(2, "5_5")], "point '5_5' is not one of the shard's"),
    (lambda rows: [dict(rows[0], rise_delay_ps="4x.1")] + rows[1:], "rise_delay_ps"),
    (lambda rows: [dict(rows[0], fall_slew_ps="nan")] + rows[1:], "fall_slew_ps"),
    (lambda rows: [dict(rows[0], rise_slew_ps="-3")] + rows[1:], "rise_slew_ps is -3"),
    (lambda rows: [dict(rows[0], sample="one")] + rows[1:], "sample 'one'"),
    (lambda rows: [dict(rows[0], outcome="")] + rows[1:], "no outcome"),
])
def test_garbled_or_incomplete_record_fails(tmp_path, change, words):
    path = tmp_path / "samples.csv"
    write_record(path, change([record_row(s, p) for s in range(2) for p in ("1_1", "op")]))
    with pytest.raises(ToolFailure, match=re.escape(words)):
        sigma.read_record(path, ["1_1", "op"])


def test_missing_empty_or_foreign_record_fails(tmp_path):
    with pytest.raises(ToolFailure, match="missing"):
        sigma.read_record(tmp_path / "none.csv", ["op"])
    empty = tmp_path / "empty.csv"
    write_record(empty, [])
    with pytest.raises(ToolFailure, match="no sample"):
        sigma.read_record(empty, ["op"])
    foreign = tmp_path / "foreign.csv"
    foreign.write_text("sample,outcome\n0,ok\n")
    with pytest.raises(ToolFailure, match="header"):
        sigma.read_record(foreign, ["op"])


def test_outcome_at_one_point_leaves_the_sample_out_of_every_figure():
    record = {0: {"op": record_row(0, "op", 50.0)}, 1: {"op": record_row(1, "op", 52.0)},
              2: {"op": record_row(2, "op", outcome="no output edge")}, 3: {"op": record_row(3, "op", 54.0)}}
    for sample in record:
        for key in sigma.FIGURES:
            if record[sample]["op"]["outcome"] == "ok":
                record[sample]["op"][key] = float(record[sample]["op"][key])
    kept, left_out = sigma.kept_samples(record)
    assert kept == [0, 1, 3] and left_out == [(2, "no output edge")]
    figures = sigma.surfaces(record, ["op"])
    assert figures["op", "rise", "delay"]["count"] == 3
    assert figures["op", "rise", "delay"]["mean"] == pytest.approx(52.0)
    assert figures["op", "rise", "delay"]["sigma"] == pytest.approx(2.0)


# FILL
# a 5 x 5 table with the 3 x 3 sub-grid at positions 0, 2, 4; sub-grid sigmas all differ
SLEWS = [10.0, 20.0, 40.0, 80.0, 160.0]
LOADS = [1.0, 2.0, 4.0, 8.0, 16.0]
SUB = [0, 2, 4]
SUB_SIGMA = [[1.0, 1.4, 2.2], [1.8, 2.6, 3.9], [3.0, 4.1, 6.5]]
NOMINAL = [[100 + 10 * i + j for j in range(5)] for i in range(5)]


def test_fill_of_the_sigma_on_linear_axes_in_the_first_intervals():
    # (20, 2): u = v = 1/3; 4/9 x 1.0 + 2/9 x 1.8 + 2/9 x 1.4 + 1/9 x 2.6 = 13/9
    filled = sigma.fill(SUB_SIGMA, (SUB, SUB), SLEWS, LOADS, NOMINAL, "sigma", "linear")
    assert filled[1][1] == pytest.approx(13 / 9, abs=1e-12)


def test_fill_of_the_sigma_on_linear_axes_in_the_last_intervals():
    # (80, 8): u = 40 / 120, v = 4 / 12; (4 x 2.6 + 2 x 4.1 + 2 x 3.9 + 6.5) / 9 = 32.9 / 9
    filled = sigma.fill(SUB_SIGMA, (SUB, SUB), SLEWS, LOADS, NOMINAL, "sigma", "linear")
    assert filled[3][3] == pytest.approx(32.9 / 9, abs=1e-12)


def test_fill_of_the_sigma_on_log_axes_off_the_grid_in_both_axes():
    filled = sigma.fill(SUB_SIGMA, (SUB, SUB), SLEWS, LOADS, NOMINAL, "sigma", "log")
    # every off-grid point is a geometric mid-point: the mean of its four corners
    assert filled[1][1] == pytest.approx((1.0 + 1.8 + 1.4 + 2.6) / 4, abs=1e-12)
    assert filled[3][3] == pytest.approx((2.6 + 4.1 + 3.9 + 6.5) / 4, abs=1e-12)
    # first interval of the slews, last of the loads, and the other way round
    assert filled[1][3] == pytest.approx((1.4 + 2.6 + 2.2 + 3.9) / 4, abs=1e-12)
    assert filled[3][1] == pytest.approx((1.8 + 3.0 + 2.6 + 4.1) / 4, abs=1e-12)
    # on a grid line: only one axis interpolates
    assert filled[2][3] == pytest.approx((2.6 + 3.9) / 2, abs=1e-12)


def test_fill_of_the_ratio_to_the_nominal_table():
    # (20, 2) on log axes: ratios 1.0/100, 1.8/120, 1.4/102, 2.6/122 averaged, times the nominal 111
    filled = sigma.fill(SUB_SIGMA, (SUB, SUB), SLEWS, LOADS, NOMINAL, "cv", "log")
    assert filled[1][1] == pytest.approx((1.0 / 100 + 1.8 / 120 + 1.4 / 102 + 2.6 / 122) / 4 * 111, abs=1e-12)
    # (80, 8) on linear axes: u = v = 1/3 over the ratios 2.6/122 (slew 40, load 4), 4.1/142 (160, 4),
    # 3.9/124 (40, 16) and 6.5/144 (160, 16), times the nominal 133
    linear = sigma.fill(SUB_SIGMA, (SUB, SUB), SLEWS, LOADS, NOMINAL, "cv", "linear")
    ratio = (4 * 2.6 / 122 + 2 * 4.1 / 142 + 2 * 3.9 / 124 + 6.5 / 144) / 9
    assert linear[3][3] == pytest.approx(ratio * 133, abs=1e-12)
    assert linear[3][3] == pytest.approx(3.7097319847393244, abs=1e-9)


@pytest.mark.parametrize("mode", sigma.FILL_MODES)
@pytest.mark.parametrize("scale", sigma.FILL_AXES)
def test_fill_equals_the_bench_on_the_sub_grid(mode, scale):
    filled = sigma.fill(SUB_SIGMA, (SUB, SUB), SLEWS, LOADS, NOMINAL, mode, scale)
    for a, i in enumerate(SUB):
        for b, j in enumerate(SUB):
            assert filled[i][j] == pytest.approx(SUB_SIGMA[a][b], abs=1e-12)


def test_unknown_fill_mode_or_axis_is_refused():
    with pytest.raises(ValueError, match="fill mode"):
        sigma.fill(SUB_SIGMA, (SUB, SUB), SLEWS, LOADS, NOMINAL, "median", "log")
    with pytest.raises(ValueError, match="axis scale"):
        sigma.fill(SUB_SIGMA, (SUB, SUB), SLEWS, LOADS, NOMINAL, "sigma", "square")


# CHECK POINTS AND BOUNDS
def flat_figures(value, measured, point=(1, 1)):
    figures = {(f"{i}_{j}", edge, quantity): {"sigma": value} for i in SUB for j in SUB
               for edge in sigma.EDGES for quantity in sigma.QUANTITIES}
    figures[f"{point[0]}_{point[1]}", "rise", "delay"] = {"sigma": measured}
    return figures


def check_error(value, measured):
    item = sigma.fill_errors(flat_figures(value, measured), (SUB, SUB), SLEWS, LOADS, {("rise", "delay"): NOMINAL}, "sigma",
                             "log", "rise", "delay", [(1, 1)], SPEC["sigma"])[0]
    return abs(item["error"]) <= item["limit"]


@pytest.mark.parametrize("value, measured, inside", [
    (5.0, 4.546, True), (5.0, 4.545, False),      # 10 %: the fill 9.99 % and 10.01 % above the bench
    (5.0, 5.555, True), (5.0, 5.556, False),      # and 9.99 % and 10.01 % below it
    (1.0, 1.199, True), (1.0, 1.201, False),      # 0.2 ps: the fill 0.199 and 0.201 ps below
    (1.0, 0.801, True), (1.0, 0.799, False),      # and above
])
def test_check_point_bound_just_inside_and_just_past(value, measured, inside):
    assert check_error(value, measured) is inside


def test_sigma_miss_must_stand_on_the_pending_list():
    entries = [("ICGx3_ASAP7_75t_R/clk_gclk/rise", "check point delay at (5, 5): +12.0 %"),
               ("ICGx3_ASAP7_75t_R/clk_gclk/fall", None)]
    problems = sigma.miss_verdicts(entries, {})
    assert len(problems) == 1 and "ICGx3_ASAP7_75t_R/clk_gclk/rise" in problems[0] and "+12.0 %" in problems[0]
    assert sigma.miss_verdicts(entries, {"ICGx3_ASAP7_75t_R/clk_gclk/rise": "measured"}) == []


def test_an_arc_missing_one_check_and_meeting_another_stays_a_miss():
    entries = [("ICGx3_ASAP7_75t_R/clk_gclk/rise", None), ("ICGx3_ASAP7_75t_R/clk_gclk/rise", "ring check: -24.4 %")]
    assert sigma.miss_verdicts(entries, {"ICGx3_ASAP7_75t_R/clk_gclk/rise": "measured"}) == []
    assert sigma.miss_verdicts(list(reversed(entries)), {"ICGx3_ASAP7_75t_R/clk_gclk/rise": "measured"}) == []


def test_listed_sigma_miss_that_passes_must_leave_the_list():
    entries = [("ICGx3_ASAP7_75t_R/clk_gclk/rise", None)]
    problems = sigma.miss_verdicts(entries, {"ICGx3_ASAP7_75t_R/clk_gclk/rise": "measured"})
    assert len(problems) == 1 and "take it off" in problems[0]
    problems = sigma.miss_verdicts(entries, {"DHLx1_ASAP7_75t_R/d_q/fall": "measured"})
    assert len(problems) == 1 and "no check judged it" in problems[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_largest_error_against_its_bound_in_either_order(order):
    entries = [{"point": "a", "error": 0.30, "limit": 0.2}, {"point": "b", "error": -0.5, "limit": 1.0}]
    assert sigma.worst([entries[k] for k in order])["point"] == "a"
    entries = [{"point": "a", "error": -0.31, "limit": 0.2}, {"point": "b", "error": 0.30, "limit": 0.2}]
    assert sigma.worst([entries[k] for k in order])["point"] == "a"


def test_worst_of_nothing_is_refused():
    with pytest.raises(ToolFailure):
        sigma.worst([])


# SIGMA 0
def zero_record(rise):
    return {0: {"0_0": dict(record_row(0, "0_0"), **{"rise_delay_ps": rise, "fall_delay_ps": 60.0,
                                                     "rise_slew_ps": 30.0, "fall_slew_ps": 25.0})}}


@pytest.mark.parametrize("rise, passes", [(50.49, True), (50.51, False), (49.51, True), (49.49, False)])
def test_sigma0_bench_against_the_written_table_just_inside_and_past_half_a_picosecond(rise, passes):
    nominal = {("rise", "delay"): [[50.0]], ("fall", "delay"): [[60.0]], ("rise", "slew"): [[30.0]],
               ("fall", "slew"): [[25.0]]}
    problems, summary = sigma.zero_figures(SPEC, GATE, zero_record(rise), nominal)
    assert (problems == []) is passes
    assert len(summary) == 4


def test_sigma0_record_without_sample_0_fails():
    problems, _ = sigma.zero_figures(SPEC, GATE, {1: {}}, {})
    assert problems and "no sample 0" in problems[0]


# LEVEL AND RING CHECK
def ring_row(sample, rise, fall, elements=11, outcome="ok"):
    row = {"sample": str(sample), "outcome": outcome}
    for e in range(elements):
        row[f"dut_r{e}"] = str(rise(e))
        row[f"dut_f{e}"] = str(fall(e))
    return row


def op_record(rises, falls):
    record = {}
    for sample, (rise, fall) in enumerate(zip(rises, falls)):
        row = record_row(sample, "op")
        row.update(rise_delay_ps=rise, fall_delay_ps=fall, rise_slew_ps=30.0, fall_slew_ps=25.0)
        record[sample] = {"op": row}
    return record


def test_level_factor_on_a_hand_built_shard():
    # ring: every element at 10, 12 and 14 ps in samples 0, 1 and 2; pooled over 33 values the mean is 12 and
    # the sum of squares 11 x (4 + 0 + 4) = 88, so sigma = sqrt(88 / 32) = 1.6583
    rows = [ring_row(s, lambda e, s=s: 10 + 2 * s, lambda e, s=s: 20 + s) for s in range(3)]
    # bench at the operating point: 20, 21 and 23 ps, mean 21.333, sigma = sqrt(4.6667 / 2) = 1.5275
    figures = sigma.surfaces(op_record([20.0, 21.0, 23.0], [30.0, 31.0, 33.0]), ["op"])
    found = sigma.level_factor(rows, 11, figures, "rise")
    assert found["ring"] == pytest.approx(math.sqrt(88 / 32), abs=1e-9)
    assert found["bench"] == pytest.approx(math.sqrt((16 / 9 + 1 / 9 + 25 / 9) / 2), abs=1e-9)
    assert found["factor"] == pytest.approx(1.6583124 / 1.5275252, abs=1e-6)
    # element 0 alone: 10, 12 and 14 ps, sigma 2
    assert found["element0"] == pytest.approx(2.0, abs=1e-12)
    # fall: ring 20, 21, 22 pooled, sum of squares 11 x 2 = 22, sigma sqrt(22 / 32); bench the same as rise
    fall = sigma.level_factor(rows, 11, figures, "fall")
    assert fall["factor"] == pytest.approx(math.sqrt(22 / 32) / 1.5275252, abs=1e-6)


def test_level_factor_leaves_out_a_ring_outcome():
    rows = [ring_row(s, lambda e, s=s: 10 + 2 * s, lambda e, s=s: 20 + s) for s in range(3)]
    rows.append(ring_row(3, lambda e: 100.0, lambda e: 100.0, outcome="no oscillation"))
    figures = sigma.surfaces(op_record([20.0, 21.0, 23.0], [30.0, 31.0, 33.0]), ["op"])
    assert sigma.level_factor(rows, 11, figures, "rise")["ring"] == pytest.approx(math.sqrt(88 / 32), abs=1e-9)


def paired(ring_scale_rise, ring_scale_fall, bench_rise, bench_fall):
    """Ring element 0 and the bench from the same unit draws, each edge scaled."""
    draws = np.random.default_rng(5).standard_normal(40)
    rows = [ring_row(s, lambda e, s=s: 50 + ring_scale_rise * draws[s], lambda e, s=s: 60 + ring_scale_fall * draws[s])
            for s in range(40)]
    record = op_record([50 + bench_rise * d for d in draws], [60 + bench_fall * d for d in draws])
    return rows, record


def test_ring_check_passes_equal_sigmas_and_catches_a_swap_when_the_edges_differ():
    rows, record = paired(1.0, 2.0, 1.0, 2.0)
    found = sigma.ring_check(rows, record, SPEC["sigma"])
    assert found["rise"]["error"] == pytest.approx(0, abs=1e-9) and found["fall"]["error"] == pytest.approx(0, abs=1e-9)
    assert found["swap_caught"] and found["samples"] == 40


def test_ring_check_cannot_see_a_swap_of_two_close_edges():
    rows, record = paired(1.0, 1.05, 1.0, 1.05)
    assert not sigma.ring_check(rows, record, SPEC["sigma"])["swap_caught"]


@pytest.mark.parametrize("fall, told", [(1.19, False), (1.21, True)])
def test_ring_check_tells_a_swap_just_past_the_floor_whatever_the_bench(fall, told):
    # the ring's edges 0.19 and 0.21 ps apart (sigma 1.0 and 1.19 or 1.21 ps on unit draws scaled to sigma 1)
    draws = np.random.default_rng(5).standard_normal(40)
    draws = (draws - draws.mean()) / draws.std(ddof=1)
    rows = [ring_row(s, lambda e, s=s: 50 + draws[s], lambda e, s=s: 60 + fall * draws[s]) for s in range(40)]
    for bench_scale in (1.0, 0.5):
        record = op_record([50 + bench_scale * d for d in draws], [60 + bench_scale * fall * d for d in draws])
        assert sigma.ring_check(rows, record, SPEC["sigma"])["swap_caught"] is told


@pytest.mark.parametrize("scale, inside", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_ring_check_bound_just_inside_and_past_ten_percent(scale, inside):
    rows, record = paired(3.0, 4.0, 3.0 * scale, 4.0)
    item = sigma.ring_check(rows, record, SPEC["sigma"])["rise"]
    assert (abs(item["error"]) <= item["limit"]) is inside


def test_ring_check_pairs_only_samples_valid_in_both():
    rows, record = paired(1.0, 2.0, 1.0, 2.0)
    rows[3]["outcome"] = "no oscillation"
    record[5]["op"]["outcome"] = "no output edge"
    assert sigma.ring_check(rows, record, SPEC["sigma"])["samples"] == 38


def test_ring_check_with_no_common_sample_fails():
    rows, record = paired(1.0, 2.0, 1.0, 2.0)
    with pytest.raises(ToolFailure, match="two required"):
        sigma.ring_check(rows[:1], record, SPEC["sigma"])


# OPERATING POINT
def test_recorded_operating_point_reproduces_the_committed_one():
    geometry = ring.Geometry.from_spec(SPEC)
    settings = sigma.operating_settings(geometry)
    values_names = ring.build_deck(SPEC, ring.Shard("DHLx1_ASAP7_75t_R", CORNER, 0.0), 0, geometry, only=settings,
                                   probe={"element": 0, "lower": 0.1, "upper": 0.9})[1]
    values = spice.parse_results(OPERATING_OUTPUT, values_names)
    figures, per_setting = sigma.operating_figures(values, settings, 0, 0.5, 1.0, range(3, 4))
    committed = sigma.read_operating_point("DHLx1_ASAP7_75t_R", CORNER)
    assert settings == [0, 7, 8, 9, 10] and len(per_setting) == 5
    for key in sigma.OPERATING_KEYS:
        assert figures[key] == pytest.approx(committed[key], abs=1e-4)


def test_operating_load_is_the_charge_over_the_swing():
    # 0.2 fC into the inverter while the output moves from 0.004 V to 0.25 V: 0.2 / 0.246 = 0.81301 fF
    values = {"s0_l3_x0r": 30e-12, "s0_l3_x0f": 20e-12, "s0_l3_v0r": 0.004, "s0_l3_v0f": 0.496,
              "s0_l3_c0r": 0.2e-15, "s0_l3_c0f": -0.1e-15, "s0_l3_d0r": 50e-12, "s0_l3_d0f": 60e-12}
    figures, _ = sigma.operating_figures(values, [0], 0, 0.5, 1.0, [3])
    assert figures["load_rise_ff"] == pytest.approx(0.2 / 0.246, abs=1e-5)
    assert figures["load_fall_ff"] == pytest.approx(0.1 / 0.246, abs=1e-5)
    assert figures["slew_rise_ps"] == pytest.approx(30.0) and figures["dut_fall_ps"] == pytest.approx(60.0)


def test_operating_load_of_the_wrong_sign_is_a_tool_failure():
    values = {"s0_l3_x0r": 30e-12, "s0_l3_x0f": 20e-12, "s0_l3_v0r": 0.004, "s0_l3_v0f": 0.496,
              "s0_l3_c0r": -0.2e-15, "s0_l3_c0f": -0.1e-15, "s0_l3_d0r": 50e-12, "s0_l3_d0f": 60e-12}
    with pytest.raises(ToolFailure, match="charge"):
        sigma.operating_figures(values, [0], 0, 0.5, 1.0, [3])


@pytest.mark.parametrize("text, words", [("{", "operating_point.json"), ('{"slew_rise_ps": 30}', "slew_fall_ps"),
                                         ('{"slew_rise_ps": -1}', "slew_rise_ps")])
def test_garbled_operating_point_fails(tmp_path, text, words):
    folder = tmp_path / "DHLx1_ASAP7_75t_R" / CORNER
    folder.mkdir(parents=True)
    (folder / "operating_point.json").write_text(text)
    with pytest.raises(ToolFailure, match=words):
        sigma.read_operating_point("DHLx1_ASAP7_75t_R", CORNER, tmp_path)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(ToolFailure, match="missing"):
        sigma.read_operating_point("DHLx1_ASAP7_75t_R", CORNER, tmp_path)


def test_probe_leaves_the_ring_deck_unchanged_elsewhere():
    shard = ring.Shard("DHLx1_ASAP7_75t_R", CORNER, 1.8)
    plain, names = ring.build_deck(SPEC, shard, 4)
    probed, probed_names = ring.build_deck(SPEC, shard, 4, probe={"element": 0, "lower": 0.1, "upper": 0.9})
    assert "vprobe" not in plain.lower() and "Vprobe0 q_0 qp_0 0" in probed
    assert set(names) < set(probed_names)
    assert [name for name in probed_names if name not in names][0].startswith("s0_l3_x0r")


# INPUT HASHES
def test_an_unrelated_specification_change_leaves_the_ring_hash_alone():
    before = ring.input_hash(SPEC, "DHLx1_ASAP7_75t_R", CORNER)
    spec = copy.deepcopy(SPEC)
    spec["kit"]["resistor_floor"] = {"ohm": 0.02, "kinds": ["flip_flop", "latch_high"]}
    spec["bench"]["clock_high_ps"] = {CORNER: 650}
    spec["cell"].append({"name": "nokitx1", "family": "SEQ", "kind": "latch_high", "measured_by": "ring",
                         "input": "D", "output": "Q"})
    spec["ring"]["element_delay_ps"]["ICGx1_ASAP7_75t_R"] = {CORNER: 90.0}
    spec["limits"]["sigma_vs_direct_pct"] = 12
    spec["sigma"]["bound_pct"] = 12
    assert ring.input_hash(spec, "DHLx1_ASAP7_75t_R", CORNER) == before


def test_a_changed_ring_cell_netlist_or_ring_setting_changes_the_ring_hash(tmp_path, monkeypatch):
    before = ring.input_hash(SPEC, "DHLx1_ASAP7_75t_R", CORNER)
    spec = copy.deepcopy(SPEC)
    spec["ring"]["element_delay_ps"]["DHLx1_ASAP7_75t_R"] = {CORNER: 77.0}
    assert ring.input_hash(spec, "DHLx1_ASAP7_75t_R", CORNER) != before
    for name in ("DHLx1_ASAP7_75t_R", ring.INVERTER):
        shutil.copy(ring.KIT_DIR / f"{name}.sp", tmp_path / f"{name}.sp")
    monkeypatch.setattr(ring, "KIT_DIR", tmp_path)
    assert ring.input_hash(SPEC, "DHLx1_ASAP7_75t_R", CORNER) == before
    netlist = tmp_path / "DHLx1_ASAP7_75t_R.sp"
    netlist.write_text(netlist.read_text().replace("c1 1 vss 0.0082106f", "c1 1 vss 0.0092106f", 1))
    assert ring.input_hash(SPEC, "DHLx1_ASAP7_75t_R", CORNER) != before


def test_the_sigma_hash_follows_the_deck_and_not_the_limits():
    before = sigma.input_hash(SPEC, GATE)
    spec = copy.deepcopy(SPEC)
    spec["sigma"]["bound_pct"] = 12
    spec["sigma"]["fill"] = {"delay": "sigma", "slew": "sigma"}
    assert sigma.input_hash(spec, GATE) == before
    spec["sigma"]["gap_ps"] = {CORNER: 2600}
    assert sigma.input_hash(spec, GATE) != before


# SHARDS AND THE COMMAND LINE
@pytest.mark.parametrize("text, words", [
    ("DHLx1_ASAP7_75t_R/d_q/tt_0p50v_25c/s9p9", "9.9 nm is not a level"),
    ("DHLx1_ASAP7_75t_R/q_d/tt_0p50v_25c/s1p8", "is not in [sigma] arcs"),
    ("DHLx1_ASAP7_75t_R/d_q/tt_0p70v_25c/s1p8", "is not the [sigma] corner"),
    ("DLLx2_ASAP7_75t_R/d_q/tt_0p50v_25c/s1p8-pilot", "is not in [sigma] pilot_arcs"),
])
def test_a_shard_the_specification_does_not_name_is_refused(text, words):
    with pytest.raises(specification.SpecError, match=re.escape(words)):
        sigma.check_shard(SPEC, sigma.Shard.parse(text))


@pytest.mark.parametrize("argv, words", [
    (["--shard", "DHLx1_ASAP7_75t_R/d_q/tt_0p50v_25c/s9p9", "--samples", "1"], "9.9 nm is not a level"),
    (["--shard", "DHLx1_ASAP7_75t_R/d_q/tt_0p50v_25c/s1p8", "--samples", "0"], "--samples 0"),
    (["--shard", "DHLx1/d_q/s1p8"], "is not CELL/ARC/CORNER/sSIGMA"),
])
def test_study_command_refuses_and_writes_nothing(tmp_path, monkeypatch, argv, words, capsys):
    from opvar import cli

    monkeypatch.setattr(sigma, "RESULTS", tmp_path / "results")
    assert cli.main(["study", "sigma", *argv, "--no-progress"]) == 2
    assert words in capsys.readouterr().err
    assert not (tmp_path / "results").exists()


# RESTAMP OF AN OLDER RING RECORD
def restamp_copy(tmp_path, monkeypatch, old_hash="0000000000000000"):
    shard = ring.Shard("ICGx1_ASAP7_75t_R", CORNER, 1.8)
    source = ring.record_folder(shard)
    copied = tmp_path / "ring" / shard.name
    shutil.copytree(source, copied)
    for variant in ("", "step0p5"):
        halving = ring.Shard(shard.ring_type, CORNER, 0.0, variant)
        shutil.copytree(ring.record_folder(halving), tmp_path / "ring" / halving.name)
    manifest = json.loads((copied / "manifest.json").read_text())
    manifest["input_hash"] = old_hash
    (copied / "manifest.json").write_text(json.dumps(manifest))
    monkeypatch.setattr(ring, "RESULTS", tmp_path / "ring")
    return shard, copied


def rerun_moved_by(change):
    def rerun(spec, shard, sample, label):
        recorded = {int(row["sample"]): row for row in ring.load_rows(shard)}[sample]
        fresh = {key: value for key, value in recorded.items()}
        for e in range(11):
            for edge in ("r", "f"):
                fresh[f"derived_{edge}{e}"] = float(recorded[f"derived_{edge}{e}"]) + (change if e == 4 else 0.0)
        return fresh
    return rerun


def test_restamp_gives_a_reproduced_record_the_current_ring_hash(tmp_path, monkeypatch):
    shard, copied = restamp_copy(tmp_path, monkeypatch)
    monkeypatch.setattr(ring, "rerun_one", rerun_moved_by(0.05))
    message, error = ring.restamp(SPEC, shard)
    manifest = json.loads((copied / "manifest.json").read_text())
    assert error is None and "sample 99 reproduced" in message
    assert manifest["input_hash"] == ring.input_hash(SPEC, shard.ring_type, CORNER)
    assert manifest["restamped"]["from"] == "0000000000000000" and manifest["restamped"]["worst_change_ps"] == 0.05


def test_restamp_refuses_a_record_that_no_longer_reproduces(tmp_path, monkeypatch):
    shard, copied = restamp_copy(tmp_path, monkeypatch)
    halving = ring.step_halving(SPEC, shard.ring_type, CORNER)
    tolerance = SPEC["limits"]["rerun_rms_multiple"] * halving["rms_ps"]
    monkeypatch.setattr(ring, "rerun_one", rerun_moved_by(tolerance + 0.001))
    message, error = ring.restamp(SPEC, shard)
    assert message is None and "record the shard again" in error
    assert json.loads((copied / "manifest.json").read_text())["input_hash"] == "0000000000000000"


@pytest.mark.parametrize("cell, words", [("INVx1_ASAP7_75t_R", "no nominal bench"), ("nokitx1", "not in the specification"),
                                         ("DFFHQNx2_ASAP7_75t_R", "has no ring arc")])
def test_operating_point_study_refuses_a_cell_without_a_ring_arc(tmp_path, cell, words):
    with pytest.raises((specification.SpecError, KitError), match=re.escape(words)):
        sigma.study_operating_point(SPEC, cell, CORNER, root=tmp_path / "results")
    assert not (tmp_path / "results").exists()


@pytest.mark.parametrize("cell", ["INVx1_ASAP7_75t_R", "nokitx1", "DFFHQNx2_ASAP7_75t_R"])
def test_operating_command_refuses_a_cell_without_a_ring_arc(tmp_path, monkeypatch, cell, capsys):
    from opvar import cli

    monkeypatch.setattr(sigma, "RESULTS", tmp_path / "results")
    assert cli.main(["study", "operating", "--cell", cell, "--corner", CORNER]) == 2
    assert f"--cell {cell}: not in the cells of [sigma] ring_arcs" in capsys.readouterr().err
    assert not (tmp_path / "results").exists()


def test_build_stage_fails_on_missing_records(tmp_path, monkeypatch):
    monkeypatch.setattr(sigma, "RESULTS", tmp_path / "none")
    problems = sigma.build_problems(SPEC, "ci", [], out=open("/dev/null", "w"))
    for part in ("sigma 0", "studies not whole", "operating point", "pilot fill", "check points and ring check", "rerun"):
        assert any(problem.startswith(f"{part}: ") for problem in problems), part


def test_operating_point_under_other_ring_inputs_fails(monkeypatch):
    spec = copy.deepcopy(SPEC)
    spec["ring"]["element_delay_ps"]["ICGx1_ASAP7_75t_R"] = {CORNER: 90.0}
    problems = sigma.operating_problems(spec, out=open("/dev/null", "w"))
    assert len(problems) == 1 and problems[0].startswith("ICGx1_ASAP7_75t_R: the operating point was taken under")


def test_every_committed_sigma_record_carries_the_current_input_hash():
    manifests = sorted(sigma.RESULTS.glob("*/*/*/*/manifest.json"))
    assert manifests
    for path in manifests:
        manifest = json.loads(path.read_text())
        shard = sigma.Shard.parse(manifest["shard"])
        assert manifest["input_hash"] == sigma.input_hash(SPEC, shard), manifest["shard"]


def sigma_restamp_copy(tmp_path, monkeypatch, change):
    shard = sigma.Shard.parse("DHLx1_ASAP7_75t_R/d_q/tt_0p50v_25c/s0p0")
    copied = tmp_path / shard.name
    shutil.copytree(sigma.record_folder(shard), copied)
    shutil.copytree(sigma.operating_folder(shard.cell, CORNER), tmp_path / shard.cell / CORNER)
    manifest = json.loads((copied / "manifest.json").read_text())
    manifest["input_hash"] = "0000000000000000"
    (copied / "manifest.json").write_text(json.dumps(manifest))
    monkeypatch.setattr(sigma, "RESULTS", tmp_path)
    record = sigma.load_record(SPEC, shard)

    def work(simulate, spec, shard_, sample, run_id):
        found = []
        for point in sigma.points(SPEC, shard_):
            row = dict(record[sample][point.name], point=point)
            row["rise_delay_ps"] += change
            found.append(row)
        return {"sample": sample, "points": found}, {}
    monkeypatch.setattr(runner, "work", work)
    return shard, copied


def test_sigma_restamp_gives_a_reproduced_record_the_current_hash(tmp_path, monkeypatch):
    shard, copied = sigma_restamp_copy(tmp_path, monkeypatch, 0.2)
    message, error = sigma.restamp(SPEC, shard)
    assert error is None and "reproduced at all 33 points" in message
    manifest = json.loads((copied / "manifest.json").read_text())
    assert manifest["input_hash"] == sigma.input_hash(SPEC, shard) and manifest["restamped"]["from"] == "0000000000000000"


def test_sigma_restamp_refuses_a_record_that_moved(tmp_path, monkeypatch):
    shard, copied = sigma_restamp_copy(tmp_path, monkeypatch, 2.0)
    message, error = sigma.restamp(SPEC, shard)
    assert message is None and "rise_delay_ps" in error and "record the shard again" in error
    assert json.loads((copied / "manifest.json").read_text())["input_hash"] == "0000000000000000"


# SEPARATE DECK
def test_the_nominal_deck_takes_the_sampled_lengths_on_the_instance_line_alone():
    from opvar import liberty, nldm

    corner = specification.corner(SPEC, CORNER)
    header = liberty.kit_header(SPEC)
    plain = nldm.arc_deck(SPEC, "DHLx1_ASAP7_75t_R", corner, "d_q_rise", [(6, 3)], header)[0]
    sampled = nldm.arc_deck(SPEC, "DHLx1_ASAP7_75t_R", corner, "d_q_rise", [(6, 3)], header, "l0=2.1e-08 l1=1.9e-08")[0]
    assert "XDUT vss vdd clk d q DHLx1_ASAP7_75t_R\nCLOAD q 0 {cl}\n" in plain
    assert "XDUT vss vdd clk d q DHLx1_ASAP7_75t_R l0=2.1e-08 l1=1.9e-08\nCLOAD q 0 {cl}\n" in sampled
    assert plain.replace(" l0=2.1e-08 l1=1.9e-08", "") == sampled.replace(" l0=2.1e-08 l1=1.9e-08", "")


def test_separate_shard_runs_the_slow_slew_point_on_the_nominal_deck(monkeypatch):
    from opvar import nldm

    shard = sigma.Shard.parse("ICGx1_ASAP7_75t_R/clk_gclk/tt_0p50v_25c/s1p8-separate")
    assert [point.name for point in sigma.points(SPEC, shard)] == ["6_3"]
    decks = []

    def fake(deck, expected, folder, osdi):
        decks.append(deck)
        return {"d_6_3": 200e-12, "t_6_3": 90e-12}, 1.0
    monkeypatch.setattr(nldm, "simulate", fake)
    row, _ = sigma.simulate(SPEC, shard, 4, "unused")
    entry = row["points"][0]
    assert entry["rise_delay_ps"] == 200.0 and entry["fall_slew_ps"] == 90.0
    assert len(decks) == 2 and "clk_gclk_rise" in decks[0] and "clk_gclk_fall" in decks[1]
    _, _, drawn = ring.subckt_header("ICGx1_ASAP7_75t_R")
    lengths = sigma.dut_lengths(SPEC, shard, 4, drawn)
    assert f"l0={lengths[(4, 0, 'DUT', 0)]:.6e}" in decks[0]


@pytest.mark.parametrize("scale, inside", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_separate_deck_bound_just_inside_and_past_ten_percent(scale, inside):
    draws = np.random.default_rng(9).standard_normal(30)
    record, separate = {}, {}
    for sample, draw in enumerate(draws):
        for target, factor in ((record, scale), (separate, 1.0)):
            row = record_row(sample, "6_3")
            row.update(rise_delay_ps=300 + 5 * factor * draw, fall_delay_ps=280 + 4 * draw, rise_slew_ps=100.0,
                       fall_slew_ps=90.0 + draw)
            target[sample] = {"6_3": row}
    found = sigma.separate_comparison(record, separate, "6_3")
    item = found["rise", "delay"]
    limit = sigma.bound(item["separate"], 10, 0.2)
    assert (abs(item["error"]) <= limit) is inside
    assert found["fall", "delay"]["error"] == pytest.approx(0, abs=1e-9)


def test_an_arc_takes_its_own_ngspice_options_and_hash_alone():
    dll = sigma.shard_of(SPEC, "DLLx2_ASAP7_75t_R/d_q", 1.8)
    point = [sigma.grid_point(specification.corner(SPEC, CORNER), 6, 0)]
    assert "\n.options klu abstol=1e-11\n" in sigma.build_deck(SPEC, dll, 15, point)[0]
    assert "\n.options klu\n" in sigma.build_deck(SPEC, GATE, 15, point)[0]
    spec = copy.deepcopy(SPEC)
    spec["sigma"]["options"] = {"DLLx2_ASAP7_75t_R/d_q": "abstol=1e-10"}
    assert sigma.input_hash(spec, dll) != sigma.input_hash(SPEC, dll)
    assert sigma.input_hash(spec, GATE) == sigma.input_hash(SPEC, GATE)
    spec["sigma"]["options"] = {"DLLx2_ASAP7_75t_R/d_q": "abstol=1e-10\n.include x"}
    with pytest.raises(specification.SpecError, match="NAME=VALUE"):
        sigma.build_deck(spec, dll, 15, point)


# LIBRARY TABLES
@pytest.fixture(scope="module")
def library_tables():
    return sigma.library_sigma(SPEC, io.StringIO())


def test_library_tables_take_the_level_on_the_committed_records(library_tables):
    assert sorted(library_tables) == sorted(SPEC["sigma"]["arcs"])
    for name, item in library_tables.items():
        assert item.misses == []
        for edge in sigma.EDGES:
            for quantity in sigma.QUANTITIES:
                written = item.tables[edge, quantity][4][3]
                assert written == pytest.approx(recorded_sigma.expected(SPEC, name, "4_3", edge, quantity), rel=1e-9)


def test_library_tables_scale_each_edge_by_its_own_factor(library_tables):
    item = library_tables["ICGx1_ASAP7_75t_R/clk_gclk"]
    found = sigma.arc_figures(SPEC, "ICGx1_ASAP7_75t_R/clk_gclk", "study", SPEC["sigma"]["level_nm"])
    unscaled = sigma.filled_tables(SPEC, found.figures, found.nominal)
    assert item.factors["rise"] != pytest.approx(item.factors["fall"], rel=1e-3)
    for edge in sigma.EDGES:
        assert item.tables[edge, "delay"][1][1] == pytest.approx(unscaled[edge, "delay"][1][1] * item.factors[edge])


def test_library_tables_carry_a_ring_check_miss(monkeypatch):
    missed = [("ICGx3_ASAP7_75t_R/clk_gclk/fall", "ring check: driven bench sigma 2.0000 ps"), ]
    monkeypatch.setattr(sigma, "ring_check_entries", lambda spec, out=None: missed)
    found = sigma.library_sigma(SPEC, io.StringIO())
    assert found["ICGx3_ASAP7_75t_R/clk_gclk"].misses == ["fall: ring check: driven bench sigma 2.0000 ps"]
    assert found["ICGx1_ASAP7_75t_R/clk_gclk"].misses == []


def test_library_tables_carry_a_check_point_miss(monkeypatch):
    original = sigma.check_point_misses

    def widened(spec, figures, nominal):
        return [dict(item, error=item["limit"] * 1.01) if item["edge"] == "rise" and item["quantity"] == "slew"
                else item for item in original(spec, figures, nominal)]

    monkeypatch.setattr(sigma, "check_point_misses", widened)
    found = sigma.library_sigma(SPEC, io.StringIO())
    for name, item in found.items():
        assert len(item.misses) == 2 and all(miss.startswith("rise slew at check point") for miss in item.misses)


def test_recorded_sigma_refuses_a_garbled_or_missing_record(tmp_path):
    with pytest.raises(ToolFailure, match="is missing"):
        recorded_sigma.read_rows(tmp_path / "absent.csv")
    path = tmp_path / "samples.csv"
    path.write_text(",".join(sigma.COLUMNS) + "\n")
    with pytest.raises(ToolFailure, match="holds no sample"):
        recorded_sigma.read_rows(path)
    path.write_text("sample,point,outcome\n0,op,ok\n")
    with pytest.raises(ToolFailure, match="lacks"):
        recorded_sigma.read_rows(path)
    row = {column: "1.0" for column in sigma.COLUMNS} | {"point": "op", "outcome": "ok", "detail": ""}
    lines = [",".join(sigma.COLUMNS)] + [",".join(str(dict(row, sample=sample, rise_delay_ps="x" if sample == 1
                                                           else 1.0 + sample)[column]) for column in sigma.COLUMNS)
                                         for sample in range(3)]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ToolFailure, match="rise_delay_ps 'x'"):
        recorded_sigma.point_sigma(recorded_sigma.read_rows(path), "op", "rise", "delay")
    assert recorded_sigma.point_sigma(recorded_sigma.read_rows(path), "op", "fall", "delay") == 0.0


# STUDY PROGRESS
def progress_spec(tmp_path, monkeypatch, manifest, rows=True):
    """A record of DHLx1 CLK to Q at the study level under tmp_path, with the given manifest."""
    monkeypatch.setattr(sigma, "RESULTS", tmp_path)
    shard = sigma.shard_of(SPEC, "DHLx1_ASAP7_75t_R/clk_q", SPEC["sigma"]["level_nm"])
    folder = sigma.record_folder(shard)
    folder.mkdir(parents=True)
    if rows:
        (folder / "samples.csv").write_text(",".join(sigma.COLUMNS) + "\n")
    if manifest is not None:
        (folder / "manifest.json").write_text(json.dumps(manifest))
    return shard


@pytest.mark.parametrize("count, status, whole", [(99, "complete", False), (100, "complete", True),
                                                  (100, "incomplete", False), (20, "complete", False)])
def test_a_study_is_whole_only_with_every_sample_and_a_complete_run(tmp_path, monkeypatch, count, status, whole):
    shard = progress_spec(tmp_path, monkeypatch, {"count": count, "status": status})
    assert sigma.study_progress(SPEC, shard) == (count, 100, whole)
    out = io.StringIO()
    assert sigma.studied(SPEC, "DHLx1_ASAP7_75t_R/clk_q", out) is whole
    assert ("feeds no table and no check" in out.getvalue()) is not whole


def test_a_study_without_manifest_or_rows_holds_nothing(tmp_path, monkeypatch):
    shard = progress_spec(tmp_path, monkeypatch, None)
    assert sigma.study_progress(SPEC, shard) == (0, 100, False)
    shutil.rmtree(tmp_path / shard.cell)
    shard = progress_spec(tmp_path, monkeypatch, {"count": 100, "status": "complete"}, rows=False)
    assert sigma.study_progress(SPEC, shard) == (0, 100, False)


@pytest.mark.parametrize("count", ["100", None, -1, 12.5, True])
def test_a_garbled_manifest_count_fails(tmp_path, monkeypatch, count):
    shard = progress_spec(tmp_path, monkeypatch, {"count": count, "status": "complete"})
    with pytest.raises(ToolFailure, match="not a sample count"):
        sigma.study_progress(SPEC, shard)


def test_a_ring_arc_without_a_whole_study_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sigma, "RESULTS", tmp_path)
    with pytest.raises(ToolFailure, match="ring arc's study must be whole"):
        sigma.studied(SPEC, "DHLx1_ASAP7_75t_R/d_q", io.StringIO())


def test_an_arc_without_a_whole_study_must_stand_in_a_plan_row(tmp_path, monkeypatch):
    spec = copy.deepcopy(SPEC)
    spec["sigma"]["arcs"] = ["DHLx1_ASAP7_75t_R/clk_q", "DLLx2_ASAP7_75t_R/clk_q"]
    spec["sigma"]["ring_arcs"] = []
    progress_spec(tmp_path, monkeypatch, {"count": 40, "status": "complete"})
    named = [("plan:sigma/clk_to_q", "DHLx1 and DLLx2 CLK to Q are not whole")]
    assert sigma.unstudied_problems(spec, named, io.StringIO()) == []
    problems = sigma.unstudied_problems(spec, [("plan:sigma/clk_to_q", "DHLx1 CLK to Q is not whole")], io.StringIO())
    assert problems == ["DLLx2_ASAP7_75t_R/clk_q has no whole study and no plan:sigma/ row names DLLx2"]
    problems = sigma.unstudied_problems(spec, [("sigma:DLLx2_ASAP7_75t_R/clk_q/rise", "DHLx1 DLLx2")], io.StringIO())
    assert len(problems) == 2


# CLOCK BENCH
CLOCK_SLEWS = [10.0, 20.0, 40.0]
CLOCK_LOADS = [1.0, 2.0, 4.0]


def clock_tables(rise, fall):
    """Delay sigma tables whose corners all differ: rise + slew / 100 + load / 10, and fall likewise."""
    def grid(base):
        return [[base + slew / 100 + load / 10 for load in CLOCK_LOADS] for slew in CLOCK_SLEWS]
    return {("rise", "delay"): grid(rise), ("fall", "delay"): grid(fall)}


def bench_figures(rise, fall, slew=30.0, load=3.0):
    return {edge: {"samples": 100, "mean": 50.0, "sigma": value, "clk_slew": slew, "load": load}
            for edge, value in (("rise", rise), ("fall", fall))}


def test_clock_bench_reads_the_table_off_the_grid_in_both_axes_and_in_the_last_interval():
    found = sigma.clock_bench_comparison(bench_figures(3.0, 5.0), clock_tables(3.0, 5.0), CLOCK_SLEWS, CLOCK_LOADS, SPEC["sigma"])
    assert found["rise"]["table"] == pytest.approx(3.0 + 0.3 + 0.3, abs=1e-12)
    assert found["fall"]["table"] == pytest.approx(5.0 + 0.3 + 0.3, abs=1e-12)
    assert found["rise"]["swapped_error"] == pytest.approx(5.6 - 3.0, abs=1e-12)


@pytest.mark.parametrize("bench_sigma, offset, inside", [
    (3.0, 0.299, True), (3.0, 0.301, False), (3.0, -0.299, True), (3.0, -0.301, False),     # 10 %
    (1.0, 0.199, True), (1.0, 0.201, False), (1.0, -0.199, True), (1.0, -0.201, False),     # 0.2 ps
])
def test_clock_bench_bound_just_inside_and_past_ten_percent_and_the_floor(bench_sigma, offset, inside):
    # the table at (30 ps, 3 fF) reads base + 0.6, so the base is set to land the table at bench + offset
    tables = clock_tables(bench_sigma + offset - 0.6, 9.0)
    found = sigma.clock_bench_comparison(bench_figures(bench_sigma, 9.6), tables, CLOCK_SLEWS, CLOCK_LOADS, SPEC["sigma"])
    assert (abs(found["rise"]["error"]) <= found["rise"]["limit"]) is inside
    assert abs(found["fall"]["error"]) < 1e-9


@pytest.mark.parametrize("rise, fall, caught", [(3.0, 5.0, True), (5.0, 3.0, True), (3.0, 3.2, False)])
def test_clock_bench_says_whether_exchanged_edges_would_be_caught(rise, fall, caught):
    found = sigma.clock_bench_comparison(bench_figures(rise + 0.6, fall + 0.6), clock_tables(rise, fall), CLOCK_SLEWS, CLOCK_LOADS,
                                         SPEC["sigma"])
    assert found["swap_caught"] is caught


@pytest.mark.parametrize("slew, load", [(9.0, 3.0), (30.0, 4.5)])
def test_clock_bench_off_the_table_is_never_extrapolated(slew, load):
    with pytest.raises(bench.OffGrid):
        sigma.clock_bench_comparison(bench_figures(3.0, 5.0, slew, load), clock_tables(3.0, 5.0), CLOCK_SLEWS, CLOCK_LOADS,
                                     SPEC["sigma"])


def test_clock_bench_miss_keeps_the_arc_out_of_the_library(monkeypatch):
    missed = [("DLLx2_ASAP7_75t_R/clk_q/rise", "clock bench: filled table 2.0000 ps")]
    monkeypatch.setattr(sigma, "clock_bench_entries", lambda spec, out=None: missed)
    found = sigma.library_sigma(SPEC, io.StringIO())
    assert found["DLLx2_ASAP7_75t_R/clk_q"].misses == ["rise: clock bench: filled table 2.0000 ps"]
    assert found["DHLx1_ASAP7_75t_R/clk_q"].misses == []


def test_clock_bench_arcs_are_the_arcs_without_a_ring():
    assert sigma.clock_bench_arcs(SPEC) == ["DHLx1_ASAP7_75t_R/clk_q", "DLLx2_ASAP7_75t_R/clk_q",
                                            "DFFHQNx2_ASAP7_75t_R/clk_qn", "SDFHx1_ASAP7_75t_R/clk_qn"]


def test_a_separate_deck_that_is_not_whole_fails(monkeypatch):
    spec = copy.deepcopy(SPEC)
    spec["sigma"]["separate_arcs"] = ["DHLx1_ASAP7_75t_R/clk_q"]
    monkeypatch.setattr(sigma, "studied", lambda spec, name, out=None: True)
    monkeypatch.setattr(sigma, "study_progress", lambda spec, shard: (40, 100, False))
    assert sigma.separate_problems(spec, io.StringIO()) == [
        "DHLx1_ASAP7_75t_R/clk_q/tt_0p50v_25c/s1p8-separate holds 40 of 100 samples; the separate deck must be whole"]


def test_clock_bench_without_its_record_fails(tmp_path, monkeypatch):
    spec = copy.deepcopy(SPEC)
    spec["sigma"]["arcs"] = spec["sigma"]["ring_arcs"] + ["DHLx1_ASAP7_75t_R/clk_q"]
    monkeypatch.setattr(bench, "RESULTS", tmp_path)
    with pytest.raises(ToolFailure):
        sigma.clock_bench_entries(spec, io.StringIO())
    with pytest.raises(ToolFailure):
        sigma.miss_problems(spec, {}, io.StringIO())

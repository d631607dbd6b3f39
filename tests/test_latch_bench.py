import copy
import json
import os
import re
from pathlib import Path

import pytest

from opvar import bench, liberty, runner
from opvar import spec as specification
from opvar.spice import ToolFailure

SPEC = specification.load()
CASES = Path(__file__).parent / "cases" / "bench"
CORNER = "tt_0p50v_25c"
HIGH = "DHLx1_ASAP7_75t_R"
LOW = "DLLx2_ASAP7_75t_R"
RECORDED = {HIGH: (CASES / "dhlx1_s0_sample0.out").read_text(), LOW: (CASES / "dllx2_s0_sample0.out").read_text()}
HELD_LOW = (CASES / "dhlx1_s0_sample0_d_held_low.out").read_text()
QUIET = open(os.devnull, "w")


def replay(text):
    return lambda deck, folder, osdi: text


def recorded_row(cell, text=None):
    shard = bench.Shard(cell, CORNER, 0.0)
    return bench.simulate(SPEC, shard, 0, "unused", session=replay(text or RECORDED[cell]))[0]


def levels(line):
    words = line.split("PWL(")[1].rstrip(")").split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


# DECK
@pytest.mark.parametrize("cell, opening, rest, flip", [(HIGH, "rise", 0.5, 0.0), (LOW, "fall", 0.0, 0.5)])
def test_latch_deck_drives_the_opening_edge_and_sets_d_while_closed(cell, opening, rest, flip):
    deck, names = bench.build_deck(SPEC, bench.Shard(cell, CORNER, 0.0), 0)
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("V")}
    times = bench.timing(SPEC, CORNER, opens=opening)

    # the driver rests at its closed level and swings to the other at each of the three openings
    drive_times, drive_levels = levels(sources["Vdrive"])
    assert drive_levels[:3] == [rest, rest, flip] and drive_levels.count(flip) == 6
    assert drive_times[1] == pytest.approx(times.edges[0])

    # D stores 0 at the first opening, then moves to 1 and back to 0, each inside a closed phase
    data_times, data_levels = levels(sources["Vd"])
    assert data_levels == [0.0, 0.0, 0.5, 0.5, 0.0]
    for start, edge in zip(data_times[1::2], times.edges[1:]):
        assert edge - times.period + times.high + times.closing < start < edge
    assert set(sources) == {"VVDD", "Vdrive", "Vd", "Vload"}

    # four INVx1 inputs hang on Q, and every measure watches Q after the opening CLK edge
    assert sources["Vload"].split() == ["Vload", "q", "load", "0"]
    assert len(re.findall(r"^Xload\d 0 vdd load open\d INVx1_ASAP7_75t_R$", deck, flags=re.M)) == 4
    assert re.search(rf"^meas tran rise_delay trig v\(clk\) val=0.25 {opening}=1 .* targ v\(q\) val=0.25 rise=1 ",
                     deck, flags=re.M)
    assert re.search(rf"^meas tran fall_clk_slew trig v\(clk\) .* {opening}=1 ", deck, flags=re.M)
    assert "v(qn)" not in deck and "save v(clk) v(q) i(vload)" in deck
    assert list(names) == ["rise", "fall"]


def test_lead_that_does_not_fit_the_high_phase_of_a_low_latch_is_refused():
    spec = copy.deepcopy(SPEC)
    spec["bench"]["data_lead_ps"] = {CORNER: spec["bench"]["clock_low_ps"][CORNER]}
    with pytest.raises(specification.SpecError, match="high phase"):
        bench.timing(spec, CORNER, opens="fall")


# SAMPLES
def test_recorded_latch_samples_give_both_q_edges():
    high, low = recorded_row(HIGH), recorded_row(LOW)
    assert high["rise_delay_ps"] == pytest.approx(91.4925) and high["fall_delay_ps"] == pytest.approx(85.6216)
    assert low["rise_delay_ps"] == pytest.approx(76.1641) and low["fall_delay_ps"] == pytest.approx(111.3387)
    assert list(high)[3:] == bench.columns(bench.LATCHES)[3:-4]
    assert 2.0 < high["rise_load_ff"] < 2.6 and high["rise_threshold_load_ff"] < high["rise_load_ff"]


def test_latch_without_a_q_edge_is_an_outcome_and_never_a_delay():
    row, measurements = bench.simulate(SPEC, bench.Shard(HIGH, CORNER, 0.0), 0, "unused", session=replay(HELD_LOW))
    assert row["outcome"] == "no Q edge"
    assert "opening with D at 1 (Q rising)" in row["detail"] and "rise_delay" in row["detail"]
    assert not any(key.endswith(("_ps", "_ff")) for key in row)
    assert measurements == {}


def test_q_at_the_wrong_rail_at_the_window_end_is_an_outcome():
    text = re.sub(r"^fall_end\s+=\s+\S+", "fall_end            =  2.000000e-01", RECORDED[LOW], flags=re.M)
    row = recorded_row(LOW, text)
    assert row["outcome"] == "no Q edge" and "window end" in row["detail"]


def test_missing_latch_measurement_fails_the_sample():
    text = "\n".join(line for line in RECORDED[LOW].splitlines() if not line.startswith("fall_charge"))
    with pytest.raises(ToolFailure, match="missing measurement fall_charge"):
        recorded_row(LOW, text)


# RECORDS
def latch_row(sample, rise=90.0, fall=85.0, slew=13.9, load=1.58):
    row = {"sample": sample, "outcome": "ok", "detail": "", "cpu_s": 1.9, "peak_rss_mb": 80, "disk_kb": 2.4,
           "run_id": "bench-case"}
    for edge, delay in (("rise", rise), ("fall", fall)):
        row.update({f"{edge}_delay_ps": delay, f"{edge}_clk_slew_ps": slew, f"{edge}_q_slew_ps": 50.0,
                    f"{edge}_load_ff": 2.27, f"{edge}_threshold_load_ff": load})
    return row


OUTCOME = {"sample": 2, "outcome": "no Q edge", "detail": "opening with D at 1", "cpu_s": 2.1, "peak_rss_mb": 80,
           "disk_kb": 2.4, "run_id": "bench-case"}


def write_record(root, cell, rows, spec=SPEC, sigma="s1p8"):
    folder = root / cell / CORNER / sigma
    folder.mkdir(parents=True)
    for row in rows:
        runner.append_row(folder / "samples.csv", row, bench.columns(bench.LATCHES))
    manifest = {"runs": ["bench-case"], "bench_inputs": bench.input_hash(spec, bench.LATCHES)}
    (folder / "manifest.json").write_text(json.dumps(manifest))
    return folder


def small_spec():
    spec = copy.deepcopy(SPEC)
    spec["bench"]["samples"] = 4
    return spec


def hand_made(root, spec):
    # rise 88, 92, 97 (sample 2 has no Q edge), fall 84, 86, 81
    return write_record(root, HIGH, [latch_row(0, 88.0, 84.0, 13.0, 1.50), latch_row(1, 92.0, 86.0, 14.0, 1.60),
                                     OUTCOME, latch_row(3, 97.0, 81.0, 15.5, 1.70)], spec)


def test_clock_bench_figures_of_a_small_latch_record(tmp_path):
    spec = small_spec()
    hand_made(tmp_path, spec)
    figures = bench.clock_bench_figures(spec, HIGH, CORNER, 1.8, root=tmp_path)
    assert figures["rise"]["samples"] == figures["fall"]["samples"] == 3
    # rise: mean 92.333, deviations -4.333, -0.333, 4.667, sigma sqrt(40.667 / 2) = 4.5092
    assert figures["rise"]["mean"] == pytest.approx(92.3333, abs=1e-4)
    assert figures["rise"]["sigma"] == pytest.approx(4.5092, abs=1e-4)
    # fall: mean 83.667, deviations 0.333, 2.333, -2.667, sigma sqrt(12.667 / 2) = 2.5166
    assert figures["fall"]["mean"] == pytest.approx(83.6667, abs=1e-4)
    assert figures["fall"]["sigma"] == pytest.approx(2.5166, abs=1e-4)
    assert figures["rise"]["clk_slew"] == pytest.approx(14.1667, abs=1e-4)
    assert figures["fall"]["load"] == pytest.approx(1.6, abs=1e-9)


def flip_flop_record(root, delays, run_id):
    """A DFFHQNx2 record at 1.8 nm under root, one (fall, rise) CLK to QN delay pair per sample."""
    folder = root / "DFFHQNx2_ASAP7_75t_R" / CORNER / "s1p8"
    folder.mkdir(parents=True)
    for sample, (fall, rise) in enumerate(delays):
        row = {"sample": sample, "outcome": "ok", "detail": "", "cpu_s": 4, "peak_rss_mb": 75, "disk_kb": 2.6,
               "run_id": run_id}
        for edge, delay in (("fall", fall), ("rise", rise)):
            row.update({f"{edge}_delay_ps": delay, f"{edge}_clk_slew_ps": 13.9, f"{edge}_qn_slew_ps": 60.0,
                        f"{edge}_load_ff": 2.27, f"{edge}_threshold_load_ff": 1.6})
        runner.append_row(folder / "samples.csv", row, bench.columns())
    return folder


def test_clock_bench_figures_of_a_flip_flop_record(tmp_path):
    spec = small_spec()
    folder = flip_flop_record(tmp_path, [(140.0, 130.0), (146.0, 126.0), (143.0, 125.0), (141.0, 131.0)], "bench-case")
    (folder / "manifest.json").write_text(json.dumps({"bench_inputs": bench.input_hash(spec)}))
    figures = bench.clock_bench_figures(spec, "DFFHQNx2_ASAP7_75t_R", CORNER, 1.8, root=tmp_path)
    # fall 140, 146, 143, 141: mean 142.5, sigma sqrt(21 / 3); rise 130, 126, 125, 131: mean 128, sigma sqrt(26 / 3)
    assert figures["fall"]["mean"] == pytest.approx(142.5) and figures["fall"]["sigma"] == pytest.approx((21 / 3) ** 0.5)
    assert figures["rise"]["mean"] == pytest.approx(128.0) and figures["rise"]["sigma"] == pytest.approx((26 / 3) ** 0.5)


@pytest.mark.parametrize("change, words", [
    (lambda folder: (folder / "samples.csv").unlink(), "no bench record"),
    (lambda folder: (folder / "manifest.json").unlink(), "no bench record"),
    (lambda folder: (folder / "samples.csv").write_text((folder / "samples.csv").read_text().replace("92.0", "9x.0")),
     "rise_delay_ps"),
    (lambda folder: (folder / "samples.csv").write_text((folder / "samples.csv").read_text().replace("_q_", "_qn_")),
     "header"),
    (lambda folder: (folder / "samples.csv").write_text((folder / "samples.csv").read_text().rsplit("\n3,", 1)[0] + "\n"),
     "holds 3 samples"),
    (lambda folder: (folder / "manifest.json").write_text(json.dumps({"bench_inputs": "0123456789abcdef"})),
     "0123456789abcdef"),
])
def test_missing_garbled_or_partial_latch_record_fails(tmp_path, change, words):
    spec = small_spec()
    change(hand_made(tmp_path, spec))
    with pytest.raises(ToolFailure, match=words):
        bench.clock_bench_figures(spec, HIGH, CORNER, 1.8, root=tmp_path)


def test_latch_record_with_too_few_valid_samples_fails(tmp_path):
    spec = small_spec()
    write_record(tmp_path, HIGH, [latch_row(0), dict(OUTCOME, sample=1), dict(OUTCOME, sample=2),
                                  dict(OUTCOME, sample=3)], spec)
    with pytest.raises(ToolFailure, match="1 valid sample"):
        bench.clock_bench_figures(spec, HIGH, CORNER, 1.8, root=tmp_path)


def test_cell_without_a_clock_bench_fails_the_figures():
    with pytest.raises(ToolFailure, match="ICGx1_ASAP7_75t_R"):
        bench.clock_bench_figures(SPEC, "ICGx1_ASAP7_75t_R", CORNER, 1.8)


# INPUTS
def test_flip_flop_inputs_are_those_of_the_committed_records():
    for name in SPEC["bench"]["shards"]:
        manifest = runner.read_manifest(bench.record_folder(bench.Shard.parse(name)))
        assert manifest is not None, name
        assert manifest["bench_inputs"] == bench.input_hash(SPEC) == "ca907771f322399d"
    assert bench.columns()[3:8] == ["fall_delay_ps", "fall_clk_slew_ps", "fall_qn_slew_ps", "fall_load_ff",
                                    "fall_threshold_load_ff"]


def test_latch_inputs_cover_the_latch_cells_and_leave_the_flip_flops_alone():
    spec = copy.deepcopy(SPEC)
    spec["bench"]["latch_cells"] = [HIGH]
    assert bench.input_hash(spec) == bench.input_hash(SPEC)
    assert bench.input_hash(spec, bench.LATCHES) != bench.input_hash(SPEC, bench.LATCHES)
    assert bench.input_hash(SPEC, bench.LATCHES) != bench.input_hash(SPEC)
    for name in SPEC["bench"]["latch_shards"]:
        manifest = runner.read_manifest(bench.record_folder(bench.Shard.parse(name)))
        assert manifest is not None and manifest["bench_inputs"] == bench.input_hash(SPEC, bench.LATCHES), name


def test_latch_outside_latch_cells_is_refused():
    spec = copy.deepcopy(SPEC)
    spec["bench"]["latch_cells"] = [HIGH]
    with pytest.raises(specification.SpecError, match="latch_cells"):
        bench.check_shard(spec, bench.Shard(LOW, CORNER, 1.8))


@pytest.mark.parametrize("level", [-1.8, 0.9])
def test_a_level_outside_sampling_is_refused(level):
    with pytest.raises(specification.SpecError, match=f"sigma {level:g} nm is not a level"):
        bench.check_shard(SPEC, bench.Shard(LOW, CORNER, level))
    for held in SPEC["sampling"]["sigma_levels_nm"]:
        bench.check_shard(SPEC, bench.Shard(LOW, CORNER, held))


# LIBERTY CHECK
def library_text(cells):
    """A library of one clock-to-Q arc a cell, each table flat at its (rise, fall) value."""
    lines = ["library (latch_case) {", '  time_unit : "1ps";', "  capacitive_load_unit (1, ff);",
             '  leakage_power_unit : "1pW";', '  voltage_unit : "1V";', "  lu_table_template (delay_2x2) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", "  }"]
    for name, timing_type, values in cells:
        lines += [f"  cell ({name}) {{", "    pin (Q) {", "      direction : output;", "      timing () {",
                  '        related_pin : "CLK";', f"        timing_type : {timing_type};"]
        for edge, value in zip(("rise", "fall"), values):
            lines += [f"        cell_{edge} (delay_2x2) {{", '          index_1 ("10, 20");', '          index_2 ("1, 2");',
                      f'          values ("{value}, {value}", "{value}, {value}");', "        }"]
        lines += ["      }", "    }", "  }"]
    return "\n".join(lines + ["}"]) + "\n"


def write_library(folder, cells):
    corner = specification.corner(SPEC, CORNER)
    path = folder / f"{liberty.library_name(SPEC, liberty.kit_header(SPEC), corner)}.lib"
    path.write_text(library_text(cells))
    return folder


@pytest.mark.parametrize("table, delay, passes", [
    (100.0, 101.99, True), (100.0, 102.01, False),          # 2 % of 100 ps
    (100.0, 98.01, True), (100.0, 97.99, False),
    (40.0, 40.99, True), (40.0, 41.01, False),              # the 1 ps floor
    (40.0, 39.01, True), (40.0, 38.99, False),
])
def test_latch_check_just_inside_and_just_past_its_limit(table, delay, passes):
    tables = {edge: ([10.0, 20.0], [1.0, 2.0], [[value] * 2] * 2)
              for edge, value in (("rise", table), ("fall", table + 30.0))}
    row = dict(latch_row(0, delay, table + 30.0, 15.0, 1.5))
    problems, figures = bench.clock_to_q_check(row, tables, SPEC["bench"], "case", bench.LATCHES)
    assert [item["edge"] for item in figures] == ["rise", "fall"]
    assert (problems == []) == passes
    if not passes:
        assert len(problems) == 1 and problems[0].startswith("case Q rise: bench")


def test_sigma0_latch_benches_against_their_own_arcs(tmp_path):
    high, low = recorded_row(HIGH), recorded_row(LOW)
    arcs = [(HIGH, "rising_edge", (round(high["rise_delay_ps"] * 1.019, 3), round(high["fall_delay_ps"] * 0.981, 3))),
            (LOW, "falling_edge", (round(low["rise_delay_ps"] * 0.981, 3), round(low["fall_delay_ps"] * 1.019, 3)))]
    printed = []
    out = type("Out", (), {"write": lambda self, text: printed.append(text), "flush": lambda self: None})()
    assert bench.liberty_problems(SPEC, write_library(tmp_path, arcs), out=out, family=bench.LATCHES) == []
    assert sum("clock to Q" in text for text in printed) == 4

    # just past on DLLx2 Q fall
    arcs[1] = (LOW, "falling_edge", (arcs[1][2][0], round(low["fall_delay_ps"] * 1.021, 3)))
    problems = bench.liberty_problems(SPEC, write_library(tmp_path, arcs), out=QUIET, family=bench.LATCHES)
    assert len(problems) == 1 and problems[0].startswith(f"{LOW}/{CORNER}/s0p0 Q fall")

    # DLLx2 opens on the falling edge, so a rising_edge arc is not its own
    arcs[1] = (LOW, "rising_edge", arcs[1][2])
    problems = bench.liberty_problems(SPEC, write_library(tmp_path, arcs), out=QUIET, family=bench.LATCHES)
    assert problems == [f"{LOW}: {tmp_path / Path(bench.library_path(SPEC, CORNER, tmp_path)).name}: {LOW} has 0 "
                        f"falling_edge arcs from CLK to Q"]


def test_missing_library_or_record_fails_the_latch_check(tmp_path):
    assert len(bench.liberty_problems(SPEC, tmp_path, out=QUIET, family=bench.LATCHES)) == 2
    arcs = [(HIGH, "rising_edge", (90.0, 85.0)), (LOW, "falling_edge", (76.0, 111.0))]
    problems = bench.liberty_problems(SPEC, write_library(tmp_path, arcs), root=tmp_path / "none", out=QUIET,
                                      family=bench.LATCHES)
    assert len(problems) == 2 and all("no valid sigma-0 bench record" in problem for problem in problems)


# REPORT
def test_report_gives_the_latches_and_keeps_the_flip_flop_sections(tmp_path):
    spec = copy.deepcopy(SPEC)
    half = "DFFHQNx2_ASAP7_75t_R/tt_0p50v_25c/s1p8"
    spec["bench"].update(shards=[half], half_step_shards=[half], half_step_samples=2,
                         latch_shards=[f"{HIGH}/{CORNER}/s1p8"])
    folder = flip_flop_record(tmp_path, [(140.0, 130.0), (146.0, 126.0)], "bench-ff")
    (folder / "manifest.json").write_text(json.dumps({"runs": ["bench-ff"]}))
    hand_made(tmp_path, spec)

    path = bench.report(spec, CORNER, root=tmp_path, out_root=tmp_path / "reports")[0]
    text = path.read_text()
    # rise 88, 92, 97: sigma 4.509, chi-square 95 % interval on 2 degrees of freedom 2.348 to 28.339
    assert (f"| {HIGH} | 1.8 | rise | rise | 3 | 92.333 | 4.509 | 2.348 to 28.339 | 1 (2 (no Q edge)) | 1.95 | "
            "bench-case |") in text
    assert f"| {HIGH} | 1.8 | rise | fall | 3 | 83.667 | 2.517 |" in text
    assert "| DFFHQNx2_ASAP7_75t_R | 1.8 | fall | 2 | 143.000 | 4.243 | 0 (none) | bench-ff |" in text
    found = bench.report_first_samples(path, [bench.Shard.parse(half)], 2)
    assert found[half]["rise"] == {"samples": 2, "mean": pytest.approx(128.0), "sigma": pytest.approx(2.828)}


def test_clock_bench_runs_name_the_record_runs_and_refuse_a_missing_one(tmp_path):
    runs = bench.clock_bench_runs("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8)
    assert runs and all(run.startswith("bench-") for run in runs)
    with pytest.raises(ToolFailure, match="no clock bench record"):
        bench.clock_bench_runs("DHLx1_ASAP7_75t_R", "tt_0p50v_25c", 1.8, root=tmp_path)

import copy
import json
import os
from pathlib import Path

import pytest

from opvar import bench, constraint, ring, runner, sampling
from opvar import spec as specification
from opvar.spice import ToolFailure

SPEC = specification.load()
CASES = Path(__file__).parent / "cases" / "bench"
CELL = "DFFHQNx2_ASAP7_75t_R"
CORNER = "tt_0p50v_25c"
SHARD = bench.Shard(CELL, CORNER, 0.0)
RECORDED = (CASES / "dffhqnx2_s0_sample0.out").read_text()
HELD_LOW = (CASES / "dffhqnx2_s0_sample0_d_held_low.out").read_text()
LIBRARY = CASES / "dffhqnx2_clock_to_q.lib"
SIMULATE = bench.simulate


def replay(text):
    return lambda deck, folder, osdi: text


def recorded_row(text=RECORDED, shard=SHARD, sample=0):
    return bench.simulate(SPEC, shard, sample, "unused", session=replay(text))[0]


# INTERPOLATION
# corners all differ: 10, 14, 19 / 23, 31, 42 / 50, 64, 85
SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 2.0, 4.0]
VALUES = [[10.0, 14.0, 19.0], [23.0, 31.0, 42.0], [50.0, 64.0, 85.0]]


def test_interpolation_off_the_grid_lines_in_the_first_intervals():
    # slew 12.5 is a quarter of 10..20, load 1.6 is 0.6 of 1..2
    # 10 + 0.25 (23 - 10) = 13.25 at load 1, 14 + 0.25 (31 - 14) = 18.25 at load 2, 13.25 + 0.6 x 5 = 16.25
    assert bench.bilinear(SLEWS, LOADS, VALUES, 12.5, 1.6) == pytest.approx(16.25, abs=1e-12)


def test_interpolation_in_the_last_interval_of_both_axes():
    # slew 35 is 0.75 of 20..40, load 3.5 is 0.75 of 2..4
    # load 2: 31 + 0.75 (64 - 31) = 55.75, load 4: 42 + 0.75 (85 - 42) = 74.25, 55.75 + 0.75 x 18.5 = 69.625
    assert bench.bilinear(SLEWS, LOADS, VALUES, 35.0, 3.5) == pytest.approx(69.625, abs=1e-12)


def test_interpolation_in_the_last_interval_of_one_axis_only():
    # slew 15 is half of 10..20 (first interval), load 3 is half of 2..4 (last interval)
    # load 2: (14 + 31) / 2 = 22.5, load 4: (19 + 42) / 2 = 30.5, mean 26.5
    assert bench.bilinear(SLEWS, LOADS, VALUES, 15.0, 3.0) == pytest.approx(26.5, abs=1e-12)
    # slew 30 is half of 20..40 (last interval), load 1.5 is half of 1..2 (first interval)
    # load 1: (23 + 50) / 2 = 36.5, load 2: (31 + 64) / 2 = 47.5, mean 42
    assert bench.bilinear(SLEWS, LOADS, VALUES, 30.0, 1.5) == pytest.approx(42.0, abs=1e-12)


def test_interpolation_on_the_grid_corners_gives_the_table():
    assert bench.bilinear(SLEWS, LOADS, VALUES, 40.0, 4.0) == 85.0
    assert bench.bilinear(SLEWS, LOADS, VALUES, 10.0, 1.0) == 10.0


@pytest.mark.parametrize("slew, load, word", [(9.99, 2.0, "slew"), (40.01, 2.0, "slew"), (20.0, 0.99, "load"),
                                              (20.0, 4.01, "load")])
def test_point_off_the_grid_is_refused(slew, load, word):
    with pytest.raises(bench.OffGrid, match=word):
        bench.bilinear(SLEWS, LOADS, VALUES, slew, load)


# LIBERTY CHECK
def test_recorded_sigma0_bench_passes_against_the_small_library():
    tables = bench.clock_to_q_tables(LIBRARY, CELL, "CLK", "QN")
    problems, figures = bench.clock_to_q_check(recorded_row(), tables, SPEC["bench"], SHARD.name)
    assert problems == []
    assert {item["edge"] for item in figures} == {"rise", "fall"}


def test_library_with_qn_rise_and_fall_exchanged_fails_the_check(tmp_path):
    text = LIBRARY.read_text()
    assert text.count("cell_rise (") == 1 and text.count("cell_fall (") == 1
    swapped = text.replace("cell_rise (", "cell_swap (").replace("cell_fall (", "cell_rise (").replace("cell_swap (", "cell_fall (")
    path = tmp_path / "swapped.lib"
    path.write_text(swapped)
    tables = bench.clock_to_q_tables(path, CELL, "CLK", "QN")
    problems, _ = bench.clock_to_q_check(recorded_row(), tables, SPEC["bench"], SHARD.name)
    assert any("QN rise" in problem for problem in problems)
    assert any("QN fall" in problem for problem in problems)


def test_bench_point_outside_the_library_grid_is_a_problem():
    tables = bench.clock_to_q_tables(LIBRARY, CELL, "CLK", "QN")
    row = dict(recorded_row(), rise_threshold_load_ff=2.9)   # the case library stops at 2.88 fF
    problems, figures = bench.clock_to_q_check(row, tables, SPEC["bench"], SHARD.name)
    assert len(problems) == 1 and "QN rise" in problems[0] and "not extrapolated" in problems[0]
    assert [item["edge"] for item in figures] == ["fall"]


def test_edges_within_the_limit_of_each_other_fail_the_check():
    tables = bench.clock_to_q_tables(LIBRARY, CELL, "CLK", "QN")
    row = recorded_row()
    limits = dict(SPEC["bench"], clock_to_q_pct=13)     # 13 % of 144.96 ps is 18.8 ps, the edges differ by 16.3 ps
    problems, _ = bench.clock_to_q_check(row, tables, limits, SHARD.name)
    assert any("exchanged rise and fall tables would pass" in problem for problem in problems)
    limits = dict(SPEC["bench"], clock_to_q_pct=11)     # 15.9 ps
    problems, _ = bench.clock_to_q_check(row, tables, limits, SHARD.name)
    assert not any("exchanged" in problem for problem in problems)
    # the same with the bench's edges the other way round
    turned = dict(row, rise_delay_ps=row["fall_delay_ps"], fall_delay_ps=row["rise_delay_ps"])
    problems, _ = bench.clock_to_q_check(turned, tables, dict(SPEC["bench"], clock_to_q_pct=13), SHARD.name)
    assert any("exchanged rise and fall tables would pass" in problem for problem in problems)
    problems, _ = bench.clock_to_q_check(turned, tables, dict(SPEC["bench"], clock_to_q_pct=11), SHARD.name)
    assert not any("exchanged" in problem for problem in problems)


def test_library_without_the_arc_fails(tmp_path):
    path = tmp_path / "no_arc.lib"
    path.write_text(LIBRARY.read_text().replace("rising_edge", "falling_edge"))
    with pytest.raises(ToolFailure, match="0 rising_edge arcs"):
        bench.clock_to_q_tables(path, CELL, "CLK", "QN")


def test_missing_library_fails_the_build_check(tmp_path):
    problems = bench.liberty_problems(SPEC, tmp_path, out=open(os.devnull, "w"))
    assert len(problems) == len(SPEC["bench"]["cells"])


# SAMPLES
def test_recorded_sample_gives_both_edges():
    row = recorded_row()
    assert row["outcome"] == "ok"
    assert row["fall_delay_ps"] == pytest.approx(144.9632)
    assert row["rise_delay_ps"] == pytest.approx(128.6852)
    # four INVx1 inputs by charge over the full swing, and less up to the delay threshold
    assert 2.0 < row["fall_load_ff"] < 2.6 and row["fall_threshold_load_ff"] < row["fall_load_ff"]


def test_capture_without_a_qn_edge_is_an_outcome_and_never_a_delay():
    row, measurements = bench.simulate(SPEC, SHARD, 0, "unused", session=replay(HELD_LOW))
    assert row["outcome"] == "no QN edge"
    assert "fall_delay" in row["detail"]
    assert not any(key.endswith(("_ps", "_ff")) for key in row)
    assert measurements == {}


def test_missing_measurement_fails_the_sample():
    text = "\n".join(line for line in RECORDED.splitlines() if not line.startswith("rise_charge"))
    with pytest.raises(ToolFailure, match="sample 0.*missing measurement rise_charge"):
        recorded_row(text)


def test_failed_measurement_the_deck_always_gives_fails_the_sample():
    lines = [" meas tran fall_clk_slew trig v(clk) val=0.05 rise=1 td=2.75e-09 targ v(clk) val=0.45 rise=1 failed!"
             if line.startswith("fall_clk_slew") else line for line in RECORDED.splitlines()]
    with pytest.raises(ToolFailure, match="fall_clk_slew"):
        recorded_row("\n".join(lines))


def test_unparsed_value_fails_the_sample():
    text = RECORDED.replace("fall_delay          =  1.449632e-10", "fall_delay          =  nan-ish")
    assert text != RECORDED
    with pytest.raises(ToolFailure, match="fall_delay"):
        recorded_row(text)


def test_ngspice_error_line_fails_the_sample():
    with pytest.raises(ToolFailure, match="timestep too small"):
        recorded_row(RECORDED + "\nError: timestep too small\n")


def test_short_length_is_an_outcome_without_ngspice():
    def refuse(*args):
        raise AssertionError("ngspice must not run")

    row, _ = bench.simulate(SPEC, bench.Shard(CELL, CORNER, 30.0), 0, "unused", session=refuse)
    assert row["outcome"] == "short length" and "DUT device" in row["detail"]


def test_bench_draws_are_those_of_ring_element_0():
    _, _, drawn = ring.subckt_header(CELL)
    bench_lengths = bench.dut_lengths(SPEC, bench.Shard(CELL, CORNER, 1.8), 7, drawn)
    ring_shard = ring.Shard("DHLx1_ASAP7_75t_R", CORNER, 1.8)
    ring_lengths = ring.element_lengths(SPEC, ring_shard, 7, ring.Geometry.from_spec(SPEC), drawn, [20e-9, 20e-9])
    assert bench_lengths == {key: value for key, value in ring_lengths.items() if key[1] == 0 and key[2] == "DUT"}
    assert len(set(bench_lengths.values())) == len(drawn)


def test_scan_flip_flop_holds_se_low_and_drives_si_opposite_to_d():
    deck, names = bench.build_deck(SPEC, bench.Shard("SDFHx1_ASAP7_75t_R", CORNER, 0.0), 0)
    lines = {line.split()[0]: line for line in deck.splitlines() if line.startswith("V")}
    assert lines["Vse"].split()[1:] == ["se", "0", "0"]
    d_levels = lines["Vd"].split("PWL(")[1].rstrip(")").split()[1::2]
    si_levels = lines["Vsi"].split("PWL(")[1].rstrip(")").split()[1::2]
    assert [float(level) for level in si_levels] == [0.5 - float(level) for level in d_levels]
    assert set(names) == {"fall", "rise"}


def test_data_moves_the_lead_before_each_clock_edge_and_after_the_clock_falls():
    times = bench.timing(SPEC, CORNER)
    for edge, start in zip(times.edges[1:], bench.data_moves(times)):
        assert (edge + times.clock_fall / 2) - (start + times.data / 2) == pytest.approx(times.lead)
        assert start > edge - times.period + times.high + times.clock_rise


def test_lead_that_does_not_fit_the_low_phase_is_refused():
    spec = copy.deepcopy(SPEC)
    spec["bench"]["data_lead_ps"] = {CORNER: spec["bench"]["clock_low_ps"][CORNER]}
    with pytest.raises(specification.SpecError, match="low phase"):
        bench.timing(spec, CORNER)


# DATA LEAD
def setup_tables():
    slews = [10, 40, 160, 640]
    return {name: constraint.read_grid(CASES / "constraint" / f"{name}.csv", name, slews)["value_ps"]
            for name in ("D_setup_rise", "D_setup_fall")}


def test_data_lead_at_three_setup_times_passes_and_just_below_fails():
    tables = setup_tables()          # greatest: 300 ps in D_setup_fall at d slew 3, clk slew 0
    assert bench.lead_problem("case", 900.0, 3, tables) is None
    problem = bench.lead_problem("case", 899.99, 3, tables)
    assert "300 ps" in problem and "D_setup_fall at d slew 3, clk slew 0" in problem


def test_greatest_setup_is_found_in_either_table():
    tables = setup_tables()
    exchanged = {"D_setup_rise": tables["D_setup_fall"], "D_setup_fall": tables["D_setup_rise"]}
    assert bench.greatest_setup(tables)[:2] == (300, "D_setup_fall")
    assert bench.greatest_setup(exchanged)[:2] == (300, "D_setup_rise")


def test_missing_setup_table_fails_the_lead_check():
    with pytest.raises(ToolFailure, match="D_setup_rise"):
        bench.lead_problem("case", 900.0, 3, {"D_setup_fall": setup_tables()["D_setup_fall"]})


def test_missing_constraint_records_fail_the_lead_check(tmp_path):
    problems = bench.lead_problems(SPEC, CORNER, tmp_path)
    assert len(problems) == len(SPEC["bench"]["cells"]) and all("no D setup time" in item for item in problems)


# RECORDS
def fake_simulate(spec, shard, sample, folder):
    with Path(os.environ["OPVAR_TEST_LOG"]).open("a") as handle:
        handle.write(f"{sample}\n")
    if str(sample) == os.environ.get("OPVAR_TEST_STOP"):
        raise ToolFailure(f"{shard.name} sample {sample}: Error: simulated")
    return SIMULATE(spec, shard, sample, folder, session=replay(RECORDED))


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(bench, "simulate", fake_simulate)
    return tmp_path


def logged(path):
    return [int(line) for line in path.read_text().split()] if path.exists() else []


def test_stopped_shard_resumes_with_the_samples_that_have_no_row(runs, monkeypatch):
    shard = bench.Shard(CELL, CORNER, 1.8)
    monkeypatch.setenv("OPVAR_TEST_LOG", str(runs / "first.log"))
    monkeypatch.setenv("OPVAR_TEST_STOP", "2")
    written, error = bench.study(SPEC, shard, 5, 1, root=runs / "results", progress=False)
    assert written == 2 and "sample 2" in error
    manifest = json.loads((runs / "results" / shard.name / "manifest.json").read_text())
    assert manifest["status"] == "incomplete" and manifest["bench_inputs"] == bench.input_hash(SPEC)

    monkeypatch.setenv("OPVAR_TEST_LOG", str(runs / "second.log"))
    monkeypatch.delenv("OPVAR_TEST_STOP")
    written, error = bench.study(SPEC, shard, 5, 2, root=runs / "results", progress=False)
    assert error is None and written == 3
    assert sorted(logged(runs / "second.log")) == [2, 3, 4]
    rows = bench.load_rows(shard, runs / "results")
    assert [row["sample"] for row in rows] == [0, 1, 2, 3, 4]
    assert all(row["fall_delay_ps"] == pytest.approx(144.9632) for row in rows)


def test_shard_does_not_resume_under_other_bench_inputs(runs, monkeypatch):
    shard = bench.Shard(CELL, CORNER, 1.8)
    monkeypatch.setenv("OPVAR_TEST_LOG", str(runs / "first.log"))
    bench.study(SPEC, shard, 1, 1, root=runs / "results", progress=False)
    spec = copy.deepcopy(SPEC)
    spec["bench"]["clock_high_ps"] = {CORNER: 550}
    written, error = bench.study(spec, shard, 2, 1, root=runs / "results", progress=False)
    assert written == 0 and "bench inputs" in error and bench.input_hash(SPEC) in error and bench.input_hash(spec) in error


def test_limits_and_report_lists_leave_the_bench_inputs_alone():
    spec = copy.deepcopy(SPEC)
    spec["bench"]["clock_to_q_pct"] = 50
    spec["bench"]["shards"] = []
    assert bench.input_hash(spec) == bench.input_hash(SPEC)


def write_record(folder, rows):
    folder.mkdir(parents=True)
    for row in rows:
        runner.append_row(folder / "samples.csv", row, bench.columns())


def good_row(sample, fall=140.0, rise=128.0):
    row = {"sample": sample, "outcome": "ok", "detail": "", "cpu_s": 8.0, "peak_rss_mb": 74, "disk_kb": 2.6,
           "run_id": "bench-case"}
    for edge, delay in (("fall", fall), ("rise", rise)):
        row.update({f"{edge}_delay_ps": delay, f"{edge}_clk_slew_ps": 13.9, f"{edge}_qn_slew_ps": 60.0,
                    f"{edge}_load_ff": 2.27, f"{edge}_threshold_load_ff": 1.6})
    return row


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("140.0", "14O.0", 1), "fall_delay_ps"),
    (lambda text: text.replace("140.0", "inf", 1), "fall_delay_ps"),
    (lambda text: text.replace("140.0", "-140.0", 1), "fall_delay_ps"),
    (lambda text: text.replace(",bench-case\n", "\n", 1), "fields"),
    (lambda text: text.replace("\n1,ok", "\n0,ok", 1), "recorded twice"),
    (lambda text: text.replace("\n1,ok", "\none,ok", 1), "sample 'one'"),
    (lambda text: text.replace("\n1,ok", "\n1,", 1).replace("1,,,", "1,,", 1), "fields|no outcome"),
    (lambda text: text.replace("fall_delay_ps", "fall_delay", 1), "header"),
])
def test_garbled_record_lines_fail(tmp_path, change, words):
    folder = tmp_path / "record"
    write_record(folder, [good_row(0), good_row(1)])
    path = folder / "samples.csv"
    assert len(bench.read_rows(path)) == 2
    path.write_text(change(path.read_text()))
    with pytest.raises(ToolFailure, match=words):
        bench.read_rows(path)


def test_outcome_row_needs_no_figures(tmp_path):
    folder = tmp_path / "record"
    write_record(folder, [good_row(0), {"sample": 1, "outcome": "no QN edge", "detail": "capture of 1", "cpu_s": 8,
                                        "peak_rss_mb": 74, "disk_kb": 2.6, "run_id": "bench-case"}])
    rows = bench.read_rows(folder / "samples.csv")
    assert [row["outcome"] for row in rows] == ["ok", "no QN edge"]


# RERUNS
def test_rerun_within_the_nominal_limits_passes_and_just_past_fails():
    recorded = good_row(0)
    limits = SPEC["limits"]                     # 1 % or 0.5 ps: 1.4 ps on 140 ps, 0.5 ps on a 13.9 ps slew
    assert bench.rerun_differences(dict(recorded, fall_delay_ps=141.39), recorded, limits, "case") == []
    problems = bench.rerun_differences(dict(recorded, fall_delay_ps=141.41), recorded, limits, "case")
    assert len(problems) == 1 and "fall_delay_ps" in problems[0]
    assert bench.rerun_differences(dict(recorded, rise_clk_slew_ps=13.41), recorded, limits, "case") == []
    assert bench.rerun_differences(dict(recorded, rise_clk_slew_ps=13.39), recorded, limits, "case")
    changed = bench.rerun_differences({"outcome": "no QN edge"}, recorded, limits, "case")
    assert "outcome" in changed[0]


def ci_spec(samples):
    spec = copy.deepcopy(SPEC)
    spec["profiles"]["ci"]["bench_samples"] = samples
    return spec


def copy_record(root, manifest_change):
    source = bench.record_folder(bench.Shard(CELL, CORNER, 0.0))
    if not (source / "samples.csv").is_file():
        pytest.fail(f"no committed record in {source}")
    target = bench.record_folder(bench.Shard(CELL, CORNER, 0.0), root)
    target.mkdir(parents=True)
    (target / "samples.csv").write_text((source / "samples.csv").read_text())
    manifest = json.loads((source / "manifest.json").read_text())
    manifest_change(manifest)
    (target / "manifest.json").write_text(json.dumps(manifest))


def test_rerun_under_other_tool_versions_stops_naming_both(tmp_path):
    copy_record(tmp_path, lambda manifest: manifest["versions"].update(ngspice="44"))
    spec = ci_spec({f"{CELL}/{CORNER}/s0p0": [0]})
    problems = bench.ci_rerun(spec, root=tmp_path, out=open(os.devnull, "w"))
    assert len(problems) == 1 and "ngspice 44" in problems[0] and "rerun under ngspice 45" in problems[0]


def test_rerun_under_other_bench_inputs_stops_naming_both(tmp_path):
    copy_record(tmp_path, lambda manifest: manifest.update(bench_inputs="0123456789abcdef"))
    spec = ci_spec({f"{CELL}/{CORNER}/s0p0": [0]})
    problems = bench.ci_rerun(spec, root=tmp_path, out=open(os.devnull, "w"))
    assert len(problems) == 1 and "0123456789abcdef" in problems[0] and bench.input_hash(spec) in problems[0]


def test_rerun_of_a_sample_without_a_row_fails(tmp_path):
    copy_record(tmp_path, lambda manifest: None)
    problems = bench.ci_rerun(ci_spec({f"{CELL}/{CORNER}/s0p0": [3]}), root=tmp_path, out=open(os.devnull, "w"))
    assert problems == [f"{CELL}/{CORNER}/s0p0 sample 3: not in the record"]


def test_profile_without_bench_samples_fails():
    spec = copy.deepcopy(SPEC)
    spec["profiles"]["ci"].pop("bench_samples", None)
    assert bench.ci_rerun(spec) == ["profile ci lists no bench_samples"]


# REPORT
def test_report_leaves_outcomes_out_by_index(tmp_path):
    spec = copy.deepcopy(SPEC)
    spec["bench"]["shards"] = [f"{CELL}/{CORNER}/s1p8"]
    folder = tmp_path / CELL / CORNER / "s1p8"
    outcome = {"sample": 1, "outcome": "no QN edge", "detail": "capture of 1", "cpu_s": 8, "peak_rss_mb": 74,
               "disk_kb": 2.6, "run_id": "bench-case"}
    write_record(folder, [good_row(0, 140.0, 120.0), outcome, good_row(2, 144.0, 126.0)])
    (folder / "manifest.json").write_text(json.dumps({"runs": ["bench-case"]}))
    path = bench.report(spec, CORNER, root=tmp_path, out_root=tmp_path / "reports")[0]
    text = path.read_text()
    # fall: 140 and 144, mean 142, sigma 2.828; rise: 120 and 126, mean 123, sigma 4.243
    assert f"| {CELL} | 1.8 | fall | 2 | 142.000 | 2.828 | 1 (1 (no QN edge)) | bench-case |" in text
    assert f"| {CELL} | 1.8 | rise | 2 | 123.000 | 4.243 | 1 (1 (no QN edge)) | bench-case |" in text


def test_report_of_a_corner_without_bench_writes_nothing(tmp_path):
    assert bench.report(SPEC, "tt_0p70v_25c", root=tmp_path, out_root=tmp_path) == []
    assert not any(tmp_path.iterdir())


def test_a_changed_prepared_netlist_changes_the_bench_inputs(tmp_path, monkeypatch):
    before = bench.input_hash(SPEC)
    real = bench.subckt_header

    def edited(name):
        path, ports, drawn = real(name)
        if name != CELL:
            return path, ports, drawn
        copy_path = tmp_path / path.name
        copy_path.write_text(path.read_text().replace("c1 1 vss", "c1 1 vss 1e-18 *", 1))
        return copy_path, ports, drawn

    monkeypatch.setattr(bench, "subckt_header", edited)
    assert bench.input_hash(SPEC) != before


def test_reruns_of_one_sample_in_two_shards_use_separate_run_folders(monkeypatch):
    folders = []
    monkeypatch.setattr(runner, "work", lambda simulate, spec, shard, sample, run_id: folders.append((run_id, sample)) or ({},))
    bench.rerun_one(SPEC, bench.Shard(CELL, CORNER, 0.0), 0, "ci")
    bench.rerun_one(SPEC, bench.Shard(CELL, CORNER, 1.8), 0, "ci")
    assert len(set(folders)) == 2


# HALF STEP
HALF = f"{CELL}/{CORNER}/s1p8"


def half_spec():
    spec = copy.deepcopy(SPEC)
    spec["bench"]["shards"] = [HALF]
    spec["bench"]["half_step_shards"] = [HALF]
    spec["bench"]["half_step_samples"] = 3
    return spec


def half_record(root, rows=None):
    folder = root / CELL / CORNER / "s1p8"
    write_record(folder, rows or [good_row(0, 140.0, 120.0), good_row(1, 144.0, 126.0), good_row(2, 146.0, 123.0),
                                  good_row(3, 300.0, 300.0)])
    (folder / "manifest.json").write_text(json.dumps({"runs": ["bench-case"]}))


def half_report(tmp_path, rows=None):
    spec = half_spec()
    half_record(tmp_path / "records", rows)
    return spec, bench.report(spec, CORNER, root=tmp_path / "records", out_root=tmp_path / "reports")[0]


def figures(fall_mean, fall_sigma, rise_mean, rise_sigma, samples=3):
    return {"fall": {"samples": samples, "mean": fall_mean, "sigma": fall_sigma},
            "rise": {"samples": samples, "mean": rise_mean, "sigma": rise_sigma}}


def test_report_gives_the_first_samples_only(tmp_path):
    spec, path = half_report(tmp_path)
    # samples 0 to 2: fall 140, 144, 146 mean 143.333 sigma 3.055; rise 120, 126, 123 mean 123 sigma 3
    text = path.read_text()
    assert "## Samples 0 to 2" in text
    assert f"| `{HALF}` | fall | 3 | 143.333 | 3.055 |" in text
    assert f"| `{HALF}` | rise | 3 | 123.000 | 3.000 |" in text
    found = bench.report_first_samples(path, [bench.Shard.parse(HALF)], 3)
    assert found[HALF]["fall"] == {"samples": 3, "mean": pytest.approx(143.333), "sigma": pytest.approx(3.055)}
    assert found[HALF]["rise"] == {"samples": 3, "mean": pytest.approx(123.0), "sigma": pytest.approx(3.0)}


REPORTED = figures(143.0, 3.0, 123.0, 2.0)


@pytest.mark.parametrize("fresh, words", [
    (figures(143.0 * 1.0199, 3.0, 123.0, 2.0), None),
    (figures(143.0 * 1.0201, 3.0, 123.0, 2.0), "fall: mean"),
    (figures(143.0, 3.0, 123.0 * 0.9801, 2.0), None),
    (figures(143.0, 3.0, 123.0 * 0.9799, 2.0), "rise: mean"),
    (figures(143.0, 3.0 * 1.099, 123.0, 2.0), None),
    (figures(143.0, 3.0 * 1.101, 123.0, 2.0), "fall: sigma"),
    (figures(143.0, 3.0, 123.0, 2.0 * 0.901), None),
    (figures(143.0, 3.0, 123.0, 2.0 * 0.899), "rise: sigma"),
    (figures(143.0, 3.0, 123.0, 2.0, samples=2), "2 valid samples at half step"),
])
def test_half_step_bounds_just_inside_and_just_past(fresh, words):
    problems = bench.half_step_differences("shard", REPORTED, fresh, SPEC["bench"])
    if words is None:
        assert problems == []
    else:
        assert len(problems) == 2 if "valid samples" in words else len(problems) == 1
        assert words in problems[0]


def test_report_with_qn_edges_exchanged_fails_the_half_step_check(tmp_path):
    spec, path = half_report(tmp_path)
    fresh = bench.edge_figures([good_row(0, 140.0, 120.0), good_row(1, 144.0, 126.0), good_row(2, 146.0, 123.0)])
    reported = bench.report_first_samples(path, [bench.Shard.parse(HALF)], 3)
    assert bench.half_step_differences(HALF, reported[HALF], fresh, spec["bench"]) == []

    swapped = tmp_path / "swapped.md"
    swapped.write_text(path.read_text().replace("| fall |", "| EDGE |").replace("| rise |", "| fall |")
                       .replace("| EDGE |", "| rise |"))
    reported = bench.report_first_samples(swapped, [bench.Shard.parse(HALF)], 3)
    problems = bench.half_step_differences(HALF, reported[HALF], fresh, spec["bench"])
    assert any("fall: mean" in problem for problem in problems)
    assert any("rise: mean" in problem for problem in problems)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("## Samples 0 to 2", "## First samples"), "no section"),
    (lambda text: text.replace("| 143.333 |", "| 143.3x3 |"), "does not parse"),
    (lambda text: text.replace("| 3.000 |", "| nan |"), "not positive"),
    (lambda text: text.replace("| 3.000 |", "| 0.000 |"), "not positive"),
    (lambda text: text.replace(f"| `{HALF}` | rise | 3 | 123.000 | 3.000 |\n", ""), "no row for"),
    (lambda text: text.replace(f"| `{HALF}` | rise |", f"| `{HALF}` | fall |"), "given twice"),
    (lambda text: text.replace(f"| `{HALF}` | rise | 3 |", f"| `{HALF}` | rise |"), "columns"),
    (lambda text: text.replace("| Mean (ps) | Sigma (ps) |\n|---|---|---|---|---|",
                               "| Sigma (ps) | Mean (ps) |\n|---|---|---|---|---|"), "no table"),
])
def test_garbled_report_fails_the_half_step_check(tmp_path, change, words):
    _, path = half_report(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(ToolFailure, match=words):
        bench.report_first_samples(path, [bench.Shard.parse(HALF)], 3)


def test_missing_report_fails_the_half_step_check(tmp_path):
    with pytest.raises(ToolFailure, match="missing"):
        bench.report_first_samples(tmp_path / "bench.md", [bench.Shard.parse(HALF)], 3)


def record_rows(tmp_path):
    return {row["sample"]: row for row in bench.load_rows(bench.Shard.parse(HALF), tmp_path / "records")}


def test_half_step_run_passes_on_the_report_and_fails_on_its_swapped_copy(tmp_path, monkeypatch):
    spec, path = half_report(tmp_path)
    rows = record_rows(tmp_path)
    scales = []

    def run(spec_, work, scale, jobs):
        scales.append(scale)
        return {HALF: [rows[sample] for shard, sample in work]}, []

    assert bench.half_step_problems(spec, path, run=run) == []
    assert scales == [0.5]

    swapped = tmp_path / "swapped.md"
    swapped.write_text(path.read_text().replace("| fall |", "| EDGE |").replace("| rise |", "| fall |")
                       .replace("| EDGE |", "| rise |"))
    assert len(bench.half_step_problems(spec, swapped, run=run)) == 2


def test_half_step_tool_failure_or_outcome_fails_the_check(tmp_path, monkeypatch):
    spec, path = half_report(tmp_path)
    rows = record_rows(tmp_path)

    def failing(spec_, shard, sample, label, step_scale=1.0):
        if sample == 1:
            raise ToolFailure("ngspice error: timestep too small")
        return rows[sample]

    monkeypatch.setattr(bench, "rerun_one", failing)
    monkeypatch.setattr(bench, "ProcessPoolExecutor", InlinePool)
    problems = bench.half_step_problems(spec, path, jobs=1)
    assert len(problems) == 1 and "sample 1 at half step" in problems[0] and "timestep too small" in problems[0]

    def no_edge(spec_, shard, sample, label, step_scale=1.0):
        return {"sample": sample, "outcome": "no QN edge"} if sample == 2 else rows[sample]

    monkeypatch.setattr(bench, "rerun_one", no_edge)
    problems = bench.half_step_problems(spec, path, jobs=1)
    assert problems and all("2 valid samples at half step, the report uses 3" in problem for problem in problems)


class InlinePool:
    """Runs each task at once in this process, for a patched rerun_one that cannot be pickled."""

    def __init__(self, max_workers):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def submit(self, function, *args):
        from concurrent.futures import Future

        future = Future()
        try:
            future.set_result(function(*args))
        except Exception as error:
            future.set_exception(error)
        return future


def test_half_step_deck_halves_the_maximum_step():
    shard = bench.Shard(CELL, CORNER, 1.8)
    full, _ = bench.build_deck(SPEC, shard, 0)
    half, _ = bench.build_deck(SPEC, shard, 0, step_scale=0.5)
    step = SPEC["bench"]["max_step_ps"][CORNER]
    assert f"tran {step * 1e-12:.6g} " in full and f"tran {step * 0.5e-12:.6g} " in half


def test_sigma_0_shard_is_refused_for_the_half_step():
    spec = half_spec()
    spec["bench"]["half_step_shards"] = [f"{CELL}/{CORNER}/s0p0"]
    with pytest.raises(specification.SpecError, match="no spread"):
        bench.half_step_shards(spec)

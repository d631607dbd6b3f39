import copy
import csv
import io
import json

import pytest

from opvar import sigma, sigma_half_step
from opvar import spec as specification
from opvar.spice import ToolFailure

SPEC = specification.load()
LATCH = "DLLx2_ASAP7_75t_R/clk_q/tt_0p50v_25c/s1p8"
GATE = "ICGx1_ASAP7_75t_R/clk_gclk/tt_0p50v_25c/s1p8"
POINT = SPEC["sigma"]["half_step_point"]
VERSIONS = {"ngspice": "45", "osdi": "bsimcmg.osdi sha256:000000000000"}
# samples 0 to 2, (rise, fall) delay in ps: rise mean 100 sigma 2, fall mean 120 sigma 3
DELAYS = {0: (98.0, 117.0), 1: (100.0, 120.0), 2: (102.0, 123.0)}


def small_spec(**changes):
    spec = copy.deepcopy(SPEC)
    spec["sigma"].update(half_step_shards=[LATCH, GATE], half_step_samples=3)
    spec["sigma"].update(changes)
    return spec


def figures(rise, fall):
    return {"rise_delay_ps": rise, "rise_slew_ps": 40.0, "fall_delay_ps": fall, "fall_slew_ps": 30.0}


def write_study(spec, root, name, delays, outcomes=()):
    shard = sigma.Shard.parse(name)
    folder = sigma.record_folder(shard, root)
    folder.mkdir(parents=True)
    with (folder / "samples.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=sigma.COLUMNS)
        writer.writeheader()
        for sample, (rise, fall) in delays.items():
            for point in sigma.points(spec, shard):
                row = {"sample": sample, "point": point.name, "slew_rise_ps": point.slew_rise,
                       "slew_fall_ps": point.slew_fall, "load_ff": point.load, "outcome": "ok", "detail": "",
                       "cpu_s": 1.5, "peak_rss_mb": 70, "disk_kb": 20, "run_id": "sigma-study"}
                row.update(figures(rise, fall) if point.name == POINT else figures(50.0, 60.0))
                if point.name == POINT and sample in outcomes:
                    row.update({key: "" for key in sigma.FIGURES}, outcome="no output edge")
                writer.writerow(row)
    manifest = {"input_hash": sigma.input_hash(spec, shard), "versions": VERSIONS}
    (folder / "manifest.json").write_text(json.dumps(manifest))


def write_half(spec, root, delays, outcomes=(), **changes):
    folder = sigma_half_step.record_folder(spec, root)
    folder.mkdir(parents=True, exist_ok=True)
    names = spec["sigma"]["half_step_shards"]
    with (folder / "samples.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=sigma_half_step.COLUMNS)
        writer.writeheader()
        for name in names:
            for sample, (rise, fall) in delays.items():
                row = {"shard": name, "sample": sample, "point": POINT, "outcome": "ok", "detail": "",
                       "cpu_s": 3.0, "run_id": "sigmahalf-test", **figures(rise, fall)}
                if sample in outcomes:
                    row.update({key: "" for key in sigma.FIGURES}, outcome="no output edge")
                writer.writerow(row)
    manifest = {"run_id": "sigmahalf-test", "date": "2026-12-22", "versions": VERSIONS, "point": POINT,
                "samples": spec["sigma"]["half_step_samples"], "max_step_ps": 1, "step_scale": 0.5, "step_ps": 0.5,
                "input_hashes": {name: sigma.input_hash(spec, sigma.Shard.parse(name)) for name in names},
                "status": "complete", "failures": []}
    manifest.update(changes)
    (folder / "manifest.json").write_text(json.dumps(manifest))
    return folder


@pytest.fixture
def records(tmp_path):
    spec = small_spec()
    for name in (LATCH, GATE):
        write_study(spec, tmp_path, name, DELAYS)
    write_half(spec, tmp_path, DELAYS)
    return spec, tmp_path


def problems_of(spec, root):
    return sigma_half_step.half_step_problems(spec, io.StringIO(), root, root)


# SETTINGS
def test_the_specification_names_one_shard_per_arc_kind_at_a_study_point():
    found = sigma_half_step.settings(SPEC)
    assert [shard.arc for shard in found.shards] == ["d_q", "clk_q", "clk_gclk", "clk_qn"]
    assert (found.point.name, found.count, found.scale, found.mean_pct, found.sigma_pct) == (POINT, 10, 0.5, 1, 10)


@pytest.mark.parametrize("changes, words", [
    ({"half_step_shards": ["NOPE_ASAP7_75t_R/d_q/tt_0p50v_25c/s1p8"]}, "half_step_shards"),
    ({"half_step_shards": ["DLLx2_ASAP7_75t_R/clk_q/tt_0p50v_25c/s0p0"]}, "half_step_shards"),
    ({"half_step_shards": ["DLLx2_ASAP7_75t_R/clk_q/tt_0p50v_25c/s1p8-pilot"]}, "half_step_shards"),
    ({"half_step_shards": ["DLLx2_ASAP7_75t_R/clk_q/tt_0p50v_25c/1p8"]}, "half_step_shards"),
    ({"half_step_point": "op"}, "half_step_point"),           # CLK to Q has no ring, so no operating point
    ({"half_step_point": "1_3"}, "half_step_point"),
    ({"half_step_shards": ["DHLx1_ASAP7_75t_R/d_q/tt_0p50v_25c/s1p8", GATE], "half_step_point": "op"},
     "half_step_point"),                                     # each ring arc has an operating point of its own
    ({"half_step_samples": 1}, "half_step_samples"),
    ({"half_step_samples": 2.5}, "half_step_samples"),
    ({"half_step_scale": 1.0}, "half_step_scale"),
    ({"half_step_mean_pct": 0}, "half_step_mean_pct"),
])
def test_bad_half_step_keys_are_refused_by_name(changes, words, tmp_path):
    spec = small_spec(**changes)
    with pytest.raises(specification.SpecError, match=words):
        sigma_half_step.settings(spec)
    problems = problems_of(spec, tmp_path)
    assert len(problems) == 1 and words in problems[0]


def test_a_missing_key_is_refused_by_name():
    spec = small_spec()
    del spec["sigma"]["half_step_sigma_pct"]
    with pytest.raises(specification.SpecError, match="half_step_sigma_pct"):
        sigma_half_step.settings(spec)


# COMPARISON
STUDY = {"rise": {"samples": 10, "mean": 100.0, "sigma": 2.0}, "fall": {"samples": 10, "mean": 120.0, "sigma": 3.0}}


def half(edge, key, value, samples=10):
    found = copy.deepcopy(STUDY)
    found[edge][key] = value
    for entry in found.values():
        entry["samples"] = samples
    return found


@pytest.mark.parametrize("edge, key, value, inside", [
    ("rise", "mean", 100.99, True), ("rise", "mean", 101.01, False),
    ("rise", "mean", 99.01, True), ("rise", "mean", 98.99, False),
    ("fall", "mean", 121.19, True), ("fall", "mean", 121.21, False),
    ("fall", "mean", 118.81, True), ("fall", "mean", 118.79, False),
    ("rise", "sigma", 2.199, True), ("rise", "sigma", 2.201, False),
    ("rise", "sigma", 1.801, True), ("rise", "sigma", 1.799, False),
    ("fall", "sigma", 3.299, True), ("fall", "sigma", 3.301, False),
    ("fall", "sigma", 2.701, True), ("fall", "sigma", 2.699, False),
])
def test_half_step_bounds_just_inside_and_just_past(edge, key, value, inside):
    problems = sigma_half_step.differences("shard", STUDY, half(edge, key, value), 1, 10)
    if inside:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].startswith(f"shard {edge}: {key}")


def test_unequal_sample_counts_fail_on_both_edges():
    problems = sigma_half_step.differences("shard", STUDY, half("rise", "mean", 100.0, samples=9), 1, 10)
    assert problems == ["shard rise: 9 valid samples at half step, 10 in the study",
                        "shard fall: 9 valid samples at half step, 10 in the study"]


def test_equal_records_pass_with_their_figures_printed(records):
    spec, root = records
    out = io.StringIO()
    assert sigma_half_step.half_step_problems(spec, out, root, root) == []
    assert f"half step {LATCH} rise at {POINT}, samples 0 to 2 (3 valid): mean 100.0000 ps against 100.0000" in out.getvalue()
    assert "sigma 3.0000 ps against 3.0000 (+0.00 %)" in out.getvalue()


def test_half_step_record_with_the_edges_exchanged_fails(records):
    spec, root = records
    write_half(spec, root, {sample: (fall, rise) for sample, (rise, fall) in DELAYS.items()})
    problems = problems_of(spec, root)
    assert len(problems) == 8          # mean and sigma of both edges of both shards
    assert all(" mean " in problem or " sigma " in problem for problem in problems)


@pytest.mark.parametrize("fall, told", [(100.99, False), (101.01, True)])
def test_edges_too_close_to_tell_an_exchange_fail_the_point(tmp_path, fall, told):
    spec = small_spec(half_step_sigma_pct=100)
    delays = {0: (99.0, fall - 1.0), 1: (100.0, fall), 2: (101.0, fall + 1.0)}
    for name in (LATCH, GATE):
        write_study(spec, tmp_path, name, delays)
    write_half(spec, tmp_path, delays)
    problems = problems_of(spec, tmp_path)
    if told:
        assert problems == []
    else:
        assert len(problems) == 2 and "so exchanged edges would pass" in problems[0]


def test_a_sample_valid_in_one_record_alone_fails(records):
    spec, root = records
    write_half(spec, root, DELAYS, outcomes=(1,))
    problems = problems_of(spec, root)
    assert len(problems) == 2
    assert "2 valid samples at half step, 3 in the study (sample 1 valid in one alone)" in problems[0]


def test_an_outcome_in_both_records_leaves_the_sample_out(tmp_path):
    spec = small_spec()
    delays = {**DELAYS, 3: (100.0, 120.0)}
    spec["sigma"]["half_step_samples"] = 4
    for name in (LATCH, GATE):
        write_study(spec, tmp_path, name, delays, outcomes=(3,))
    write_half(spec, tmp_path, delays, outcomes=(3,))
    assert problems_of(spec, tmp_path) == []


def test_missing_record_fails(tmp_path):
    problems = problems_of(small_spec(), tmp_path)
    assert len(problems) == 1 and "manifest.json is missing" in problems[0]


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("98.0", "9x.0", 1), "rise_delay_ps is '9x.0'"),
    (lambda text: text.replace(",3.0,sigmahalf-test", ",sigmahalf-test", 1), "fields"),
    (lambda text: text.replace(f",{POINT},", ",1_1,", 1), "point '1_1'"),
    (lambda text: text.replace(",ok,", ",,", 1), "no outcome"),
    (lambda text: text.splitlines()[0] + "\n", "holds no row"),
    (lambda text: text.replace("shard,", "cell,", 1), "header"),
])
def test_garbled_record_fails(records, change, words):
    spec, root = records
    path = sigma_half_step.record_folder(spec, root) / "samples.csv"
    path.write_text(change(path.read_text()))
    problems = problems_of(spec, root)
    assert len(problems) == 1 and words in problems[0]


def test_garbled_manifest_fails(records):
    spec, root = records
    (sigma_half_step.record_folder(spec, root) / "manifest.json").write_text("{\"run_id\": ")
    problems = problems_of(spec, root)
    assert len(problems) == 1 and "manifest.json" in problems[0]


def test_missing_shard_or_sample_fails(records):
    spec, root = records
    path = sigma_half_step.record_folder(spec, root) / "samples.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(GATE)) + "\n")
    assert problems_of(spec, root) == [f"{GATE} is not in the half-step record"]
    path.write_text("\n".join(line for line in lines if not line.startswith(f"{GATE},2,")) + "\n")
    assert problems_of(spec, root) == [f"{GATE}: sample 2 is not in the half-step record"]


def test_study_record_short_of_the_samples_fails(tmp_path):
    spec = small_spec()
    write_study(spec, tmp_path, LATCH, DELAYS)
    write_study(spec, tmp_path, GATE, {0: DELAYS[0], 1: DELAYS[1]})
    write_half(spec, tmp_path, DELAYS)
    assert problems_of(spec, tmp_path) == [f"{GATE}: sample 2 is not in the study record"]


@pytest.mark.parametrize("changes, words", [
    ({"versions": {"ngspice": "44", "osdi": VERSIONS["osdi"]}}, "half step run under"),
    ({"input_hashes": {LATCH: "0" * 16}}, "half step recorded with sigma inputs"),
    ({"status": "incomplete", "failures": [f"{LATCH} sample 1: timestep too small"]}, "timestep too small"),
    ({"step_scale": 1.0}, "step_scale"),
    ({"point": "1_1"}, "point"),
    ({"run_id": "sigmahalf-other"}, "rows of run sigmahalf-test"),
])
def test_manifest_off_the_tools_inputs_or_specification_fails(records, changes, words):
    spec, root = records
    write_half(spec, root, DELAYS, **changes)
    problems = problems_of(spec, root)
    assert problems and any(words in problem for problem in problems)


def test_study_under_other_inputs_fails(records):
    spec, root = records
    path = sigma.record_folder(sigma.Shard.parse(GATE), root) / "manifest.json"
    path.write_text(json.dumps({"input_hash": "0" * 16, "versions": VERSIONS}))
    assert problems_of(spec, root) == [f"{GATE}: study recorded with sigma inputs {'0' * 16}, now "
                                       f"{sigma.input_hash(spec, sigma.Shard.parse(GATE))}"]


# RUN AND RERUN
def fake_row(shard, sample, point, rise, fall, outcome="ok"):
    entry = {"point": point, "outcome": outcome, "detail": "" if outcome == "ok" else "output at 0.5 V"}
    if outcome == "ok":
        entry.update(figures(rise, fall))
    return {"sample": sample, "points": [entry], "cpu_s": 3.2, "run_id": "x"}


def test_a_run_writes_a_record_that_reads_back_and_passes(tmp_path, monkeypatch):
    spec = small_spec()
    for name in (LATCH, GATE):
        write_study(spec, tmp_path, name, DELAYS)
    monkeypatch.setattr(sigma_half_step.spice, "versions", lambda osdi: VERSIONS)
    calls = []

    def execute(spec_, work, point, scale, run_id, jobs):
        calls.append((point.name, scale, jobs))
        return [dict(fake_row(shard, sample, point, *DELAYS[sample]), run_id=run_id) for shard, sample in work]

    folder, failures = sigma_half_step.half_step_run(spec, 1, tmp_path, execute)
    assert failures == [] and calls == [(POINT, 0.5, 1)]
    manifest = json.loads((folder / "manifest.json").read_text())
    assert (manifest["step_ps"], manifest["status"], manifest["cpu_s_per_transient"]) == (0.5, "complete", 3.2)
    assert problems_of(spec, tmp_path) == []
    section = "\n".join(sigma_half_step.report_section(spec, tmp_path, tmp_path))
    assert manifest["run_id"] in section and f"| `{LATCH}` | rise | 3 | 100.000 | 100.000 | +0.00 |" in section
    assert f"| `{GATE}` | 3.20 | 1.50 |" in section


def test_a_tool_failure_leaves_the_run_incomplete_and_fails(tmp_path, monkeypatch):
    spec = small_spec()
    for name in (LATCH, GATE):
        write_study(spec, tmp_path, name, DELAYS)
    monkeypatch.setattr(sigma_half_step.spice, "versions", lambda osdi: VERSIONS)

    def execute(spec_, work, point, scale, run_id, jobs):
        return [ToolFailure("timestep too small") if (shard.name, sample) == (GATE, 1)
                else dict(fake_row(shard, sample, point, *DELAYS[sample]), run_id=run_id) for shard, sample in work]

    _, failures = sigma_half_step.half_step_run(spec, 1, tmp_path, execute)
    assert failures == [f"{GATE} sample 1: timestep too small"]
    problems = problems_of(spec, tmp_path)
    assert any("incomplete" in problem and "timestep too small" in problem for problem in problems)
    assert f"{GATE}: sample 1 is not in the half-step record" in problems


# sample 0 recorded a rise of 98 ps, so the rerun limit is 0.98 ps
@pytest.mark.parametrize("change, passes", [(0.0, True), (0.97, True), (0.99, False), (-0.97, True), (-0.99, False)])
def test_ci_rerun_against_the_record_within_the_rerun_limit(records, monkeypatch, change, passes):
    spec, root = records
    monkeypatch.setattr(sigma_half_step.spice, "versions", lambda osdi: VERSIONS)
    work_seen = []

    def execute(spec_, work, point, scale, run_id, jobs):
        work_seen.extend((shard.name, sample) for shard, sample in work)
        return [fake_row(shard, sample, point, 98.0 + change, 117.0) for shard, sample in work]

    out = io.StringIO()
    problems = sigma_half_step.ci_problems(spec, out, 1, root, execute)
    assert work_seen == [(LATCH, 0), (GATE, 0)]
    assert (problems == []) == passes
    assert "sigma half-step rerun: 2 samples, 6.4 CPU-s of ngspice" in out.getvalue()


def test_ci_rerun_under_other_tools_stops(records, monkeypatch):
    spec, root = records
    monkeypatch.setattr(sigma_half_step.spice, "versions", lambda osdi: {"ngspice": "46", "osdi": VERSIONS["osdi"]})
    problems = sigma_half_step.ci_problems(spec, io.StringIO(), 1, root, lambda *args: pytest.fail("ran"))
    assert len(problems) == 1 and "rerun under" in problems[0]


def test_ci_rerun_outcome_against_a_recorded_delay_fails(records, monkeypatch):
    spec, root = records
    monkeypatch.setattr(sigma_half_step.spice, "versions", lambda osdi: VERSIONS)

    def execute(spec_, work, point, scale, run_id, jobs):
        return [fake_row(shard, sample, point, 0, 0, outcome="no output edge") for shard, sample in work]

    problems = sigma_half_step.ci_problems(spec, io.StringIO(), 1, root, execute)
    assert len(problems) == 2 and all("outcome 'no output edge', recorded 'ok'" in problem for problem in problems)


# COMMITTED RECORDS
def committed():
    folder = sigma_half_step.record_folder(SPEC)
    if not (folder / "manifest.json").is_file():
        pytest.fail(f"{folder} holds no half-step record")
    return folder


def test_committed_half_step_record_passes():
    committed()
    assert sigma_half_step.half_step_problems(SPEC, io.StringIO()) == []


def test_committed_half_step_record_with_the_edges_exchanged_fails(tmp_path):
    folder = committed()
    copied = sigma_half_step.record_folder(SPEC, tmp_path)
    copied.mkdir(parents=True)
    (copied / "manifest.json").write_text((folder / "manifest.json").read_text())
    with (folder / "samples.csv").open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    with (copied / "samples.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=sigma_half_step.COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow(dict(row, **{f"rise_{key}": row[f"fall_{key}"] for key in ("delay_ps", "slew_ps")},
                                 **{f"fall_{key}": row[f"rise_{key}"] for key in ("delay_ps", "slew_ps")}))
    problems = sigma_half_step.half_step_problems(SPEC, io.StringIO(), half_root=tmp_path)
    means = {problem.split(":")[0] for problem in problems if ": mean " in problem}
    assert means == {f"{name} {edge}" for name in SPEC["sigma"]["half_step_shards"] for edge in sigma.EDGES}


def test_the_command_checks_the_committed_record(capsys):
    from opvar import cli

    committed()
    assert cli.main(["sigma", "half-step", "--check"]) == 0
    assert capsys.readouterr().out.endswith("sigma half step: pass\n")

import json
import os
import time
from pathlib import Path

import pytest

from opvar import ring, runner
from opvar import spec as specification
from opvar.spice import ToolFailure

INPUTS = "0123456789abcdef"   # the hash of a shard's inputs, opaque to the runner

SPEC = specification.load()
COLUMNS = ["sample", "outcome", "detail", "value", "cpu_s", "peak_rss_mb", "disk_kb", "run_id"]
SHARD = ring.Shard("REF", "tt_0p50v_25c", 1.8)


def fake_simulate(spec, shard, sample, folder):
    log = Path(os.environ["OPVAR_TEST_LOG"])
    with log.open("a") as handle:
        handle.write(f"{sample}\n")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "deck.sp").write_text("x" * 2048)
    if str(sample) == os.environ.get("OPVAR_TEST_SLOW"):
        time.sleep(1.5)
    if str(sample) == os.environ.get("OPVAR_TEST_STOP"):
        raise ToolFailure(f"ngspice error in {folder}: Error: simulated")
    if sample == 1:
        return {"sample": sample, "outcome": "no oscillation", "detail": "setting 0: measurement s0_l2_p failed"}, {"settings": []}
    return {"sample": sample, "outcome": "ok", "detail": "", "value": 70 + sample}, {"settings": [{"p": 1.0}]}


@pytest.fixture
def folders(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    return tmp_path


def simulated(path):
    return [int(line) for line in path.read_text().split()] if path.exists() else []


def test_stopped_shard_resumes_without_rerunning_finished_samples(folders, monkeypatch):
    record = folders / "record"
    monkeypatch.setenv("OPVAR_TEST_LOG", str(folders / "first.log"))
    monkeypatch.setenv("OPVAR_TEST_STOP", "2")
    written, error = runner.run_shard(SPEC, SHARD, list(range(6)), 1, fake_simulate, COLUMNS, record, progress=False, inputs=INPUTS)
    assert error and "sample 2" in error and "simulated" in error
    rows = runner.read_rows(record / "samples.csv")
    assert sorted(int(row["sample"]) for row in rows) == [0, 1]
    manifest = json.loads((record / "manifest.json").read_text())
    assert manifest["status"] == "incomplete" and "sample 2" in manifest["stopped_by"]

    monkeypatch.setenv("OPVAR_TEST_LOG", str(folders / "second.log"))
    monkeypatch.delenv("OPVAR_TEST_STOP")
    written, error = runner.run_shard(SPEC, SHARD, list(range(6)), 2, fake_simulate, COLUMNS, record, progress=False, inputs=INPUTS)
    assert error is None and written == 4
    assert sorted(simulated(folders / "second.log")) == [2, 3, 4, 5]
    rows = runner.read_rows(record / "samples.csv")
    assert sorted(int(row["sample"]) for row in rows) == list(range(6))
    assert len((record / "measurements.jsonl").read_text().splitlines()) == 6
    assert not list((folders / "runs").iterdir())


def test_manifest_and_outcome_rows(folders, monkeypatch):
    record = folders / "record"
    monkeypatch.setenv("OPVAR_TEST_LOG", str(folders / "log"))
    written, error = runner.run_shard(SPEC, SHARD, [0, 1, 2], 1, fake_simulate, COLUMNS, record, {"sigma_nm": 1.8}, progress=False, inputs=INPUTS)
    assert error is None and written == 3
    manifest = json.loads((record / "manifest.json").read_text())
    for key in ("run_id", "git_commit", "spec_hash", "input_hash", "seed", "versions", "count", "cpu_s_per_sample",
                "peak_rss_mb", "disk_kb_per_worker"):
        assert manifest[key] is not None, key
    assert manifest["count"] == 3 and manifest["outcomes"] == 1 and manifest["status"] == "complete"
    assert manifest["disk_kb_per_worker"] >= 2.0
    rows = {int(row["sample"]): row for row in runner.read_rows(record / "samples.csv")}
    assert rows[1]["outcome"] == "no oscillation" and "s0_l2_p" in rows[1]["detail"]


def test_record_under_other_tool_versions_stops(folders, monkeypatch):
    record = folders / "record"
    record.mkdir()
    (record / "manifest.json").write_text(json.dumps({"versions": {"ngspice": "44", "osdi": "bsimcmg.osdi sha256:000000000000"}}))
    monkeypatch.setenv("OPVAR_TEST_LOG", str(folders / "log"))
    written, error = runner.run_shard(SPEC, SHARD, [0], 1, fake_simulate, COLUMNS, record, progress=False, inputs=INPUTS)
    assert written == 0 and "ngspice 44" in error and "ngspice 45" in error
    assert simulated(folders / "log") == []


def test_short_length_is_a_circuit_outcome_without_ngspice(tmp_path):
    shard = ring.Shard("REF", "tt_0p50v_25c", 40.0)
    row, measurements = ring.simulate(SPEC, shard, 0, tmp_path / "run")
    assert row["outcome"] == "short length"
    assert "sample 0, element" in row["detail"]
    assert not (tmp_path / "run").exists()


def test_scan_lets_only_declared_measure_failures_through():
    output = "Error: measure  s1_x  when(WHEN) : out of interval\n meas tran s1_x WHEN v(in_1)=0.25 RISE=2 failed!\n"
    assert runner.scan(output, ["s1_x"]) == ["s1_x"]
    with pytest.raises(ToolFailure):
        runner.scan(output, ["s1_y"])
    with pytest.raises(ToolFailure, match="singular matrix"):
        runner.scan("Error: singular matrix\n", ["s1_x"])


def test_scan_lets_an_empty_td_through_only_after_its_missing_variable():
    chained = ("Error: measure  s3_l3_t5f  when(WHEN) : out of interval\n"
               "Error: &s3_l3_t5f: no such variable.\n"
               "Error: RHS \"\" invalid\n\n"
               "Error: measure  s3_l3_e5f  trig(TARG) : bad syntax, cannot evaluate right hand side of td=vexprint29\n"
               " meas tran s3_l3_e5f trig v(in_5) val=0.25 fall=3 td=2.12e-10 targ v(in_6) val=0.25 rise=1 td=vexprint29 failed!\n")
    assert runner.scan(chained, ["s3_l3_t5f", "s3_l3_e5f"]) == ["s3_l3_e5f"]
    with pytest.raises(ToolFailure, match="RHS"):
        runner.scan("Error: RHS \"\" invalid\n", ["s3_l3_t5f"])
    with pytest.raises(ToolFailure, match="RHS"):
        runner.scan("Error: &s3_l3_t5f: no such variable.\nNote: x\nError: RHS \"\" invalid\n", ["s3_l3_t5f"])


def test_record_with_other_columns_is_not_extended(folders, monkeypatch):
    record = folders / "record"
    record.mkdir()
    (record / "samples.csv").write_text(",".join(COLUMNS[:-2] + ["run_id"]) + "\n0,ok,,70,1,1,1,ring-x\n")
    monkeypatch.setenv("OPVAR_TEST_LOG", str(folders / "log"))
    written, error = runner.run_shard(SPEC, SHARD, [0, 1], 1, fake_simulate, COLUMNS, record, progress=False, inputs=INPUTS)
    assert written == 0 and "other columns" in error
    assert simulated(folders / "log") == []


def test_rows_after_a_slow_tool_failure_are_not_recorded(folders, monkeypatch):
    record = folders / "record"
    monkeypatch.setenv("OPVAR_TEST_LOG", str(folders / "log"))
    monkeypatch.setenv("OPVAR_TEST_SLOW", "0")
    monkeypatch.setenv("OPVAR_TEST_STOP", "0")
    written, error = runner.run_shard(SPEC, SHARD, [0, 1, 2], 3, fake_simulate, COLUMNS, record, progress=False, inputs=INPUTS)
    assert error and "sample 0" in error and written == 0
    assert runner.read_rows(record / "samples.csv") == []

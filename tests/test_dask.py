import json
import os
import shutil
import signal
from pathlib import Path

import dask
import pytest
from distributed import LocalCluster

from opvar import ring, runner
from opvar import spec as specification

INPUTS = "0123456789abcdef"   # the hash of a shard's inputs, opaque to the runner

SPEC = specification.load()
COLUMNS = ["sample", "outcome", "detail", "value", "cpu_s", "peak_rss_mb", "disk_kb", "run_id"]
SHARD = ring.Shard("REF", "tt_0p50v_25c", 1.8)
MACHINE = ("cpu_s", "peak_rss_mb", "disk_kb", "run_id")


def dying_simulate(spec, shard, sample, folder):
    """Kills its own worker process halfway through the sample named by the spec."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "deck.sp").write_text("* half a deck\n")
    if sample == spec["test_dies_at"]:
        os.kill(os.getpid(), signal.SIGKILL)
    return {"sample": sample, "outcome": "ok", "detail": "", "value": 70 + sample}, {"settings": [{"p": 1.0}]}


def steady_simulate(spec, shard, sample, folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {"sample": sample, "outcome": "ok", "detail": "", "value": 70 + sample}, {"settings": [{"p": 1.0}]}


@pytest.fixture
def cluster():
    # one attempt per task, so that a worker killed by its sample ends that sample
    with dask.config.set({"distributed.scheduler.allowed-failures": 0}):
        with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as local:
            yield local


def rows_without_machine_figures(path):
    return [{key: value for key, value in row.items() if key not in MACHINE} for row in runner.read_rows(path)]


@pytest.mark.spice
def test_scheduler_gives_the_local_pool_rows_for_two_reference_samples(cluster, tmp_path):
    geometry = ring.Geometry.from_spec(SPEC)
    columns = ring.columns(geometry, has_dut=False)
    local, remote = tmp_path / "local", tmp_path / "remote"
    written, error = runner.run_shard(SPEC, SHARD, [0, 1], 2, ring.simulate, columns, local, progress=False, inputs=INPUTS,
                                      identity=SHARD.identity())
    assert (written, error) == (2, None)
    written, error = runner.run_shard(SPEC, SHARD, [0, 1], 1, ring.simulate, columns, remote, progress=False, inputs=INPUTS,
                                      identity=SHARD.identity(), scheduler=cluster.scheduler_address)
    assert (written, error) == (2, None)
    assert rows_without_machine_figures(remote / "samples.csv") == rows_without_machine_figures(local / "samples.csv")
    assert (remote / "measurements.jsonl").read_text() == (local / "measurements.jsonl").read_text()
    manifest = json.loads((remote / "manifest.json").read_text())
    assert manifest["scheduler"] == cluster.scheduler_address and manifest["jobs"] == 2
    assert manifest["status"] == "complete" and manifest["roles"] == ["INV", "S", "SW"]


def test_worker_that_dies_mid_sample_records_nothing_for_it_and_the_shard_resumes(cluster, tmp_path):
    record = tmp_path / "record"
    spec = dict(SPEC, test_dies_at=1)
    written, error = runner.run_shard(spec, SHARD, [0, 1, 2, 3], 1, dying_simulate, COLUMNS, record, progress=False, inputs=INPUTS,
                                      scheduler=cluster.scheduler_address)
    assert error and error.startswith("sample 1:") and "KilledWorker" in error
    assert [int(row["sample"]) for row in runner.read_rows(record / "samples.csv")] == [0]
    assert [json.loads(line)["sample"] for line in (record / "measurements.jsonl").read_text().splitlines()] == [0]
    manifest = json.loads((record / "manifest.json").read_text())
    assert manifest["status"] == "incomplete" and manifest["stopped_by"].startswith("sample 1:")
    shutil.rmtree(runner.RUNS / f"{manifest['run_id']}-1", ignore_errors=True)

    written, error = runner.run_shard(spec, SHARD, [0, 1, 2, 3], 1, steady_simulate, COLUMNS, record, progress=False, inputs=INPUTS,
                                      scheduler=cluster.scheduler_address)
    assert (written, error) == (3, None)
    assert [int(row["sample"]) for row in runner.read_rows(record / "samples.csv")] == [0, 1, 2, 3]
    assert json.loads((record / "manifest.json").read_text())["status"] == "complete"


def test_local_worker_that_dies_mid_sample_stops_the_shard_too(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "RUNS", tmp_path / "runs")
    record = tmp_path / "record"
    spec = dict(SPEC, test_dies_at=2)
    written, error = runner.run_shard(spec, SHARD, [0, 1, 2, 3], 2, dying_simulate, COLUMNS, record, progress=False, inputs=INPUTS)
    assert error and error.startswith("sample 2:") and "BrokenProcessPool" in error
    assert [int(row["sample"]) for row in runner.read_rows(record / "samples.csv")] == [0, 1]


def test_scheduler_with_threaded_workers_is_refused(tmp_path):
    with LocalCluster(n_workers=1, threads_per_worker=2, processes=True, dashboard_address=None) as threaded:
        written, error = runner.run_shard(SPEC, SHARD, [0], 1, steady_simulate, COLUMNS, tmp_path / "record",
                                          progress=False, inputs=INPUTS, scheduler=threaded.scheduler_address)
    assert written == 0 and "more than one thread" in error and "--nthreads 1" in error
    assert not (tmp_path / "record" / "samples.csv").exists()


def test_unreachable_scheduler_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "CONNECT_TIMEOUT", "3s")
    written, error = runner.run_shard(SPEC, SHARD, [0], 1, steady_simulate, COLUMNS, tmp_path / "record",
                                      progress=False, inputs=INPUTS, scheduler="tcp://127.0.0.1:9")
    assert written == 0 and error.startswith("scheduler tcp://127.0.0.1:9:")


def test_study_command_sends_its_samples_to_the_named_scheduler(tmp_path, monkeypatch, capsys):
    from opvar import cli

    monkeypatch.setattr(ring, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(runner, "CONNECT_TIMEOUT", "3s")
    status = cli.main(["study", "ring", "--shard", "REF/tt_0p50v_25c/s1p8", "--samples", "2", "--no-progress",
                       "--scheduler", "tcp://127.0.0.1:9"])
    assert status == 1
    assert "scheduler tcp://127.0.0.1:9:" in capsys.readouterr().err
    assert not (tmp_path / "results/REF/tt_0p50v_25c/s1p8/samples.csv").exists()


def test_worker_on_another_commit_is_refused(cluster, tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "git_commit", lambda: "0123456789abcdef")
    written, error = runner.run_shard(SPEC, SHARD, [0], 1, steady_simulate, COLUMNS, tmp_path / "record",
                                      progress=False, inputs=INPUTS, scheduler=cluster.scheduler_address)
    assert written == 0 and "runs commit" in error and "this machine has 0123456789abcdef" in error


def test_worker_with_another_ngspice_is_refused(cluster, tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "versions", lambda osdi: {"ngspice": "44", "osdi": "bsimcmg.osdi sha256:000000000000"})
    written, error = runner.run_shard(SPEC, SHARD, [0], 1, steady_simulate, COLUMNS, tmp_path / "record",
                                      progress=False, inputs=INPUTS, scheduler=cluster.scheduler_address)
    assert written == 0 and "has ngspice 45" in error and "this machine has ngspice 44" in error

"""Shards of samples: ngspice sessions, a local process pool, row-by-row records and manifests."""

import csv
import json
import os
import re
import resource
import shutil
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from tqdm import tqdm

from . import spec as specification
from .kit import expand
from .spice import ToolFailure, execute, versions

RUNS = specification.ROOT / "build" / "runs"
CONNECT_TIMEOUT = "60s"  # for the Dask scheduler

FAILED_MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\b.*\bfailed!?\s*$", re.I)
MEASURE_ERROR = re.compile(r"^\s*Error:\s*(?:measure\s+(\w+)\b|&(\w+): no such variable)", re.I)
EMPTY_TD = re.compile(r'^\s*Error:\s*RHS "" invalid\s*$')


# NGSPICE SESSION
def session(deck_text, folder, osdi, expected):
    """Run one deck; return its output and the expected measurements that ngspice could not make.

    A measurement that finds no crossing makes ngspice print an error line, and a later
    measurement that takes its time as TD fails after it. Only those lines are let through,
    and only for names the deck declares. Every other error line stops the run.
    """
    output = execute(deck_text, folder, osdi)
    return output, scan(output, expected, folder)


def scan(output, expected, where=""):
    """Failed measurements among the expected names; any other error line raises."""
    names = set(expected)
    failed = []
    after_variable = False
    for line in output.splitlines():
        if not line.strip():
            continue
        found = FAILED_MEASURE.match(line)
        if found:
            name = found.group(1).lower()
            if name not in names:
                raise ToolFailure(f"unexpected measurement {name} failed {where}".rstrip())
            failed.append(name)
            after_variable = False
            continue
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            allowed = MEASURE_ERROR.match(line)
            if allowed and (allowed.group(1) or allowed.group(2)).lower() in names:
                after_variable = bool(allowed.group(2))
                continue
            # the empty TD of a measurement whose trigger failed before it
            if after_variable and EMPTY_TD.match(line):
                after_variable = False
                continue
            raise ToolFailure(f"ngspice error {where}: {line.strip()}".replace("  ", " "))
        after_variable = False
    return failed


def folder_bytes(folder):
    return sum(path.stat().st_size for path in Path(folder).rglob("*") if path.is_file())


def register_cell_study(studies, name, help, run, refuse):
    """A study of one cell at one corner: `opvar study NAME --cell C --corner K [--jobs N]`, with the
    command's refusal of a cell it does not take."""
    parser = studies.add_parser(name, help=help)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--jobs", type=int, default=None)
    parser.set_defaults(run=run, refuse=refuse)
    return parser


def git_commit():
    root = specification.ROOT
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("-dirty" if dirty else "")


# WORKER
def work(simulate, spec, shard, sample, run_id):
    """One sample in its own run folder; the folder is removed once the row exists."""
    folder = RUNS / f"{run_id}-{sample}"
    if folder.exists():
        shutil.rmtree(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        row, measurements = simulate(spec, shard, sample, folder)
        disk = folder_bytes(folder) if folder.exists() else 0
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    row["cpu_s"] = round((after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), 2)
    row["peak_rss_mb"] = round(after.ru_maxrss / 1024, 1)
    row["disk_kb"] = round(disk / 1024, 1)
    row["run_id"] = run_id
    return row, measurements


def safe_work(*args):
    try:
        return "ok", work(*args)
    except ToolFailure as failure:
        return "tool", str(failure)


# RECORDS
def read_rows(path):
    path = Path(path)
    if not path.is_file():
        return []
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def append_row(path, row, columns):
    path = Path(path)
    new = not path.is_file()
    with path.open("a", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        if new:
            writer.writeheader()
        writer.writerow(row)


def read_manifest(folder):
    path = Path(folder) / "manifest.json"
    return json.loads(path.read_text()) if path.is_file() else None


def identity_mismatch(manifest, identity, name):
    """Why a record cannot be resumed or rerun under this identity; None when it can.

    A manifest that lacks an entry of the identity, or holds one of another type, is refused.
    """
    problems = []
    for key, wanted in identity.items():
        recorded = manifest.get(key) if isinstance(manifest, dict) else None
        if recorded is None:
            problems.append(f"its manifest has no {key}")
        elif type(recorded) is not type(wanted):
            problems.append(f"its manifest {key} is garbled ({recorded!r})")
        elif recorded != wanted:
            problems.append(f"it was recorded with {key} {_words(recorded)}, now {_words(wanted)}")
    return f"shard {name}: " + "; ".join(problems) if problems else None


def _words(value):
    return ", ".join(map(str, value)) if isinstance(value, list) else str(value)


class LocalPool:
    """Samples on a process pool of this machine."""

    def __init__(self, jobs):
        self.jobs = max(1, jobs)
        self.executor = ProcessPoolExecutor(max_workers=self.jobs)

    def submit(self, *args):
        return self.executor.submit(safe_work, *args)

    def wait(self, futures):
        finished, _ = wait(futures, return_when=FIRST_COMPLETED)
        return finished

    def close(self):
        self.executor.shutdown(cancel_futures=True)


def worker_identity(osdi):
    return {"versions": versions(osdi), "commit": git_commit()}


class DaskPool:
    """Samples on the workers of a Dask distributed scheduler.

    The rusage difference that gives a row's CPU seconds covers every child of the worker
    process, so a worker must run one task at a time (dask worker --nthreads 1).
    """

    def __init__(self, address, osdi, tools):
        from distributed import Client

        self.client = Client(address, timeout=CONNECT_TIMEOUT)
        workers = self.client.scheduler_info(n_workers=-1)["workers"]
        problem = None
        if not workers:
            problem = f"scheduler {address} has no workers"
        threaded = sorted(name for name, info in workers.items() if info.get("nthreads") != 1)
        if threaded:
            problem = f"workers {', '.join(threaded)} run more than one thread; start them with --nthreads 1"
        if problem is None:
            commit = git_commit()
            for name, found in sorted(self.client.run(worker_identity, osdi).items()):
                if found["versions"] != tools:
                    versions_ = found["versions"]
                    problem = (f"worker {name} has ngspice {versions_['ngspice']}, {versions_['osdi']}; "
                               f"this machine has ngspice {tools['ngspice']}, {tools['osdi']}")
                elif found["commit"] != commit:
                    problem = f"worker {name} runs commit {found['commit']}; this machine has {commit}"
                if problem:
                    break
        if problem:
            self.client.close()
            raise ToolFailure(problem)
        self.jobs = len(workers)

    def submit(self, simulate, spec, shard, sample, run_id):
        return self.client.submit(safe_work, simulate, spec, shard, sample, run_id, pure=False, key=f"{run_id}-{sample}")

    def wait(self, futures):
        from distributed import wait as dask_wait

        finished, _ = dask_wait(list(futures), return_when="FIRST_COMPLETED")
        return finished

    def close(self):
        self.client.close()


def result_of(future):
    """The (status, payload) of a finished sample; a worker that died or raised is a tool failure."""
    try:
        return future.result()
    except Exception as failure:  # a dead worker, a broken pool or a crash in the sample
        return "tool", f"{type(failure).__name__}: {failure}"


def run_shard(spec, shard, samples, jobs, simulate, columns, folder, extra=None, progress=True, identity=None,
              scheduler=None, kind="ring", inputs=None, expand_rows=None, measurements=True):
    """Run the samples of a shard that have no row yet; return (rows written, error or None).

    identity holds the entries (varied roles, switch draws) that a resumed record must
    carry unchanged; it is written into the manifest, and so is inputs, the hash of what a
    sample depends on. expand_rows turns a sample's row into the rows written for it, and
    measurements=False keeps no measurements file. With a scheduler address the samples go to
    its Dask workers, and the rows are still written here in sample order. The kind starts the
    run id.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    csv_path, jsonl_path = folder / "samples.csv", folder / "measurements.jsonl"
    osdi = str(expand(spec["kit"]["osdi"]))
    tools = versions(osdi)
    previous = read_manifest(folder)
    if previous and previous.get("versions") != tools:
        return 0, (f"shard {shard.name} was recorded under ngspice {previous['versions']['ngspice']}, "
                   f"{previous['versions']['osdi']}; this machine has ngspice {tools['ngspice']}, {tools['osdi']}")
    if not inputs:
        return 0, f"shard {shard.name}: no input hash to record it under"
    if previous and previous.get("input_hash") != inputs and read_rows(csv_path):
        return 0, f"shard {shard.name} was recorded with {kind} inputs {previous.get('input_hash')}, now {inputs}"

    if previous and identity and read_rows(csv_path):
        mismatch = identity_mismatch(previous, identity, shard.name)
        if mismatch:
            return 0, mismatch

    if csv_path.is_file():
        with csv_path.open(newline="") as handle:
            header = next(csv.reader(handle), [])
        if header != list(columns):
            return 0, f"shard {shard.name} was recorded with other columns; start it in a new record"

    done = {int(row["sample"]) for row in read_rows(csv_path)}
    pending = [sample for sample in samples if sample not in done]
    run_id = f"{kind}-{time.strftime('%Y%m%dT%H%M%S', time.gmtime())}-{os.getpid()}"
    try:
        pool = DaskPool(scheduler, osdi, tools) if scheduler else LocalPool(jobs)
    except (ToolFailure, OSError) as failure:
        return 0, f"scheduler {scheduler}: {failure}"
    error, written = None, 0
    bar = tqdm(total=len(pending), desc=shard.name, disable=not progress)
    try:
        futures = {pool.submit(simulate, spec, shard, sample, run_id): sample for sample in pending}
        order, finished_results = list(pending), {}
        while futures and error is None:
            for future in pool.wait(futures):
                sample = futures.pop(future)
                finished_results[sample] = result_of(future)
            # rows go down in sample order, so that nothing after a tool failure is recorded
            while order and order[0] in finished_results:
                sample = order.pop(0)
                status, payload = finished_results.pop(sample)
                if status == "tool":
                    error = f"sample {sample}: {payload}"
                    break
                row, found = payload
                for line in expand_rows(row) if expand_rows else [row]:
                    append_row(csv_path, line, columns)
                if measurements:
                    with jsonl_path.open("a") as handle:
                        handle.write(json.dumps({"sample": sample, **found}) + "\n")
                written += 1
                bar.update(1)
        if error is not None:
            for future in futures:
                future.cancel()
    finally:
        pool.close()
        bar.close()

    rows = read_rows(csv_path)
    by_sample = {}
    for row in rows:
        by_sample.setdefault(row["sample"], []).append(row)
    manifest = {
        "shard": shard.name,
        "run_id": run_id,
        "runs": sorted({row["run_id"] for row in rows}),
        "git_commit": git_commit(),
        "spec_hash": spec["_hash"],
        "input_hash": inputs,
        "seed": spec["seed"],
        "versions": tools,
        "samples_requested": len(samples),
        "count": len(by_sample),
        "outcomes": sum(1 for found in by_sample.values() if any(row["outcome"] != "ok" for row in found)),
        "long_stop_settings": sum(int(row.get("long_stop_settings") or 0) for row in rows),
        "status": "complete" if error is None and len(by_sample) >= len(samples) else "incomplete",
        "cpu_s_per_sample": round(sum(float(row["cpu_s"]) for row in rows) / len(by_sample), 1) if rows else None,
        "peak_rss_mb": max((float(row["peak_rss_mb"]) for row in rows), default=None),
        "disk_kb_per_worker": max((float(row["disk_kb"]) for row in rows), default=None),
        "jobs": pool.jobs,
    }
    if previous and previous.get("restamped") and previous.get("input_hash") == inputs:
        manifest["restamped"] = previous["restamped"]
    if scheduler:
        manifest["scheduler"] = scheduler
    if error:
        manifest["stopped_by"] = error
    manifest.update(extra or {})
    manifest.update(identity or {})
    (folder / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return written, error

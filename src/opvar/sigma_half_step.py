"""Half-step rerun of the sigma benches: the first samples of one shard per arc kind at half the maximum step."""

import argparse
import csv
import functools
import json
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ring, runner, sigma, spice
from . import spec as specification
from .kit import KitError, expand
from .spice import ToolFailure

COLUMNS = ["shard", "sample", "point", "outcome", "detail"] + sigma.FIGURES + ["cpu_s", "run_id"]
CI_SAMPLE = 0


# SETTINGS
@dataclass(frozen=True)
class Settings:
    shards: list
    point: sigma.Point
    count: int
    scale: float
    mean_pct: float
    sigma_pct: float


def _key(spec, key):
    if key not in spec["sigma"]:
        raise specification.SpecError(f"[sigma] has no {key}")
    return spec["sigma"][key]


def _positive(spec, key, kind=float):
    value = _key(spec, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise specification.SpecError(f"[sigma] {key} = {value!r} is not a positive number")
    if kind is int and not isinstance(value, int):
        raise specification.SpecError(f"[sigma] {key} = {value!r} is not a whole number")
    return value


def settings(spec):
    """The half-step keys of [sigma], checked; a bad one raises SpecError naming it."""
    names = _key(spec, "half_step_shards")
    if not isinstance(names, list) or not names:
        raise specification.SpecError("[sigma] half_step_shards must list at least one shard")
    if len(set(names)) != len(names):
        raise specification.SpecError("[sigma] half_step_shards lists a shard twice")
    point_name = _key(spec, "half_step_point")
    shards, point = [], None
    for name in names:
        try:
            shard = sigma.Shard.parse(name)
            sigma.check_shard(spec, shard)
        except ValueError as error:
            raise specification.SpecError(f"[sigma] half_step_shards: {error}") from None
        if shard.grid != "study":
            raise specification.SpecError(f"[sigma] half_step_shards: {name} is not a study shard")
        if shard.sigma_nm == 0:
            raise specification.SpecError(f"[sigma] half_step_shards: {name} is at sigma 0 and has no spread")
        found = [entry for entry in sigma.points(spec, shard) if entry.name == point_name]
        if not found:
            raise specification.SpecError(f"[sigma] half_step_point {point_name!r} is not a point of {name}")
        if point is not None and found[0] != point:
            raise specification.SpecError(f"[sigma] half_step_point {point_name!r} lies elsewhere for {name}; "
                                          "name a point of the grid")
        shards.append(shard)
        point = found[0]
    count = _positive(spec, "half_step_samples", int)
    if count < 2:
        raise specification.SpecError(f"[sigma] half_step_samples = {count}: a sigma needs two samples")
    scale = _positive(spec, "half_step_scale")
    if scale >= 1:
        raise specification.SpecError(f"[sigma] half_step_scale = {scale} does not shorten the step")
    return Settings(shards, point, count, scale, _positive(spec, "half_step_mean_pct"),
                    _positive(spec, "half_step_sigma_pct"))


# RUN
def record_folder(spec, root=None):
    return Path(root or sigma.RESULTS) / "half_step" / spec["sigma"]["corner"]


def run_one(spec, shard, sample, point, scale, run_id):
    """One sample of a shard at one point and the scaled step, in a run folder of its own."""
    simulation = functools.partial(sigma.simulate, points_=[point], step_scale=scale)
    row = runner.work(simulation, spec, shard, sample, f"{run_id}-{shard.name.replace('/', '_')}")[0]
    row["run_id"] = run_id
    return row


def run_all(spec, work, point, scale, run_id, jobs=1):
    """Every (shard, sample) of work side by side; returns, in order, each row or the ToolFailure that stopped it."""
    results = []
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_one, spec, shard, sample, point, scale, run_id) for shard, sample in work]
        for future in futures:
            try:
                results.append(future.result())
            except (ToolFailure, KitError) as failure:
                results.append(ToolFailure(str(failure)))
    return results


def record_line(shard, row):
    entry = row["points"][0]
    line = {"shard": shard.name, "sample": row["sample"], "point": entry["point"].name, "outcome": entry["outcome"],
            "detail": entry["detail"], "cpu_s": row["cpu_s"], "run_id": row["run_id"]}
    line.update({key: entry.get(key, "") for key in sigma.FIGURES})
    return line


def half_step_run(spec, jobs=1, root=None, execute=run_all):
    """Run the half-step samples and write samples.csv and manifest.json; returns (folder, tool failures)."""
    found = settings(spec)
    osdi = str(expand(spec["kit"]["osdi"]))
    tools = spice.versions(osdi)
    hashes = {shard.name: sigma.input_hash(spec, shard) for shard in found.shards}
    started = time.gmtime()
    run_id = f"sigmahalf-{time.strftime('%Y%m%dT%H%M%S', started)}-{os.getpid()}"
    work = [(shard, sample) for shard in found.shards for sample in range(found.count)]
    results = execute(spec, work, found.point, found.scale, run_id, jobs)

    lines, failures = [], []
    for (shard, sample), fresh in zip(work, results):
        if isinstance(fresh, ToolFailure):
            failures.append(f"{shard.name} sample {sample}: {fresh}")
        else:
            lines.append(record_line(shard, fresh))
    folder = record_folder(spec, root)
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "samples.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(lines)

    step = sigma.corner_value(spec, "max_step_ps", spec["sigma"]["corner"])
    seconds = [float(line["cpu_s"]) for line in lines]
    manifest = {
        "run_id": run_id,
        "date": time.strftime("%Y-%m-%d", started),
        "git_commit": runner.git_commit(),
        "spec_hash": spec["_hash"],
        "seed": spec["seed"],
        "versions": tools,
        "corner": spec["sigma"]["corner"],
        "point": found.point.name,
        "samples": found.count,
        "max_step_ps": step,
        "step_scale": found.scale,
        "step_ps": step * found.scale,
        "input_hashes": hashes,
        "jobs": jobs,
        "status": "complete" if not failures else "incomplete",
        "failures": failures,
        "cpu_s": round(sum(seconds), 1),
        "cpu_s_per_transient": round(sum(seconds) / len(seconds), 2) if seconds else None,
    }
    (folder / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return folder, failures


# RECORD
def read_manifest(folder):
    """The half-step manifest; a missing or garbled one raises ToolFailure."""
    path = Path(folder) / "manifest.json"
    try:
        manifest = runner.read_manifest(folder)
    except json.JSONDecodeError as error:
        raise ToolFailure(f"{path}: {error}") from None
    if manifest is None:
        raise ToolFailure(f"{path} is missing; run `opvar sigma half-step`")
    if not isinstance(manifest, dict):
        raise ToolFailure(f"{path} holds no manifest")
    return manifest


def read_record(path, point_name):
    """The rows of a half-step record as {shard: {sample: row}}, the figures of valid rows as numbers.
    A wrong header, a short or long line, an unnumbered sample, another point, a row given twice, an empty
    outcome or a garbled figure raises ToolFailure."""
    path = Path(path)
    if not path.is_file():
        raise ToolFailure(f"{path} is missing; run `opvar sigma half-step`")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ToolFailure(f"{path}: header {header} is not the half-step record's")
        for number, line in enumerate(reader, start=2):
            where = f"{path} line {number}"
            if len(line) != len(COLUMNS):
                raise ToolFailure(f"{where}: {len(line)} fields, {len(COLUMNS)} expected")
            row = dict(zip(COLUMNS, line))
            if not row["sample"].isdigit():
                raise ToolFailure(f"{where}: sample {row['sample']!r}")
            sample = int(row["sample"])
            if row["point"] != point_name:
                raise ToolFailure(f"{where}: point {row['point']!r}, the half step runs {point_name}")
            if sample in found.get(row["shard"], {}):
                raise ToolFailure(f"{where}: {row['shard']} sample {sample} recorded twice")
            if not row["outcome"]:
                raise ToolFailure(f"{where}: no outcome")
            if row["outcome"] == "ok":
                for key in sigma.FIGURES:
                    row[key] = ring.finite(row[key], f"{where}: {key}")
                    if row[key] <= 0:
                        raise ToolFailure(f"{where}: {key} is {row[key]:g}")
            row["cpu_s"] = ring.finite(row["cpu_s"], f"{where}: cpu_s")
            found.setdefault(row["shard"], {})[sample] = row
    if not found:
        raise ToolFailure(f"{path} holds no row")
    return found


def load(spec, found, root=None):
    """Manifest and rows of the committed half-step record, with every problem of its manifest against the
    specification, the tools and the study records. A missing or garbled record raises ToolFailure."""
    folder = record_folder(spec, root)
    manifest = read_manifest(folder)
    record = read_record(folder / "samples.csv", found.point.name)
    problems = []
    if manifest.get("status") != "complete":
        problems.append(f"the half-step run {manifest.get('run_id')} is {manifest.get('status')}: "
                        + "; ".join(manifest.get("failures") or ["no failures named"]))
    for key, wanted in (("point", found.point.name), ("samples", found.count), ("step_scale", found.scale)):
        if manifest.get(key) != wanted:
            problems.append(f"the half-step record has {key} {manifest.get(key)!r}, [sigma] gives {wanted!r}")
    names = {shard.name for shard in found.shards}
    problems += [f"the half-step record holds {name}, which [sigma] half_step_shards does not list"
                 for name in sorted(set(record) - names)]
    for name, rows in record.items():
        stray = sorted({row["run_id"] for row in rows.values()} - {manifest.get("run_id")})
        if stray:
            problems.append(f"{name}: rows of run {stray[0]}, the manifest names run {manifest.get('run_id')}")
    return manifest, record, problems


def hash_problems(spec, manifest, found, root=None):
    """The half-step record and each study record under the same tools and the current sigma inputs."""
    problems = []
    recorded = manifest.get("input_hashes") or {}
    for shard in found.shards:
        current = sigma.input_hash(spec, shard)
        study = runner.read_manifest(sigma.record_folder(shard, root))
        if study is None:
            problems.append(f"{shard.name}: no study record")
            continue
        if recorded.get(shard.name) != current:
            problems.append(f"{shard.name}: half step recorded with sigma inputs {recorded.get(shard.name)}, now {current}")
        if study.get("input_hash") != current:
            problems.append(f"{shard.name}: study recorded with sigma inputs {study.get('input_hash')}, now {current}")
        if study.get("versions") != manifest.get("versions"):
            problems.append(f"{shard.name}: half step run under {manifest.get('versions')}, the study under "
                            f"{study.get('versions')}")
    return problems


# COMPARISON
def edge_figures(rows, samples):
    """Per output edge the count, mean and sigma (ddof 1) of the delay over the given samples."""
    return {edge: {"samples": len(samples),
                   "mean": float(np.mean([rows[sample][f"{edge}_delay_ps"] for sample in samples])),
                   "sigma": float(np.std([rows[sample][f"{edge}_delay_ps"] for sample in samples], ddof=1))}
            for edge in sigma.EDGES}


def differences(label, study, half, mean_pct, sigma_pct):
    """Per output edge the half-step mean and sigma against the study's; the sample counts must agree."""
    problems = []
    for edge in sigma.EDGES:
        ours, theirs = half[edge], study[edge]
        where = f"{label} {edge}"
        if ours["samples"] != theirs["samples"]:
            problems.append(f"{where}: {ours['samples']} valid samples at half step, {theirs['samples']} in the study")
            continue
        for key, pct in (("mean", mean_pct), ("sigma", sigma_pct)):
            if abs(ours[key] - theirs[key]) > pct / 100 * abs(theirs[key]):
                problems.append(f"{where}: {key} {ours[key]:.4f} ps at half step, {theirs[key]:.4f} ps in the study "
                                f"({100 * (ours[key] - theirs[key]) / theirs[key]:+.2f} %, limit {pct:g} %)")
    return problems


def swap_told(study, mean_pct, sigma_pct):
    """True when the study's own figures with the edges exchanged would miss a limit, so that the comparison
    can tell a record whose rise and fall are exchanged."""
    exchanged = {"rise": study["fall"], "fall": study["rise"]}
    return bool(differences("", study, exchanged, mean_pct, sigma_pct))


def edges_apart_pct(study):
    means = sorted(study[edge]["mean"] for edge in sigma.EDGES)
    return 100 * (means[1] - means[0]) / means[1]


def paired_figures(shard, half_rows, study_record, found):
    """Study and half-step figures of one shard over the samples valid in both; a missing sample, a sample
    valid in one record alone or fewer than two samples raises ToolFailure."""
    wanted = range(found.count)
    missing = [sample for sample in wanted if sample not in half_rows]
    if missing:
        raise ToolFailure(f"{shard.name}: sample {missing[0]} is not in the half-step record")
    missing = [sample for sample in wanted if sample not in study_record]
    if missing:
        raise ToolFailure(f"{shard.name}: sample {missing[0]} is not in the study record")
    study_rows = {sample: study_record[sample][found.point.name] for sample in wanted}
    half_valid = [sample for sample in wanted if half_rows[sample]["outcome"] == "ok"]
    study_valid = [sample for sample in wanted if study_rows[sample]["outcome"] == "ok"]
    if half_valid != study_valid:
        alone = sorted(set(half_valid) ^ set(study_valid))
        raise ToolFailure(f"{shard.name}: {len(half_valid)} valid samples at half step, {len(study_valid)} in the "
                          f"study (sample {alone[0]} valid in one alone)")
    if len(half_valid) < 2:
        raise ToolFailure(f"{shard.name}: {len(half_valid)} sample(s) valid in both records, two required")
    return edge_figures(study_rows, half_valid), edge_figures(half_rows, half_valid)


def comparison(spec, root=None, half_root=None):
    """Settings, manifest, per shard (study, half step) figures or the ToolFailure that stopped it, and the
    problems of the record itself."""
    found = settings(spec)
    manifest, record, problems = load(spec, found, half_root)
    problems += hash_problems(spec, manifest, found, root)
    figures = {}
    for shard in found.shards:
        try:
            if shard.name not in record:
                raise ToolFailure(f"{shard.name} is not in the half-step record")
            figures[shard.name] = paired_figures(shard, record[shard.name], sigma.load_record(spec, shard, root), found)
        except ToolFailure as failure:
            figures[shard.name] = failure
    return found, manifest, record, figures, problems


def half_step_problems(spec, out=sys.stdout, root=None, half_root=None):
    """The committed half-step record against the study records at the same point and samples: per shard and
    output edge, the mean within half_step_mean_pct and the sigma within half_step_sigma_pct."""
    try:
        found, manifest, _, figures, problems = comparison(spec, root, half_root)
    except (ToolFailure, specification.SpecError, KitError) as failure:
        return [str(failure)]
    for shard in found.shards:
        entry = figures[shard.name]
        if isinstance(entry, ToolFailure):
            problems.append(str(entry))
            continue
        study, half = entry
        for edge in sigma.EDGES:
            print(f"half step {shard.name} {edge} at {found.point.name}, samples 0 to {found.count - 1} "
                  f"({half[edge]['samples']} valid): mean {half[edge]['mean']:.4f} ps against {study[edge]['mean']:.4f} "
                  f"({_pct(half[edge]['mean'], study[edge]['mean'])}), sigma {half[edge]['sigma']:.4f} ps against "
                  f"{study[edge]['sigma']:.4f} ({_pct(half[edge]['sigma'], study[edge]['sigma'])})", file=out)
        problems += differences(shard.name, study, half, found.mean_pct, found.sigma_pct)
        if not swap_told(study, found.mean_pct, found.sigma_pct):
            problems.append(f"{shard.name}: the edges' means lie {edges_apart_pct(study):.2f} % apart at "
                            f"{found.point.name}, so exchanged edges would pass; choose another half_step_point")
    print(f"half step: run {manifest.get('run_id')}, step {manifest.get('step_ps')} ps", file=out)
    return problems


def _pct(value, reference):
    return f"{100 * (value - reference) / reference:+.2f} %"


# CI RERUN
def ci_problems(spec, out=sys.stdout, jobs=None, half_root=None, execute=run_all):
    """Sample 0 of every listed shard again at half step against the half-step record, within the rerun
    limits. Other tools or other sigma inputs stop the rerun with both named."""
    try:
        found = settings(spec)
        manifest, record, problems = load(spec, found, half_root)
        tools = spice.versions(str(expand(spec["kit"]["osdi"])))
    except (ToolFailure, specification.SpecError, KitError) as failure:
        return [str(failure)]
    if manifest.get("versions") != tools:
        return problems + [f"half step recorded under {manifest.get('versions')}, rerun under {tools}"]
    recorded = manifest.get("input_hashes") or {}
    work, rows = [], []
    for shard in found.shards:
        current = sigma.input_hash(spec, shard)
        if recorded.get(shard.name) != current:
            return problems + [f"{shard.name}: half step recorded with sigma inputs {recorded.get(shard.name)}, now {current}"]
        row = record.get(shard.name, {}).get(CI_SAMPLE)
        if row is None:
            problems.append(f"{shard.name} sample {CI_SAMPLE}: not in the half-step record")
            continue
        work.append((shard, CI_SAMPLE))
        rows.append(row)
    run_id = f"sigmahalfci-{os.getpid()}"
    workers = jobs or max(1, min(len(work), len(os.sched_getaffinity(0))))
    cpu = 0.0
    for (shard, sample), row, fresh in zip(work, rows, execute(spec, work, found.point, found.scale, run_id, workers)):
        where = f"{shard.name} sample {sample} at {found.point.name}, half step"
        if isinstance(fresh, ToolFailure):
            problems.append(f"{where}: {fresh}")
            continue
        cpu += fresh["cpu_s"]
        problems += sigma.rerun_differences(dict(fresh["points"][0]), row, spec["limits"], where)
    print(f"sigma half-step rerun: {len(work)} samples, {cpu:.1f} CPU-s of ngspice", file=out)
    return problems


# REPORT
def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def report_section(spec, root=None, half_root=None):
    """Markdown lines of the half-step section; a missing or garbled record raises ToolFailure."""
    found, manifest, record, figures, problems = comparison(spec, root, half_root)
    failed = [entry for entry in figures.values() if isinstance(entry, ToolFailure)]
    if failed:
        raise ToolFailure(str(failed[0]))
    study_records = {shard.name: sigma.load_record(spec, shard, root) for shard in found.shards}
    rows, costs, apart = [], [], []
    for shard in found.shards:
        study, half = figures[shard.name]
        apart.append((edges_apart_pct(study), shard.cell))
        for edge in sigma.EDGES:
            mean_error = 100 * (half[edge]["mean"] - study[edge]["mean"]) / study[edge]["mean"]
            sigma_error = 100 * (half[edge]["sigma"] - study[edge]["sigma"]) / study[edge]["sigma"]
            inside = abs(mean_error) <= found.mean_pct and abs(sigma_error) <= found.sigma_pct
            rows.append([f"`{shard.name}`", edge, half[edge]["samples"], f"{study[edge]['mean']:.3f}",
                         f"{half[edge]['mean']:.3f}", f"{mean_error:+.2f}", f"{study[edge]['sigma']:.4f}",
                         f"{half[edge]['sigma']:.4f}", f"{sigma_error:+.2f}", "pass" if inside else "FAIL"])
        half_cpu = [row["cpu_s"] for row in record[shard.name].values()]
        study_cpu = [float(study_records[shard.name][sample][found.point.name]["cpu_s"]) for sample in range(found.count)]
        costs.append([f"`{shard.name}`", f"{np.mean(half_cpu):.2f}", f"{np.mean(study_cpu):.2f}"])
    label = f"({found.point.slew_rise:g} ps, {found.point.load:g} fF)"
    lines = ["## Half step", "",
             f"Samples 0 to {found.count - 1} of one shard per arc kind were run again at {label} with the "
             f"maximum step at {found.scale:g} of its study value, {manifest['step_ps']:g} ps instead of "
             f"{manifest['max_step_ps']:g} ps, on the same draws (`opvar sigma half-step`, run {manifest['run_id']} "
             f"of {manifest['date']}). Per output edge, the delay mean must lie within {found.mean_pct:g} % and its "
             f"sigma within {found.sigma_pct:g} % of the study record over the same samples. At this point the "
             f"smaller of the two edges' means lies at least {min(apart)[0]:.1f} % under the larger "
             f"({min(apart)[1]}), so a record with rise and fall exchanged fails.", "",
             _table(["Shard", "Output edge", "Samples", "Study mean (ps)", "Half-step mean (ps)", "Mean difference (%)",
                     "Study sigma (ps)", "Half-step sigma (ps)", "Sigma difference (%)", "Result"], rows), ""]
    if problems:
        lines += ["The half-step record does not stand as committed:", ""] + [f"- {problem}" for problem in problems] + [""]
    lines += ["CPU seconds of ngspice per transient (one sample at one point, both output edges). The study's "
              "figure is its sample's time shared evenly over its points.", "",
              _table(["Shard", "Half step (CPU-s)", "Study step (CPU-s)"], costs), ""]
    return lines


# COMMANDS
def add_commands(commands):
    parser = commands.add_parser("half-step", help="samples 0 to N-1 of the [sigma] half-step shards at half the "
                                                   "maximum step, recorded under results/sigma/half_step")
    parser.add_argument("--jobs", type=int, default=1, help="local worker processes")
    parser.add_argument("--check", action="store_true", help="compare the committed record without running")
    parser.add_argument("--rerun", action="store_true", help=f"rerun sample {CI_SAMPLE} of each shard against the record")
    parser.set_defaults(run=command_half_step)


def register(subparsers):
    """`opvar sigma half-step`, in the `opvar sigma` group, which is made here when no module has made it."""
    parser = subparsers.choices.get("sigma")
    if parser is None:
        parser = subparsers.add_parser("sigma", help="sigma bench checks")
        parser.add_subparsers(dest="sigma_command", required=True)
    commands = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction))
    add_commands(commands)


def command_half_step(args, spec):
    if args.rerun:
        problems = ci_problems(spec, jobs=args.jobs)
    else:
        if not args.check:
            try:
                folder, failures = half_step_run(spec, args.jobs)
            except (ToolFailure, specification.SpecError, KitError) as failure:
                print(f"opvar sigma half-step: {failure}", file=sys.stderr)
                return 1
            print(f"{folder}: written" + (f", {len(failures)} sample(s) stopped by the tool" if failures else ""))
        problems = half_step_problems(spec)
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"sigma half step: {'pass' if not problems else f'{len(problems)} problem(s)'}")
    return 1 if problems else 0

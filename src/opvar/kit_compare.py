"""Our Liberty tables against the kit's own, from signoff's reference CSV."""

import csv
import hashlib
import json
import math
import shutil
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arguments, runner
from . import spec as specification
from .spice import ToolFailure

RESULTS = specification.ROOT / "results" / "kit_reference"
REPORTS = specification.ROOT / "reports"
SIGNOFF = specification.ROOT / "build" / "signoff" / "opvar"

# the kit ships TT tables only at 0.70 V, so no other corner has a reference
CORNERS = ("tt_0p70v_25c",)

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
         "rise_constraint": "constraint", "fall_constraint": "constraint"}
PLOTTED = ("delay", "slew")
MEDIAN_AGREEMENT_PCT = 0.01
SOURCE_KEYS = ("signoff run", "signoff version", "command", "git commit", "library", "library sha256", "csv",
               "csv sha256")


# READING
@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: tuple
    own_ps: float
    kit_ps: float

    @property
    def kind(self):
        return KINDS[self.table]

    @property
    def error_pct(self):
        """Our value less the kit's, in % of the kit's."""
        return 100 * (self.own_ps - self.kit_ps) / abs(self.kit_ps)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ToolFailure(f"{where} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ToolFailure(f"{where} is {text!r}, not a finite number")
    return value


def read_reference(path):
    """The entries of a reference CSV. A missing or empty file, a missing column, a short or long line, an
    unknown table, a garbled index or value, or a kit value of zero raises ToolFailure."""
    path = Path(path)
    if not path.is_file():
        raise ToolFailure(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise ToolFailure(f"{path} is empty")
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise ToolFailure(f"{path}: no column {', '.join(missing)} in the header {header}")
        entries = []
        for number_, line in enumerate(reader, start=2):
            where = f"{path} line {number_}"
            if len(line) != len(header):
                raise ToolFailure(f"{where}: {len(line)} fields, {len(header)} expected")
            row = dict(zip(header, line))
            if row["table"] not in KINDS:
                raise ToolFailure(f"{where}: table {row['table']!r} is none of {', '.join(KINDS)}")
            if not row["cell"] or not row["arc"]:
                raise ToolFailure(f"{where}: no cell or arc")
            try:
                index = tuple(int(part) for part in row["index"].split())
            except ValueError:
                raise ToolFailure(f"{where}: index {row['index']!r} is not whole numbers") from None
            if not index:
                raise ToolFailure(f"{where}: no index")
            own, kit = number(row["own_ps"], f"{where}: own_ps"), number(row["kit_ps"], f"{where}: kit_ps")
            if kit == 0:
                raise ToolFailure(f"{where}: kit_ps is 0, so the entry has no relative error")
            entries.append(Entry(row["cell"], row["arc"], row["timing_type"], row["table"], index, own, kit))
    if not entries:
        raise ToolFailure(f"{path} holds no entry")
    return entries


def read_source(path):
    """The provenance lines of a reference copy as {key: value}; a missing file or key raises ToolFailure."""
    path = Path(path)
    if not path.is_file():
        raise ToolFailure(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines()[1:]:
        key, colon, value = line.partition(": ")
        if colon and value.strip():
            found[key.strip()] = value.strip()
    missing = [key for key in SOURCE_KEYS if key not in found]
    if missing:
        raise ToolFailure(f"{path}: no {', '.join(missing)}")
    return found


def shown(path):
    path = Path(path)
    return str(path.relative_to(specification.ROOT)) if path.is_relative_to(specification.ROOT) else str(path)


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# FIGURES
def worst(entries):
    """The entry furthest from the kit in %, either sign; ties keep the first."""
    if not entries:
        raise ToolFailure("no entry to judge")
    return max(entries, key=lambda entry: abs(entry.error_pct))


def summary(entries):
    """Per (cell, kind): the count, the median error and the median of its size, in %, and the worst entry."""
    groups = {}
    for entry in entries:
        groups.setdefault((entry.cell, entry.kind), []).append(entry)
    order = list(dict.fromkeys(KINDS.values()))
    found = {}
    for key, group in sorted(groups.items(), key=lambda item: (item[0][0], order.index(item[0][1]))):
        errors = [entry.error_pct for entry in group]
        found[key] = {"count": len(group), "median_pct": float(np.median(errors)),
                      "median_size_pct": float(np.median(np.abs(errors))), "worst": worst(group)}
    return found


def judged_median(entries):
    """The median size of the delay and slew errors over every cell, in %, as signoff judges it."""
    sizes = [abs(entry.error_pct) for entry in entries if entry.kind in PLOTTED]
    if not sizes:
        raise ToolFailure("no delay or slew entry")
    return float(np.median(sizes))


# REPORT
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def run_label(source):
    return f"signoff run of {source['signoff run']} at commit {source['git commit'][:12]}"


def histograms(entries, path, title):
    """One panel per cell: the per-entry delay and slew error against the kit."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    cells = sorted({entry.cell for entry in entries if entry.kind in PLOTTED})
    if not cells:
        raise ToolFailure("no delay or slew entry to plot")
    columns = 2
    lines = -(-len(cells) // columns)
    figure, axes = plt.subplots(lines, columns, figsize=(11, 2.6 * lines + 0.8), squeeze=False)
    for axis in axes.flat[len(cells):]:
        axis.set_visible(False)
    for axis, cell in zip(axes.flat, cells):
        errors = {kind: [entry.error_pct for entry in entries if entry.cell == cell and entry.kind == kind]
                  for kind in PLOTTED}
        shown = [value for values in errors.values() for value in values]
        bins = np.linspace(min(min(shown), 0), max(max(shown), 0), 31)
        for kind, values in errors.items():
            if values:
                axis.hist(values, bins=bins, histtype="step", label=f"{kind} ({len(values)} entries)")
        axis.axvline(0, color="grey", linewidth=0.6)
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        axis.set_title(cell, fontsize=8)
        axis.set_xlabel("ours - kit, % of the kit's value", fontsize=8)
        axis.set_ylabel("count", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    figure.suptitle("\n".join(textwrap.wrap(title, 130)), fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.94))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def write_report(spec, corner_name, csv_path, source_path, folder):
    """reports/CORNER/kit_error.md and kit_error.png from a reference copy and its source."""
    source = read_source(source_path)
    entries = read_reference(csv_path)
    if sha256(csv_path) != source["csv sha256"]:
        raise ToolFailure(f"{csv_path} is not the copy that {source_path} describes (its sha256 differs)")
    figures = summary(entries)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "kit_error.png"
    judged = judged_median(entries)
    recorded = source.get(f"kit_median_error_{corner_name}_plain_pct")
    # the CSV holds six significant figures, so our median may stand a few thousandths of a percent off
    if recorded is not None and abs(judged - number(recorded, f"{source_path}: signoff's median")) > MEDIAN_AGREEMENT_PCT:
        raise ToolFailure(f"the median size of the delay and slew errors is {judged:.4f} %, and signoff recorded "
                          f"{recorded} % for the same entries")

    out = [f"# Liberty against the kit at {corner_name}, {run_label(source)}", ""]
    out.append(f"Generated by `opvar report` from `{shown(csv_path)}`, the reference CSV of the signoff run of "
               f"{source['signoff run']} (`{source['command']}`, signoff {source['signoff version']}, commit "
               f"{source['git commit']}), which read `{source['library']}`.")
    out.append("")
    out.append("Signoff pairs every entry of our delay, slew and constraint tables with the kit's table of the same "
               "arc at that corner, wherever the entry lies inside the kit's slews and loads, and interpolates the "
               "kit's table there. The error is our value less the kit's, in % of the kit's. The median size is "
               "the median of its magnitude, which is what signoff holds to its limit over the delays and slews of "
               "every cell together. Constraints are given but not judged, because their definitions differ. A "
               "hold or setup value near zero turns a few picoseconds into a large share, so the values at the worst "
               "entry stand beside it.")
    out.append("")
    body = []
    for (cell, kind), item in figures.items():
        top = item["worst"]
        body.append([cell, kind, item["count"], f"{item['median_pct']:+.2f}", f"{item['median_size_pct']:.2f}",
                     f"{top.error_pct:+.2f}", f"{top.arc} {top.table} ({', '.join(map(str, top.index))})",
                     f"{top.own_ps:.4g} / {top.kit_ps:.4g}"])
    out += ["## Per cell", "",
            table(["Cell", "Table kind", "Entries", "Median error (%)", "Median size (%)", "Worst error (%)",
                   "Worst at (table position)", "Ours / kit there (ps)"], body), ""]
    out.append(f"Over the delays and slews of every cell the median size is {judged:.2f} % "
               f"({sum(1 for entry in entries if entry.kind in PLOTTED)} entries)" +
               (f", and signoff recorded {float(recorded):.2f} % for the same entries." if recorded else "."))
    out.append("")
    compared = {entry.cell for entry in entries}
    left = [name for name in spec["nominal"]["cells"] if name not in compared]
    if left:
        out += [f"Cells of the specification with no entry in the CSV: {', '.join(left)}.", ""]
    out += ["## Histograms", "",
            "One panel per cell, with the error of every delay and slew entry, both edges and every arc.", "",
            f"![delay and slew error against the kit]({image.name})", ""]

    histograms(entries, image, f"Our {corner_name} delays and slews against the kit's tables, generated by opvar "
                               f"report from the reference CSV of the {run_label(source)}")
    path = folder / "kit_error.md"
    path.write_text("\n".join(out).rstrip() + "\n")
    return [path, image]


def report(spec, results=None, reports=None):
    """The kit comparison of every corner the kit ships; a corner without its reference copy fails."""
    results, reports = Path(results or RESULTS), Path(reports or REPORTS)
    written = []
    for corner_name in CORNERS:
        specification.corner(spec, corner_name)
        written += write_report(spec, corner_name, results / f"reference.{corner_name}.csv", results / "source.txt",
                                reports / corner_name)
    return written


# IMPORT
def signoff_summary(folder):
    """Version, verdict, reference figures and input hashes of a signoff run folder's report.json."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ToolFailure(f"{path} is missing; run signoff first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ToolFailure(f"{path}: {error}") from None
    check = data.get("checks", {}).get("reference")
    if not check:
        raise ToolFailure(f"{path} holds no reference check")
    invoked = "signoff run signoff/opvar.toml"
    if data.get("not_run"):
        invoked += " --only " + ",".join(data["checks"])
    return {"version": data.get("version"), "verdict": data.get("verdict"), "status": check.get("status"),
            "command": invoked,
            "figures": {key: value for key, value in data.get("figures", {}).items() if key.startswith("kit_median")},
            "inputs": data.get("inputs", {}), "written": time.gmtime(path.stat().st_mtime)}


def import_reference(spec, corner_name, folder=None, results=None, library=None):
    """Copy signoff's reference CSV of a corner under results/kit_reference/ with its source.txt. The tree must
    be clean, and the library that signoff read must be the one built now, so that the commit names it."""
    folder, results = Path(folder or SIGNOFF), Path(results or RESULTS)
    corner = specification.corner(spec, corner_name)
    found = signoff_summary(folder)
    if found["status"] != "pass":
        raise ToolFailure(f"signoff's reference check is {found['status']}, not pass")
    if library is None:
        from . import liberty
        name = liberty.library_name(spec, liberty.kit_header(spec), corner)
        library = specification.ROOT / spec["liberty"]["out_dir"] / f"{name}.lib"
    library = Path(library)
    name = shown(library)
    if not library.is_file():
        raise ToolFailure(f"{library} is missing")
    if found["inputs"].get(name) != sha256(library):
        raise ToolFailure(f"signoff read another {name} than the one built now")
    commit = runner.git_commit()
    if commit == "unknown" or commit.endswith("-dirty"):
        raise ToolFailure(f"the tree is at {commit}; commit first so that the copy names its commit")
    source_csv = folder / "models" / f"reference.{corner_name}.csv"
    read_reference(source_csv)
    results.mkdir(parents=True, exist_ok=True)
    target = results / source_csv.name
    shutil.copyfile(source_csv, target)
    lines = [f"Written by opvar kit-reference, a copy of {shown(source_csv)} at "
             f"{corner['vdd']:g} V.",
             f"signoff run: {time.strftime('%Y-%m-%d %H:%M UTC', found['written'])}",
             f"signoff version: {found['version']}",
             f"command: {found['command']}",
             f"git commit: {commit}",
             f"library: {name}",
             f"library sha256: {found['inputs'][name]}",
             f"csv: {target.name}",
             f"csv sha256: {sha256(target)}"]
    lines += [f"{key}: {value:.4f}" for key, value in sorted(found["figures"].items())]
    (results / "source.txt").write_text("\n".join(lines) + "\n")
    return target, results / "source.txt"


# COMMAND
def register(subparsers):
    parser = subparsers.add_parser("kit-reference", help="copy signoff's reference CSV of the kit's corner under "
                                                         "results/kit_reference/ with its source")
    parser.add_argument("--from", dest="folder", default=str(SIGNOFF), help="signoff's run folder")
    parser.set_defaults(run=command, refuse=check_folder)


def check_folder(args, spec):
    arguments.existing("--from", args.folder, "folder")


def command(args, spec):
    try:
        for corner_name in CORNERS:
            for path in import_reference(spec, corner_name, args.folder):
                print(f"wrote {shown(path)}")
    except (ToolFailure, specification.SpecError) as failure:
        print(f"opvar kit-reference: {failure}", file=sys.stderr)
        return 1
    return 0

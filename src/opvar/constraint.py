"""Setup, hold and minimum pulse width of the latches by bisection in ngspice, with their records."""

import json
import math
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import liberty, spice
from .kit import BUILD, Kit, KitError, expand
from .nldm import (FF, PS, RecordError, child_cpu, delay_measure, number, ramp_seconds, read_csv,
                   transparent_level, write_csv)
from .runner import git_commit, register_cell_study
from .spec import ROOT, SpecError, cell as spec_cell, corner as spec_corner

RESULTS = ROOT / "results" / "constraint"
RUNS = ROOT / "build" / "runs" / "constraint"
KIT_DIR = BUILD
TABLES = ["setup_rise", "setup_fall", "hold_rise", "hold_fall"]
PULSE = "min_pulse_width"
EDGES = ("rise", "fall")
SETUP_COLUMNS = ["d_slew_ps", "clk_slew_ps", "value_ps", "failing_ps", "reference_ps"]
HOLD_COLUMNS = ["d_slew_ps", "clk_slew_ps", "value_ps", "failing_ps"]
PULSE_COLUMNS = ["clk_slew_ps", "value_ps", "rise_ps", "rise_failing_ps", "rise_reference_ps",
                 "fall_ps", "fall_failing_ps", "fall_reference_ps"]


class BracketError(RuntimeError):
    """A search whose bracket does not hold the boundary."""


# SETTINGS
@dataclass
class Setting:
    cell: str
    corner: str
    enabling: str                  # high or low: the CLK level that makes the latch transparent
    vdd: float
    temp: float
    models: Path
    slews: list                    # ps, for D and CLK alike
    load: float                    # F on Q
    header: dict
    gap: float                     # s
    tail: float
    fast: float
    step: float
    steps: int
    brackets: dict                 # setup, hold, min_pulse_width -> (low, high) in ps
    criteria: dict
    confirm_steps: int


def setting(spec, cell_name, corner_name):
    constraints = spec["constraints"]
    if cell_name not in constraints["cells"]:
        raise SpecError(f"{cell_name} is not in [constraints] cells")
    cell = spec_cell(spec, cell_name)
    enabling = "high" if transparent_level(cell) else "low"
    corner = spec_corner(spec, corner_name)
    brackets = {kind: tuple(constraints[f"{key}_bracket_ps"][corner_name])
                for kind, key in (("setup", "setup"), ("hold", "hold"), (PULSE, "pulse"))}
    for kind, (low, high) in brackets.items():
        if not low < high:
            raise SpecError(f"{kind} bracket [{low}, {high}] ps at {corner_name} is empty")
    if brackets[PULSE][0] <= 0:
        raise SpecError(f"pulse bracket at {corner_name} must start above zero width")
    if constraints["steps"] < 1 or constraints["confirm_steps"] < 2:
        raise SpecError("constraints need at least one step and a confirm margin of two steps")
    return Setting(
        cell=cell_name, corner=corner_name, enabling=enabling, vdd=corner["vdd"],
        temp=corner["temp"], models=expand(spec["kit"]["models_dir"]) / corner["models"],
        slews=list(constraints["slew_index_ps"][corner_name]), load=constraints["load_ff"] * FF,
        header=liberty.kit_header(spec), gap=constraints["gap_ps"][corner_name] * PS,
        tail=constraints["tail_ps"][corner_name] * PS, fast=spec["nominal"]["setup_ramp_ps"] * PS,
        step=constraints["max_step_ps"][corner_name] * PS, steps=constraints["steps"], brackets=brackets,
        criteria={key: constraints[key] for key in ("push_out", "hold_excursion", "end_share")},
        confirm_steps=constraints["confirm_steps"])


def kind_of(table):
    if table == PULSE:
        return PULSE
    if table in TABLES:
        return table.split("_")[0]
    raise KitError(f"no constraint table {table}")


def final_step(setting, kind):
    low, high = setting.brackets[kind]
    return (high - low) / 2 ** setting.steps


def table_keys(setting, table):
    """Points of a table: (d slew, clk slew) positions, or (D edge, clk slew) for the pulse width."""
    count = len(setting.slews)
    if table == PULSE:
        return [(edge, j) for j in range(count) for edge in EDGES]
    return [(i, j) for i in range(count) for j in range(count)]


def label(table, key):
    if table == PULSE:
        return f"{PULSE} D {key[0]} at ({key[1]})"
    return f"{table} at ({key[0]}, {key[1]})"


# CRITERIA
def capture_passes(delay, reference, end, target, vdd, criteria):
    """Setup and pulse width: Q reaches the new value within the push-out and still holds it at the stop."""
    if delay is None:
        return False
    return delay <= (1 + criteria["push_out"]) * reference and abs(end - target) <= criteria["end_share"] * vdd


def hold_passes(peak, end, stored, vdd, criteria):
    """Hold: Q stays near the stored rail throughout and ends on it."""
    return abs(peak - stored) < criteria["hold_excursion"] * vdd and abs(end - stored) <= criteria["end_share"] * vdd


def greater_edge(rise, fall):
    """The table's pulse width is the larger of the two D edges."""
    return rise if rise >= fall else fall


# BISECTION
def search(low, high, steps, name):
    """Trial values of one point; receives each verdict and returns (passing end, last failing end)."""
    if not (yield high):
        raise BracketError(f"{name} never passes in [{low:g}, {high:g}] ps")
    if (yield low):
        raise BracketError(f"{name} passes at the low end of [{low:g}, {high:g}] ps")
    for _ in range(steps):
        middle = (low + high) / 2
        if (yield middle):
            high = middle
        else:
            low = middle
    return high, low


@dataclass
class Found:
    passing: float
    failing: float
    trial: object                  # what judged the passing end
    history: list = field(default_factory=list)   # (value, passed) in trial order


def lockstep(session, brackets, steps, names=None):
    """Bisect every point at once; each call of session(trials) judges one trial value per point."""
    names = names or {key: str(key) for key in brackets}
    searches, trials = {}, {}
    for key, (low, high) in brackets.items():
        searches[key] = search(low, high, steps, names[key])
        trials[key] = next(searches[key])
    history = {key: [] for key in brackets}
    passing, found = {}, {}
    while trials:
        verdicts = session(dict(trials))
        following = {}
        for key, value in trials.items():
            verdict = verdicts[key]
            history[key].append((value, bool(verdict)))
            if verdict:
                passing[key] = verdict
            try:
                following[key] = searches[key].send(bool(verdict))
            except StopIteration as stop:
                found[key] = Found(stop.value[0], stop.value[1], passing[key], history[key])
        trials = following
    return found


def bisect(passes, low, high, steps, name="point"):
    """Bisect one point with passes(value) -> bool; returns (passing end, last failing end)."""
    result = lockstep(lambda trials: {key: passes(value) for key, value in trials.items()},
                      {name: (low, high)}, steps, {name: name})[name]
    return result.passing, result.failing


# WAVEFORMS
def corners(start, edges):
    """(time, volts) corners of straight ramps, each edge (start time, ramp, level).

    A ramp that starts before the previous one has ended cuts it where the two
    lines meet, which gives the peak of a pulse narrower than its own edges.
    """
    points = [(0.0, start)]
    for begin, ramp, level in edges:
        last_time, last_level = points[-1]
        if begin >= last_time:
            points += [(begin, last_level), (begin + ramp, level)]
            continue
        first_time, first_level = points[-2]
        if len(points) < 3 or begin <= first_time or points[-3][0] > first_time:
            raise KitError(f"bench edge at {begin:.4g} s overlaps more than one ramp")
        slope_before = (last_level - first_level) / (last_time - first_time)
        slope_after = (level - last_level) / ramp
        meet = (last_level - first_level + slope_before * first_time - slope_after * begin) / (slope_before - slope_after)
        points[-1] = (meet, first_level + slope_before * (meet - first_time))
        points.append((begin + ramp, level))
    return points


def pwl_text(points):
    return " ".join(f"{time:.9g} {level:.6g}" for time, level in points)


# BENCHES
@dataclass
class Bench:
    kind: str
    clk: list
    d: list
    stop: float
    old: float                     # volts of Q before the event
    new: float                     # volts Q moves to when the latch takes the new D
    names: dict                    # role -> measurement name
    measures: list
    conditional: list              # (test, measure) made only when Q crossed its threshold


def lead(setting, ramp, edge):
    """Time from the start of a ramp to its input threshold."""
    share = setting.header[f"input_threshold_pct_{edge}"] / 100
    return ramp * (share if edge == "rise" else 1 - share)


def other(edge):
    return "fall" if edge == "rise" else "rise"


def clock_edges(setting):
    """(opening, closing) edges of CLK and its open and closed levels."""
    if setting.enabling == "high":
        return "rise", "fall", setting.vdd, 0.0
    return "fall", "rise", 0.0, setting.vdd


def q_threshold(setting, edge):
    return setting.header[f"output_threshold_pct_{edge}"] / 100 * setting.vdd


def levels(setting, edge):
    """Volts of Q after and before a D edge: (new, old)."""
    new = setting.vdd if edge == "rise" else 0.0
    return new, setting.vdd - new


def delay_line(setting, name, pin, pin_edge, q_edge, start):
    return delay_measure(name, pin, pin_edge, "Q", q_edge, setting.vdd, setting.header, start)


def common_measures(setting, tag, bench, edge, start):
    """Q before the event, its peak toward the new value, at the stop, and the delay when it got there."""
    extreme = "max" if edge == "rise" else "min"
    bench.names.update(pre=f"pre_{tag}", peak=f"peak_{tag}", end=f"end_{tag}")
    bench.measures += [f"{bench.names['pre']} find v(q) at={start:.9g}",
                       f"{bench.names['peak']} {extreme} v(q) from={start:.9g} to={bench.stop:.9g}",
                       f"{bench.names['end']} find v(q) at={bench.stop:.9g}"]


def setup_bench(setting, tag, edge, d_slew, clk_slew, value, extent):
    """Old value clocked in, a reference D edge far from any CLK edge, D back, then D at value ps before the close."""
    opening, closing, open_level, closed_level = clock_edges(setting)
    new, old = levels(setting, edge)
    d_ramp = ramp_seconds(d_slew, setting.header, edge)
    clk_ramp = ramp_seconds(clk_slew, setting.header, closing)
    gap, fast = setting.gap, setting.fast
    reference = 3 * gap
    back = reference + d_ramp + gap
    close = back + fast + gap + extent[1] * PS + lead(setting, d_ramp, edge)
    start = close - value * PS - lead(setting, d_ramp, edge)
    close_start = close - lead(setting, clk_ramp, closing)
    clk = corners(open_level, [(gap, fast, closed_level), (2 * gap, fast, open_level),
                               (close_start, clk_ramp, closed_level)])
    d = corners(old, [(reference, d_ramp, new), (back, fast, old), (start, d_ramp, new)])
    stop = max(close_start + clk_ramp, start + d_ramp) + setting.tail
    bench = Bench("setup", clk, d, stop, old, new, dict(reference=f"ref_{tag}", delay=f"delay_{tag}"), [], [])
    bench.measures.append(delay_line(setting, bench.names["reference"], "D", edge, edge, reference))
    common_measures(setting, tag, bench, edge, start)
    bench.conditional.append(crossing(setting, bench, edge,
                                      delay_line(setting, bench.names["delay"], "D", edge, edge, start)))
    return bench


def hold_bench(setting, tag, edge, d_slew, clk_slew, value, extent):
    """New value clocked in, D back to the stored value, the closing edge, then D at value ps after it."""
    opening, closing, open_level, closed_level = clock_edges(setting)
    new, old = levels(setting, edge)
    d_ramp = ramp_seconds(d_slew, setting.header, edge)
    clk_ramp = ramp_seconds(clk_slew, setting.header, closing)
    gap, fast = setting.gap, setting.fast
    settled = 4 * gap + fast
    close = settled + max(lead(setting, clk_ramp, closing), lead(setting, d_ramp, edge) - extent[0] * PS)
    start = close + value * PS - lead(setting, d_ramp, edge)
    close_start = close - lead(setting, clk_ramp, closing)
    clk = corners(open_level, [(gap, fast, closed_level), (2 * gap, fast, open_level),
                               (close_start, clk_ramp, closed_level)])
    d = corners(new, [(3 * gap, fast, old), (start, d_ramp, new)])
    stop = max(close_start + clk_ramp, start + d_ramp) + setting.tail
    bench = Bench("hold", clk, d, stop, old, new, {}, [], [])
    common_measures(setting, tag, bench, edge, settled)
    return bench


def pulse_bench(setting, tag, edge, clk_slew, value):
    """Old value clocked in, D moved while opaque, a long reference pulse, the old value again, then a pulse of value ps."""
    opening, closing, open_level, closed_level = clock_edges(setting)
    new, old = levels(setting, edge)
    open_ramp = ramp_seconds(clk_slew, setting.header, opening)
    close_ramp = ramp_seconds(clk_slew, setting.header, closing)
    gap, fast = setting.gap, setting.fast
    reference = 3 * gap
    start = 7 * gap + open_ramp
    close_start = start + lead(setting, open_ramp, opening) + value * PS - lead(setting, close_ramp, closing)
    clk = corners(open_level, [
        (gap, fast, closed_level), (reference, open_ramp, open_level),
        (reference + open_ramp + 2 * gap, fast, closed_level),
        (start, open_ramp, open_level), (close_start, close_ramp, closed_level)])
    d = corners(old, [(2 * gap, fast, new), (reference + open_ramp + gap, fast, old),
                      (reference + open_ramp + 3 * gap, fast, new)])
    stop = close_start + close_ramp + setting.tail
    bench = Bench(PULSE, clk, d, stop, old, new, dict(reference=f"ref_{tag}", delay=f"delay_{tag}"), [], [])
    bench.measures.append(delay_line(setting, bench.names["reference"], "CLK", opening, edge, reference))
    common_measures(setting, tag, bench, edge, start)
    bench.conditional.append(crossing(setting, bench, edge,
                                      delay_line(setting, bench.names["delay"], "CLK", opening, edge, start)))
    return bench


def crossing(setting, bench, edge, line):
    """The delay is measured only once Q has passed its threshold, so the measurement never fails."""
    sign = ">" if edge == "rise" else "<"
    return f"{bench.names['peak']} {sign} {q_threshold(setting, edge):.6g}", line


def bench_for(setting, table, key, tag, value, extent):
    if table == PULSE:
        edge, j = key
        return pulse_bench(setting, tag, edge, setting.slews[j], value)
    i, j = key
    kind, edge = table.split("_")
    build = setup_bench if kind == "setup" else hold_bench
    return build(setting, tag, edge, setting.slews[i], setting.slews[j], value, extent)


# SESSIONS
@dataclass
class Trial:
    passes: bool
    delay_ps: float | None = None
    reference_ps: float | None = None
    peak: float = 0.0              # volts
    end: float = 0.0

    def __bool__(self):
        return self.passes


def render(**context):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("opvar", "decks"),
                                     trim_blocks=True, lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    return environment.get_template("constraint.sp.j2").render(**context)


def deck(spec, setting, name, benches):
    kit = Kit.from_spec(spec)
    # Stop two and a half steps past the judged end. A measurement at the last time point can fall outside
    # the run, and a stop a whole number of maximum steps after the last source corner made ngspice end in
    # "timestep too small" at the stop itself.
    points = [dict(clk=pwl_text(bench.clk), d=pwl_text(bench.d), stop=f"{bench.stop + 2.5 * setting.step:.9g}",
                   measures=bench.measures, conditional=bench.conditional) for bench in benches]
    return render(cell=setting.cell, name=name, corner=setting.corner, temp=setting.temp, vdd=setting.vdd,
                  models=setting.models, netlist=(KIT_DIR / f"{setting.cell}.sp").resolve(),
                  ports=kit.ports(setting.cell), output=spec_cell(spec, setting.cell)["output"],
                  load=f"{setting.load:.6g}", step=f"{setting.step:.6g}", points=points)


def read_session(output, benches):
    """Measured values by name; a delay appears exactly when Q passed its threshold."""
    optional = {bench.names["delay"] for bench in benches if "delay" in bench.names}
    present = set()
    for line in output.splitlines():
        match = spice.RESULT.match(line)
        if match and match.group(1).lower() in optional:
            present.add(match.group(1).lower())
    required = [name for bench in benches for role, name in bench.names.items() if role != "delay"]
    return spice.parse_results(output, required + sorted(present))


def judge(setting, bench, values, name):
    """Verdict of one trial from its measurements; a bench that did not set the old value is a tool failure."""
    names, limit = bench.names, setting.criteria["end_share"] * setting.vdd
    pre, peak, end = values[names["pre"]], values[names["peak"]], values[names["end"]]
    if abs(pre - bench.old) > limit:
        raise spice.ToolFailure(f"{name}: Q at {pre:.4g} V before the event, not the stored {bench.old:g} V")
    if bench.kind == "hold":
        return Trial(hold_passes(peak, end, bench.old, setting.vdd, setting.criteria), peak=peak, end=end)
    threshold = q_threshold(setting, "rise" if bench.new > bench.old else "fall")
    crossed = peak > threshold if bench.new > bench.old else peak < threshold
    delay = values.get(names["delay"])
    if crossed != (delay is not None):
        raise spice.ToolFailure(f"{name}: Q peak {peak:.4g} V and the delay measurement disagree")
    reference = values[names["reference"]]
    if reference <= 0 or (delay is not None and delay <= 0):
        raise spice.ToolFailure(f"{name}: delay {delay} s against reference {reference} s")
    passes = capture_passes(delay, reference, end, bench.new, setting.vdd, setting.criteria)
    return Trial(passes, None if delay is None else delay / PS, reference / PS, peak, end)


class Session:
    """One ngspice session per call, every point at its own trial value.

    Trials are keyed by table point, or by any key that points maps to a table point.
    """

    def __init__(self, spec, setting, table, folder, extents, points=None, log=None):
        self.spec, self.setting, self.table, self.folder = spec, setting, table, Path(folder)
        self.extents, self.points, self.log = extents, points or {}, log
        self.osdi = expand(spec["kit"]["osdi"])
        self.cpu = 0.0

    def __call__(self, trials):
        keys = list(trials)
        points = [self.points.get(key, key) for key in keys]
        benches = [bench_for(self.setting, self.table, point, str(n), trials[key], self.extents[key])
                   for n, (key, point) in enumerate(zip(keys, points))]
        text = deck(self.spec, self.setting, self.table, benches)
        before = child_cpu()
        output = spice.run(text, self.folder, self.osdi)
        self.cpu += child_cpu() - before
        values = read_session(output, benches)
        verdicts = {key: judge(self.setting, bench, values, label(self.table, point))
                    for key, point, bench in zip(keys, points, benches)}
        if self.log:
            for key, point in zip(keys, points):
                trial = verdicts[key]
                self.log(f"{label(self.table, point)} {trials[key]:9.4f} ps {'pass' if trial else 'fail'}"
                         f" delay {trial.delay_ps} ref {trial.reference_ps} peak {trial.peak:.4f} end {trial.end:.4f}")
        return verdicts


def search_points(spec, cell_name, corner_name, table, keys, folder, log=None):
    """Full bisection of the given points of a table; returns key -> Found and the CPU seconds of ngspice."""
    current = setting(spec, cell_name, corner_name)
    brackets = {key: current.brackets[kind_of(table)] for key in keys}
    session = Session(spec, current, table, folder, brackets, log=log)
    found = lockstep(session, brackets, current.steps, {key: label(table, key) for key in keys})
    return found, session.cpu


# RECORDS
def record_dir(cell_name, corner_name, root=None):
    return Path(root or RESULTS) / cell_name / corner_name


def table_rows(setting, table, found):
    rows = []
    for (i, j), result in sorted(found.items()):
        row = dict(d_slew_ps=setting.slews[i], clk_slew_ps=setting.slews[j],
                   value_ps=float(result.passing), failing_ps=float(result.failing))
        if kind_of(table) == "setup":
            row["reference_ps"] = result.trial.reference_ps
        rows.append(row)
    return rows


def pulse_rows(setting, found):
    rows = []
    for j, slew in enumerate(setting.slews):
        rise, fall = found[("rise", j)], found[("fall", j)]
        rows.append(dict(clk_slew_ps=slew, value_ps=float(greater_edge(rise.passing, fall.passing)),
                         rise_ps=float(rise.passing), rise_failing_ps=float(rise.failing),
                         rise_reference_ps=rise.trial.reference_ps,
                         fall_ps=float(fall.passing), fall_failing_ps=float(fall.failing),
                         fall_reference_ps=fall.trial.reference_ps))
    return rows


def columns(table):
    return {"setup": SETUP_COLUMNS, "hold": HOLD_COLUMNS, PULSE: PULSE_COLUMNS}[kind_of(table)]


def read_manifest(directory):
    path = Path(directory) / "manifest.json"
    if not path.is_file():
        raise RecordError(f"missing manifest {path}")
    try:
        manifest = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    if not isinstance(manifest, dict):
        raise RecordError(f"{path}: not an object")
    for key in ("run_id", "git_commit", "spec_hash", "versions", "slew_index_ps", "load_ff", "criteria",
                "steps", "brackets_ps", "tables", "cpu_seconds"):
        if key not in manifest:
            raise RecordError(f"{path}: no {key}")
    slews = manifest["slew_index_ps"]
    if not isinstance(slews, list) or not slews or not all(isinstance(value, (int, float)) for value in slews):
        raise RecordError(f"{path}: slew index {slews!r}")
    for table in TABLES + [PULSE]:
        if table not in manifest["tables"]:
            raise RecordError(f"{path}: manifest lists no table {table}")
    return manifest


def position(path, slews, value, what):
    for k, slew in enumerate(slews):
        if math.isclose(slew, value, rel_tol=1e-9):
            return k
    raise RecordError(f"{path}: {what} {value:g} ps is not on the index")


def read_grid(path, table, slews):
    """Passing, failing and reference grids [d slew][clk slew] in ps; every point exactly once."""
    rows = read_csv(path, columns(table))
    grids = {key: [[None] * len(slews) for _ in slews] for key in ("value_ps", "failing_ps", "reference_ps")}
    for row in rows:
        i = position(path, slews, number(path, row, "d_slew_ps"), "D slew")
        j = position(path, slews, number(path, row, "clk_slew_ps"), "CLK slew")
        if grids["value_ps"][i][j] is not None:
            raise RecordError(f"{path}: point ({i}, {j}) recorded twice")
        for key in grids:
            if key in row:
                grids[key][i][j] = number(path, row, key)
        if grids["failing_ps"][i][j] >= grids["value_ps"][i][j]:
            raise RecordError(f"{path}: point ({i}, {j}) fails at {grids['failing_ps'][i][j]:g} ps above its passing value")
    for i in range(len(slews)):
        for j in range(len(slews)):
            if grids["value_ps"][i][j] is None:
                raise RecordError(f"{path}: point ({i}, {j}) missing")
    if kind_of(table) != "setup":
        grids["reference_ps"] = None
    return grids


def read_pulse(path, slews):
    rows = read_csv(path, PULSE_COLUMNS)
    edges = {edge: [None] * len(slews) for edge in EDGES}
    failing = {edge: [None] * len(slews) for edge in EDGES}
    reference = {edge: [None] * len(slews) for edge in EDGES}
    values = [None] * len(slews)
    for row in rows:
        j = position(path, slews, number(path, row, "clk_slew_ps"), "CLK slew")
        if values[j] is not None:
            raise RecordError(f"{path}: CLK slew {slews[j]} ps recorded twice")
        for edge in EDGES:
            edges[edge][j] = number(path, row, f"{edge}_ps")
            failing[edge][j] = number(path, row, f"{edge}_failing_ps")
            reference[edge][j] = number(path, row, f"{edge}_reference_ps")
            if failing[edge][j] >= edges[edge][j]:
                raise RecordError(f"{path}: D {edge} at CLK slew {slews[j]} ps fails above its passing value")
        values[j] = number(path, row, "value_ps")
        if values[j] != greater_edge(edges["rise"][j], edges["fall"][j]):
            raise RecordError(f"{path}: value {values[j]:g} ps at CLK slew {slews[j]} ps is not the greater D edge")
    for j, slew in enumerate(slews):
        if values[j] is None:
            raise RecordError(f"{path}: CLK slew {slew} ps missing")
    return values, edges, failing, reference


@dataclass
class Records:
    cell: str
    corner: str
    manifest: dict
    slews: list                    # ps, D and CLK alike
    tables: dict                   # table name -> passing values [d slew][clk slew], ps
    failing: dict
    reference: dict                # setup tables only
    min_pulse_width: list          # by CLK slew, the greater D edge, ps
    pulse_edges: dict              # D edge -> by CLK slew, ps
    pulse_failing: dict
    pulse_reference: dict


def read_records(cell, corner_name, root=None):
    """Every constraint record of one cell (its name or specification entry) and corner.

    Any missing or garbled file, header, point or number raises RecordError.
    """
    cell_name = cell["name"] if isinstance(cell, dict) else cell
    directory = record_dir(cell_name, corner_name, root)
    manifest = read_manifest(directory)
    slews = manifest["slew_index_ps"]
    tables, failing, reference = {}, {}, {}
    for table in TABLES:
        grids = read_grid(directory / f"{table}.csv", table, slews)
        tables[table], failing[table] = grids["value_ps"], grids["failing_ps"]
        if grids["reference_ps"] is not None:
            reference[table] = grids["reference_ps"]
    values, edges, pulse_failing, pulse_reference = read_pulse(directory / f"{PULSE}.csv", slews)
    return Records(cell_name, corner_name, manifest, slews, tables, failing, reference, values, edges,
                   pulse_failing, pulse_reference)


# STUDY
def task(job):
    spec, cell_name, corner_name, table, folder = job
    current = setting(spec, cell_name, corner_name)
    found, cpu = search_points(spec, cell_name, corner_name, table, table_keys(current, table), folder)
    shutil.rmtree(folder, ignore_errors=True)
    rows = pulse_rows(current, found) if table == PULSE else table_rows(current, table, found)
    return table, rows, cpu


def manifest_for(spec, current, run_id, cpu):
    return dict(run_id=run_id, git_commit=git_commit(), spec_hash=spec["_hash"],
                versions=spice.versions(expand(spec["kit"]["osdi"])), cell=current.cell, corner=current.corner,
                slew_index_ps=current.slews, load_ff=spec["constraints"]["load_ff"],
                criteria=dict(current.criteria, reference="setup: D to Q with D far ahead; pulse: CLK to Q of a long pulse"),
                steps=current.steps, brackets_ps={kind: list(bracket) for kind, bracket in current.brackets.items()},
                max_step_ps=round(current.step / PS, 6), gap_ps=round(current.gap / PS, 6),
                tail_ps=round(current.tail / PS, 6), transient="uic, old value clocked in first",
                tables=TABLES + [PULSE], cpu_seconds=dict(cpu, total=round(sum(cpu.values()), 2)))


def study(spec, cell_name, corner_name, root=None, jobs=None):
    current = setting(spec, cell_name, corner_name)
    run_id = f"constraint-{cell_name}-{corner_name}-{time.strftime('%Y%m%dT%H%M%S', time.gmtime())}"
    folder = RUNS / run_id
    work = [(spec, cell_name, corner_name, table, folder / table) for table in TABLES + [PULSE]]
    results, cpu = {}, {}
    with ProcessPoolExecutor(max_workers=jobs or spec["constraints"]["jobs"]) as pool:
        for table, rows, seconds in pool.map(task, work):
            results[table] = rows
            cpu[table] = round(seconds, 2)
            print(f"{cell_name} {corner_name} {table}: {len(rows)} points, {seconds:.1f} CPU-s", flush=True)

    directory = record_dir(cell_name, corner_name, root)
    if directory.exists():
        shutil.rmtree(directory)
    directory.mkdir(parents=True)
    for table in TABLES + [PULSE]:
        write_csv(directory / f"{table}.csv", columns(table), results[table])
    manifest = manifest_for(spec, current, run_id, cpu)
    (directory / "manifest.json").write_text(json.dumps(manifest, indent=2) + "\n")
    shutil.rmtree(folder, ignore_errors=True)
    return directory, manifest


# CI RERUN
def rerun_limit(setting, table, recorded, limits):
    """The larger of the nominal rerun limits and one final bisection step."""
    return max(abs(recorded) * limits["nominal_rerun_pct"] / 100, limits["nominal_rerun_ps"],
               final_step(setting, kind_of(table)))


def compare(name, new, recorded, limit):
    if abs(new - recorded) <= limit:
        return []
    return [f"{name}: rerun {new:.4g} ps against recorded {recorded:.4g} ps (limit {limit:.3g} ps)"]


def check_manifest(setting, manifest, current_versions):
    problems = []
    if manifest["slew_index_ps"] != setting.slews:
        problems.append(f"recorded index {manifest['slew_index_ps']} differs from the specification's {setting.slews}")
    if manifest["steps"] != setting.steps or manifest["brackets_ps"] != {k: list(v) for k, v in setting.brackets.items()}:
        problems.append("recorded steps or brackets differ from the specification's")
    if manifest["versions"] != current_versions:
        problems.append(f"recorded under {manifest['versions']}, rerun under {current_versions}")
    return problems


def ci_rerun(spec, root=None):
    """Rerun the ci profile's constraint points by full bisection and compare with the records; returns the problems."""
    problems = []
    current_versions = None
    for entry in spec["profiles"]["ci"]["constraint_points"]:
        name = f"{entry.get('table')} at ({entry.get('d_slew')}, {entry.get('clk_slew')})"
        try:
            cell_name, corner_name, table = entry["table"].split("/")
            current = setting(spec, cell_name, corner_name)
            j = entry["clk_slew"]
            if table == PULSE:
                keys = [(edge, j) for edge in EDGES]
            else:
                keys = [(entry["d_slew"], j)]
            for key in keys:
                if not all(0 <= k < len(current.slews) for k in key if isinstance(k, int)):
                    raise IndexError(f"point {key} is off the index")
            records = read_records(cell_name, corner_name, root)
            if current_versions is None:
                current_versions = spice.versions(expand(spec["kit"]["osdi"]))
            found_problems = check_manifest(current, records.manifest, current_versions)
            if found_problems:
                problems += [f"{name}: {problem}" for problem in found_problems]
                continue
            folder = RUNS / "ci" / cell_name / corner_name / table
            found, _ = search_points(spec, cell_name, corner_name, table, keys, folder)
            shutil.rmtree(folder, ignore_errors=True)
        except (RecordError, KitError, SpecError, BracketError, spice.ToolFailure, IndexError, ValueError,
                KeyError) as error:
            problems.append(f"{name}: {error}")
            continue
        for key, result in found.items():
            if table == PULSE:
                recorded = records.pulse_edges[key[0]][key[1]]
            else:
                recorded = records.tables[table][key[0]][key[1]]
            problems += compare(f"{cell_name}/{corner_name}/{label(table, key)}", result.passing, recorded,
                                rerun_limit(current, table, recorded, spec["limits"]))
    return problems


# SECOND SIMULATION
def confirm(spec, cell_name, corner_name, table, d_slew, clk_slew, value_ps):
    """The event at value + margin must pass and at value - margin must fail; returns the problems.

    For the pulse width d_slew must be None; both D edges must pass above the
    value and at least one must fail below it.
    """
    point = f"({clk_slew})" if table == PULSE else f"({d_slew}, {clk_slew})"
    name = f"{cell_name}/{corner_name}/{table} at {point}"
    try:
        current = setting(spec, cell_name, corner_name)
        kind = kind_of(table)
        margin = current.confirm_steps * final_step(current, kind)
        above, below = value_ps + margin, value_ps - margin
        if table == PULSE:
            if d_slew is not None:
                raise ValueError("the pulse width has no D slew")
            if below <= 0:
                return [f"{name}: {value_ps:g} ps less the {margin:.3g} ps margin is no pulse, so it cannot be confirmed"]
            trials = {(side, edge, clk_slew): value
                      for side, value in (("above", above), ("below", below)) for edge in EDGES}
            keys = {trial: (trial[1], clk_slew) for trial in trials}
        else:
            trials = {("above", d_slew, clk_slew): above, ("below", d_slew, clk_slew): below}
            keys = {trial: (d_slew, clk_slew) for trial in trials}
        for key in keys.values():
            if not all(0 <= k < len(current.slews) for k in key if isinstance(k, int)):
                raise IndexError(f"point {key} is off the index")
        low, high = current.brackets[kind]
        extent = (min(low, below), max(high, above))
        folder = RUNS / "confirm" / cell_name / corner_name / table
        session = Session(spec, current, table, folder, {trial: extent for trial in trials}, keys)
        verdicts = session(trials)
        shutil.rmtree(folder, ignore_errors=True)
    except (KitError, SpecError, spice.ToolFailure, IndexError, ValueError, KeyError) as error:
        return [f"{name}: {error}"]
    problems = []
    above_passes = all(verdict for trial, verdict in verdicts.items() if trial[0] == "above")
    below_passes = all(verdict for trial, verdict in verdicts.items() if trial[0] == "below")
    if not above_passes:
        problems.append(f"{name}: fails at {above:.4g} ps, {margin:.3g} ps above the value {value_ps:g} ps")
    if below_passes:
        problems.append(f"{name}: passes at {below:.4g} ps, {margin:.3g} ps below the value {value_ps:g} ps")
    return problems


# COMMANDS
def register_study(studies):
    register_cell_study(studies, "constraint", "setup, hold and minimum pulse width records of one latch and corner", study_command)


def study_command(args, spec):
    try:
        directory, manifest = study(spec, args.cell, args.corner, jobs=args.jobs)
    except (KitError, SpecError, BracketError, spice.ToolFailure) as error:
        print(f"opvar study constraint: {error}", file=sys.stderr)
        return 1
    print(f"records in {directory}, {manifest['cpu_seconds']['total']} CPU-s")
    return 0

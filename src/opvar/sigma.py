"""Sigma benches: one deck for every delay arc, the ring's operating point, samples and their records."""

import csv
import functools
import hashlib
import io
import json
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import arguments, bench, cells, liberty, nldm, ring, runner, sampling, spice, stats
from . import spec as specification
from .kit import KitError, expand
from .bench import bilinear, dut_lengths
from .ring import CircuitOutcome, subckt_header
from .spice import ToolFailure

RESULTS = specification.ROOT / "results" / "sigma"
REPORTS = specification.ROOT / "reports"
PS = 1e-12
FF = 1e-15

EDGES = ("rise", "fall")
QUANTITIES = ("delay", "slew")
# the [sigma] keys that reach a deck; the pilot runs the whole grid, whatever the sub-grid and check points
SIMULATED = ("corner", "settle_ps", "gap_ps", "setup_ramp_ps", "max_step_ps", "settled_share", "sub_grid",
             "check_points")
PILOT_UNUSED = ("sub_grid", "check_points")


# ARCS
@dataclass(frozen=True)
class ArcName:
    cell: str
    arc: str

    @classmethod
    def parse(cls, text):
        match = re.fullmatch(r"(\w+)/(\w+)", text)
        if not match:
            raise ValueError(f"sigma arc {text!r} is not CELL/ARC")
        return cls(*match.groups())

    @property
    def name(self):
        return f"{self.cell}/{self.arc}"


def arc_of(spec, name):
    """The cell entry and nominal arc of CELL/ARC; an arc that the specification does not hold raises SpecError."""
    if name.name not in spec["sigma"]["arcs"]:
        raise specification.SpecError(f"arc {name.name} is not in [sigma] arcs ({', '.join(spec['sigma']['arcs'])})")
    cell = specification.cell(spec, name.cell)
    found = [arc for arc in nldm.arcs(cell) if arc.name == name.arc]
    if not found:
        raise specification.SpecError(f"{name.cell} has no arc {name.arc}")
    return cell, found[0]


def ring_arc(spec, name):
    """True for the D to Q or CLK to GCLK arc of a ring cell, whose level comes from the ring."""
    return name.name in spec["sigma"]["ring_arcs"]


# SHARDS
@dataclass(frozen=True)
class Shard:
    cell: str
    arc: str
    corner: str
    sigma_nm: float
    grid: str = "study"            # study: sub-grid, check points and operating point; pilot: the whole grid;
                                   # driven: the operating point with the pin driven as in the ring;
                                   # separate: one slow-slew point on the nominal tables' deck

    @classmethod
    def parse(cls, text):
        match = re.fullmatch(r"(\w+)/(\w+)/(\w+)/s(\d+)p(\d+)(?:-(pilot|driven|separate))?", text)
        if not match:
            raise ValueError(f"sigma shard {text!r} is not CELL/ARC/CORNER/sSIGMA[-pilot, -driven or -separate]")
        cell, arc, corner, whole, fraction, grid = match.groups()
        return cls(cell, arc, corner, float(f"{whole}.{fraction}"), grid or "study")

    @property
    def arc_name(self):
        return ArcName(self.cell, self.arc)

    @property
    def name(self):
        level = f"s{self.sigma_nm:.1f}".replace(".", "p")
        return f"{self.cell}/{self.arc}/{self.corner}/{level}" + ("" if self.grid == "study" else f"-{self.grid}")


def shard_of(spec, name, level, grid="study"):
    """The shard of arc CELL/ARC at the [sigma] corner and the given level."""
    arc_name = ArcName.parse(name)
    return Shard(arc_name.cell, arc_name.arc, spec["sigma"]["corner"], level, grid)


def check_shard(spec, shard):
    """A shard the specification names: its arc, corner and level; anything else raises SpecError."""
    arc_of(spec, shard.arc_name)
    if shard.corner != spec["sigma"]["corner"]:
        raise specification.SpecError(f"corner {shard.corner} is not the [sigma] corner {spec['sigma']['corner']}")
    specification.corner(spec, shard.corner)
    levels = spec["sampling"]["sigma_levels_nm"]
    if shard.sigma_nm not in levels:
        raise specification.SpecError(f"sigma {shard.sigma_nm:g} nm is not a level of [sampling] "
                                      f"({', '.join(f'{level:g}' for level in levels)} nm)")
    if shard.grid == "pilot" and shard.arc_name.name not in spec["sigma"]["pilot_arcs"]:
        raise specification.SpecError(f"{shard.arc_name.name} is not in [sigma] pilot_arcs")
    if shard.grid == "driven" and not ring_arc(spec, shard.arc_name):
        raise specification.SpecError(f"{shard.arc_name.name} has no ring, so no driven operating point")


# POINTS
@dataclass(frozen=True)
class Point:
    name: str                      # i_j on the grid, or op
    slew_rise: float               # ps, of the measured pin's rising and falling ramps
    slew_fall: float
    load: float                    # fF


def grid_point(corner, i, j):
    slew = corner["slew_index_ps"][i]
    return Point(f"{i}_{j}", slew, slew, corner["load_index_ff"][j])


def sub_grid(spec, entry=None):
    """The (slew positions, load positions) of the sub-grid; another grid of the same form may be given."""
    entry = entry or spec["sigma"]["sub_grid"]
    try:
        slews, loads = list(entry["slews"]), list(entry["loads"])
    except (KeyError, TypeError):
        raise specification.SpecError(f"[sigma] sub-grid {entry!r} needs slews and loads") from None
    corner = specification.corner(spec, spec["sigma"]["corner"])
    for name, found, size in (("slews", slews, len(corner["slew_index_ps"])), ("loads", loads, len(corner["load_index_ff"]))):
        if len(found) < 2 or found != sorted(set(found)) or found[0] != 0 or found[-1] != size - 1:
            raise specification.SpecError(f"[sigma] sub-grid {name} {found} must rise from 0 to {size - 1}")
    return slews, loads


def study_positions(spec):
    """Sub-grid positions, then the check points, in the corner's index."""
    grid = sub_grid(spec)
    positions = [(i, j) for i in grid[0] for j in grid[1]]
    checks = [tuple(point) for point in spec["sigma"]["check_points"]]
    overlap = [point for point in checks if point in positions]
    if overlap:
        raise specification.SpecError(f"[sigma] check point {overlap[0]} lies on the sub-grid")
    return positions + checks


def points(spec, shard, operating=None):
    """The points of a shard in run order. A ring arc's study adds the ring's operating point last."""
    corner = specification.corner(spec, shard.corner)
    if shard.grid == "pilot":
        return [grid_point(corner, i, j) for i in range(len(corner["slew_index_ps"]))
                for j in range(len(corner["load_index_ff"]))]
    if shard.grid == "separate":
        return [grid_point(corner, *spec["sigma"]["separate_point"])]
    found = [] if shard.grid == "driven" else [grid_point(corner, i, j) for i, j in study_positions(spec)]
    if ring_arc(spec, shard.arc_name):
        if operating is None:
            operating = read_operating_point(shard.cell, shard.corner)
        found.append(operating_bench_point(operating))
    return found


# OPERATING POINT
def operating_folder(cell_name, corner_name, root=None):
    return Path(root or RESULTS) / cell_name / corner_name


def operating_bench_point(record):
    """The bench point at the ring's operating point: each edge's input slew, and the mean of the two
    edges' loads up to the delay threshold, since one capacitor serves both edges."""
    load = (record["load_rise_ff"] + record["load_fall_ff"]) / 2
    return Point("op", record["slew_rise_ps"], record["slew_fall_ps"], load)


OPERATING_KEYS = ("slew_rise_ps", "slew_fall_ps", "load_rise_ff", "load_fall_ff", "dut_rise_ps", "dut_fall_ps")


def read_operating_point(cell_name, corner_name, root=None):
    path = operating_folder(cell_name, corner_name, root) / "operating_point.json"
    if not path.is_file():
        raise ToolFailure(f"{path} is missing; run `opvar study operating --cell {cell_name} --corner {corner_name}`")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ToolFailure(f"{path}: {error}") from None
    for key in OPERATING_KEYS:
        value = record.get(key)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ToolFailure(f"{path}: {key} is {value!r}, not a positive number")
    return record


def operating_settings(geometry, element=0):
    return [s for s in range(geometry.elements) if element in geometry.members(s)]


def operating_figures(values, settings, element, vdd, derate, laps):
    """Per edge the DUT's input slew, its load up to the delay threshold and its delay, each averaged
    over the settings that hold the element; the per-setting values come back beside them."""
    per_setting = []
    for s in settings:
        entry = {"setting": s}
        for edge, key in (("rise", "r"), ("fall", "f")):
            slews, loads, delays = [], [], []
            for lap in laps:
                tag = f"s{s}_l{lap}"
                slews.append(values[f"{tag}_x{element}{key}"] / PS / derate)
                swing = vdd / 2 - values[f"{tag}_v{element}{key}"]
                charge = values[f"{tag}_c{element}{key}"]
                if swing == 0 or charge / swing <= 0:
                    raise ToolFailure(f"setting {s} {edge}: charge {charge:.4g} C over a swing of {swing:.4g} V")
                loads.append(charge / swing / FF)
                delays.append(values[f"{tag}_d{element}{key}"] / PS)
            entry[f"slew_{edge}_ps"] = float(np.mean(slews))
            entry[f"load_{edge}_ff"] = float(np.mean(loads))
            entry[f"dut_{edge}_ps"] = float(np.mean(delays))
        per_setting.append(entry)
    figures = {key: round(float(np.mean([entry[key] for entry in per_setting])), 5) for key in OPERATING_KEYS}
    return figures, per_setting


def measure_operating_point(spec, cell_name, corner_name, folder, session=None):
    """The sigma-0 ring of the cell, in the settings that hold element 0, with the probe on element 0."""
    session = session or runner.session
    header = liberty.kit_header(spec)
    shard = ring.Shard(cell_name, corner_name, 0.0)
    geometry = ring.Geometry.from_spec(spec)
    settings = operating_settings(geometry)
    lower = {edge: header[f"slew_lower_threshold_pct_{edge}"] for edge in EDGES}
    upper = {edge: header[f"slew_upper_threshold_pct_{edge}"] for edge in EDGES}
    if lower["rise"] != lower["fall"] or upper["rise"] != upper["fall"]:
        raise KitError("the operating point needs the same slew thresholds for both edges")
    probe = {"element": 0, "lower": lower["rise"] / 100, "upper": upper["rise"] / 100}
    deck, expected = ring.build_deck(spec, shard, 0, geometry, only=settings, probe=probe)
    output, failed = session(deck, folder, str(expand(spec["kit"]["osdi"])), expected)
    if failed:
        raise ToolFailure(f"the sigma-0 ring of {cell_name} ended short at the trimmed stop ({failed[0]})")
    values = spice.parse_results(output, expected)
    laps_ = spec["ring"]["launch_periods"] + spec["ring"]["skipped_periods"] + 1
    laps = range(laps_, laps_ + spec["ring"]["measured_periods"])
    vdd = specification.corner(spec, corner_name)["vdd"]
    return operating_figures(values, settings, 0, vdd, header["slew_derate_from_library"], laps)


def study_operating_point(spec, cell_name, corner_name, root=None):
    """Measure and write results/sigma/CELL/CORNER/operating_point.json."""
    if f"{cell_name}/{nldm.arcs(specification.cell(spec, cell_name))[0].name}" not in spec["sigma"]["ring_arcs"]:
        raise specification.SpecError(f"{cell_name} has no ring arc in [sigma] ring_arcs")
    specification.corner(spec, corner_name)
    run_id = f"operating-{time.strftime('%Y%m%dT%H%M%S', time.gmtime())}-{os.getpid()}"
    folder = runner.RUNS / run_id
    before = nldm.child_cpu()
    try:
        figures, per_setting = measure_operating_point(spec, cell_name, corner_name, folder)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    record = dict(figures, cell=cell_name, corner=corner_name, element=0, settings=per_setting, run_id=run_id,
                  git_commit=runner.git_commit(), ring_inputs=ring.input_hash(spec, cell_name, corner_name),
                  versions=spice.versions(str(expand(spec["kit"]["osdi"]))),
                  cpu_s=round(nldm.child_cpu() - before, 1))
    out = operating_folder(cell_name, corner_name, root)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "operating_point.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path, record


# DECK
def corner_value(spec, key, corner_name):
    table = spec["sigma"][key]
    if corner_name not in table:
        raise specification.SpecError(f"[sigma] {key} has no value for {corner_name}")
    return table[corner_name]


def pwl(start, events):
    """Piecewise-linear source from (time, ramp, level) events; time and ramp are numbers in seconds or
    parameter expressions, which go into braces."""
    def text(value):
        return f"{value:.6g}" if isinstance(value, (int, float)) else f"{{{value}}}"

    def plus(a, b):
        if isinstance(a, (int, float)) and isinstance(b, (int, float)):
            return a + b
        return f"{text(a).strip('{}')}+{text(b).strip('{}')}"

    parts, level = ["0", f"{start:g}"], start
    for at, ramp, target in events:
        parts += [text(at), f"{level:g}", text(plus(at, ramp)), f"{target:g}"]
        level = target
    return "PWL(" + " ".join(parts) + ")"


@dataclass(frozen=True)
class Plan:
    """Sources of one arc's bench and its two measured edges, in time order.

    Each measured edge is (output edge, input edge, start): the start is 'ta' for the first, a
    number, and 'tb' for the second, a parameter. The window of an edge ends at its end time."""
    sources: list                  # (pin, PWL or DC text)
    edges: list                    # (output edge, input edge, start key)
    first: float                   # start of the first measured ramp, s
    second_offset: float           # tb - (ta + first measured ramp): the gap and any preparing edges
    first_end_offset: float        # the first window ends this long before tb


def plan(cell, arc, vdd, settle, gap, setup):
    """Sources and measured edges of an arc. The ramps are the parameters rr (rising input) and rf
    (falling input), and tb is the start of the second measured ramp.

    - D to Q of a latch: CLK held transparent, D rises and falls. Q rises, then falls.
    - CLK to GCLK of a clock gate: ENA high, SE low, CLK low for the settle time so that the enable
      latch loads, then CLK rises and falls. GCLK rises, then falls.
    - CLK to Q of a latch: D is set ahead of each opening edge while the latch is closed; the opening
      edge at the table slew gives Q rising, then Q falling.
    - CLK to QN of a flip-flop: a short CLK pulse stores 0, D moves to 1 while CLK is low and the
      measured edge captures it (QN falls); D moves to 0 and the next measured edge captures it
      (QN rises). A scan flip-flop keeps SE low and SI opposite to D.
    """
    kind = cell["kind"]
    if kind == cells.CLOCK_GATE or (kind in nldm.LATCH_ARCS and arc.related == cell["input"]):
        swing = pwl(0.0, [(settle, "rr", vdd), ("tb", "rf", 0.0)])
        held = nldm.held_sources(cell, vdd)
        return Plan(held + [(arc.related, swing)], [("rise", "rise", "ta"), ("fall", "fall", "tb")],
                    settle, gap, 0.0)
    if kind in nldm.LATCH_ARCS:
        opened = nldm.transparent_level(cell) * vdd
        closed = vdd - opened
        opening = "rise" if opened else "fall"
        ramp = "rr" if opened else "rf"
        start = 3 * settle
        clock = pwl(opened, [(settle, setup, closed), (start, ramp, opened), ("tb-2*" + f"{settle:.6g}", setup, closed),
                             ("tb", ramp, opened)])
        data = pwl(0.0, [(2 * settle, setup, vdd), ("tb-" + f"{settle:.6g}", setup, 0.0)])
        return Plan([("CLK", clock), ("D", data)], [("rise", opening, "ta"), ("fall", opening, "tb")],
                    start, gap + 2 * settle, 2 * settle)
    if kind == cells.FLIP_FLOP:
        logic = cells.logic(cell)
        start = 4 * settle
        clock = pwl(0.0, [(settle, setup, vdd), (2 * settle, setup, 0.0), (start, "rr", vdd),
                          ("tb-2*" + f"{settle:.6g}", setup, 0.0), ("tb", "rr", vdd)])
        moves = [(3 * settle, setup, vdd), ("tb-" + f"{settle:.6g}", setup, 0.0)]
        sources = [(logic.clock, clock), (logic.d, pwl(0.0, moves))]
        if logic.scan_enable:
            sources += [(logic.scan_enable, "0"),
                        (logic.scan_input, pwl(vdd, [(at, ramp, vdd - level) for at, ramp, level in moves]))]
        return Plan(sources, [("fall", "rise", "ta"), ("rise", "rise", "tb")], start, gap + 2 * settle, 2 * settle)
    raise KitError(f"no sigma bench for {cell['name']} (kind {kind})")


def ramps(point, header):
    """Full ramps rr and rf of a point in seconds, from its rising and falling input slews. An arc whose
    measured edges share a direction (CLK to Q, CLK to QN) uses the ramp of that direction alone."""
    return (nldm.ramp_seconds(point.slew_rise, header, "rise"), nldm.ramp_seconds(point.slew_fall, header, "fall"))


def point_times(plan_, rr, rf):
    """Start of the second measured ramp, end of the first window and the stop, in seconds."""
    first_ramp = rr if plan_.edges[0][1] == "rise" else rf
    second_ramp = rr if plan_.edges[1][1] == "rise" else rf
    tb = plan_.first + first_ramp + plan_.second_offset
    first_end = tb - plan_.first_end_offset
    stop = tb + second_ramp + (plan_.second_offset - plan_.first_end_offset)
    return tb, first_end, stop


def point_measures(point, plan_, arc, cell, vdd, header, rr, rf):
    """Measure lines and names of one point: per measured output edge its delay, its slew and the output
    level at the start and end of its window."""
    tb, first_end, stop = point_times(plan_, rr, rf)
    output = arc.output.lower()
    lines, names = [], []
    windows = {"ta": (plan_.first, first_end), "tb": (tb, stop)}
    for out_edge, in_edge, key in plan_.edges:
        start, end = windows[key]
        tag = f"p{point.name}_{out_edge}"
        lines += [nldm.delay_measure(f"{tag}_delay", arc.related, in_edge, arc.output, out_edge, vdd, header, start),
                  nldm.transition_measure(f"{tag}_slew", arc.output, out_edge, vdd, header, start),
                  f"{tag}_start find v({output}) at={start:.6g}",
                  f"{tag}_end find v({output}) at={end:.6g}"]
        names += [f"{tag}_{name}" for name in ("delay", "slew", "start", "end")]
    return lines, names, tb, stop


def arc_options(spec, arc_name):
    """ngspice options that the specification gives one arc's deck; empty for the others."""
    options = spec["sigma"].get("options", {}).get(arc_name.name, "")
    if options and not re.fullmatch(r"(\w+=[\w.+-]+)( \w+=[\w.+-]+)*", options):
        raise specification.SpecError(f"[sigma] options of {arc_name.name}: {options!r} is not NAME=VALUE words")
    return options


def ring_driver(spec, arc, sources, vdd, header):
    """The measured pin driven as in the ring: its ramp goes, inverted and at the specification's driver
    slew, into INVx1 at drawn lengths, whose output reaches the pin through an on switch; an off switch
    hangs on either side, as every ring input and output carries two. Returns the driver and the sources."""
    pin = arc.related.lower()
    ramp = nldm.ramp_seconds(spec["sigma"]["driver_slew_ps"], header, "rise")
    if ramp != nldm.ramp_seconds(spec["sigma"]["driver_slew_ps"], header, "fall"):
        raise KitError("the ring driver needs the same slew thresholds for both edges")
    changed = []
    for source in sources:
        if source["node"] != pin:
            changed.append(source)
            continue
        words = re.fullmatch(r"PWL\((.*)\)", source["value"]).group(1).split()
        words[1::2] = [f"{vdd - float(level):g}" for level in words[1::2]]
        text = " ".join(words).replace("+rr}", f"+{ramp:.6g}}}").replace("+rf}", f"+{ramp:.6g}}}")
        changed.append(dict(node="drive", value=f"PWL({text})"))
    if len(changed) != len(sources) or not any(source["node"] == "drive" for source in changed):
        raise ToolFailure(f"no source drives {arc.related}")
    netlist, ports, _ = subckt_header(ring.INVERTER)
    if ports != ["VSS", "VDD", "A", "Y"]:
        raise ToolFailure(f"{ring.INVERTER} ports {ports}")
    driver = dict(netlist=netlist, inverter=ring.INVERTER, pin=pin, l=f"{spec['ring']['switch_l_nm'] * 1e-9:.6g}",
                  nfin=spec["ring"]["switch_nfin"])
    return driver, changed


def render(**context):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("opvar", "decks"), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("sigma.sp.j2").render(**context)


def build_deck(spec, shard, sample, points_, step_scale=1.0):
    """Deck text of one sample over the given points and the names each point must print; a short draw
    raises ShortLength."""
    cell, arc = arc_of(spec, shard.arc_name)
    corner = specification.corner(spec, shard.corner)
    header = liberty.kit_header(spec)
    vdd = corner["vdd"]
    settle = corner_value(spec, "settle_ps", shard.corner) * PS
    gap = corner_value(spec, "gap_ps", shard.corner) * PS
    plan_ = plan(cell, arc, vdd, settle, gap, spec["sigma"]["setup_ramp_ps"] * PS)
    step = corner_value(spec, "max_step_ps", shard.corner) * PS * step_scale

    path, ports, drawn = subckt_header(shard.cell)
    lengths = dut_lengths(spec, shard, sample, drawn)
    sampling.check_lengths(lengths, spec["sampling"]["shortest_length_nm"])
    driven = {pin for pin, _ in plan_.sources}
    rails = {"VSS": "0", "VDD": "vdd"}
    nodes = []
    for port in ports:
        if port in rails:
            nodes.append(rails[port])
        elif port in driven or port == arc.output:
            nodes.append(port.lower())
        else:
            raise ToolFailure(f"{shard.cell} port {port} is neither rail, driven input nor output")
    parameters = " ".join(f"l{device}={lengths[(sample, 0, 'DUT', device)]:.6e}" for device in range(len(drawn)))

    rendered, names = [], {}
    for point in points_:
        rr, rf = ramps(point, header)
        lines, expected, tb, stop = point_measures(point, plan_, arc, cell, vdd, header, rr, rf)
        rendered.append(dict(name=point.name, rr=f"{rr:.6g}", rf=f"{rf:.6g}", tb=f"{tb:.6g}",
                             load=f"{point.load * FF:.6g}", stop=f"{stop + 2 * step:.6g}", measures=lines))
        names[point.name] = expected
    sources = [dict(node=pin.lower(), value=value) for pin, value in plan_.sources]
    driver = None
    if shard.grid == "driven":
        driver, sources = ring_driver(spec, arc, sources, vdd, header)
    text = render(options=arc_options(spec, shard.arc_name), cell=shard.cell, arc=shard.arc, corner=shard.corner,
                  sample=sample, sigma_nm=shard.sigma_nm,
                  models=expand(spec["kit"]["models_dir"]) / corner["models"], netlist=path, temp=corner["temp"],
                  vdd=vdd, sources=sources, driver=driver,
                  dut=f"{' '.join(nodes)} {shard.cell} {parameters}", output=arc.output.lower(),
                  saved=sorted({arc.related.lower(), arc.output.lower()}), step=f"{step:.6g}", points=rendered)
    return text, names


# MEASUREMENTS
def point_figures(values, failed, point, plan_, vdd, settled, derate):
    """Delay and slew per output edge of one point in ps; an output that does not leave its old rail,
    reach the new one or cross the thresholds raises CircuitOutcome."""
    figures = {}
    for out_edge, _, _ in plan_.edges:
        tag = f"p{point.name}_{out_edge}"
        old, new = (0.0, vdd) if out_edge == "rise" else (vdd, 0.0)
        what = f"point {point.name}, output {'rising' if out_edge == 'rise' else 'falling'}"
        if abs(values[f"{tag}_start"] - old) > settled * vdd:
            raise CircuitOutcome("no output edge", f"{what}: output at {values[f'{tag}_start']:.3f} V before the edge, "
                                                   f"not at {old:g} V")
        missing = [f"{tag}_{name}" for name in ("delay", "slew") if f"{tag}_{name}" in failed]
        if missing:
            raise CircuitOutcome("no output edge", f"{what}: measurement {missing[0]} found no crossing")
        if abs(values[f"{tag}_end"] - new) > settled * vdd:
            raise CircuitOutcome("no output edge", f"{what}: output at {values[f'{tag}_end']:.3f} V at the window "
                                                   f"end, not at {new:g} V")
        figures[f"{out_edge}_delay_ps"] = round(values[f"{tag}_delay"] / PS, 4)
        figures[f"{out_edge}_slew_ps"] = round(values[f"{tag}_slew"] / PS / derate, 4)
        if figures[f"{out_edge}_slew_ps"] <= 0:
            raise ToolFailure(f"{what}: slew {figures[f'{out_edge}_slew_ps']} ps is not positive")
    return figures


def read_points(output, names, points_, plan_, vdd, settled, derate):
    """Per point its outcome and figures; an error line, an unparsed value or a missing always-given
    measurement raises ToolFailure."""
    optional = [name for point in points_ for name in names[point.name] if name.rsplit("_", 1)[1] in QUANTITIES]
    failed = set(runner.scan(output, optional))
    present = [name for point in points_ for name in names[point.name] if name not in failed]
    values = spice.parse_results(output, present)
    found = {}
    for point in points_:
        try:
            found[point.name] = {"outcome": "ok", "detail": "",
                                 **point_figures(values, failed, point, plan_, vdd, settled, derate)}
        except CircuitOutcome as outcome:
            found[point.name] = {"outcome": outcome.kind, "detail": outcome.detail}
    return found


def simulate_separate(spec, shard, sample, folder, points_):
    """One sample at its points on the nominal tables' own deck: one session per output edge, each edge
    from an operating point of its own, with the DUT's sampled lengths on its instance line."""
    cell, arc = arc_of(spec, shard.arc_name)
    corner = specification.corner(spec, shard.corner)
    header = liberty.kit_header(spec)
    _, _, drawn = subckt_header(shard.cell)
    lengths = dut_lengths(spec, shard, sample, drawn)
    row = {"sample": sample}
    try:
        sampling.check_lengths(lengths, spec["sampling"]["shortest_length_nm"])
    except sampling.ShortLength as short:
        row["points"] = [dict(point=point, outcome="short length", detail=str(short)) for point in points_]
        return row, {}
    parameters = " ".join(f"l{device}={lengths[(sample, 0, 'DUT', device)]:.6e}" for device in range(len(drawn)))
    corner_index = {(corner["slew_index_ps"][i], corner["load_index_ff"][j]): (i, j)
                    for i in range(len(corner["slew_index_ps"])) for j in range(len(corner["load_index_ff"]))}
    found = []
    for point in points_:
        position = corner_index.get((point.slew_rise, point.load))
        if position is None or point.slew_rise != point.slew_fall:
            raise ToolFailure(f"{shard.name}: point {point.name} is not a point of the nominal tables")
        entry = {"point": point, "outcome": "ok", "detail": ""}
        for edge in EDGES:
            deck, expected, _ = nldm.arc_deck(spec, shard.cell, corner, f"{arc.name}_{edge}", [position], header, parameters)
            try:
                values, _ = nldm.simulate(deck, expected, Path(folder) / edge, nldm.osdi_path(spec))
            except ToolFailure as failure:
                raise ToolFailure(f"{shard.name} sample {sample} {edge}: {failure}") from None
            i, j = position
            entry[f"{edge}_delay_ps"] = round(values[f"d_{i}_{j}"] / PS, 4)
            entry[f"{edge}_slew_ps"] = round(values[f"t_{i}_{j}"] / PS, 4)
            if entry[f"{edge}_slew_ps"] <= 0:
                raise ToolFailure(f"{shard.name} sample {sample} {edge}: slew {entry[f'{edge}_slew_ps']} ps")
        found.append(entry)
    row["points"] = found
    return row, {}


def simulate(spec, shard, sample, folder, session=None, points_=None, step_scale=1.0):
    """One sample of a shard over its points in one ngspice session; returns its row, whose 'points' holds
    the per-point outcome and figures."""
    points_ = points_ or points(spec, shard)
    if shard.grid == "separate":
        return simulate_separate(spec, shard, sample, folder, points_)
    cell, arc = arc_of(spec, shard.arc_name)
    corner = specification.corner(spec, shard.corner)
    header = liberty.kit_header(spec)
    row = {"sample": sample}
    try:
        deck, names = build_deck(spec, shard, sample, points_, step_scale)
    except sampling.ShortLength as short:
        row["points"] = [dict(point=point, outcome="short length", detail=str(short)) for point in points_]
        return row, {}
    plan_ = plan(cell, arc, corner["vdd"], corner_value(spec, "settle_ps", shard.corner) * PS,
                 corner_value(spec, "gap_ps", shard.corner) * PS, spec["sigma"]["setup_ramp_ps"] * PS)
    osdi = str(expand(spec["kit"]["osdi"]))
    output = session(deck, folder, osdi) if session else spice.execute(deck, folder, osdi)
    try:
        found = read_points(output, names, points_, plan_, corner["vdd"], spec["sigma"]["settled_share"],
                            header["slew_derate_from_library"])
    except ToolFailure as failure:
        raise ToolFailure(f"{shard.name} sample {sample}: {failure}") from None
    row["points"] = [dict(point=point, **found[point.name]) for point in points_]
    return row, {}


# RECORDS
FIGURES = [f"{edge}_{quantity}_ps" for edge in EDGES for quantity in QUANTITIES]
COLUMNS = ["sample", "point", "slew_rise_ps", "slew_fall_ps", "load_ff", "outcome", "detail"] + FIGURES + [
    "cpu_s", "peak_rss_mb", "disk_kb", "run_id"]


def point_rows(row):
    """The rows a sample writes, one per point; the sample's CPU seconds are shared out evenly."""
    share = round(row["cpu_s"] / len(row["points"]), 3)
    lines = []
    for entry in row["points"]:
        point = entry["point"]
        line = {"sample": row["sample"], "point": point.name, "slew_rise_ps": f"{point.slew_rise:.6g}",
                "slew_fall_ps": f"{point.slew_fall:.6g}", "load_ff": f"{point.load:.6g}",
                "outcome": entry["outcome"], "detail": entry["detail"], "cpu_s": share,
                "peak_rss_mb": row["peak_rss_mb"], "disk_kb": row["disk_kb"], "run_id": row["run_id"]}
        line.update({key: entry.get(key, "") for key in FIGURES})
        lines.append(line)
    return lines


def record_folder(shard, root=None):
    return Path(root or RESULTS) / shard.name


def input_hash(spec, shard):
    """Hash of what a sample of this shard depends on: seed, sampling, the corner, the [sigma] keys that
    reach a deck, the cell entry, the prepared netlist and the model file, and for a ring arc's study the
    operating point it runs at. Limits, reports and other cells may change."""
    corner = specification.corner(spec, shard.corner)
    inputs = {"seed": spec["seed"], "sampling": spec["sampling"], "corner": corner,
              "models": f"{spec['kit']['models_dir']}/{corner['models']}",
              "netlist": hashlib.sha256(subckt_header(shard.cell)[0].read_bytes()).hexdigest(),
              "cell": specification.cell(spec, shard.cell),
              "sigma": {key: spec["sigma"][key] for key in SIMULATED
                        if not (shard.grid == "pilot" and key in PILOT_UNUSED)},
              "points": [vars(point) for point in points(spec, shard)]}
    if arc_options(spec, shard.arc_name):
        inputs["options"] = arc_options(spec, shard.arc_name)
    if shard.grid == "separate":
        inputs["nominal"] = {key: spec["nominal"][key] for key in ("settle_ps", "tail_ps", "max_step_ps", "setup_ramp_ps")}
    if shard.grid == "driven":
        inputs["driver"] = {"slew_ps": spec["sigma"]["driver_slew_ps"], "switch_l_nm": spec["ring"]["switch_l_nm"],
                            "switch_nfin": spec["ring"]["switch_nfin"],
                            "netlist": hashlib.sha256(subckt_header(ring.INVERTER)[0].read_bytes()).hexdigest()}
    text = json.dumps(inputs, sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def restamp(spec, shard, label="sigmarestamp"):
    """Give a record taken under an older input hash the current one, once its last sample reproduces at
    every point within the rerun tolerance under the current inputs. Returns (message, error)."""
    check_shard(spec, shard)
    folder = record_folder(shard)
    manifest = runner.read_manifest(folder)
    if manifest is None:
        return None, f"{shard.name}: no committed record"
    record = load_record(spec, shard)
    current = input_hash(spec, shard)
    if manifest.get("input_hash") == current:
        return f"{shard.name}: already recorded with sigma inputs {current}", None
    tools = spice.versions(str(expand(spec["kit"]["osdi"])))
    if manifest.get("versions") != tools:
        return None, f"{shard.name}: recorded under {manifest.get('versions')}, this machine has {tools}"
    sample = max(record)
    fresh = runner.work(simulate, spec, shard, sample, f"{label}{os.getpid()}")[0]
    problems = []
    for entry in fresh["points"]:
        problems += rerun_differences(entry, record[sample][entry["point"].name], spec["limits"],
                                      f"{shard.name} sample {sample} point {entry['point'].name}")
    if problems:
        return None, "; ".join(problems[:3]) + "; record the shard again"
    manifest["restamped"] = {"from": manifest.get("input_hash"), "sample": sample, "git_commit": runner.git_commit()}
    manifest["input_hash"] = current
    (folder / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return f"{shard.name}: sample {sample} reproduced at all {len(fresh['points'])} points; sigma inputs now {current}", None


def count_for(spec, shard):
    if shard.sigma_nm == 0:
        return 1
    return spec["sigma"]["pilot_samples" if shard.grid == "pilot" else "samples"]


def study(spec, shard, count=None, jobs=1, root=None, progress=True):
    """Run the samples 0 to count - 1 of a shard that have no rows yet; returns (samples written, error)."""
    check_shard(spec, shard)
    count = count_for(spec, shard) if count is None else count
    if count < 1:
        raise specification.SpecError(f"--samples {count}: at least one sample")
    found = points(spec, shard)
    extra = {"kind": "sigma bench", "arc": shard.arc_name.name, "corner": shard.corner, "sigma_nm": shard.sigma_nm,
             "grid": shard.grid, "points": [point.name for point in found],
             "max_step_ps": corner_value(spec, "max_step_ps", shard.corner)}
    return runner.run_shard(spec, shard, list(range(count)), jobs, simulate, COLUMNS, record_folder(shard, root),
                            extra, progress=progress, identity={"roles": ["DUT"]}, kind="sigma",
                            inputs=input_hash(spec, shard), expand_rows=point_rows, measurements=False)



# READING RECORDS
def read_record(path, expected):
    """The rows of a sigma record as {sample: {point: row}}, the figures of valid points as numbers.
    A wrong header, a short or long line, an unnumbered sample, a point that is not expected or comes
    twice, a sample without one of the expected points, an empty outcome or a garbled figure raises
    ToolFailure."""
    path = Path(path)
    if not path.is_file():
        raise ToolFailure(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ToolFailure(f"{path}: header {header} is not the sigma bench's")
        samples = {}
        for number, line in enumerate(reader, start=2):
            where = f"{path} line {number}"
            if len(line) != len(COLUMNS):
                raise ToolFailure(f"{where}: {len(line)} fields, {len(COLUMNS)} expected")
            row = dict(zip(COLUMNS, line))
            if not re.fullmatch(r"\d+", row["sample"]):
                raise ToolFailure(f"{where}: sample {row['sample']!r}")
            sample = int(row["sample"])
            if row["point"] not in expected:
                raise ToolFailure(f"{where}: point {row['point']!r} is not one of the shard's")
            if row["point"] in samples.get(sample, {}):
                raise ToolFailure(f"{where}: sample {sample} point {row['point']} recorded twice")
            if not row["outcome"]:
                raise ToolFailure(f"{where}: no outcome")
            if row["outcome"] == "ok":
                for key in FIGURES:
                    row[key] = ring.finite(row[key], f"{where}: {key}")
                    if row[key] <= 0:
                        raise ToolFailure(f"{where}: {key} is {row[key]:g}")
            samples.setdefault(sample, {})[row["point"]] = row
    for sample, found in sorted(samples.items()):
        missing = [point for point in expected if point not in found]
        if missing:
            raise ToolFailure(f"{path}: sample {sample} has no row for point {missing[0]}")
    if not samples:
        raise ToolFailure(f"{path} holds no sample")
    return samples


def load_record(spec, shard, root=None):
    """The record of a shard at the points the specification gives it now."""
    return read_record(record_folder(shard, root) / "samples.csv", [point.name for point in points(spec, shard)])


# STATISTICS
def kept_samples(record):
    """Samples valid at every point, and those left out by index with their first outcome."""
    kept, left_out = [], []
    for sample, found in sorted(record.items()):
        bad = [row for row in found.values() if row["outcome"] != "ok"]
        if bad:
            left_out.append((sample, bad[0]["outcome"]))
        else:
            kept.append(sample)
    return kept, left_out


def values_at(record, kept, point, edge, quantity):
    return [record[sample][point][f"{edge}_{quantity}_ps"] for sample in kept]


def surfaces(record, point_names):
    """Per (point, edge, quantity) the count, mean, sigma with its 95 % interval and CV, over the samples
    valid at every point."""
    kept, _ = kept_samples(record)
    if len(kept) < 2:
        raise ToolFailure(f"{len(kept)} sample(s) valid at every point, two required")
    return {(point, edge, quantity): stats.spread(values_at(record, kept, point, edge, quantity))
            for point in point_names for edge in EDGES for quantity in QUANTITIES}


# FILL
FILL_MODES = ("sigma", "cv")       # interpolate the sigma, or its ratio to the nominal table
FILL_AXES = ("linear", "log")      # index values as they are, or their logarithms


def axis(values, scale):
    if scale == "log":
        if any(value <= 0 for value in values):
            raise ValueError("a log axis needs positive index values")
        return [math.log(value) for value in values]
    if scale != "linear":
        raise ValueError(f"axis scale {scale!r} is neither linear nor log")
    return list(values)


def interpolate(first, second, values, x, y, scale):
    """Bilinear interpolation on a grid whose axes are taken as given or as logarithms; a point outside
    the grid raises OffGrid."""
    first_axis, second_axis = axis(first, scale), axis(second, scale)
    return bilinear(first_axis, second_axis, values, axis([x], scale)[0], axis([y], scale)[0])


def fill(sub_sigma, grid, slews, loads, nominal, mode, scale):
    """The 7 x 7 sigma table from its values on the sub-grid.

    grid is (slew positions, load positions); sub_sigma[a][b] is the sigma at slew position grid[0][a]
    and load position grid[1][b]; nominal[i][j] is the
    nominal table on the whole grid. In cv mode the ratio sigma / nominal is interpolated and multiplied
    by the nominal value of the target point, so the fill equals the bench on the sub-grid either way."""
    if mode not in FILL_MODES:
        raise ValueError(f"fill mode {mode!r} is neither of {', '.join(FILL_MODES)}")
    first = [slews[i] for i in grid[0]]
    second = [loads[j] for j in grid[1]]
    if mode == "cv":
        table = [[sub_sigma[a][b] / nominal[i][j] for b, j in enumerate(grid[1])] for a, i in enumerate(grid[0])]
    else:
        table = [list(line) for line in sub_sigma]
    filled = []
    for i, slew in enumerate(slews):
        line = []
        for j, load in enumerate(loads):
            value = interpolate(first, second, table, slew, load, scale)
            line.append(value * nominal[i][j] if mode == "cv" else value)
        filled.append(line)
    return filled


def bound(value, pct, ps, share=1.0):
    """The specification's sigma bound at a value, pct % or ps, whichever is larger, times a share."""
    return share * max(pct / 100 * abs(value), ps)


def sub_table(figures, grid, edge, quantity, key="sigma"):
    return [[figures[f"{i}_{j}", edge, quantity][key] for j in grid[1]] for i in grid[0]]


def nominal_tables(cell, arc, corner_name, root=None):
    """The written nominal delay and slew grids of an arc: {(edge, quantity): grid [slew][load]} in ps."""
    records = nldm.read_records(cell, corner_name, root)
    return {(edge, quantity): (records.delay if quantity == "delay" else records.transition)[f"{arc.name}_{edge}"]
            for edge in EDGES for quantity in QUANTITIES}


def fill_errors(figures, grid, slews, loads, nominal, mode, scale, edge, quantity, targets, limits, share=1.0):
    """Fill of one edge and quantity against the measured sigma at each target (i, j): filled, measured,
    error and its bound."""
    filled = fill(sub_table(figures, grid, edge, quantity), grid, slews, loads, nominal[edge, quantity], mode, scale)
    found = []
    for i, j in targets:
        measured = figures[f"{i}_{j}", edge, quantity]["sigma"]
        found.append({"point": (i, j), "filled": filled[i][j], "measured": measured,
                      "error": filled[i][j] - measured,
                      "limit": bound(measured, limits["bound_pct"], limits["bound_ps"], share)})
    return found


def worst(found):
    """The entry with the largest error against its bound; ties keep the first."""
    if not found:
        raise ToolFailure("no point to judge")
    return max(found, key=lambda item: abs(item["error"]) / item["limit"])


# LEVEL AND RING CHECK
def ring_sigma(rows, elements, edge):
    """The pooled in-ring DUT sigma of a ring shard for one edge, over the valid samples and every element."""
    return stats.cell_statistics(rows, elements)["dut", edge[0]]


def level_factor(ring_rows, elements, driven_figures, edge):
    """The pooled in-ring DUT delay sigma over the driven bench's delay sigma at the operating point, which
    holds ring element 0's draws."""
    pooled = ring_sigma(ring_rows, elements, edge)
    at_op = driven_figures["op", edge, "delay"]
    first = [ring.number(row, f"dut_{edge[0]}0") for row in ring_rows if row.get("outcome") == "ok"]
    return {"ring": pooled["sigma"], "ring_low": pooled["low"], "ring_high": pooled["high"],
            "ring_samples": pooled["count"], "element0": float(np.std(first, ddof=1)), "bench": at_op["sigma"],
            "factor": pooled["sigma"] / at_op["sigma"]}


def ring_check(ring_rows, record, limits):
    """Per edge, the driven bench's delay sigma at the operating point against the in_0 to q_0 sigma of ring
    element 0, over the samples valid in both. The check can tell a swap when the ring's two edges lie further apart
    than the bound of either: a bench that matched the ring, with its edges exchanged, would then miss."""
    kept, _ = kept_samples(record)
    ring_valid = {int(row["sample"]): row for row in ring_rows if row.get("outcome") == "ok"}
    paired = [sample for sample in kept if sample in ring_valid]
    if len(paired) < 2:
        raise ToolFailure(f"{len(paired)} sample(s) valid in both the bench and the ring, two required")
    bench_sigma, ring_sigma_ = {}, {}
    for edge in EDGES:
        bench_sigma[edge] = float(np.std(values_at(record, paired, "op", edge, "delay"), ddof=1))
        ring_sigma_[edge] = float(np.std([ring.number(ring_valid[sample], f"dut_{edge[0]}0") for sample in paired],
                                         ddof=1))
    found = {"samples": len(paired)}
    for edge in EDGES:
        other = "fall" if edge == "rise" else "rise"
        limit = bound(ring_sigma_[edge], limits["bound_pct"], limits["bound_ps"])
        swapped_limit = bound(ring_sigma_[other], limits["bound_pct"], limits["bound_ps"])
        found[edge] = {"bench": bench_sigma[edge], "ring": ring_sigma_[edge], "error": bench_sigma[edge] - ring_sigma_[edge],
                       "limit": limit, "swapped_error": bench_sigma[edge] - ring_sigma_[other],
                       "swapped_limit": swapped_limit}
    found["separation"] = abs(ring_sigma_["rise"] - ring_sigma_["fall"])
    found["swap_caught"] = found["separation"] > min(found[edge]["limit"] for edge in EDGES)
    return found



def separate_comparison(record, separate, point):
    """Per edge and quantity, the sigma of the study bench and of the nominal tables' deck at one point over
    the samples valid in both."""
    paired = sorted(set(kept_samples(record)[0]) & set(kept_samples(separate)[0]))
    if len(paired) < 2:
        raise ToolFailure(f"{len(paired)} sample(s) valid in the bench and on the separate deck, two required")
    found = {"samples": len(paired)}
    for edge in EDGES:
        for quantity in QUANTITIES:
            bench = float(np.std(values_at(record, paired, point, edge, quantity), ddof=1))
            other = float(np.std(values_at(separate, paired, point, edge, quantity), ddof=1))
            found[edge, quantity] = {"bench": bench, "separate": other, "error": bench - other}
    return found


def separate_problems(spec, out=sys.stdout):
    """The bench sigma at the slow-slew point against the nominal tables' deck on the same draws, within the
    sigma bound, for every arc that has a separate record."""
    problems = []
    level = spec["sigma"]["level_nm"]
    corner = specification.corner(spec, spec["sigma"]["corner"])
    point = grid_point(corner, *spec["sigma"]["separate_point"]).name
    for name in spec["sigma"]["separate_arcs"]:
        if not studied(spec, name, out):
            continue
        separate_shard = shard_of(spec, name, level, "separate")
        held, wanted, whole = study_progress(spec, separate_shard)
        if not whole:
            problems.append(f"{separate_shard.name} holds {held} of {wanted} samples; the separate deck must be whole")
            continue
        record = load_record(spec, shard_of(spec, name, level))
        separate = load_record(spec, separate_shard)
        found = separate_comparison(record, separate, point)
        for edge in EDGES:
            for quantity in QUANTITIES:
                item = found[edge, quantity]
                limit = bound(item["separate"], spec["sigma"]["bound_pct"], spec["sigma"]["bound_ps"])
                print(f"separate deck {name} {edge} {quantity} at {point}: bench sigma {item['bench']:.4f} ps, nominal "
                      f"deck {item['separate']:.4f} ps over {found['samples']} samples (limit {limit:.4f} ps)", file=out)
                if abs(item["error"]) > limit:
                    problems.append(f"{name} {edge} {quantity} at {point}: bench sigma {item['bench']:.4f} ps, nominal "
                                    f"deck {item['separate']:.4f} ps (limit {limit:.4f} ps)")
    return problems


def driven_comparison(ring_rows_, record, driven):
    """Per edge, the mean and sigma of the DUT delay at the operating point with the straight ramp, with the
    ring's driver, and of ring element 0 in the ring, over the samples valid in all three."""
    kept = set(kept_samples(record)[0]) & set(kept_samples(driven)[0])
    ring_valid = {int(row["sample"]): row for row in ring_rows_ if row.get("outcome") == "ok"}
    paired = sorted(sample for sample in kept if sample in ring_valid)
    if len(paired) < 2:
        raise ToolFailure(f"{len(paired)} sample(s) valid in the bench, the driven bench and the ring, two required")
    found = {"samples": len(paired)}
    for edge in EDGES:
        series = {"ramp": values_at(record, paired, "op", edge, "delay"),
                  "driven": values_at(driven, paired, "op", edge, "delay"),
                  "ring": [ring.number(ring_valid[sample], f"dut_{edge[0]}0") for sample in paired]}
        found[edge] = {name: {"mean": float(np.mean(data)), "sigma": float(np.std(data, ddof=1))}
                       for name, data in series.items()}
    return found


# GATES
def zero_figures(spec, shard, record, nominal):
    """The sigma-0 bench against the written nominal delay and slew at every grid point it runs. Returns
    (problems, worst entry per edge and quantity with its point count)."""
    limits = spec["sigma"]
    sample = record.get(0)
    if sample is None:
        return [f"{shard.name}: no sample 0"], []
    problems, summary = [], []
    for edge in EDGES:
        for quantity in QUANTITIES:
            found = []
            for name, row in sample.items():
                if name == "op":
                    continue
                if row["outcome"] != "ok":
                    problems.append(f"{shard.name} point {name}: {row['outcome']} ({row['detail']})")
                    continue
                i, j = map(int, name.split("_"))
                written = nominal[edge, quantity][i][j]
                found.append({"point": name, "error": row[f"{edge}_{quantity}_ps"] - written, "written": written,
                              "limit": bound(written, limits["zero_pct"], limits["zero_ps"])})
            if not found:
                problems.append(f"{shard.name} {edge} {quantity}: no grid point")
                continue
            summary.append(dict(worst(found), edge=edge, quantity=quantity, count=len(found)))
            problems += [f"{shard.name} {edge} {quantity} at {item['point']}: bench {item['written'] + item['error']:.3f} ps, "
                         f"written {item['written']:.3f} ps (limit {item['limit']:.3f} ps)"
                         for item in found if abs(item["error"]) > item["limit"]]
    return problems, summary


def zero_problems(spec, shard, record, nominal, out=sys.stdout):
    """zero_figures' problems, with the worst point per edge and quantity printed."""
    problems, summary = zero_figures(spec, shard, record, nominal)
    for top in summary:
        print(f"sigma 0 {shard.name} {top['edge']} {top['quantity']}: worst {top['error']:+.3f} ps on {top['written']:.3f} "
              f"ps at {top['point']} (limit {top['limit']:.3f} ps), {top['count']} points", file=out)
    return problems


def off_sub_grid(corner, grid):
    return [(i, j) for i in range(len(corner["slew_index_ps"])) for j in range(len(corner["load_index_ff"]))
            if not (i in grid[0] and j in grid[1])]


def pilot_table(spec, arc_name, figures, nominal, grid=None):
    """Worst fill error over the pilot points off the sub-grid for every fill mode and axis scale, per
    edge and quantity: {(edge, quantity, mode, scale): worst entry}."""
    corner = specification.corner(spec, spec["sigma"]["corner"])
    grid = grid or sub_grid(spec)
    targets = off_sub_grid(corner, grid)
    table = {}
    for edge in EDGES:
        for quantity in QUANTITIES:
            for mode in FILL_MODES:
                for scale in FILL_AXES:
                    found = fill_errors(figures, grid, corner["slew_index_ps"], corner["load_index_ff"], nominal, mode,
                                        scale, edge, quantity, targets, spec["sigma"], spec["sigma"]["pilot_share"])
                    table[edge, quantity, mode, scale] = dict(worst(found), errors=found)
    return table


def chosen_fill(spec, quantity):
    mode, scale = spec["sigma"]["fill"][quantity], spec["sigma"]["fill_axes"][quantity]
    if mode not in FILL_MODES or scale not in FILL_AXES:
        raise specification.SpecError(f"[sigma] fill of {quantity} is {mode} on {scale} axes")
    return mode, scale


def arc_inputs(spec, arc_name, grid, level):
    """Shard, cell, arc, record, figures and nominal tables of one arc, shard grid and level."""
    cell, arc = arc_of(spec, arc_name)
    shard = Shard(arc_name.cell, arc_name.arc, spec["sigma"]["corner"], level, grid)
    record = load_record(spec, shard)
    names = [point.name for point in points(spec, shard)]
    return shard, record, surfaces(record, names), nominal_tables(cell, arc, shard.corner)


def pilot_problems(spec, out=sys.stdout):
    """The chosen fill of each quantity within the pilot share of the bound at every pilot point off the
    sub-grid, on every pilot arc."""
    problems = []
    for name in spec["sigma"]["pilot_arcs"]:
        arc_name = ArcName.parse(name)
        shard, record, figures, nominal = arc_inputs(spec, arc_name, "pilot", spec["sigma"]["level_nm"])
        table = pilot_table(spec, arc_name, figures, nominal)
        for edge in EDGES:
            for quantity in QUANTITIES:
                mode, scale = chosen_fill(spec, quantity)
                top = table[edge, quantity, mode, scale]
                print(f"pilot {shard.name} {edge} {quantity} ({mode}, {scale}): worst {top['error']:+.4f} ps on "
                      f"{top['measured']:.4f} ps at {top['point']} (limit {top['limit']:.4f} ps)", file=out)
                problems += [f"{shard.name} {edge} {quantity} ({mode}, {scale}) at {item['point']}: filled "
                             f"{item['filled']:.4f} ps, pilot {item['measured']:.4f} ps (limit {item['limit']:.4f} ps)"
                             for item in top["errors"] if abs(item["error"]) > item["limit"]]
    return problems


def filled_tables(spec, figures, nominal):
    """The unscaled filled sigma tables of a study shard: {(edge, quantity): grid}."""
    corner = specification.corner(spec, spec["sigma"]["corner"])
    grid = sub_grid(spec)
    tables = {}
    for edge in EDGES:
        for quantity in QUANTITIES:
            mode, scale = chosen_fill(spec, quantity)
            tables[edge, quantity] = fill(sub_table(figures, grid, edge, quantity), grid, corner["slew_index_ps"],
                                          corner["load_index_ff"], nominal[edge, quantity], mode, scale)
    return tables


def check_point_misses(spec, figures, nominal):
    """At each check point, per edge and quantity, the unscaled fill against the bench: every entry with
    its error and bound."""
    corner = specification.corner(spec, spec["sigma"]["corner"])
    targets = [tuple(point) for point in spec["sigma"]["check_points"]]
    found = []
    for edge in EDGES:
        for quantity in QUANTITIES:
            mode, scale = chosen_fill(spec, quantity)
            for item in fill_errors(figures, sub_grid(spec), corner["slew_index_ps"],
                                    corner["load_index_ff"], nominal, mode, scale, edge, quantity, targets, spec["sigma"]):
                found.append(dict(item, edge=edge, quantity=quantity))
    return found



# STUDY PROGRESS
def study_progress(spec, shard):
    """(samples held, samples wanted, whole) of a study record. Samples count once the manifest of the run that
    wrote them names them, and the record is whole when that run ended complete with every wanted sample."""
    wanted = count_for(spec, shard)
    manifest = runner.read_manifest(record_folder(shard))
    if manifest is None or not (record_folder(shard) / "samples.csv").is_file():
        return 0, wanted, False
    count = manifest.get("count")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ToolFailure(f"{shard.name}: manifest count {count!r} is not a sample count")
    return count, wanted, manifest.get("status") == "complete" and count >= wanted


def studied(spec, name, out=sys.stdout):
    """True when the arc's study at the specification's level is whole. A ring arc's must be; another arc whose
    study is short or absent feeds no table and no check, and says so."""
    shard = shard_of(spec, name, spec["sigma"]["level_nm"])
    held, wanted, whole = study_progress(spec, shard)
    if whole:
        return True
    if name in spec["sigma"]["ring_arcs"]:
        raise ToolFailure(f"{shard.name} holds {held} of {wanted} samples; a ring arc's study must be whole")
    print(f"{shard.name}: {held} of {wanted} samples recorded, so it feeds no table and no check yet", file=out)
    return False


PLAN_PREFIX = "plan:sigma/"


def unstudied_problems(spec, rows, out=sys.stdout):
    """Every arc whose study is not whole must stand on the pending list, its cell named in a plan:sigma/ row."""
    planned = " ".join(f"{key} {reason}" for key, reason in rows if key.startswith(PLAN_PREFIX))
    problems = []
    for name in spec["sigma"]["arcs"]:
        if studied(spec, name, out):
            continue
        short = ArcName.parse(name).cell.split("_")[0]
        if not re.search(rf"(?<!\w){re.escape(short)}(?!\w)", planned):
            problems.append(f"{name} has no whole study and no plan:sigma/ row names {short}")
    return problems


# CLOCK BENCH
# The second simulation of a CLK to Q or CLK to QN table: the clock bench of the cell, INVx1 on CLK and four
# INVx1 on the output, on the same draws.
def clock_bench_comparison(figures, tables, slews, loads, limits):
    """Per output edge, the clock bench's delay sigma against the unscaled filled delay sigma table at the
    bench's CLK slew and load up to the delay threshold, within the sigma bound of the bench's figure. A point
    off the table raises OffGrid. The table with its edges exchanged is judged as well: the check can tell a
    swap when that misses on either edge."""
    found = {}
    for edge in EDGES:
        other = "fall" if edge == "rise" else "rise"
        item = figures[edge]
        table = bilinear(slews, loads, tables[edge, "delay"], item["clk_slew"], item["load"])
        swapped = bilinear(slews, loads, tables[other, "delay"], item["clk_slew"], item["load"])
        limit = bound(item["sigma"], limits["bound_pct"], limits["bound_ps"])
        found[edge] = {"bench": item["sigma"], "table": table, "error": table - item["sigma"], "limit": limit,
                       "swapped_error": swapped - item["sigma"], "slew": item["clk_slew"], "load": item["load"],
                       "samples": item["samples"]}
    found["swap_caught"] = any(abs(found[edge]["swapped_error"]) > found[edge]["limit"] for edge in EDGES)
    return found


def clock_bench_arcs(spec):
    """The [sigma] arcs whose second simulation is a clock bench: every arc without a ring."""
    return [name for name in spec["sigma"]["arcs"] if name not in spec["sigma"]["ring_arcs"]]


def entry(label, item, miss):
    """(label, miss) when the item's error passes its limit, else (label, None)."""
    return label, miss if abs(item["error"]) > item["limit"] else None


def clock_bench_entries(spec, out=sys.stdout):
    """The clock bench of every whole CLK to Q and CLK to QN study against its filled table: per arc and edge,
    (CELL/ARC/EDGE, what missed or None). A missing or garbled bench record raises."""
    level = spec["sigma"]["level_nm"]
    corner = specification.corner(spec, spec["sigma"]["corner"])
    entries = []
    for name in clock_bench_arcs(spec):
        if not studied(spec, name, out):
            continue
        found = arc_figures(spec, name, "study", level)
        tables = filled_tables(spec, found.figures, found.nominal)
        figures = bench.clock_bench_figures(spec, found.arc.cell, corner["name"], level)
        check = clock_bench_comparison(figures, tables, corner["slew_index_ps"], corner["load_index_ff"], spec["sigma"])
        for edge in EDGES:
            item = check[edge]
            print(f"clock bench {name} {edge}: bench sigma {item['bench']:.4f} ps over {item['samples']} samples at "
                  f"{item['slew']:.2f} ps CLK slew and {item['load']:.3f} fF, filled table {item['table']:.4f} ps "
                  f"({100 * item['error'] / item['bench']:+.2f} %, limit {item['limit']:.4f} ps); exchanged edges "
                  f"{'would' if check['swap_caught'] else 'would not'} be caught", file=out)
            entries.append(entry(f"{name}/{edge}", item, f"clock bench: filled table {item['table']:.4f} ps, bench "
                                 f"sigma {item['bench']:.4f} ps at {item['slew']:.2f} ps and {item['load']:.3f} fF "
                                 f"({100 * item['error'] / item['bench']:+.1f} %, limit {item['limit']:.4f} ps)"))
    return entries


# LIBRARY TABLES
@dataclass
class LibrarySigma:
    arc: ArcName
    tables: dict                   # (edge, quantity) -> grid [slew][load] in ps, level factor applied
    factors: dict                  # edge -> level factor
    misses: list                   # what kept the arc out of the sigma library
    runs: list


def library_sigma(spec, out=sys.stdout):
    """The sigma tables of every arc with a study record at the specification's level: the filled tables times
    the level factor of their output edge, and each check point or ring check the arc missed."""
    level = spec["sigma"]["level_nm"]
    ring_missed = dict(ring_check_entries(spec, out)) if spec["sigma"]["ring_arcs"] else {}
    clock_missed = dict(clock_bench_entries(spec, out))
    found_all = {}
    for name in spec["sigma"]["arcs"]:
        if not studied(spec, name, out):
            continue
        found = arc_figures(spec, name, "study", level)
        runs = list(found.manifest.get("runs", []))
        factors = {edge: 1.0 for edge in EDGES}
        if name in spec["sigma"]["ring_arcs"]:
            driven_shard = shard_of(spec, name, level, "driven")
            driven_figures = surfaces(load_record(spec, driven_shard), ["op"])
            runs += (runner.read_manifest(record_folder(driven_shard)) or {}).get("runs", [])
            _, rows = ring_rows(spec, found.arc.cell, level)
            factors = {edge: level_factor(rows, spec["ring"]["elements"], driven_figures, edge)["factor"]
                       for edge in EDGES}
        misses = [f"{item['edge']} {item['quantity']} at check point {item['point']}: filled {item['filled']:.4f} ps, "
                  f"bench {item['measured']:.4f} ps (limit {item['limit']:.4f} ps)"
                  for item in check_point_misses(spec, found.figures, found.nominal)
                  if abs(item["error"]) > item["limit"]]
        misses += [f"{edge}: {ring_missed[f'{name}/{edge}']}" for edge in EDGES if ring_missed.get(f"{name}/{edge}")]
        misses += [f"{edge}: {clock_missed[f'{name}/{edge}']}" for edge in EDGES if clock_missed.get(f"{name}/{edge}")]
        tables = {key: [[value * factors[key[0]] for value in line] for line in grid]
                  for key, grid in filled_tables(spec, found.figures, found.nominal).items()}
        found_all[name] = LibrarySigma(found.arc, tables, factors, misses, sorted(set(runs)))
    return found_all


# COLLECTED FIGURES
@dataclass
class ArcFigures:
    arc: ArcName
    shard: Shard
    record: dict
    figures: dict                  # (point, edge, quantity) -> spread
    nominal: dict                  # (edge, quantity) -> grid
    manifest: dict
    kept: list
    left_out: list                 # (sample, outcome)


def arc_figures(spec, name, grid, level):
    shard, record, figures, nominal = arc_inputs(spec, ArcName.parse(name), grid, level)
    kept, left_out = kept_samples(record)
    return ArcFigures(shard.arc_name, shard, record, figures, nominal, runner.read_manifest(record_folder(shard)) or {},
                      kept, left_out)


def ring_rows(spec, cell_name, level):
    shard = ring.Shard(cell_name, spec["sigma"]["corner"], level)
    rows = ring.load_rows(shard)
    if not rows:
        raise ToolFailure(f"no ring record {shard.name}")
    return shard, rows


def ring_check_entries(spec, out=sys.stdout):
    """The ring check of every ring arc, the driven bench at the operating point against ring element 0: per
    arc and edge, (CELL/ARC/EDGE, what missed or None)."""
    entries = []
    level = spec["sigma"]["level_nm"]
    for name in spec["sigma"]["ring_arcs"]:
        driven = load_record(spec, shard_of(spec, name, level, "driven"))
        ring_shard, rows = ring_rows(spec, ArcName.parse(name).cell, level)
        check = ring_check(rows, driven, spec["sigma"])
        for edge in EDGES:
            item = check[edge]
            print(f"ring check {name} {edge}: driven bench {item['bench']:.4f} ps at the operating point, ring "
                  f"element 0 {item['ring']:.4f} ps over {check['samples']} samples (limit {item['limit']:.4f} ps); "
                  f"edges {check['separation']:.4f} ps apart, so a swap "
                  f"{'would' if check['swap_caught'] else 'would not'} be caught", file=out)
            entries.append(entry(f"{name}/{edge}", item, f"ring check: driven bench sigma {item['bench']:.4f} ps at "
                                 f"the operating point, ring element 0 {item['ring']:.4f} ps "
                                 f"({100 * item['error'] / item['ring']:+.1f} %, limit {item['limit']:.4f} ps)"))
    return entries


MISS_PREFIX = "sigma:"


def listed_misses(rows):
    """Arcs and edges on the pending list as check-point misses, keyed CELL/ARC/EDGE."""
    return {key[len(MISS_PREFIX):]: reason for key, reason in rows if key.startswith(MISS_PREFIX)}


def miss_verdicts(entries, listed):
    """Problems from the judged (CELL/ARC/EDGE, what missed or None) entries of the check points and the ring
    check. An arc and edge that misses must stand on the pending list as sigma:CELL/ARC/EDGE, and a listed
    one that meets every check, or that no check judged, must leave it."""
    judged, missed, problems = set(), set(), []
    for label, miss in entries:
        judged.add(label)
        if miss is None:
            continue
        missed.add(label)
        if label not in listed:
            problems.append(f"{label} {miss}, and it is not on the pending list")
    problems += [f"{label} is listed as a sigma miss but meets every check; take it off the pending list"
                 for label in sorted(set(listed) & judged - missed)]
    problems += [f"{label} is listed as a sigma miss but no check judged it" for label in sorted(set(listed) - judged)]
    return problems


def check_point_entries(spec, out=sys.stdout):
    """Every studied arc's fill at the check points against its bench: per arc, edge and quantity,
    (CELL/ARC/EDGE, what missed or None). The ring arcs must have a study; the others are judged once
    theirs exists."""
    entries = []
    for name in spec["sigma"]["arcs"]:
        if not studied(spec, name, out):
            continue
        found = arc_figures(spec, name, "study", spec["sigma"]["level_nm"])
        for item in check_point_misses(spec, found.figures, found.nominal):
            print(f"check point {name} {item['edge']} {item['quantity']} at {item['point']}: filled {item['filled']:.4f} ps, "
                  f"bench {item['measured']:.4f} ps ({100 * item['error'] / item['measured']:+.2f} %, limit "
                  f"{item['limit']:.4f} ps)", file=out)
            entries.append(entry(f"{name}/{item['edge']}", item, f"check point {item['quantity']} at {item['point']}: "
                                 f"filled {item['filled']:.4f} ps, bench {item['measured']:.4f} ps "
                                 f"({100 * item['error'] / item['measured']:+.1f} %, limit {item['limit']:.4f} ps)"))
    return entries


def miss_problems(spec, listed, out=sys.stdout):
    """The check points, the ring check and the clock bench of every studied arc, judged against the listed
    misses."""
    return miss_verdicts(check_point_entries(spec, out) + ring_check_entries(spec, out)
                         + clock_bench_entries(spec, out), listed)


def zero_gate(spec, out=sys.stdout):
    """The sigma-0 shard of every arc, and of every pilot arc's whole grid, against the written tables."""
    problems = []
    shards = [shard_of(spec, name, 0.0) for name in spec["sigma"]["arcs"]]
    shards += [shard_of(spec, name, 0.0, "pilot") for name in spec["sigma"]["pilot_arcs"]]
    for shard in shards:
        cell, arc = arc_of(spec, shard.arc_name)
        try:
            record = load_record(spec, shard)
            nominal = nominal_tables(cell, arc, shard.corner)
        except (ToolFailure, nldm.RecordError) as error:
            problems.append(f"{shard.name}: {error}")
            continue
        problems += zero_problems(spec, shard, record, nominal, out)
    return problems


def operating_delays(spec, out=sys.stdout):
    """The sigma-0 bench at each ring arc's operating point beside the ring's own DUT delay there, per edge."""
    found = []
    for name in spec["sigma"]["ring_arcs"]:
        arc_name = ArcName.parse(name)
        record = load_record(spec, Shard(arc_name.cell, arc_name.arc, spec["sigma"]["corner"], 0.0))
        operating = read_operating_point(arc_name.cell, spec["sigma"]["corner"])
        row = record[0]["op"]
        if row["outcome"] != "ok":
            raise ToolFailure(f"{name}: the sigma-0 bench at the operating point is {row['outcome']}")
        for edge in EDGES:
            bench = row[f"{edge}_delay_ps"]
            in_ring = operating[f"dut_{edge}_ps"]
            found.append({"arc": name, "edge": edge, "bench": bench, "ring": in_ring,
                          "difference_pct": 100 * (bench - in_ring) / in_ring})
            print(f"operating point {name} {edge}: sigma-0 bench {bench:.3f} ps, in the ring {in_ring:.3f} ps "
                  f"({found[-1]['difference_pct']:+.2f} %)", file=out)
    return found


def operating_problems(spec, out=sys.stdout):
    """The sigma-0 bench at each operating point against the ring's DUT delay there, and each operating point
    against the ring inputs it was taken under."""
    limit = spec["sigma"]["operating_pct"]
    problems = []
    for name in spec["sigma"]["ring_arcs"]:
        cell_name = ArcName.parse(name).cell
        recorded = read_operating_point(cell_name, spec["sigma"]["corner"]).get("ring_inputs")
        current = ring.input_hash(spec, cell_name, spec["sigma"]["corner"])
        if recorded != current:
            problems.append(f"{cell_name}: the operating point was taken under ring inputs {recorded}, now {current}")
    return problems + [f"{item['arc']} {item['edge']}: the sigma-0 bench at the operating point gives {item['bench']:.3f} ps, the "
            f"ring {item['ring']:.3f} ps ({item['difference_pct']:+.2f} %, limit {limit} %)"
            for item in operating_delays(spec, out) if abs(item["difference_pct"]) > limit]


# RERUNS
def rerun_point(spec, shard, sample, point_name, label):
    """One sample of a shard at one of its points, in a run folder of its own."""
    chosen = [point for point in points(spec, shard) if point.name == point_name]
    if not chosen:
        raise ToolFailure(f"{shard.name} has no point {point_name}")
    simulation = functools.partial(simulate, points_=chosen)
    return runner.work(simulation, spec, shard, sample, f"{label}-{shard.name.replace('/', '_')}")[0]


def rerun_differences(fresh, recorded, limits, where):
    if fresh["outcome"] != recorded["outcome"]:
        return [f"{where}: outcome {fresh['outcome']!r}, recorded {recorded['outcome']!r}"]
    if fresh["outcome"] != "ok":
        return []
    problems = []
    for key in FIGURES:
        limit = max(limits["nominal_rerun_pct"] / 100 * abs(recorded[key]), limits["nominal_rerun_ps"])
        if abs(fresh[key] - recorded[key]) > limit:
            problems.append(f"{where} {key}: rerun {fresh[key]:.4f} ps, recorded {recorded[key]:.4f} ps (limit {limit:.4f} ps)")
    return problems


def ci_rerun(spec, profile="ci", jobs=None, out=sys.stdout):
    """Rerun the profile's sigma points against the records; other tools or other inputs stop the rerun."""
    from concurrent.futures import ProcessPoolExecutor

    wanted = spec["profiles"][profile].get("sigma_points")
    if not wanted:
        return [f"profile {profile} lists no sigma_points"]
    tools = spice.versions(str(expand(spec["kit"]["osdi"])))
    problems, work = [], []
    for entry in wanted:
        try:
            shard = Shard.parse(entry["shard"])
            check_shard(spec, shard)
            record = load_record(spec, shard)
        except (ValueError, ToolFailure) as error:
            problems.append(f"{entry['shard']}: {error}")
            continue
        manifest = runner.read_manifest(record_folder(shard)) or {}
        if manifest.get("versions") != tools:
            return problems + [f"{shard.name}: recorded under {manifest.get('versions')}, rerun under {tools}"]
        inputs = input_hash(spec, shard)
        if manifest.get("input_hash") != inputs:
            return problems + [f"{shard.name}: recorded with sigma inputs {manifest.get('input_hash')}, now {inputs}"]
        recorded = record.get(entry["sample"], {}).get(entry["point"])
        if recorded is None:
            problems.append(f"{shard.name} sample {entry['sample']} point {entry['point']}: not in the record")
            continue
        work.append((shard, entry["sample"], entry["point"], recorded))
    results = []
    with ProcessPoolExecutor(max_workers=jobs or max(1, min(len(work), len(os.sched_getaffinity(0))))) as pool:
        futures = [pool.submit(rerun_point, spec, shard, sample, point, f"sigmaci{os.getpid()}")
                   for shard, sample, point, _ in work]
        for future in futures:
            try:
                results.append(future.result())
            except ToolFailure as failure:
                results.append(failure)
    cpu = 0.0
    for (shard, sample, point, recorded), fresh in zip(work, results):
        where = f"{shard.name} sample {sample} point {point}"
        if isinstance(fresh, ToolFailure):
            problems.append(f"{where}: {fresh}")
            continue
        cpu += fresh["cpu_s"]
        problems += rerun_differences(dict(fresh["points"][0]), recorded, spec["limits"], where)
    print(f"sigma rerun: {len(work)} points, {cpu:.1f} CPU-s of ngspice", file=out)
    return problems


def build_problems(spec, profile, rows, out=sys.stdout):
    """What the build holds the sigma benches to, with the pending list's rows. A part that crashes or cannot
    read its records fails with its message."""
    from . import sigma_half_step

    listed = listed_misses(rows)
    parts = (("sigma 0", lambda: zero_gate(spec, out)),
             ("studies not whole", lambda: unstudied_problems(spec, rows, out)),
             ("operating point", lambda: operating_problems(spec, out)),
             ("pilot fill", lambda: pilot_problems(spec, out)),
             ("check points and ring check", lambda: miss_problems(spec, listed, out)),
             ("separate deck", lambda: separate_problems(spec, out)),
             ("rerun", lambda: ci_rerun(spec, profile, out=out)),
             ("half step", lambda: sigma_half_step.half_step_problems(spec, out)),
             ("half-step rerun", lambda: sigma_half_step.ci_problems(spec, out)))
    problems = []
    for name, part in parts:
        try:
            problems += [f"{name}: {problem}" for problem in part()]
        except Exception as error:  # a crash or a missing record fails the build with its message
            problems.append(f"{name}: {type(error).__name__}: {error}")
    return problems



# REPORT
def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def _point_label(corner, name):
    if name == "op":
        return "op"
    i, j = map(int, name.split("_"))
    return f"({corner['slew_index_ps'][i]:g}, {corner['load_index_ff'][j]:g})"


def _runs(manifest):
    return ", ".join(manifest.get("runs", [])) or "none"


def _cpu_per_transient(found):
    """CPU seconds of ngspice per transient (one point of one sample, both output edges) over a record."""
    seconds = [float(row["cpu_s"]) for by_point in found.record.values() for row in by_point.values()]
    return sum(seconds) / len(seconds)


def grid_label(grid):
    return f"{{{', '.join(map(str, grid[0]))}}} x {{{', '.join(map(str, grid[1]))}}}"


def histograms(path, pilot_errors, cv_tables, grid):
    """Fill error over the pilot points off the sub-grid, and the CV over the filled table of each arc."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(11, 3.6))
    for label, errors in pilot_errors.items():
        axes[0].hist(errors, bins=20, histtype="step", label=label)
    axes[0].set_xlabel("filled - pilot sigma, % of the pilot sigma", fontsize=8)
    axes[0].set_title(f"Delay fill from the sub-grid {grid} at the pilot points off it", fontsize=8)
    for label, values in cv_tables.items():
        axes[1].hist(values, bins=20, histtype="step", label=label)
    axes[1].set_xlabel("CV of the filled delay sigma over the 7 x 7 table, %", fontsize=8)
    axes[1].set_title("CV across the table, before the level factor", fontsize=8)
    for axis in axes:
        axis.set_ylabel("count", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
    figure.suptitle("Generated by opvar report from the records under results/sigma/", fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def report(spec, corner_name=None, out_root=None):
    """reports/CORNER/sigma.md and sigma_histograms.png from the sigma records."""
    corner_name = corner_name or spec["sigma"]["corner"]
    if corner_name != spec["sigma"]["corner"]:
        return []
    corner = specification.corner(spec, corner_name)
    level = spec["sigma"]["level_nm"]
    sigma_spec = spec["sigma"]
    folder = Path(out_root or REPORTS) / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    runs = set()
    sink = io.StringIO()                # the checks' own lines; the report takes their figures
    out = [f"# Sigma benches at {corner_name}, {level:g} nm", ""]
    body = []

    # OPERATING POINTS
    rows = []
    delays = {(item["arc"], item["edge"]): item for item in operating_delays(spec, sink)}
    for name in sigma_spec["ring_arcs"]:
        arc_name = ArcName.parse(name)
        record = read_operating_point(arc_name.cell, corner_name)
        runs.add(record["run_id"])
        load = operating_bench_point(record).load
        for edge in EDGES:
            item = delays[name, edge]
            rows.append([name, edge, f"{record[f'slew_{edge}_ps']:.2f}", f"{record[f'load_{edge}_ff']:.4f}", f"{load:.4f}",
                         f"{item['ring']:.3f}", f"{item['bench']:.3f}", f"{item['difference_pct']:+.2f}", record["run_id"]])
    body += ["## Operating points", "",
             "Each ring cell's DUT in its sigma-0 ring, element 0, averaged over the five settings that hold it "
             "(`opvar study operating`). The slew is the DUT input's, 10 to 90 %; the load is the charge into the "
             "inverter input from the DUT input's crossing of VDD / 2 to the output's, over the voltage the output "
             "moved. One capacitor serves both edges, so the bench takes the mean of the two loads. The last columns "
             "give the ring's own DUT delay and the sigma-0 bench at the operating point, whose ramp stands for the "
             f"ring's inverter-driven edge; the limit is {sigma_spec['operating_pct']} %.", "",
             _table(["Arc", "Output edge", "Input slew (ps)", "Load to the threshold (fF)", "Bench load (fF)",
                     "Ring DUT delay (ps)", "Bench delay (ps)", "Bench - ring (%)", "Run"], rows), ""]

    # SIGMA 0
    zero_lines = []
    for shard in [shard_of(spec, name, 0.0) for name in sigma_spec["arcs"]] + \
                 [shard_of(spec, name, 0.0, "pilot") for name in sigma_spec["pilot_arcs"]]:
        cell, arc = arc_of(spec, shard.arc_name)
        record = load_record(spec, shard)
        runs.update((runner.read_manifest(record_folder(shard)) or {}).get("runs", []))
        problems, summary = zero_figures(spec, shard, record, nominal_tables(cell, arc, corner_name))
        for top in summary:
            zero_lines.append([f"`{shard.name}`", top["edge"], top["quantity"], f"{top['error']:+.3f}",
                               f"{top['written']:.3f}", _point_label(corner, top["point"]), f"{top['limit']:.3f}",
                               top["count"], "pass" if not problems else "FAIL"])
    body += ["## Sigma 0 against the written tables", "",
             f"Every arc's bench at sigma 0 against the 0.50 V nominal records at every grid point it runs, limit "
             f"{sigma_spec['zero_pct']} % or {sigma_spec['zero_ps']} ps. The worst point per edge and quantity; points "
             "are (slew ps, load fF).", "",
             _table(["Shard", "Output edge", "Quantity", "Worst bench - written (ps)", "Written (ps)", "At",
                     "Limit (ps)", "Points", "Result"], zero_lines), ""]

    # PILOT
    pilot_rows, pilot_errors = [], {}
    chosen_grid = sub_grid(spec)
    grids = [sub_grid(spec, entry) for entry in sigma_spec.get("compared_sub_grids", [])] + [chosen_grid]
    for name in sigma_spec["pilot_arcs"]:
        found = arc_figures(spec, name, "pilot", level)
        runs.update(found.manifest.get("runs", []))
        for grid in grids:
            table = pilot_table(spec, found.arc, found.figures, found.nominal, grid)
            for edge in EDGES:
                for quantity in QUANTITIES:
                    chosen = chosen_fill(spec, quantity) if grid == chosen_grid else None
                    for mode in FILL_MODES:
                        for scale in FILL_AXES:
                            top = table[edge, quantity, mode, scale]
                            inside = all(abs(item["error"]) <= item["limit"] for item in top["errors"])
                            pilot_rows.append([name, grid_label(grid), edge, quantity, mode, scale,
                                               "yes" if (mode, scale) == chosen else "", f"{top['error']:+.4f}",
                                               f"{100 * top['error'] / top['measured']:+.2f}",
                                               _point_label(corner, f"{top['point'][0]}_{top['point'][1]}"),
                                               f"{top['limit']:.4f}", "yes" if inside else "no"])
                            if (mode, scale) == chosen and quantity == "delay":
                                pilot_errors[f"{found.arc.cell.split('_')[0]} {edge}"] = [
                                    100 * item["error"] / item["measured"] for item in top["errors"]]
        pilot_note = f"{len(found.kept)} samples, {len(found.left_out)} left out" + (
            f" ({', '.join(f'{s} {o}' for s, o in found.left_out)})" if found.left_out else "")
        pilot_rows.append([name, "", "", "", "", "", "", "", "", pilot_note, "", f"runs {_runs(found.manifest)}"])
    body += ["## Pilot", "",
             f"{sigma_spec['pilot_samples']} paired samples on the whole 7 x 7 grid. Each fill is built from a "
             f"sub-grid and compared with the pilot's own sigma at every point off it, limit "
             f"{sigma_spec['pilot_share']:g} of {sigma_spec['bound_pct']} % or {sigma_spec['bound_ps']} ps. The fill "
             "interpolates the sigma or its ratio to the nominal table (cv), bilinear on the index values or on their "
             "logarithms. The worst point of each; 'Chosen' marks the fill the specification takes on its sub-grid. "
             "A sub-grid is given as its slew positions by its load positions.", "",
             _table(["Arc", "Sub-grid", "Output edge", "Quantity", "Fill", "Axes", "Chosen", "Worst filled - pilot (ps)",
                     "(%)", "At", "Limit (ps)", "Every point within"], pilot_rows), ""]

    # STUDY
    surface_parts, level_rows, check_rows, ring_rows_, cv_tables, cost_rows, driven_rows = [], [], [], [], {}, [], []
    own_rows, clock_rows = [], []
    for name in sigma_spec["arcs"]:
        if not studied(spec, name, sink):
            held, wanted, _ = study_progress(spec, shard_of(spec, name, level))
            surface_parts += [f"### `{shard_of(spec, name, level).name}`", "",
                              f"{held} of {wanted} samples recorded; the study is not whole, so it feeds no table.", ""]
            continue
        found = arc_figures(spec, name, "study", level)
        runs.update(found.manifest.get("runs", []))
        left = (f"{len(found.left_out)} left out: " + ", ".join(f"{s} ({o})" for s, o in found.left_out)
                if found.left_out else "none left out")
        lines = []
        for point in points(spec, found.shard):
            for edge in EDGES:
                d, s = found.figures[point.name, edge, "delay"], found.figures[point.name, edge, "slew"]
                where = _point_label(corner, point.name)
                lines.append([where, edge, f"{d['mean']:.3f}", f"{d['sigma']:.4f} ({d['low']:.4f} to {d['high']:.4f})",
                              f"{d['cv']:.3f}", f"{s['mean']:.3f}", f"{s['sigma']:.4f} ({s['low']:.4f} to {s['high']:.4f})",
                              f"{s['cv']:.3f}"])
        surface_parts += [f"### `{found.shard.name}`", "",
                          f"{len(found.kept)} samples valid at every point, {left}; runs {_runs(found.manifest)}.", "",
                          _table(["Point (ps, fF)", "Output edge", "Delay mean (ps)", "Delay sigma (ps, 95 % interval)",
                                  "Delay CV (%)", "Slew mean (ps)", "Slew sigma (ps, 95 % interval)", "Slew CV (%)"],
                                 lines), ""]
        cost_rows.append([name, f"{_cpu_per_transient(found):.2f}", len(found.record), len(points(spec, found.shard))])

        ring_arc = name in sigma_spec["ring_arcs"]
        factors = {edge: 1.0 for edge in EDGES}
        if ring_arc:
            ring_shard, rows = ring_rows(spec, found.arc.cell, level)
            ring_manifest = runner.read_manifest(ring.record_folder(ring_shard)) or {}
            driven_shard = shard_of(spec, name, level, "driven")
            driven = load_record(spec, driven_shard)
            runs.update((runner.read_manifest(record_folder(driven_shard)) or {}).get("runs", []))
            driven_figures = surfaces(driven, ["op"])
            for edge in EDGES:
                item = level_factor(rows, spec["ring"]["elements"], driven_figures, edge)
                factors[edge] = item["factor"]
                level_rows.append([name, edge, f"{item['ring']:.4f} ({item['ring_low']:.4f} to {item['ring_high']:.4f})",
                                   f"{item['element0']:.4f}", f"{item['bench']:.4f}", f"{item['factor']:.4f}",
                                   f"{item['ring'] / item['element0']:.4f}", f"{item['element0'] / item['bench']:.4f}",
                                   f"`{ring_shard.name}`, runs {', '.join(ring_manifest.get('runs', []))}"])
        else:
            readback = grid_point(corner, *sigma_spec["readback_point"])
            for edge in EDGES:
                d = found.figures[readback.name, edge, "delay"]
                own_rows.append([name, edge, _point_label(corner, readback.name),
                                 f"{d['sigma']:.4f} ({d['low']:.4f} to {d['high']:.4f})",
                                 f"{100 * (d['high'] - d['sigma']) / d['sigma']:+.1f} / "
                                 f"{100 * (d['low'] - d['sigma']) / d['sigma']:+.1f}", len(found.kept)])

        tables = filled_tables(spec, found.figures, found.nominal)
        for edge in EDGES:
            for quantity in QUANTITIES:
                grid = tables[edge, quantity]
                lines = [[f"{corner['slew_index_ps'][i]:g}"] + [f"{value:.4f}" for value in grid[i]] for i in range(len(grid))]
                surface_parts += [f"Filled {quantity} sigma, {edge}, ps, before the level factor {factors[edge]:.4f} "
                                  f"({'x'.join(chosen_fill(spec, quantity))}):", "",
                                  _table(["Slew (ps) \\ load (fF)"] + [f"{value:g}" for value in corner["load_index_ff"]],
                                         lines), ""]
            cv_tables[f"{found.arc.cell.split('_')[0]} {edge}"] = [
                100 * tables[edge, "delay"][i][j] / found.nominal[edge, "delay"][i][j]
                for i in range(len(corner["slew_index_ps"])) for j in range(len(corner["load_index_ff"]))]

        for item in check_point_misses(spec, found.figures, found.nominal):
            inside = abs(item["error"]) <= item["limit"]
            check_rows.append([name, item["edge"], item["quantity"],
                               _point_label(corner, f"{item['point'][0]}_{item['point'][1]}"), f"{item['filled']:.4f}",
                               f"{item['measured']:.4f}", f"{100 * item['error'] / item['measured']:+.2f}",
                               f"{item['limit']:.4f}", "pass" if inside else "miss"])
        if not ring_arc:
            check = clock_bench_comparison(bench.clock_bench_figures(spec, found.arc.cell, corner_name, level),
                                           tables, corner["slew_index_ps"], corner["load_index_ff"], sigma_spec)
            bench_runs = bench.clock_bench_runs(found.arc.cell, corner_name, level)
            runs.update(bench_runs)
            for edge in EDGES:
                item = check[edge]
                clock_rows.append([name, edge, item["samples"], f"{item['slew']:.2f}", f"{item['load']:.3f}",
                                   f"{item['bench']:.4f}", f"{item['table']:.4f}", f"{100 * item['error'] / item['bench']:+.2f}",
                                   f"{item['limit']:.4f}", "pass" if abs(item["error"]) <= item["limit"] else "miss",
                                   "yes" if check["swap_caught"] else "no", ", ".join(bench_runs)])
            continue
        compared = driven_comparison(rows, found.record, driven)
        for edge in EDGES:
            item = compared[edge]
            driven_rows.append([name, edge, compared["samples"], f"{item['ramp']['mean']:.3f} / {item['ramp']['sigma']:.4f}",
                                f"{item['driven']['mean']:.3f} / {item['driven']['sigma']:.4f}",
                                f"{item['ring']['mean']:.3f} / {item['ring']['sigma']:.4f}",
                                f"{100 * (item['ramp']['sigma'] - item['ring']['sigma']) / item['ring']['sigma']:+.1f}",
                                f"{100 * (item['driven']['sigma'] - item['ring']['sigma']) / item['ring']['sigma']:+.1f}"])
        check = ring_check(rows, driven, sigma_spec)
        for edge in EDGES:
            item = check[edge]
            ring_rows_.append([name, edge, check["samples"], f"{item['bench']:.4f}", f"{item['ring']:.4f}",
                               f"{100 * item['error'] / item['ring']:+.2f}", f"{item['limit']:.4f}",
                               "pass" if abs(item["error"]) <= item["limit"] else "FAIL",
                               f"{check['separation']:.4f}", "yes" if check["swap_caught"] else "no"])

    body += ["## Surfaces", "",
             "Per arc and point, the mean, the sigma (ddof 1) with its 95 % chi-square interval and the CV of "
             "the delay (50 % to 50 %) and of the output slew (10 to 90 %), over the samples valid at every point. "
             "Points are (slew ps, load fF); op is the ring's operating point. Below each arc, its filled tables "
             f"over the whole grid, from the sub-grid {grid_label(chosen_grid)}, before the level factor.", ""] + surface_parts
    body += ["## Level", "",
             "The pooled in-ring DUT sigma of the ring shard (every element, every valid sample, with its 95 % "
             "interval) over the driven bench's delay sigma at the operating point, which holds ring element 0's "
             "draws. The whole table of an edge, delay and slew, takes this factor. It is the product of two parts, "
             "given beside it: the pooled sigma over ring element 0's own in-ring sigma, which is the sampling of "
             "element 0's 100 draws, and element 0's in-ring sigma over the driven bench's, which is what the ring "
             "check holds to 10 %.", "",
             _table(["Arc", "Output edge", "Ring pooled sigma (ps)", "Ring element 0 sigma (ps)",
                     "Driven bench sigma at op (ps)", "Level factor", "Pooled / element 0", "Element 0 / driven bench",
                     "Ring record"], level_rows), ""]
    body += ["## Own level", "",
             "The latches' CLK to Q and the flip-flops' CLK to QN have no ring, so their tables keep the bench's own "
             "level, element 0's 100 draws, and the level factor is 1. Its sampling error is the chi-square interval "
             "of the bench sigma, given here at the readback point as the sigma with its 95 % interval and that "
             "interval's reach above and below it.", "",
             _table(["Arc", "Output edge", "Point (ps, fF)", "Delay sigma (ps, 95 % interval)", "Interval (%)",
                     "Samples"], own_rows), ""]
    body += ["## Check points", "",
             f"The unscaled fill against the bench at the two points the fill never uses, limit {sigma_spec['bound_pct']} % "
             f"or {sigma_spec['bound_ps']} ps. A miss stands on the pending list by arc and edge, and its cell stays "
             "out of the sigma library.", "",
             _table(["Arc", "Output edge", "Quantity", "Point", "Filled (ps)", "Bench (ps)", "Filled - bench (%)",
                     "Limit (ps)", "Result"], check_rows), ""]
    body += ["## Ring check", "",
             f"The driven bench's delay sigma at the operating point against the in_0 to q_0 sigma of ring element 0 "
             f"over the same samples, limit {sigma_spec['bound_pct']} % or {sigma_spec['bound_ps']} ps. The driven "
             f"bench puts the ring's own driver in front of the measured pin (INVx1 at drawn lengths, its input ramp "
             f"{sigma_spec['driver_slew_ps']} ps, an on switch and an off switch on each side), so that the DUT sees "
             "the edge it sees in the ring. 'Edges apart' is how far the ring's rise and fall sigmas lie apart. The "
             "check can tell exchanged edges only when that exceeds the limit of either edge, because a bench that "
             "matched the ring with its edges exchanged would then miss.", "",
             _table(["Arc", "Output edge", "Samples", "Driven bench sigma (ps)", "Ring element 0 sigma (ps)",
                     "Driven - ring (%)", "Limit (ps)", "Result", "Edges apart (ps)", "Could tell a swap"], ring_rows_), ""]
    body += ["## Clock bench", "",
             "The second simulation of the CLK to Q and CLK to QN tables: the cell's clock bench, an ideal ramp of "
             f"{spec['bench']['driver_slew_ps'][corner_name]} ps into INVx1 on CLK and four INVx1 on the output, on the "
             "same draws (`opvar study bench`). Its delay sigma per output edge is compared with the unscaled filled "
             "table at the bench's mean CLK slew and mean load up to the delay threshold, limit "
             f"{sigma_spec['bound_pct']} % or {sigma_spec['bound_ps']} ps. 'Could tell a swap' says whether the table "
             "with its edges exchanged would miss on either edge.", "",
             _table(["Arc", "Output edge", "Samples", "CLK slew (ps)", "Load (fF)", "Bench sigma (ps)",
                     "Filled table (ps)", "Table - bench (%)", "Limit (ps)", "Result", "Could tell a swap",
                     "Bench runs"], clock_rows), ""]
    body += ["## Straight ramp against the ring's driver", "",
             "The tables take the straight ramp of the nominal tables, which is the library's input waveform. The "
             "ring's switch-driven edge bends under the DUT's own input current, and for the clock gates that adds "
             "about a quarter to the sigma. Mean / sigma of the DUT delay from the pin's 50 % crossing, in ps, at "
             "the operating point over the samples valid in all three.", "",
             _table(["Arc", "Output edge", "Samples", "Straight ramp", "Ring driver", "Ring element 0",
                     "Ramp - ring, sigma (%)", "Driver - ring, sigma (%)"], driven_rows), ""]
    separate_rows = []
    separate_point = grid_point(corner, *sigma_spec["separate_point"])
    for name in sigma_spec["separate_arcs"]:
        if not studied(spec, name, sink):
            continue
        separate_shard = shard_of(spec, name, level, "separate")
        separate = load_record(spec, separate_shard)
        runs.update((runner.read_manifest(record_folder(separate_shard)) or {}).get("runs", []))
        found = separate_comparison(load_record(spec, shard_of(spec, name, level)), separate, separate_point.name)
        for edge in EDGES:
            for quantity in QUANTITIES:
                item = found[edge, quantity]
                limit = bound(item["separate"], sigma_spec["bound_pct"], sigma_spec["bound_ps"])
                separate_rows.append([name, edge, quantity, found["samples"], f"{item['bench']:.4f}",
                                      f"{item['separate']:.4f}", f"{100 * item['error'] / item['separate']:+.2f}",
                                      f"{limit:.4f}", "pass" if abs(item["error"]) <= limit else "FAIL"])
    body += ["## Separate deck", "",
             f"The second simulation of a table point's sigma: the point ({separate_point.slew_rise:g} ps, "
             f"{separate_point.load:g} fF) on the nominal tables' own deck, one transient per output edge from an "
             "operating point of its own, with each sample's DUT lengths, against the study bench on the same draws, "
             f"limit {sigma_spec['bound_pct']} % or {sigma_spec['bound_ps']} ps.", "",
             _table(["Arc", "Output edge", "Quantity", "Samples", "Bench sigma (ps)", "Nominal deck sigma (ps)",
                     "Bench - deck (%)", "Limit (ps)", "Result"], separate_rows), ""]
    from . import sigma_half_step

    body += sigma_half_step.report_section(spec) + [""]
    body += ["## Cost", "",
             "CPU seconds of ngspice per transient (one point of one sample, both output edges), from the rows of "
             "each study record.", "",
             _table(["Arc", "CPU-s per transient", "Samples", "Points"], cost_rows), ""]
    body += ["![fill error and CV over the table](sigma_histograms.png)", ""]

    histograms(folder / "sigma_histograms.png", pilot_errors, cv_tables, grid_label(chosen_grid))
    out.append(f"Generated by `opvar report` from the records under `results/sigma/` and `results/ring/`, runs "
               f"{', '.join(sorted(runs))}.")
    out += ["", "The measured pin takes the delay table's straight ramp up and then down in one transient, the "
                "output drives a capacitor, and only the DUT's lengths vary, with the draws of ring element 0 in the "
                "ring sample of the same index. A sample with no output edge at some point is a circuit outcome, left "
                "out of every figure by index and counted.", ""]
    path = folder / "sigma.md"
    path.write_text("\n".join(out + body).rstrip() + "\n")
    return [path, folder / "sigma_histograms.png"]


# COMMANDS
def register_study(studies):
    parser = studies.add_parser("sigma", help="run a sigma bench shard and append its rows under results/sigma")
    parser.add_argument("--shard", required=True, help="CELL/ARC/CORNER/sSIGMA, with -pilot for the whole grid")
    parser.add_argument("--samples", type=int, default=None,
                        help="samples 0..N-1 (default 1 at sigma 0, else [sigma] samples or pilot_samples)")
    parser.add_argument("--jobs", type=int, default=1, help="local worker processes")
    parser.add_argument("--restamp", action="store_true",
                        help="rerun the last sample of a record taken under an older input hash and, when it "
                             "reproduces, give the record the current hash")
    parser.add_argument("--no-progress", action="store_true")
    parser.set_defaults(run=command_study, refuse=check_study)
    operating = studies.add_parser("operating", help="the ring's operating point of a ring cell's DUT, from its "
                                                     "sigma-0 ring with a probe on element 0")
    operating.add_argument("--cell", required=True)
    operating.add_argument("--corner", required=True)
    operating.set_defaults(run=command_operating, refuse=check_operating)


def check_study(args, spec):
    shard = arguments.held("--shard", args.shard, Shard.parse, args.shard)
    arguments.held("--shard", args.shard, check_shard, spec, shard)


def check_operating(args, spec):
    cells = [ArcName.parse(name).cell for name in arguments.section(spec, "sigma", "ring_arcs")]
    arguments.cell(spec, args.cell, cells, "the cells of [sigma] ring_arcs")


def command_study(args, spec):
    try:
        shard = Shard.parse(args.shard)
        if args.restamp:
            message, error = restamp(spec, shard)
            print(message or f"opvar study sigma: {error}", file=sys.stderr if error else sys.stdout)
            return 1 if error else 0
        written, error = study(spec, shard, args.samples, args.jobs, progress=not args.no_progress)
    except (ValueError, ToolFailure, KitError) as failure:
        print(f"opvar study sigma: {failure}", file=sys.stderr)
        return 1
    path = record_folder(shard) / "samples.csv"
    samples = {row["sample"] for row in runner.read_rows(path)}
    print(f"{shard.name}: {written} sample(s) written, {len(samples)} recorded")
    if error:
        print(f"opvar study sigma: {error}", file=sys.stderr)
        return 1
    return 0


def command_operating(args, spec):
    try:
        path, record = study_operating_point(spec, args.cell, args.corner)
    except (ToolFailure, KitError, specification.SpecError) as failure:
        print(f"opvar study operating: {failure}", file=sys.stderr)
        return 1
    print(f"{path}: " + ", ".join(f"{key} {record[key]:g}" for key in OPERATING_KEYS) + f"; {record['cpu_s']} CPU-s")
    return 0

"""Leakage in every latch state and passive pin energy, from ngspice, with their records."""

import itertools
import json
import math
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import liberty, spice
from .kit import BUILD, Kit, KitError, expand, index_subckts, read_text
from .nldm import RecordError, child_cpu, number, pwl, ramp_seconds, read_csv, transparent_level, write_csv
from .runner import git_commit, register_cell_study
from .spec import ROOT, SpecError, cell as spec_cell, corner as spec_corner, load as load_spec

RESULTS = ROOT / "results" / "leakage"
RUNS = ROOT / "build" / "runs" / "leakage"
KIT_DIR = BUILD
PS = 1e-12
NS = 1e-9
US = 1e-6
FF = 1e-15
PW = 1e-12
FJ = 1e-15
ENERGY_COLUMNS = ["pin", "edge", "when", "slew_ps", "energy_fj"]


class CheckError(RuntimeError):
    """A measured figure that misses its own check (settling, DC agreement, a state that did not hold)."""


# STATES
@dataclass(frozen=True)
class LatchPins:
    enable: str
    data: str
    output: str
    open_level: int


@dataclass(frozen=True)
class State:
    levels: tuple                  # (pin, 0 or 1) in enable, data, output order
    transparent: bool
    when: str

    def level(self, pin):
        return dict(self.levels)[pin]


def latch_pins(cell):
    open_level = transparent_level(cell)
    held = list(cell.get("held", {}))
    if len(held) != 1:
        raise KitError(f"{cell['name']}: a latch holds exactly one enable pin, the specification names {held}")
    return LatchPins(held[0], cell["input"], cell["output"], open_level)


def literal(pin, level):
    return pin if level else f"!{pin}"


def when_string(levels):
    return " & ".join(literal(pin, level) for pin, level in levels)


def when_holds(when, levels):
    """Truth of a conjunction of pin literals for the given levels; an unknown pin is an error."""
    levels = dict(levels)
    result = True
    for term in when.split("&"):
        term = term.strip()
        pin = term.lstrip("!")
        if pin not in levels:
            raise KitError(f"when {when!r} names {pin!r}, not one of {sorted(levels)}")
        result = result and bool(levels[pin]) != term.startswith("!")
    return result


def leakage_states(cell):
    """Every (enable, data, stored) combination the latch function allows; stored equals data while transparent."""
    pins = latch_pins(cell)
    states = []
    for enable, data, stored in itertools.product((1, 0), repeat=3):
        transparent = enable == pins.open_level
        if transparent and stored != data:
            continue
        levels = ((pins.enable, enable), (pins.data, data), (pins.output, stored))
        states.append(State(levels, transparent, when_string(levels)))
    return states


# PIN ENERGY CASES
@dataclass(frozen=True)
class EnergyCase:
    pin: str                       # input whose two edges are measured
    stored: int
    when: str
    edges: tuple                   # first and second measured edge

    @property
    def name(self):
        return f"{self.pin}_{'q' if self.stored else 'nq'}"


def energy_cases(cell):
    """Input edges that leave Q alone: the enable with data equal to the stored value, data while opaque."""
    pins = latch_pins(cell)
    closed = 1 - pins.open_level
    closing = "rise" if closed else "fall"
    opening = "fall" if closed else "rise"
    cases = []
    for stored in (1, 0):
        when = when_string(((pins.data, stored), (pins.output, stored)))
        cases.append(EnergyCase(pins.enable, stored, when, (closing, opening)))
    for stored in (1, 0):
        when = when_string(((pins.enable, closed), (pins.output, stored)))
        away = "fall" if stored else "rise"
        back = "rise" if stored else "fall"
        cases.append(EnergyCase(pins.data, stored, when, (away, back)))
    return cases


def energy_tables(cell):
    return [(case.pin, edge, case.when) for case in energy_cases(cell) for edge in case.edges]


# SETTINGS
def setting(spec, corner, key):
    if key not in spec.get("leakage", {}):
        raise SpecError(f"[leakage] has no {key}")
    value = spec["leakage"][key]
    if isinstance(value, dict):
        if corner["name"] not in value:
            raise SpecError(f"[leakage] {key} has no value for {corner['name']}")
        return value[corner["name"]]
    return value


def corner_settings(spec, corner):
    keys = ("load_ps", "edge_gap_ps", "setup_ramp_ps", "state_settle_ns", "state_max_step_ps", "tstep_ps",
            "quiet_settle_us", "quiet_window_us", "quiet_max_step_us", "quiet_tstep_ns", "energy_tail_ps",
            "energy_sample_ps", "energy_max_step_ps", "energy_ramp_steps", "settled_pct", "energy_settled_pct",
            "energy_settled_fj", "dc_agreement_pct", "level_margin")
    return {key: setting(spec, corner, key) for key in keys}


def supplies(cell):
    pins = latch_pins(cell)
    return ["vdd", pins.enable.lower(), pins.data.lower()]


def leakage_columns(cell):
    pins = latch_pins(cell)
    return ([pins.enable, pins.data, pins.output, "when"] + [f"{name}_pw" for name in supplies(cell)]
            + ["total_pw", "late_total_pw"])


def energy_columns(cell):
    return ENERGY_COLUMNS + [f"{name}_fj" for name in supplies(cell)] + ["late_energy_fj"]


# DECKS
def render(**context):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("opvar", "decks"),
                                     trim_blocks=True, lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    return environment.get_template("leakage.sp.j2").render(**context)


def deck_context(spec, cell_name, corner, title, sources, points, nodesets=(), method="gear"):
    """Deck values; gear by default, because trapezoidal integration rang by 0.3 uW at the long quiet steps."""
    cell = spec_cell(spec, cell_name)
    load = corner["load_index_ff"][0] * FF
    return dict(cell=cell_name, title=title, corner=corner["name"], temp=corner["temp"], vdd=corner["vdd"],
                models=expand(spec["kit"]["models_dir"]) / corner["models"],
                netlist=(KIT_DIR / f"{cell_name}.sp").resolve(), ports=Kit.from_spec(spec).ports(cell_name),
                output=cell["output"], load=f"{load:.6g}",
                sources=[dict(pin=pin, value=value) for pin, value in sources],
                points=points, nodesets=list(nodesets), method=method)


def internal_nodes(cell_name):
    """Nodes of the cell's own subcircuit that are not ports, as ngspice names them under XDUT."""
    subckts = index_subckts(read_text(KIT_DIR / f"{cell_name}.sp"))
    if cell_name not in subckts:
        raise KitError(f"{KIT_DIR / cell_name}.sp holds no subcircuit {cell_name}")
    top = subckts[cell_name]
    ports = {port.lower() for port in top.ports}
    nodes = []
    for line in top.lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind in "nm":
            terminals = words[1:5]
        elif kind == "x":
            terminals = words[1:-1]
        elif kind in "eg":
            terminals = words[1:5]
        elif kind in "rclbvi":
            terminals = words[1:3]
        else:
            raise KitError(f"{cell_name}: element {words[0]} of an unknown kind")
        for node in terminals:
            node = node.lower()
            if node not in ports and node != "0" and node not in nodes:
                nodes.append(node)
    return [f"xdut.{node}" for node in nodes]


def state_timing(settings):
    """Set-up edges, the two times whose node voltages start an operating point, in seconds."""
    step = settings["state_max_step_ps"] * PS
    close = off_grid(settings["load_ps"] * PS, step)
    data = off_grid(settings["load_ps"] * PS + settings["edge_gap_ps"] * PS, step)
    settled_at = data + settings["setup_ramp_ps"] * PS + settings["state_settle_ns"] * NS
    late = data + settings["setup_ramp_ps"] * PS + 2 * settings["state_settle_ns"] * NS
    return dict(close=close, data=data, settled=settled_at, late=late)


def state_sources(cell, state, vdd, settings):
    """The latch loads the stored value while open, closes where the state is opaque, then data takes its level."""
    pins = latch_pins(cell)
    timing = state_timing(settings)
    ramp = settings["setup_ramp_ps"] * PS
    stored = state.level(pins.output)
    enable = [(timing["close"], ramp, state.level(pins.enable) * vdd)] if not state.transparent else []
    data = [(timing["data"], ramp, state.level(pins.data) * vdd)] if state.level(pins.data) != stored else []
    return [(pins.enable, pwl(pins.open_level * vdd, enable)), (pins.data, pwl(stored * vdd, data))]


def state_deck(spec, cell_name, corner, state):
    """Transient that sets the state; it returns the output level and every cell node at both times."""
    cell = spec_cell(spec, cell_name)
    settings = corner_settings(spec, corner)
    timing = state_timing(settings)
    nodes = internal_nodes(cell_name)
    measures = [f"st_out find s_out at={timing['settled']:.6g}"]
    for label in ("settled", "late"):
        measures += [f"{label[0]}n_{index} find v({node}) at={timing[label]:.6g}" for index, node in enumerate(nodes)]
    step = settings["state_max_step_ps"] * PS
    analysis = f"tran {settings['tstep_ps'] * PS:.6g} {timing['late'] + 10 * step:.6g} 0 {step:.6g}"
    point = dict(ramp="0", alters=[], analysis=analysis, prefix="s", measures=measures, prints=[])
    sources = state_sources(cell, state, corner["vdd"], settings)
    deck = render(**deck_context(spec, cell_name, corner, f"state {state.when}", sources, [point]))
    return deck, [line.split()[0] for line in measures], nodes


def constant_sources(cell, state, vdd):
    pins = latch_pins(cell)
    return [(pin, f"{state.level(pin) * vdd:g}") for pin in (pins.enable, pins.data)]


def operating_point_deck(spec, cell_name, corner, state, nodesets=()):
    """A DC operating point at the state's input levels, started from the nodesets when given."""
    cell = spec_cell(spec, cell_name)
    names = supplies(cell) + ["total", "out"]
    point = dict(ramp="0", alters=[], analysis="op", prefix="o", measures=[], prints=[f"o_{name}" for name in names])
    deck = render(**deck_context(spec, cell_name, corner, f"operating point {state.when}",
                                 constant_sources(cell, state, corner["vdd"]), [point],
                                 [(node, f"{value:.9g}") for node, value in nodesets]))
    return deck, [f"o_{name}" for name in names]


def quiet_deck(spec, cell_name, corner, state):
    """Transient at the constant inputs of a transparent state, averaged over two late windows."""
    if not state.transparent:
        raise KitError(f"the quiet transient needs a transparent state, not {state.when}")
    cell = spec_cell(spec, cell_name)
    settings = corner_settings(spec, corner)
    settle, window = settings["quiet_settle_us"] * US, settings["quiet_window_us"] * US
    if window < 20 * settings["quiet_max_step_us"] * US:
        raise KitError("the quiet window must hold at least 20 maximum steps")
    measures = [f"q_first avg s_total from={settle:.6g} to={settle + window:.6g}",
                f"q_late avg s_total from={2 * settle:.6g} to={2 * settle + window:.6g}",
                f"q_out avg s_out from={settle:.6g} to={settle + window:.6g}"]
    analysis = (f"tran {settings['quiet_tstep_ns'] * NS:.6g} {2 * settle + window:.6g} 0 "
                f"{settings['quiet_max_step_us'] * US:.6g}")
    point = dict(ramp="0", alters=[], analysis=analysis, prefix="s", measures=measures, prints=[])
    deck = render(**deck_context(spec, cell_name, corner, f"quiet transient {state.when}",
                                 constant_sources(cell, state, corner["vdd"]), [point]))
    return deck, [line.split()[0] for line in measures]


def off_grid(time, step):
    """Move an edge a third of a step off the maximum-step grid.

    An edge that starts exactly on the grid left ngspice with a 6e-25 s step at the
    breakpoint and aborted the DHLx1 pin energy transient at 0.70 V.
    """
    return time + step / 3


def energy_timing(settings, ramps):
    """Set-up close and the two measured edges for the longest ramp of the session, in seconds."""
    step = settings["energy_max_step_ps"] * PS
    load = settings["load_ps"] * PS
    gap = settings["edge_gap_ps"] * PS
    tail = settings["energy_tail_ps"] * PS
    if settings["energy_sample_ps"] >= settings["energy_tail_ps"]:
        raise KitError("the leakage sample must be shorter than the energy tail")
    longest = max(ramps)
    first = off_grid(load + gap, step)
    second = off_grid(load + 2 * gap + longest + 2 * tail, step)
    return dict(close=off_grid(load, step), first=first, second=second, tail=tail)


def energy_sources(cell, case, vdd, settings, timing):
    pins = latch_pins(cell)
    setup = settings["setup_ramp_ps"] * PS
    stored = case.stored * vdd
    if case.pin == pins.enable:
        closed = (1 - pins.open_level) * vdd
        enable = pwl(pins.open_level * vdd, [(timing["first"], "ramp", closed),
                                             (timing["second"], "ramp", pins.open_level * vdd)])
        return [(pins.enable, enable), (pins.data, f"{stored:g}")]
    enable = pwl(pins.open_level * vdd, [(timing["close"], setup, (1 - pins.open_level) * vdd)])
    data = pwl(stored, [(timing["first"], "ramp", vdd - stored), (timing["second"], "ramp", stored)])
    return [(pins.enable, enable), (pins.data, data)]


def energy_deck(spec, cell_name, corner, case, positions, header):
    """One session over the given slew positions; both edges of the case in each point."""
    cell = spec_cell(spec, cell_name)
    settings = corner_settings(spec, corner)
    names = supplies(cell)
    slews = corner["slew_index_ps"]
    if any(not 0 <= i < len(slews) for i in positions):
        raise KitError(f"slew positions {list(positions)} are not all on the index of {len(slews)}")
    index_ramps = []
    for slew in slews:
        rise, fall = ramp_seconds(slew, header, "rise"), ramp_seconds(slew, header, "fall")
        if not math.isclose(rise, fall, rel_tol=1e-12):
            raise KitError("the pin energy bench needs the same slew thresholds for both edges")
        index_ramps.append(rise)

    # edge times follow the whole index, so that one point alone reruns exactly as in its session
    ramps = {i: index_ramps[i] for i in positions}
    timing = energy_timing(settings, index_ramps)
    tail, sample = timing["tail"], settings["energy_sample_ps"] * PS
    points, expected = [], []
    for i in positions:
        ramp = ramps[i]
        measures = []
        for k, start in enumerate((timing["first"], timing["second"])):
            end, late = start + ramp + tail, start + ramp + 2 * tail
            label = f"{k}_{i}"
            for name in names:
                measures += [f"e{label}_{name} integ p{i}_{name} from={start:.6g} to={end:.6g}",
                             f"b{label}_{name} avg p{i}_{name} from={start - sample:.6g} to={start:.6g}",
                             f"a{label}_{name} avg p{i}_{name} from={end - sample:.6g} to={end:.6g}"]
            measures += [f"l{label} integ p{i}_total from={start:.6g} to={late:.6g}",
                         f"al{label} avg p{i}_total from={late - sample:.6g} to={late:.6g}",
                         f"q{label} find p{i}_out at={late:.6g}"]
        stop = timing["second"] + ramp + 2 * tail + sample
        step = min(settings["energy_max_step_ps"] * PS, ramp / settings["energy_ramp_steps"])
        points.append(dict(ramp=f"{ramp:.6g}", alters=[], prefix=f"p{i}", measures=measures, prints=[],
                           analysis=f"tran {settings['tstep_ps'] * PS:.6g} {stop:.6g} 0 {step:.6g}"))
        expected += [line.split()[0] for line in measures]
    sources = energy_sources(cell, case, corner["vdd"], settings, timing)
    deck = render(**deck_context(spec, cell_name, corner, f"pin energy {case.pin} when {case.when}", sources, points,
                                 method="trap"))
    return deck, expected, ramps


# MEASUREMENTS
def osdi_path(spec):
    return expand(spec["kit"]["osdi"])


def simulate(deck, expected, folder, osdi):
    """Run one session; return its values and the CPU seconds of ngspice."""
    before = child_cpu()
    output = spice.run(deck, folder, osdi)
    cpu = child_cpu() - before

    # an aborted transient still prints its measurements, over windows cut short and from nan
    for line in output.splitlines():
        lowered = line.lower()
        if "aborted" in lowered or "timestep too small" in lowered:
            raise spice.ToolFailure(f"ngspice in {folder}: {line.strip()}")
        words = lowered.split()
        if words and words[0] in expected and "nan" in lowered:
            raise spice.ToolFailure(f"measurement {words[0]} over a window that is not a number: {line.strip()}")
    return spice.parse_results(output, expected), cpu


def check_level(label, measured, level, vdd, margin):
    if abs(measured - level * vdd) > margin * vdd:
        raise CheckError(f"{label}: output at {measured:.4g} V, state needs {level * vdd:g} V")


def settled(first, late, pct, floor=0.0):
    """Problem text when the late figure moved from the first by more than pct (or the floor), else None."""
    if abs(late - first) <= max(abs(first) * pct / 100, floor):
        return None
    return f"moved from {first:.5g} to {late:.5g} (limit {pct} %" + (f" or {floor:g})" if floor else ")")


def dc_agreement(transient, operating_point, pct):
    """Problem text when the transient and the DC operating point differ by more than pct of the latter, else None."""
    if abs(transient - operating_point) <= abs(operating_point) * pct / 100:
        return None
    return f"transient {transient:.5g} pW against DC {operating_point:.5g} pW (limit {pct} %)"


def operating_point(spec, cell_name, corner, state, nodesets, folder):
    cell = spec_cell(spec, cell_name)
    settings = corner_settings(spec, corner)
    deck, expected = operating_point_deck(spec, cell_name, corner, state, nodesets)
    values, cpu = simulate(deck, expected, folder, osdi_path(spec))
    check_level(f"{state.when} operating point", values["o_out"], state.level(latch_pins(cell).output),
                corner["vdd"], settings["level_margin"])
    return values, cpu


def run_state(spec, cell_name, corner_name, state, folder):
    """Leakage of one state in pW: DC operating points from the node voltages the set-up transient leaves.

    The stack nodes of an opaque latch relax over milliseconds and ngspice stalls at
    steps of some 15 ns while they do, so the settled figure is the operating point
    reached from the transient's state, not an average over the transient.
    """
    cell = spec_cell(spec, cell_name)
    corner = spec_corner(spec, corner_name)
    settings = corner_settings(spec, corner)
    deck, expected, nodes = state_deck(spec, cell_name, corner, state)
    values, cpu = simulate(deck, expected, Path(folder) / "state", osdi_path(spec))
    check_level(f"{state.when} set-up transient", values["st_out"], state.level(latch_pins(cell).output),
                corner["vdd"], settings["level_margin"])

    figures = {}
    for label in ("settled", "late"):
        nodesets = [(node, values[f"{label[0]}n_{index}"]) for index, node in enumerate(nodes)]
        figures[label], seconds = operating_point(spec, cell_name, corner, state, nodesets, Path(folder) / label)
        cpu += seconds
    row = {pin: level for pin, level in state.levels}
    row["when"] = state.when
    for name in supplies(cell):
        row[f"{name}_pw"] = figures["settled"][f"o_{name}"] / PW + 0.0
    row["total_pw"] = sum(row[f"{name}_pw"] for name in supplies(cell))
    row["late_total_pw"] = figures["late"]["o_total"] / PW
    return row, cpu


def run_quiet(spec, cell_name, corner_name, state, folder):
    """Long transient of a transparent state; returns its two window averages in pW."""
    cell = spec_cell(spec, cell_name)
    corner = spec_corner(spec, corner_name)
    deck, expected = quiet_deck(spec, cell_name, corner, state)
    values, cpu = simulate(deck, expected, folder, osdi_path(spec))
    check_level(f"{state.when} quiet transient", values["q_out"], state.level(latch_pins(cell).output),
                corner["vdd"], corner_settings(spec, corner)["level_margin"])
    return dict(first_pw=values["q_first"] / PW, late_pw=values["q_late"] / PW), cpu


def state_problems(row, settings):
    moved = settled(row["total_pw"], row["late_total_pw"], settings["settled_pct"])
    return [f"{row['when']}: leakage not settled, {moved}"] if moved else []


def quiet_problems(when, quiet, dc_pw, settings):
    problems = []
    moved = settled(quiet["first_pw"], quiet["late_pw"], settings["settled_pct"])
    if moved:
        problems.append(f"{when}: quiet transient not settled, {moved}")
    apart = dc_agreement(quiet["first_pw"], dc_pw, settings["dc_agreement_pct"])
    if apart:
        problems.append(f"{when}: {apart}")
    return problems


def energy_rows(cell, case, values, corner, ramps, settings):
    """Energy per edge and slew in fJ: supply energy over the window less the mean leakage times the window."""
    tail = settings["energy_tail_ps"] * PS
    rows = []
    for i, ramp in ramps.items():
        for k, edge in enumerate(case.edges):
            label = f"{k}_{i}"
            window = ramp + tail
            row = dict(pin=case.pin, edge=edge, when=case.when, slew_ps=corner["slew_index_ps"][i])
            total = before = 0.0
            for name in supplies(cell):
                leakage = (values[f"b{label}_{name}"] + values[f"a{label}_{name}"]) / 2
                row[f"{name}_fj"] = (values[f"e{label}_{name}"] - leakage * window) / FJ
                total += row[f"{name}_fj"]
                before += values[f"b{label}_{name}"]
            row["energy_fj"] = total
            late_leakage = (before + values[f"al{label}"]) / 2
            row["late_energy_fj"] = (values[f"l{label}"] - late_leakage * (window + tail)) / FJ
            check_level(f"{case.pin} {edge} when {case.when} at {row['slew_ps']} ps", values[f"q{label}"],
                        case.stored, corner["vdd"], settings["level_margin"])
            rows.append({key: row[key] for key in energy_columns(cell)})
    return rows


def energy_problems(row, settings):
    moved = settled(row["energy_fj"], row["late_energy_fj"], settings["energy_settled_pct"],
                    settings["energy_settled_fj"])
    if moved:
        return [f"{row['pin']} {row['edge']} when {row['when']} at {row['slew_ps']} ps: energy not settled, {moved}"]
    return []


def run_energy(spec, cell_name, corner_name, case, positions, folder):
    cell = spec_cell(spec, cell_name)
    corner = spec_corner(spec, corner_name)
    header = liberty.kit_header(spec)
    deck, expected, ramps = energy_deck(spec, cell_name, corner, case, positions, header)
    values, cpu = simulate(deck, expected, folder, osdi_path(spec))
    return energy_rows(cell, case, values, corner, ramps, corner_settings(spec, corner)), cpu


def mean_leakage(powers):
    """Plain mean over the states: every state is taken as equally likely, as the kit's own cell leakage is."""
    powers = list(powers)
    if not powers:
        raise RecordError("no states to average")
    return sum(powers) / len(powers)


# RECORDS
def record_dir(cell_name, corner_name, root=None):
    return Path(root or RESULTS) / cell_name / corner_name


MANIFEST_KEYS = ("run_id", "git_commit", "spec_hash", "versions", "cell", "corner", "settings", "slew_index_ps",
                 "states", "energy_tables", "cpu_seconds")


def read_manifest(directory):
    path = Path(directory) / "manifest.json"
    if not path.is_file():
        raise RecordError(f"missing manifest {path}")
    try:
        manifest = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    if not isinstance(manifest, dict):
        raise RecordError(f"{path}: not a JSON object")
    for key in MANIFEST_KEYS:
        if key not in manifest:
            raise RecordError(f"{path}: no {key}")
    return manifest


@dataclass
class StateRecord:
    when: str
    levels: dict
    supplies: dict                 # supply name -> pW
    power_pw: float
    late_pw: float


@dataclass
class PowerRecords:
    cell: str
    corner: str
    manifest: dict
    states: list                   # StateRecord in leakage_states order
    mean_pw: float
    slews: list
    energy: dict                   # (pin, edge, when) -> fJ per slew of the index
    energy_points: dict            # (pin, edge, when, slew) -> every column of the row

    def state(self, when):
        for record in self.states:
            if record.when == when:
                return record
        raise RecordError(f"{self.cell} {self.corner}: no state {when!r}")


def read_leakage(path, cell):
    columns = leakage_columns(cell)
    rows = read_csv(path, columns)
    pins = latch_pins(cell)
    names = supplies(cell)
    found = {}
    for row in rows:
        levels = {}
        for pin in (pins.enable, pins.data, pins.output):
            if row[pin] not in ("0", "1"):
                raise RecordError(f"{path}: level {row[pin]!r} of {pin} is not 0 or 1")
            levels[pin] = int(row[pin])
        when = row["when"]
        if when != when_string(tuple(levels.items())):
            raise RecordError(f"{path}: when {when!r} does not match the levels {levels}")
        if when in found:
            raise RecordError(f"{path}: state {when!r} recorded twice")
        supply = {name: number(path, row, f"{name}_pw") for name in names}
        total = number(path, row, "total_pw")
        if not math.isclose(total, sum(supply.values()), rel_tol=1e-4, abs_tol=1e-3):
            raise RecordError(f"{path}: {when} total {total} pW is not the sum of its supplies")
        if total <= 0:
            raise RecordError(f"{path}: {when} leakage {total} pW is not positive")
        found[when] = StateRecord(when, levels, supply, total, number(path, row, "late_total_pw"))
    states = []
    for state in leakage_states(cell):
        if state.when not in found:
            raise RecordError(f"{path}: state {state.when!r} missing")
        states.append(found.pop(state.when))
    if found:
        raise RecordError(f"{path}: states {sorted(found)} are not states of the cell")
    return states


def read_energy(path, cell, slews):
    rows = read_csv(path, energy_columns(cell))
    tables = energy_tables(cell)
    energy, full = {}, {}
    for row in rows:
        key = (row["pin"], row["edge"], row["when"])
        if key not in tables:
            raise RecordError(f"{path}: {key} is not a pin energy table of the cell")
        slew = number(path, row, "slew_ps")
        position = next((i for i, value in enumerate(slews) if math.isclose(value, slew, rel_tol=1e-9)), None)
        if position is None:
            raise RecordError(f"{path}: slew {slew} ps is not on the index")
        grid = energy.setdefault(key, [None] * len(slews))
        if grid[position] is not None:
            raise RecordError(f"{path}: {key} at {slew} ps recorded twice")
        grid[position] = number(path, row, "energy_fj")
        text = ("pin", "edge", "when")
        full[key + (slews[position],)] = {name: row[name] if name in text else number(path, row, name)
                                          for name in energy_columns(cell)}
    for key in tables:
        for position, slew in enumerate(slews):
            if energy.get(key, [None] * len(slews))[position] is None:
                raise RecordError(f"{path}: {key} at {slew} ps missing")
    return energy, full


def read_records(cell, corner_name, root=None):
    """Leakage states, their mean and the pin energies of one cell and corner; anything missing or garbled raises."""
    if isinstance(cell, str):
        cell = spec_cell(load_spec(), cell)
    directory = record_dir(cell["name"], corner_name, root)
    manifest = read_manifest(directory)
    if (manifest["cell"], manifest["corner"]) != (cell["name"], corner_name):
        raise RecordError(f"{directory}: manifest is for {manifest['cell']} at {manifest['corner']}")
    slews = manifest["slew_index_ps"]
    if not isinstance(slews, list) or not slews:
        raise RecordError(f"{directory}: no slew index in the manifest")
    states = read_leakage(directory / "leakage.csv", cell)
    energy, full = read_energy(directory / "pin_energy.csv", cell, slews)
    return PowerRecords(cell["name"], corner_name, manifest, states, mean_leakage(state.power_pw for state in states),
                        slews, energy, full)


# STUDY
def task(job):
    kind, spec, cell_name, corner_name, item, folder = job
    cell = spec_cell(spec, cell_name)
    try:
        if kind == "state":
            row, cpu = run_state(spec, cell_name, corner_name, leakage_states(cell)[item], folder)
            result = [row]
        elif kind == "quiet":
            result, cpu = run_quiet(spec, cell_name, corner_name, leakage_states(cell)[item], folder)
        else:
            positions = range(len(spec_corner(spec, corner_name)["slew_index_ps"]))
            result, cpu = run_energy(spec, cell_name, corner_name, energy_cases(cell)[item], positions, folder)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return kind, item, result, cpu


def study(spec, cell_name, corner_name, root=None, jobs=None):
    """Every state and pin energy table of one cell and corner; records are written only when every check passes."""
    cell = spec_cell(spec, cell_name)
    corner = spec_corner(spec, corner_name)
    if cell_name not in spec["leakage"]["cells"]:
        raise KitError(f"{cell_name} is not in [leakage] cells")
    settings = corner_settings(spec, corner)
    states, cases = leakage_states(cell), energy_cases(cell)
    run_id = f"leakage-{cell_name}-{corner_name}-{time.strftime('%Y%m%dT%H%M%S', time.gmtime())}"
    folder = RUNS / run_id
    work = [("state", spec, cell_name, corner_name, i, folder / f"state_{i}") for i in range(len(states))]
    work += [("quiet", spec, cell_name, corner_name, i, folder / f"quiet_{i}")
             for i, state in enumerate(states) if state.transparent]
    work += [("energy", spec, cell_name, corner_name, i, folder / case.name) for i, case in enumerate(cases)]
    results, cpu = {}, {}
    try:
        with ProcessPoolExecutor(max_workers=jobs or spec["leakage"]["jobs"]) as pool:
            for kind, item, result, seconds in pool.map(task, work):
                results[(kind, item)] = result
                if kind == "energy":
                    label = f"energy {cases[item].pin} when {cases[item].when}"
                    print(f"{cell_name} {corner_name} {label}: {len(result)} points, {seconds:.1f} CPU-s", flush=True)
                elif kind == "state":
                    label = states[item].when
                    print(f"{cell_name} {corner_name} {label}: {result[0]['total_pw']:.4g} pW, {seconds:.1f} CPU-s",
                          flush=True)
                else:
                    label = f"quiet {states[item].when}"
                    print(f"{cell_name} {corner_name} {label}: {result['first_pw']:.4g} pW, {seconds:.1f} CPU-s",
                          flush=True)
                cpu[label] = round(seconds, 2)
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    leakage_rows = [results[("state", i)][0] for i in range(len(states))]
    energy_rows_all = [row for i in range(len(cases)) for row in results[("energy", i)]]
    problems = [problem for row in leakage_rows for problem in state_problems(row, settings)]
    quiet = {}
    for i, state in enumerate(states):
        if state.transparent:
            figures = results[("quiet", i)]
            dc = leakage_rows[i]["total_pw"]
            problems += quiet_problems(state.when, figures, dc, settings)
            quiet[state.when] = dict(transient_pw=round(figures["first_pw"], 4), late_pw=round(figures["late_pw"], 4),
                                     dc_pw=round(dc, 4), pct=round(100 * (figures["first_pw"] / dc - 1), 4))
    problems += [problem for row in energy_rows_all for problem in energy_problems(row, settings)]
    if problems:
        raise CheckError("; ".join(problems))

    directory = record_dir(cell_name, corner_name, root)
    if directory.exists():
        shutil.rmtree(directory)
    directory.mkdir(parents=True)
    write_csv(directory / "leakage.csv", leakage_columns(cell), leakage_rows)
    write_csv(directory / "pin_energy.csv", energy_columns(cell), energy_rows_all)
    moved = {row["when"]: round(100 * (row["late_total_pw"] / row["total_pw"] - 1), 4) for row in leakage_rows}
    energy_moved = max(abs(row["late_energy_fj"] - row["energy_fj"]) for row in energy_rows_all)
    manifest = dict(run_id=run_id, git_commit=git_commit(), spec_hash=spec["_hash"],
                    versions=spice.versions(osdi_path(spec)), cell=cell_name, corner=corner_name,
                    vdd=corner["vdd"], temp=corner["temp"], load_ff=corner["load_index_ff"][0], settings=settings,
                    slew_index_ps=corner["slew_index_ps"], states=[state.when for state in states],
                    energy_tables=[list(key) for key in energy_tables(cell)],
                    mean_pw=round(mean_leakage(row["total_pw"] for row in leakage_rows), 4),
                    checks=dict(late_operating_point_pct=moved, quiet_transient=quiet,
                                energy_longer_window_fj=round(energy_moved, 6)),
                    cpu_seconds=dict(cpu, total=round(sum(cpu.values()), 2)))
    (directory / "manifest.json").write_text(json.dumps(manifest, indent=2) + "\n")
    return directory, manifest


# CI RERUN
def within(new, recorded, pct, floor):
    return abs(new - recorded) <= max(abs(recorded) * pct / 100, floor)


def compare(label, new, recorded, keys, pct, floor, unit):
    problems = []
    for key in keys:
        if not within(new[key], recorded[key], pct, floor):
            problems.append(f"{label} {key}: rerun {new[key]:.5g} {unit} against recorded {recorded[key]:.5g} {unit} "
                            f"(limit {pct} % or {floor} {unit})")
    return problems


def rerun_point(spec, entry, root, versions):
    """Problems of one ci point: a leakage state or one slew of a pin energy table."""
    cell = spec_cell(spec, entry["cell"])
    corner = spec_corner(spec, entry["corner"])
    records = read_records(cell, corner["name"], root)
    if records.manifest["versions"] != versions:
        return [f"recorded under {records.manifest['versions']}, rerun under {versions}"]
    if records.slews != corner["slew_index_ps"]:
        return ["recorded slew index differs from the specification's"]
    pct = spec["limits"]["nominal_rerun_pct"]
    folder = RUNS / "ci" / cell["name"] / corner["name"]
    try:
        if "state" in entry:
            state = next((s for s in leakage_states(cell) if s.when == entry["state"]), None)
            if state is None:
                return [f"{entry['state']!r} is not a state of {cell['name']}"]
            recorded = records.state(state.when)
            new, _ = run_state(spec, cell["name"], corner["name"], state, folder)
            old = dict(total_pw=recorded.power_pw, **{f"{name}_pw": value for name, value in recorded.supplies.items()})
            keys = ["total_pw"] + [f"{name}_pw" for name in supplies(cell)]
            return compare("leakage", new, old, keys, pct, spec["leakage"]["rerun_floor_pw"], "pW")
        case = next((c for c in energy_cases(cell) if c.pin == entry["pin"] and c.when == entry["when"]), None)
        if case is None:
            return [f"no pin energy table of {entry['pin']} when {entry['when']!r}"]
        position = entry["slew"]
        slew = corner["slew_index_ps"][position]
        rows, _ = run_energy(spec, cell["name"], corner["name"], case, [position], folder)
        problems = []
        for row in rows:
            old = records.energy_points[(row["pin"], row["edge"], row["when"], slew)]
            problems += compare(row["edge"], row, old, ["energy_fj", "vdd_fj"], pct,
                                spec["leakage"]["rerun_floor_fj"], "fJ")
        return problems
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def point_label(entry):
    where = f"{entry.get('cell')}/{entry.get('corner')}"
    if "state" in entry:
        return f"{where} leakage when {entry['state']!r}"
    return f"{where} {entry.get('pin')} energy when {entry.get('when')!r} at slew {entry.get('slew')}"


def ci_rerun(spec, root=None):
    """Rerun the ci profile's leakage points and compare with the records; returns the problems found."""
    problems = []
    try:
        entries = spec["profiles"]["ci"]["leakage_points"]
    except KeyError:
        return ["[profiles.ci] has no leakage_points"]
    if not entries:
        return ["[profiles.ci] leakage_points is empty"]
    current = None
    for entry in entries:
        label = point_label(entry)
        try:
            if current is None:
                current = spice.versions(osdi_path(spec))
            found = rerun_point(spec, entry, root, current)
        except (RecordError, KitError, SpecError, CheckError, spice.ToolFailure, IndexError, ValueError,
                KeyError, TypeError) as error:
            found = [f"{type(error).__name__}: {error}"]
        problems += [f"{label}: {problem}" for problem in found]
    shutil.rmtree(RUNS / "ci", ignore_errors=True)
    return problems


# COMMANDS
def register(subparsers):
    parser = subparsers.add_parser("leakage", help="rerun the ci profile's leakage and pin energy points")
    parser.set_defaults(run=rerun_command)


def register_study(studies):
    register_cell_study(studies, "leakage", "leakage per state and passive pin energy of one latch and corner", study_command)


def study_command(args, spec):
    try:
        directory, manifest = study(spec, args.cell, args.corner, jobs=args.jobs)
    except (KitError, SpecError, CheckError, spice.ToolFailure) as error:
        print(f"opvar study leakage: {error}", file=sys.stderr)
        return 1
    print(f"records in {directory}, mean {manifest['mean_pw']} pW, {manifest['cpu_seconds']['total']} CPU-s")
    return 0


def rerun_command(args, spec):
    problems = ci_rerun(spec)
    for problem in problems:
        print(f"opvar leakage: {problem}", file=sys.stderr)
    print(f"{len(spec['profiles']['ci'].get('leakage_points', []))} points rerun, {len(problems)} problems")
    return 1 if problems else 0

"""Leakage in every state of a latch, clock gate or flip-flop and its passive pin energy, from ngspice, with their
records."""

import json
import math
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import arguments, cells, liberty, spice
from .cells import when_string
from .kit import BUILD, Kit, KitError, expand, index_subckts, raise_resistors, read_text, replace_text
from .nldm import RecordError, child_cpu, corner_setting, number, pwl, ramp_seconds, read_csv, write_csv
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
STORED = "IQ"                      # record column of the stored value where the output can hide it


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
    """Every input and stored combination the cell function allows, with its Liberty when."""
    return cells.logic(cell).states()


def stored_columns(logic):
    return [STORED] if logic.gated else []


def hides_stored(logic, levels):
    return logic.output_level(levels, 0) == logic.output_level(levels, 1)


def load_levels(logic, state):
    """Data levels while the storage is open before the state's own edges.

    The state's own levels are kept where they give its stored value. Otherwise the
    first data pin alone carries it, and the data pins move once the storage is closed.
    """
    levels = {pin: state.level(pin) for pin in logic.data}
    if logic.stored_after(dict(levels, **{logic.clock: logic.open_level}), state.stored) == state.stored:
        return levels
    return {pin: state.stored if index == 0 else 0 for index, pin in enumerate(logic.data)}


def readout(logic, state):
    """Clock level and output level that show a stored value the state's output hides, else None."""
    if not hides_stored(logic, state.levels):
        return None
    levels = dict(state.levels)
    levels[logic.clock] = 1 - levels[logic.clock]
    if hides_stored(logic, levels):
        raise KitError(f"{logic.name}: no clock level shows the stored value of {state.when}")
    return levels[logic.clock], logic.output_level(levels, logic.stored_after(levels, state.stored))


def capture_levels(logic, levels, stored):
    """Data levels of a flip-flop while CLK rises to store the value: D at it, the scan enable low, the scan
    input at its own level."""
    capture = {pin: dict(levels)[pin] for pin in logic.data}
    capture[logic.d] = stored
    if logic.scan_enable is not None:
        capture[logic.scan_enable] = 0
    if logic.captured(capture) != stored:
        raise KitError(f"{logic.name}: levels {capture} do not capture {stored}")
    return capture


def quiet_held(logic, state):
    """States with a quiet transient: a transparent latch or clock-gate state at constant inputs from the start,
    and a flip-flop state with CLK low once its value is clocked in.

    With CLK high and D low the DFFHQNx2 quiet transient swung between -613 and 1990 pW within one 2 ms
    window at 0.70 V while no node of the cell's own subcircuit moved by more than 0.05 mV, so its
    average checks nothing there.
    """
    if logic.triggered:
        return not state.level(logic.clock)
    return state.transparent


def quiet_runs(spec, cell):
    """States the study gives a quiet transient: every one a latch or clock gate holds, and for a flip-flop
    the one the ci profile names. Among the SDFHx1 states with CLK low one run took 62 CPU-s at 0.70 V
    and two others ran past 14 minutes, so each flip-flop gets only the one that the build repeats."""
    logic = cells.logic(cell)
    states = leakage_states(cell)
    if not logic.triggered:
        return [i for i, state in enumerate(states) if quiet_held(logic, state)]
    named = [entry["state"] for entry in spec["profiles"]["ci"].get("quiet_states", [])
             if entry["cell"] == cell["name"]]
    chosen = [i for i, state in enumerate(states) if state.when in named]
    if len(named) != 1 or len(chosen) != 1 or not quiet_held(logic, states[chosen[0]]):
        raise SpecError(f"[profiles.ci] quiet_states names {named} for {cell['name']}, not one of its states "
                        f"with CLK low")
    return chosen


# PIN ENERGY CASES
@dataclass(frozen=True)
class EnergyCase:
    pin: str                       # input whose two edges are measured
    levels: tuple                  # input levels before the first edge, in Logic.inputs order
    stored: int
    output: int                    # output level through both edges
    when: str
    edges: tuple                   # first and second measured edge

    @property
    def name(self):
        return f"{self.pin}_" + self.when.replace("!", "n").replace(" & ", "_")


def edge_trace(logic, pin, levels, edges):
    """(stored, output) before the measured edges and after each; the storage opens first."""
    levels = dict(levels)
    stored = logic.stored_after(dict(levels, **{logic.clock: logic.open_level}), 0)
    stored = logic.stored_after(levels, stored)
    trace = [(stored, logic.output_level(levels, stored))]
    for edge in edges:
        levels[pin] = int(edge == "rise")
        stored = logic.stored_after(levels, stored)
        trace.append((stored, logic.output_level(levels, stored)))
    return trace


def energy_cases(cell):
    """Input edge pairs that leave the output alone and return the cell to where it started.

    Candidates are the clock with the data at the stored value, and each data pin from
    the stored value with the storage closed, and from low with it open. A data edge of
    an open clock gate moves the stored value, but the output stays low.
    """
    logic = cells.logic(cell)
    if logic.triggered:
        return flip_flop_cases(logic)
    closed = 1 - logic.open_level
    closing, opening = ("rise", "fall") if closed else ("fall", "rise")
    candidates = []
    for stored in (1, 0):
        levels = {logic.clock: logic.open_level}
        levels.update({pin: stored if index == 0 else 0 for index, pin in enumerate(logic.data)})
        candidates.append((logic.clock, levels, (closing, opening)))
    for pin in logic.data:
        for stored in (1, 0):
            levels = dict({logic.clock: closed}, **{other: 0 for other in logic.data})
            levels[pin] = stored
            candidates.append((pin, levels, ("fall", "rise") if stored else ("rise", "fall")))
    for pin in logic.data:
        levels = dict({logic.clock: logic.open_level}, **{other: 0 for other in logic.data})
        candidates.append((pin, levels, ("rise", "fall")))

    cases = []
    for pin, levels, edges in candidates:
        trace = edge_trace(logic, pin, levels, edges)
        if len({output for _, output in trace}) != 1 or trace[-1] != trace[0]:
            continue
        stored, output = trace[0]
        ordered = tuple((name, levels[name]) for name in logic.inputs)
        when = when_string([item for item in ordered if item[0] != pin] + [(logic.output, output)])
        cases.append(EnergyCase(pin, ordered, stored, output, when, edges))
    return cases


def flip_flop_case(logic, pin, levels, stored, edges):
    """The case of two edges of pin after stored is clocked in and the inputs are at levels. QN shows the
    stored value, so a case whose edges leave QN alone returns the cell to its start; any other is refused."""
    levels = logic.levels_of(levels)
    if edges != (("fall", "rise") if levels[pin] else ("rise", "fall")):
        raise KitError(f"{logic.name}: edges {edges} of {pin} do not start from its level {levels[pin]}")
    output = logic.output_level(levels, stored)
    moving, value = dict(levels), stored
    for edge in edges:
        if pin == logic.clock and edge == "rise":
            value = logic.captured(moving)
        moving[pin] = int(edge == "rise")
        if logic.output_level(moving, value) != output:
            raise KitError(f"{logic.name}: {pin} {edge} from {levels} with {stored} stored moves {logic.output}")
    ordered = tuple((name, levels[name]) for name in logic.inputs)
    when = when_string([item for item in ordered if item[0] != pin] + [(logic.output, output)])
    return EnergyCase(pin, ordered, stored, output, when, edges)


def flip_flop_cases(logic):
    """CLK rising and falling with the data selecting the stored value, and each data pin from the level
    it has once the value is clocked in, with CLK low and with CLK high."""
    low = {pin: 0 for pin in logic.data}
    cases = []
    for stored in (1, 0):
        levels = dict({logic.clock: 0}, **capture_levels(logic, low, stored))
        cases.append(flip_flop_case(logic, logic.clock, levels, stored, ("rise", "fall")))
    for pin in logic.data:
        for clock in (0, 1):
            for stored in (1, 0):
                levels = dict({logic.clock: clock}, **capture_levels(logic, low, stored))
                edges = ("fall", "rise") if levels[pin] else ("rise", "fall")
                cases.append(flip_flop_case(logic, pin, levels, stored, edges))
    return cases


def energy_tables(cell):
    return [(case.pin, edge, case.when) for case in energy_cases(cell) for edge in case.edges]


# SETTINGS
SETTING_KEYS = ("load_ps", "edge_gap_ps", "setup_ramp_ps", "state_settle_ns", "state_max_step_ps", "tstep_ps",
                "quiet_settle_us", "quiet_window_us", "quiet_max_step_us", "quiet_tstep_ns", "energy_tail_ps",
                "energy_sample_ps", "energy_max_step_ps", "energy_ramp_steps", "settled_pct", "energy_settled_pct",
                "energy_settled_fj", "dc_agreement_pct", "level_margin")
GRID_KEYS = ("resistor_floor_ohm", "energy_grid_ps", "energy_coarse_step_ps")
KIND_KEYS = ("state_max_step_ps", "edge_gap_ps", "energy_tail_ps") + GRID_KEYS


def setting(spec, corner, key, table=None, name="leakage"):
    table = spec.get("leakage", {}) if table is None else table
    if key not in table:
        raise SpecError(f"[{name}] has no {key}")
    value = table[key]
    if isinstance(value, dict):
        if corner["name"] not in value:
            raise SpecError(f"[{name}] {key} has no value for {corner['name']}")
        return value[corner["name"]]
    return value


def kind_table(spec, cell):
    """The [leakage.KIND] table of the cell's kind, empty where there is none."""
    if cell is None:
        return {}
    table = spec.get("leakage", {}).get(cell["kind"], {})
    if not isinstance(table, dict):
        raise SpecError(f"[leakage] {cell['kind']} is not a table")
    unknown = sorted(set(table) - set(KIND_KEYS))
    if unknown:
        raise SpecError(f"[leakage.{cell['kind']}] has unknown keys {unknown}")
    return table


def corner_settings(spec, corner, cell=None):
    """Settings of one corner, with the overrides of the cell's kind when a cell is given."""
    table = kind_table(spec, cell)
    settings = {}
    for key in SETTING_KEYS:
        if key in table:
            settings[key] = setting(spec, corner, key, table, f"leakage.{cell['kind']}")
        else:
            settings[key] = setting(spec, corner, key)
    for key in GRID_KEYS:
        if key in table:
            settings[key] = setting(spec, corner, key, table, f"leakage.{cell['kind']}")
    if ("energy_grid_ps" in settings) != ("energy_coarse_step_ps" in settings):
        raise SpecError(f"[leakage.{cell['kind']}] needs energy_grid_ps and energy_coarse_step_ps together")
    return settings


def check_open_time(spec, corner, settings):
    """The storage powers up undefined, so it stays open for the nominal settle time before any edge."""
    settle = corner_setting(spec, corner, "settle_ps")
    if settings["load_ps"] < settle:
        raise SpecError(f"[leakage] load_ps {settings['load_ps']} at {corner['name']} is shorter than the nominal "
                        f"settle time {settle} ps")


def supplies(cell):
    return ["vdd"] + [pin.lower() for pin in cells.logic(cell).inputs]


def leakage_columns(cell):
    logic = cells.logic(cell)
    return (list(logic.inputs) + [logic.output] + stored_columns(logic) + ["when"]
            + [f"{name}_pw" for name in supplies(cell)] + ["total_pw", "late_total_pw"])


def energy_columns(cell):
    return ENERGY_COLUMNS + [f"{name}_fj" for name in supplies(cell)] + ["late_energy_fj"]


# DECKS
def render(**context):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("opvar", "decks"),
                                     trim_blocks=True, lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    return environment.get_template("leakage.sp.j2").render(**context)


def deck_context(spec, cell_name, corner, title, sources, points, nodesets=(), method="gear", grid=()):
    """Deck values; gear by default, because trapezoidal integration rang by 0.3 uW at the long quiet steps."""
    cell = spec_cell(spec, cell_name)
    load = corner["load_index_ff"][0] * FF
    floor = corner_settings(spec, corner, cell).get("resistor_floor_ohm")
    return dict(cell=cell_name, title=title, corner=corner["name"], temp=corner["temp"], vdd=corner["vdd"],
                models=expand(spec["kit"]["models_dir"]) / corner["models"],
                netlist=bench_netlist(cell_name, floor)[0], ports=Kit.from_spec(spec).ports(cell_name),
                output=cell["output"], load=f"{load:.6g}",
                sources=[dict(pin=pin, value=value) for pin, value in sources],
                points=points, nodesets=list(nodesets), method=method, grid=[f"{time:.9g}" for time in grid])


def bench_netlist(cell_name, floor=None):
    """Path of the netlist the benches include, and the number of resistors raised to the floor.

    Without a floor it is the prepared netlist. With one it is a copy under
    build/leakage_kit, replaced in one step because workers write it side by side.
    """
    source = Path(KIT_DIR) / f"{cell_name}.sp"
    if floor is None:
        return source.resolve(), 0
    text, raised = raise_resistors(read_text(source), floor)
    target = Path(KIT_DIR).parent / "leakage_kit" / f"{cell_name}.sp"
    target.parent.mkdir(parents=True, exist_ok=True)
    replace_text(target, text)
    return target.resolve(), raised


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


def state_timing(settings, triggered=False):
    """Set-up edges, the two times whose node voltages start an operating point, in seconds.

    A flip-flop's clock rises at close, and takes the state's level a gap before the data move.
    """
    step = settings["state_max_step_ps"] * PS
    close = off_grid(settings["load_ps"] * PS, step)
    gaps = 2 if triggered else 1
    data = off_grid(settings["load_ps"] * PS + gaps * settings["edge_gap_ps"] * PS, step)
    settled_at = data + settings["setup_ramp_ps"] * PS + settings["state_settle_ns"] * NS
    late = data + settings["setup_ramp_ps"] * PS + 2 * settings["state_settle_ns"] * NS
    probe = late + settings["edge_gap_ps"] * PS
    read = probe + settings["setup_ramp_ps"] * PS + settings["edge_gap_ps"] * PS
    timing = dict(close=close, data=data, settled=settled_at, late=late, probe=probe, read=read)
    if triggered:
        timing["release"] = off_grid(settings["load_ps"] * PS + settings["edge_gap_ps"] * PS, step)
    return timing


def clocked_in(logic, levels, stored, vdd, ramp, timing):
    """Flip-flop waves as (start level, events) per input: CLK low with the data selecting the stored
    value, CLK rising at close, then CLK at its own level from release and the data at theirs from data."""
    levels = dict(levels)
    capture = capture_levels(logic, levels, stored)
    clock = [(timing["close"], ramp, vdd)]
    if not levels[logic.clock]:
        clock.append((timing["release"], ramp, 0.0))
    waves = {logic.clock: (0.0, clock)}
    for pin in logic.data:
        moves = [(timing["data"], ramp, levels[pin] * vdd)] if levels[pin] != capture[pin] else []
        waves[pin] = (capture[pin] * vdd, moves)
    return waves


def state_sources(cell, state, vdd, settings):
    """The storage loads the stored value while open, closes where the state is opaque, then the data take
    their levels. Where the output hides the stored value, the clock turns once the nodes are sampled."""
    logic = cells.logic(cell)
    if logic.triggered:
        waves = clocked_in(logic, state.levels, state.stored, vdd, settings["setup_ramp_ps"] * PS,
                           state_timing(settings, True))
        return [(pin, pwl(*waves[pin])) for pin in logic.inputs]
    timing = state_timing(settings)
    ramp = settings["setup_ramp_ps"] * PS
    clock = [] if state.transparent else [(timing["close"], ramp, state.level(logic.clock) * vdd)]
    shown = readout(logic, state)
    if shown:
        clock.append((timing["probe"], ramp, shown[0] * vdd))
    sources = [(logic.clock, pwl(logic.open_level * vdd, clock))]
    for pin, level in load_levels(logic, state).items():
        data = [(timing["data"], ramp, state.level(pin) * vdd)] if state.level(pin) != level else []
        sources.append((pin, pwl(level * vdd, data)))
    return sources


def state_deck(spec, cell_name, corner, state):
    """Transient that sets the state; it returns the output level and every cell node at both times."""
    cell = spec_cell(spec, cell_name)
    settings = corner_settings(spec, corner, cell)
    check_open_time(spec, corner, settings)
    timing = state_timing(settings, cells.logic(cell).triggered)
    nodes = internal_nodes(cell_name)
    measures = [f"st_out find s_out at={timing['settled']:.6g}"]
    for label in ("settled", "late"):
        measures += [f"{label[0]}n_{index} find v({node}) at={timing[label]:.6g}" for index, node in enumerate(nodes)]
    end = timing["late"]
    if readout(cells.logic(cell), state):
        measures.append(f"sr_out find s_out at={timing['read']:.6g}")
        end = timing["read"]
    step = settings["state_max_step_ps"] * PS
    analysis = f"tran {settings['tstep_ps'] * PS:.6g} {end + 10 * step:.6g} 0 {step:.6g}"
    point = dict(ramp="0", alters=[], analysis=analysis, prefix="s", measures=measures, prints=[])
    sources = state_sources(cell, state, corner["vdd"], settings)
    deck = render(**deck_context(spec, cell_name, corner, f"state {state.when}", sources, [point]))
    return deck, [line.split()[0] for line in measures], nodes


def constant_sources(cell, state, vdd):
    return [(pin, f"{state.level(pin) * vdd:g}") for pin in cells.logic(cell).inputs]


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
    """Transient at the constant inputs of a transparent state, averaged over two late windows. A flip-flop
    state is first clocked in by the set-up edges of its state transient."""
    cell = spec_cell(spec, cell_name)
    logic = cells.logic(cell)
    if not quiet_held(logic, state):
        raise KitError(f"the quiet transient needs a transparent state or a flip-flop's with CLK low, "
                       f"not {state.when}")
    settings = corner_settings(spec, corner, cell)
    settle, window = settings["quiet_settle_us"] * US, settings["quiet_window_us"] * US
    if window < 20 * settings["quiet_max_step_us"] * US:
        raise KitError("the quiet window must hold at least 20 maximum steps")
    measures = [f"q_first avg s_total from={settle:.6g} to={settle + window:.6g}",
                f"q_late avg s_total from={2 * settle:.6g} to={2 * settle + window:.6g}",
                f"q_out avg s_out from={settle:.6g} to={settle + window:.6g}"]
    analysis = (f"tran {settings['quiet_tstep_ns'] * NS:.6g} {2 * settle + window:.6g} 0 "
                f"{settings['quiet_max_step_us'] * US:.6g}")
    point = dict(ramp="0", alters=[], analysis=analysis, prefix="s", measures=measures, prints=[])
    if not logic.triggered:
        deck = render(**deck_context(spec, cell_name, corner, f"quiet transient {state.when}",
                                     constant_sources(cell, state, corner["vdd"]), [point]))
        return deck, [line.split()[0] for line in measures]

    # Breakpoints at the state transient's step hold the set-up edges, because the quiet step alone
    # stopped on "timestep too small" 50 ps after CLK rose (DFFHQNx2 at 0.70 V).
    check_open_time(spec, corner, settings)
    step = settings["state_max_step_ps"] * PS
    grid = edge_grid([step], state_timing(settings, True)["settled"], step)
    deck = render(**deck_context(spec, cell_name, corner, f"quiet transient {state.when}",
                                 state_sources(cell, state, corner["vdd"], settings), [point], grid=grid))
    return deck, [line.split()[0] for line in measures]


def off_grid(time, step):
    """Move an edge a third of a step off the maximum-step grid.

    An edge that starts exactly on the grid left ngspice with a 6e-25 s step at the
    breakpoint and aborted the DHLx1 pin energy transient at 0.70 V.
    """
    return time + step / 3


def energy_timing(settings, ramps, triggered=False):
    """Set-up close and the two measured edges for the longest ramp of the session, in seconds. A
    flip-flop has two more set-up gaps, for CLK and then the data to take the case's levels."""
    step = settings["energy_max_step_ps"] * PS
    load = settings["load_ps"] * PS
    gap = settings["edge_gap_ps"] * PS
    tail = settings["energy_tail_ps"] * PS
    if settings["energy_sample_ps"] >= settings["energy_tail_ps"]:
        raise KitError("the leakage sample must be shorter than the energy tail")
    longest = max(ramps)
    if triggered:
        first = off_grid(load + 3 * gap, step)
        second = off_grid(load + 4 * gap + longest + 2 * tail, step)
        return dict(close=off_grid(load, step), release=off_grid(load + gap, step),
                    data=off_grid(load + 2 * gap, step), first=first, second=second, tail=tail)
    first = off_grid(load + gap, step)
    second = off_grid(load + 2 * gap + longest + 2 * tail, step)
    return dict(close=off_grid(load, step), first=first, second=second, tail=tail)


def energy_sources(cell, case, vdd, settings, timing):
    """Inputs at the case's levels from the start, the clock closing first where they need it closed."""
    logic = cells.logic(cell)
    setup = settings["setup_ramp_ps"] * PS
    if logic.triggered:
        waves = clocked_in(logic, case.levels, case.stored, vdd, setup, timing)
        level = dict(case.levels)[case.pin]
        start, events = waves[case.pin]
        waves[case.pin] = (start, events + [(timing["first"], "ramp", (1 - level) * vdd),
                                            (timing["second"], "ramp", level * vdd)])
        return [(pin, pwl(*waves[pin])) for pin in logic.inputs]
    sources = []
    for pin, level in case.levels:
        if pin == case.pin:
            wave = pwl(level * vdd, [(timing["first"], "ramp", (1 - level) * vdd),
                                     (timing["second"], "ramp", level * vdd)])
        elif pin == logic.clock and level != logic.open_level:
            wave = pwl(logic.open_level * vdd, [(timing["close"], setup, level * vdd)])
        else:
            wave = f"{level * vdd:g}"
        sources.append((pin, wave))
    return sources


def energy_deck(spec, cell_name, corner, case, positions, header):
    """One session over the given slew positions; both edges of the case in each point."""
    cell = spec_cell(spec, cell_name)
    settings = corner_settings(spec, corner, cell)
    check_open_time(spec, corner, settings)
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
    timing = energy_timing(settings, index_ramps, cells.logic(cell).triggered)
    tail, sample = timing["tail"], settings["energy_sample_ps"] * PS
    gridded = "energy_grid_ps" in settings
    if gridded and len(positions) != 1:
        raise KitError("a gridded pin energy deck holds one slew point, because its breakpoints follow the ramp")
    points, expected, grid = [], [], []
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
                         f"q{label} find p{i}_out at={late:.6g}",
                         f"qh{label} max p{i}_out from={start:.6g} to={late:.6g}",
                         f"ql{label} min p{i}_out from={start:.6g} to={late:.6g}"]
        stop = timing["second"] + ramp + 2 * tail + sample
        step = min(settings["energy_max_step_ps"] * PS, ramp / settings["energy_ramp_steps"])
        if gridded:
            grid = edge_grid([timing["first"], timing["second"]], ramp + settings["energy_grid_ps"] * PS, step)
            step = settings["energy_coarse_step_ps"] * PS
        points.append(dict(ramp=f"{ramp:.6g}", alters=[], prefix=f"p{i}", measures=measures, prints=[],
                           analysis=f"tran {settings['tstep_ps'] * PS:.6g} {stop:.6g} 0 {step:.6g}"))
        expected += [line.split()[0] for line in measures]
    sources = energy_sources(cell, case, corner["vdd"], settings, timing)
    deck = render(**deck_context(spec, cell_name, corner, f"pin energy {case.pin} when {case.when}", sources, points,
                                 method="trap", grid=grid))
    return deck, expected, ramps


def edge_grid(starts, span, step):
    """Breakpoints every step from each measured edge over the span, so that a coarse maximum
    step outside them leaves the edge resolved as finely as the plain bench does."""
    count = math.ceil(span / step - 1e-9)
    return [start + k * step for start in starts for k in range(count + 1)]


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
    settings = corner_settings(spec, corner, cell)
    deck, expected = operating_point_deck(spec, cell_name, corner, state, nodesets)
    values, cpu = simulate(deck, expected, folder, osdi_path(spec))
    check_level(f"{state.when} operating point", values["o_out"], state.level(cells.logic(cell).output),
                corner["vdd"], settings["level_margin"])
    return values, cpu


def run_state(spec, cell_name, corner_name, state, folder):
    """Leakage of one state in pW: DC operating points from the node voltages the set-up transient leaves.

    The stack nodes of an opaque latch relax over milliseconds and ngspice stalls at
    steps of some 15 ns while they do, so the settled figure is the operating point
    reached from the transient's state, not an average over the transient.
    """
    cell = spec_cell(spec, cell_name)
    logic = cells.logic(cell)
    corner = spec_corner(spec, corner_name)
    settings = corner_settings(spec, corner, cell)
    deck, expected, nodes = state_deck(spec, cell_name, corner, state)
    values, cpu = simulate(deck, expected, Path(folder) / "state", osdi_path(spec))
    check_level(f"{state.when} set-up transient", values["st_out"], state.level(logic.output),
                corner["vdd"], settings["level_margin"])
    shown = readout(logic, state)
    if shown:
        check_level(f"{state.when} stored value read out", values["sr_out"], shown[1], corner["vdd"],
                    settings["level_margin"])

    figures = {}
    for label in ("settled", "late"):
        nodesets = [(node, values[f"{label[0]}n_{index}"]) for index, node in enumerate(nodes)]
        figures[label], seconds = operating_point(spec, cell_name, corner, state, nodesets, Path(folder) / label)
        cpu += seconds
    row = {pin: level for pin, level in state.levels}
    if logic.gated:
        row[STORED] = state.stored
    row["when"] = state.when
    for name in supplies(cell):
        row[f"{name}_pw"] = figures["settled"][f"o_{name}"] / PW + 0.0
    row["total_pw"] = sum(row[f"{name}_pw"] for name in supplies(cell))
    row["late_total_pw"] = figures["late"]["o_total"] / PW
    row["levels_v"] = dict(transient=values["st_out"], operating_point=figures["settled"]["o_out"])
    if shown:
        row["levels_v"]["read_out"] = values["sr_out"]
    return row, cpu


def run_quiet(spec, cell_name, corner_name, state, folder):
    """Long transient of a transparent state, or of a flip-flop state once clocked in; returns its two window
    averages in pW."""
    cell = spec_cell(spec, cell_name)
    corner = spec_corner(spec, corner_name)
    deck, expected = quiet_deck(spec, cell_name, corner, state)
    values, cpu = simulate(deck, expected, folder, osdi_path(spec))
    check_level(f"{state.when} quiet transient", values["q_out"], state.level(cells.logic(cell).output),
                corner["vdd"], corner_settings(spec, corner, cell)["level_margin"])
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
            for name, where in (("q", "at the window end"), ("qh", "highest"), ("ql", "lowest")):
                check_level(f"{case.pin} {edge} when {case.when} at {row['slew_ps']} ps, {where}",
                            values[f"{name}{label}"], case.output, corner["vdd"], settings["level_margin"])
            rows.append({key: row[key] for key in energy_columns(cell)})
    return rows


def energy_problems(row, settings):
    moved = settled(row["energy_fj"], row["late_energy_fj"], settings["energy_settled_pct"],
                    settings["energy_settled_fj"])
    if moved:
        return [f"{row['pin']} {row['edge']} when {row['when']} at {row['slew_ps']} ps: energy not settled, {moved}"]
    return []


def run_energy(spec, cell_name, corner_name, case, positions, folder):
    """Rows of both edges at each slew position; a gridded bench runs one session per position."""
    cell = spec_cell(spec, cell_name)
    corner = spec_corner(spec, corner_name)
    settings = corner_settings(spec, corner, cell)
    header = liberty.kit_header(spec)
    sessions = [[i] for i in positions] if "energy_grid_ps" in settings else [list(positions)]
    rows, cpu = [], 0.0
    for session in sessions:
        deck, expected, ramps = energy_deck(spec, cell_name, corner, case, session, header)
        values, seconds = simulate(deck, expected, folder, osdi_path(spec))
        rows += energy_rows(cell, case, values, corner, ramps, settings)
        cpu += seconds
    return rows, cpu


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
    levels: dict                   # inputs and output
    supplies: dict                 # supply name -> pW
    power_pw: float
    late_pw: float
    stored: int = None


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
    logic = cells.logic(cell)
    rows = read_csv(path, leakage_columns(cell))
    names = supplies(cell)
    known = {state.when: state for state in logic.states()}
    found = {}
    for row in rows:
        levels = {}
        for pin in list(logic.inputs) + [logic.output] + stored_columns(logic):
            if row[pin] not in ("0", "1"):
                raise RecordError(f"{path}: level {row[pin]!r} of {pin} is not 0 or 1")
            levels[pin] = int(row[pin])
        when = row["when"]
        state = known.get(when)
        if state is None:
            raise RecordError(f"{path}: {when!r} is not a state of the cell")
        expected = dict(state.levels, **({STORED: state.stored} if logic.gated else {}))
        if levels != expected:
            raise RecordError(f"{path}: when {when!r} does not match the levels {levels}")
        if when in found:
            raise RecordError(f"{path}: state {when!r} recorded twice")
        supply = {name: number(path, row, f"{name}_pw") for name in names}
        total = number(path, row, "total_pw")
        if not math.isclose(total, sum(supply.values()), rel_tol=1e-4, abs_tol=1e-3):
            raise RecordError(f"{path}: {when} total {total} pW is not the sum of its supplies")
        if total <= 0:
            raise RecordError(f"{path}: {when} leakage {total} pW is not positive")
        levels.pop(STORED, None)
        found[when] = StateRecord(when, levels, supply, total, number(path, row, "late_total_pw"), state.stored)
    missing = [when for when in known if when not in found]
    if missing:
        raise RecordError(f"{path}: state {missing[0]!r} missing")
    return [found[when] for when in known]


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
    """Leakage states, their mean and the pin energies of a storage cell at one corner; anything missing or
    garbled raises."""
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
    settings = corner_settings(spec, corner, cell)
    states, cases = leakage_states(cell), energy_cases(cell)
    quiet_items = quiet_runs(spec, cell)
    run_id = f"leakage-{cell_name}-{corner_name}-{time.strftime('%Y%m%dT%H%M%S', time.gmtime())}"
    folder = RUNS / run_id
    work = [("state", spec, cell_name, corner_name, i, folder / f"state_{i}") for i in range(len(states))]
    work += [("quiet", spec, cell_name, corner_name, i, folder / f"quiet_{i}")
             for i in quiet_items]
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
        if i in quiet_items:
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
    columns = leakage_columns(cell)
    write_csv(directory / "leakage.csv", columns, [{key: row[key] for key in columns} for row in leakage_rows])
    write_csv(directory / "pin_energy.csv", energy_columns(cell), energy_rows_all)
    moved = {row["when"]: round(100 * (row["late_total_pw"] / row["total_pw"] - 1), 4) for row in leakage_rows}
    energy_moved = max(abs(row["late_energy_fj"] - row["energy_fj"]) for row in energy_rows_all)
    manifest = dict(run_id=run_id, git_commit=git_commit(), spec_hash=spec["_hash"],
                    versions=spice.versions(osdi_path(spec)), cell=cell_name, corner=corner_name,
                    vdd=corner["vdd"], temp=corner["temp"], load_ff=corner["load_index_ff"][0], settings=settings,
                    slew_index_ps=corner["slew_index_ps"], states=[state.when for state in states],
                    resistors_raised=bench_netlist(cell_name, settings.get("resistor_floor_ohm"))[1],
                    energy_tables=[list(key) for key in energy_tables(cell)],
                    mean_pw=round(mean_leakage(row["total_pw"] for row in leakage_rows), 4),
                    checks=dict(late_operating_point_pct=moved, quiet_transient=quiet,
                                energy_longer_window_fj=round(energy_moved, 6),
                                output_v={row["when"]: {key: round(value, 4) for key, value in row["levels_v"].items()}
                                          for row in leakage_rows}),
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
    register_cell_study(studies, "leakage", "leakage per state and passive pin energy of one storage cell and corner",
                        study_command, check_cell)


def check_cell(args, spec):
    arguments.cell(spec, args.cell, arguments.section(spec, "leakage", "cells"), "[leakage] cells")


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

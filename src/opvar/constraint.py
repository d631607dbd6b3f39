"""Setup, hold and minimum pulse width of the latches and clock gates by bisection in ngspice, with their records."""

import json
import math
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import arguments, liberty, spice
from . import spec as specification
from .cells import logic as cell_logic
from .kit import BUILD, Kit, KitError, expand
from .nldm import FF, PS, RecordError, child_cpu, delay_measure, number, ramp_seconds, read_csv, write_csv
from .runner import git_commit, register_cell_study
from .spec import ROOT, SpecError, cell as spec_cell, corner as spec_corner

RESULTS = ROOT / "results" / "constraint"
RUNS = ROOT / "build" / "runs" / "constraint"
KIT_DIR = BUILD
TABLES = ["setup_rise", "setup_fall", "hold_rise", "hold_fall"]
PULSE = "min_pulse_width"
EDGES = ("rise", "fall")
SIDES = ("high", "low")            # CLK pulses of a clock gate: rise_constraint, fall_constraint
CHECKS = ("setup", "hold")
# input histories before the measured edge: the pin moved in the preceding cycle, or held its old level
# from the operating point through a preceding clock cycle, or (latch setup and hold) held it with the
# latch transparent from the operating point; every table point is the worst of its histories
HISTORIES = ("moved", "settled")   # of every table
TRANSPARENT = "transparent"        # of a latch's setup and hold as well
SETUP_COLUMNS = ["d_slew_ps", "clk_slew_ps", "value_ps", "failing_ps", "reference_ps"]
HOLD_COLUMNS = ["d_slew_ps", "clk_slew_ps", "value_ps", "failing_ps"]
PULSE_COLUMNS = ["clk_slew_ps", "value_ps", "rise_ps", "rise_failing_ps", "rise_reference_ps",
                 "fall_ps", "fall_failing_ps", "fall_reference_ps"]
GATE_PULSE_COLUMNS = ["clk_slew_ps", "high_ps", "high_failing_ps", "high_reference_ps",
                      "low_ps", "low_failing_ps", "low_reference_ps"]
# a flip-flop's high and low CLK pulses, each the greater of capturing D rising and D falling
FLIP_FLOP_PULSES = tuple(f"{side}_{edge}" for side in SIDES for edge in EDGES)
FLIP_FLOP_PULSE_COLUMNS = (["clk_slew_ps", "high_ps", "low_ps"]
                           + [f"{pulse}_{key}" for pulse in FLIP_FLOP_PULSES for key in ("ps", "failing_ps", "reference_ps")])


class BracketError(RuntimeError):
    """A search whose bracket does not hold the boundary."""


# SETTINGS
@dataclass
class Setting:
    cell: str
    corner: str
    enabling: str                  # high or low: the CLK level that makes the storage transparent
    vdd: float
    temp: float
    models: Path
    slews: list                    # ps, for the constrained pin and CLK alike
    load: float                    # F on the output
    header: dict
    gap: float                     # s
    tail: float
    fast: float
    step: float
    steps: int
    brackets: dict                 # setup, hold, min_pulse_width -> (low, high) in ps
    criteria: dict
    confirm_steps: int
    logic: object = None           # cells.Logic
    start: float = 0.0             # s of CLK held low from time zero in a clock-gate bench
    abstol: float = 0.0            # A, ngspice current tolerance of a clock-gate deck
    tables: list = field(default_factory=list)


def table_names(logic):
    if logic.triggered:
        return [f"{pin}_{check}_{edge}" for pin in logic.data for check in CHECKS for edge in EDGES] + [PULSE]
    if not logic.gated:
        return TABLES + [PULSE]
    return [f"{pin}_{check}_{edge}" for pin in logic.data for check in CHECKS for edge in EDGES] + [PULSE]


def setting(spec, cell_name, corner_name):
    constraints = spec["constraints"]
    if cell_name not in constraints["cells"]:
        raise SpecError(f"{cell_name} is not in [constraints] cells")
    cell = spec_cell(spec, cell_name)
    logic = cell_logic(cell)
    enabling = "rising" if logic.triggered else "high" if logic.open_level else "low"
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
    start, abstol = 0.0, 0.0
    if logic.gated:
        start = constraints["start_ps"][corner_name]
        settle = spec["nominal"]["settle_ps"][corner_name]
        if start < settle:
            raise SpecError(f"CLK is held low for {start} ps at {corner_name}, less than the {settle} ps settle time")
        start *= PS
        abstol = constraints["gate_abstol_a"]
        if not 0 < abstol <= 1e-9:
            raise SpecError(f"gate_abstol_a {abstol} A is not a current tolerance above zero and at most 1 nA")
    criteria = {key: constraints[key] for key in ("push_out", "hold_excursion", "end_share", "rail_share")}
    if not 0 < criteria["rail_share"] < criteria["hold_excursion"]:
        raise SpecError("rail_share must lie between zero and hold_excursion")
    return Setting(
        cell=cell_name, corner=corner_name, enabling=enabling, vdd=corner["vdd"],
        temp=corner["temp"], models=expand(spec["kit"]["models_dir"]) / corner["models"],
        slews=list(constraints["slew_index_ps"][corner_name]), load=constraints["load_ff"] * FF,
        header=liberty.kit_header(spec), gap=constraints["gap_ps"][corner_name] * PS,
        tail=constraints["tail_ps"][corner_name] * PS, fast=spec["nominal"]["setup_ramp_ps"] * PS,
        step=constraints["max_step_ps"][corner_name] * PS, steps=constraints["steps"], brackets=brackets,
        criteria=criteria, confirm_steps=constraints["confirm_steps"], logic=logic, start=start, abstol=abstol,
        tables=table_names(logic))


def split_table(table):
    """(pin, check, edge) of a setup or hold table, with pin None for a latch; (None, PULSE, side) for a pulse width."""
    if table == PULSE:
        return None, PULSE, None
    if table.startswith(PULSE + "_") and table[len(PULSE) + 1:] in SIDES:
        return None, PULSE, table[len(PULSE) + 1:]
    parts = table.split("_")
    if len(parts) == 2:
        parts = [None] + parts
    if len(parts) == 3 and parts[0] != "" and parts[1] in CHECKS and parts[2] in EDGES:
        return tuple(parts)
    raise KitError(f"no constraint table {table}")


def kind_of(table):
    return split_table(table)[1]


def check_table(setting, table):
    """The table name, or a pulse side of a clock gate, must belong to the cell."""
    pin, kind, side = split_table(table)
    if kind == PULSE:
        if side is not None and not (setting.logic.gated or setting.logic.triggered):
            raise KitError(f"{setting.cell} has one pulse width, {PULSE}, not {table}")
        return
    if table not in setting.tables:
        raise KitError(f"{setting.cell} has no constraint table {table}")


def final_step(setting, kind):
    low, high = setting.brackets[kind]
    return (high - low) / 2 ** setting.steps


def pulse_sides(setting):
    """Keys of the pulse width: D edges of a latch, CLK pulse sides of a clock gate, both of a flip-flop."""
    return logic_pulse_sides(setting.logic)


def logic_pulse_sides(logic):
    if logic.triggered:
        return FLIP_FLOP_PULSES
    return SIDES if logic.gated else EDGES


def histories_of(logic, table):
    """Input histories a table point is bisected under; its value is the worst of them."""
    if logic.gated or logic.triggered or kind_of(table) == PULSE:
        return HISTORIES
    return HISTORIES + (TRANSPARENT,)


def table_keys(setting, table):
    """Points of a table: (d slew, clk slew) positions, or (D edge or CLK pulse side, clk slew) for the pulse width."""
    return index_keys(setting.logic, table, len(setting.slews))


def index_keys(logic, table, count):
    if table == PULSE:
        return [(side, j) for j in range(count) for side in logic_pulse_sides(logic)]
    return [(i, j) for i in range(count) for j in range(count)]


def label(table, key):
    if table == PULSE:
        if key[0] in SIDES:
            return f"{PULSE} {key[0]} at ({key[1]})"
        if key[0] in FLIP_FLOP_PULSES:
            side, edge = key[0].split("_")
            return f"{PULSE} {side} D {edge} at ({key[1]})"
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


def held_passes(delay, reference, droop, end, vdd, criteria):
    """Hold of a clock gate that had loaded 1: GCLK rises within the push-out, and from the time it
    came within rail_share of VDD it never sags by hold_excursion or more."""
    if droop is None or not capture_passes(delay, reference, end, vdd, vdd, criteria):
        return False
    return vdd - droop < criteria["hold_excursion"] * vdd


def high_pulse_passes(delay, reference, peak, vdd, criteria):
    """High CLK pulse of an enabled clock gate: GCLK rises within the push-out and reaches VDD within end_share."""
    if delay is None:
        return False
    return delay <= (1 + criteria["push_out"]) * reference and vdd - peak <= criteria["end_share"] * vdd


def low_pulse_passes(trough, delay, reference, end, vdd, criteria):
    """Low CLK pulse of an enabled clock gate whose latch held 0: GCLK is within end_share of VSS before
    the pulse, and after it rises within the push-out and holds VDD at the stop."""
    return trough <= criteria["end_share"] * vdd and capture_passes(delay, reference, end, vdd, vdd, criteria)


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
    trials: list = field(default_factory=list)    # (value, passed) in trial order


def lockstep(session, brackets, steps, names=None):
    """Bisect every point at once; each call of session(trials) judges one trial value per point."""
    names = names or {key: str(key) for key in brackets}
    searches, trials = {}, {}
    for key, (low, high) in brackets.items():
        searches[key] = search(low, high, steps, names[key])
        trials[key] = next(searches[key])
    record = {key: [] for key in brackets}
    passing, found = {}, {}
    while trials:
        verdicts = session(dict(trials))
        following = {}
        for key, value in trials.items():
            verdict = verdicts[key]
            record[key].append((value, bool(verdict)))
            if verdict:
                passing[key] = verdict
            try:
                following[key] = searches[key].send(bool(verdict))
            except StopIteration as stop:
                found[key] = Found(stop.value[0], stop.value[1], passing[key], record[key])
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
    waves: dict                    # input pin -> (time, volts) corners, CLK first
    stop: float
    old: float                     # volts of the output before the event
    new: float                     # volts the output moves to when the cell takes the new value
    names: dict                    # role -> measurement name
    measures: list
    conditional: list              # (test, measure) made only when the output crossed its threshold
    criterion: str = "capture"     # capture, hold, low, held, high_pulse or low_pulse
    reference_run: object = None   # Bench of its own transient that measures the reference delay

    @property
    def clk(self):
        return self.waves["CLK"]

    @property
    def d(self):
        return self.waves["D"]


OPTIONAL = ("delay", "reach", "droop")


def lead(setting, ramp, edge):
    """Time from the start of a ramp to its input threshold."""
    share = setting.header[f"input_threshold_pct_{edge}"] / 100
    return ramp * (share if edge == "rise" else 1 - share)


def event_times(setting, settled, kind, clk_ramp, closing, pin_ramp, edge, value, extent):
    """Closing CLK edge and pin ramp start of a setup (pin value ps ahead) or hold (value ps after),
    with the close placed after settled so that every value of the extent fits."""
    pin_lead = lead(setting, pin_ramp, edge)
    if kind == "setup":
        close = settled + max(lead(setting, clk_ramp, closing), extent[1] * PS + pin_lead)
        return close, close - value * PS - pin_lead
    close = settled + max(lead(setting, clk_ramp, closing), pin_lead - extent[0] * PS)
    return close, close + value * PS - pin_lead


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
    return delay_measure(name, pin, pin_edge, setting.logic.output, q_edge, setting.vdd, setting.header, start)


def node(setting):
    return f"v({setting.logic.output.lower()})"


def common_measures(setting, tag, bench, edge, start):
    """Q before the event, its peak toward the new value, at the stop, and the delay when it got there."""
    extreme = "max" if edge == "rise" else "min"
    bench.names.update(pre=f"pre_{tag}", peak=f"peak_{tag}", end=f"end_{tag}")
    bench.measures += [f"{bench.names['pre']} find {node(setting)} at={start:.9g}",
                       f"{bench.names['peak']} {extreme} {node(setting)} from={start:.9g} to={bench.stop:.9g}",
                       f"{bench.names['end']} find {node(setting)} at={bench.stop:.9g}"]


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
    bench = Bench("setup", {"CLK": clk, "D": d}, stop, old, new, dict(reference=f"ref_{tag}", delay=f"delay_{tag}"), [], [])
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
    bench = Bench("hold", {"CLK": clk, "D": d}, stop, old, new, {}, [], [], "hold")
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
    bench = Bench(PULSE, {"CLK": clk, "D": d}, stop, old, new, dict(reference=f"ref_{tag}", delay=f"delay_{tag}"), [], [])
    bench.measures.append(delay_line(setting, bench.names["reference"], "CLK", opening, edge, reference))
    common_measures(setting, tag, bench, edge, start)
    bench.conditional.append(crossing(setting, bench, edge,
                                      delay_line(setting, bench.names["delay"], "CLK", opening, edge, start)))
    return bench


def crossing(setting, bench, edge, line):
    """The delay is measured only once Q has passed its threshold, so the measurement never fails."""
    sign = ">" if edge == "rise" else "<"
    return f"{bench.names['peak']} {sign} {q_threshold(setting, edge):.6g}", line


# CLOCK GATE BENCHES
def gate_start(setting, tag, clk_ramp, old):
    """CLK low for t1 while the pin is high, so the enable latch loads 1; a reference pulse with the
    measured CLK ramp; the pin to its old level; an unmeasured pulse that stores it.

    Returns the CLK and pin edges, the time by which the latch is transparent and settled on the old
    value, and the names and measures of the checks.
    """
    vdd, gap, fast = setting.vdd, setting.gap, setting.fast
    reference = setting.start
    fall = reference + clk_ramp + gap
    move = fall + fast + gap
    pulse = move + fast + gap
    pulse_end = pulse + fast + gap
    settled = pulse_end + fast + gap
    clk = [(reference, clk_ramp, vdd), (fall, fast, 0.0), (pulse, fast, vdd), (pulse_end, fast, 0.0)]
    pin = [] if old else [(move, fast, 0.0)]
    names = dict(idle=f"idle_{tag}", reference=f"ref_{tag}", pre=f"pre_{tag}")
    measures = [f"{names['idle']} find {node(setting)} at={reference:.9g}",
                delay_line(setting, names["reference"], setting.logic.clock, "rise", "rise", reference),
                f"{names['pre']} find {node(setting)} at={pulse_end:.9g}"]
    return clk, pin, settled, names, measures


def gate_waves(setting, pin, clk, pin_wave):
    """Every data pin but the constrained one stays low."""
    waves = {setting.logic.clock: clk}
    for data in setting.logic.data:
        waves[data] = pin_wave if data == pin else corners(0.0, [])
    return waves


def gate_window(setting, bench, tag, start, extreme):
    bench.names.update(peak=f"peak_{tag}", end=f"end_{tag}")
    bench.measures += [f"{bench.names['peak']} {extreme} {node(setting)} from={start:.9g} to={bench.stop:.9g}",
                       f"{bench.names['end']} find {node(setting)} at={bench.stop:.9g}"]


def gate_rise_delay(setting, bench, tag, start, test):
    bench.names["delay"] = f"delay_{tag}"
    bench.conditional.append((test, delay_line(setting, bench.names["delay"], setting.logic.clock, "rise", "rise", start)))


def rise_test(setting, bench):
    return f"{bench.names['peak']} > {q_threshold(setting, 'rise'):.6g}"


def reach_level(setting):
    return (1 - setting.criteria["rail_share"]) * setting.vdd


def gate_droop(setting, bench, tag, start):
    """The lowest GCLK after it first came within rail_share of VDD, made only when it got there."""
    level = reach_level(setting)
    bench.names.update(reach=f"reach_{tag}", droop=f"droop_{tag}")
    test = f"{bench.names['peak']} > {level:.6g}"
    bench.conditional += [
        (test, f"{bench.names['reach']} when {node(setting)}={level:.6g} rise=1 td={start:.9g}"),
        (test, f"{bench.names['droop']} min {node(setting)} from=$&{bench.names['reach']} to={bench.stop:.9g}")]


def gate_check_bench(setting, tag, pin, check, edge, pin_slew, clk_slew, value, extent):
    """Setup or hold of one data pin of a clock gate against the rising CLK edge that closes its latch.

    The pin moves to new at value ps before (setup) or after (hold) the 50 % point of the CLK rise,
    and CLK then stays high to the stop. The latch holds the old value before the event: the pin's
    opposite level for setup, the level it leaves for hold.
    """
    vdd = setting.vdd
    pin_ramp = ramp_seconds(pin_slew, setting.header, edge)
    clk_ramp = ramp_seconds(clk_slew, setting.header, "rise")
    rises = edge == "rise"
    stored = 0 if rises else 1
    clk, pin_edges, settled, names, measures = gate_start(setting, tag, clk_ramp, stored)
    close, start = event_times(setting, settled, check, clk_ramp, "rise", pin_ramp, edge, value, extent)
    close_start = close - lead(setting, clk_ramp, "rise")
    clk = corners(0.0, clk + [(close_start, clk_ramp, vdd)])
    pin_wave = corners(vdd, pin_edges + [(start, pin_ramp, vdd if rises else 0.0)])
    stop = max(close_start + clk_ramp, start + pin_ramp) + setting.tail
    old = stored * vdd
    captured = (check == "setup") == rises
    criterion = "low"
    if captured:
        criterion = "capture" if check == "setup" else "held"
    bench = Bench(check, gate_waves(setting, pin, clk, pin_wave), stop, old, vdd if captured else 0.0,
                  names, measures, [], criterion)
    return gate_check_window(setting, bench, tag, settled)


def gate_check_window(setting, bench, tag, settled):
    """GCLK's peak and end after settled, and its delay and droop where the criterion needs them."""
    gate_window(setting, bench, tag, settled, "max")
    if bench.criterion != "low":
        gate_rise_delay(setting, bench, tag, settled, rise_test(setting, bench))
    if bench.criterion == "held":
        gate_droop(setting, bench, tag, settled)
    return bench


def gate_pulse_bench(setting, tag, side, clk_slew, value):
    """A CLK pulse of value ps between its 50 % points into the enabled clock gate.

    CLK is low for t1 and then rises with the measured ramp, which gives the reference delay of a
    long pulse. A high pulse follows a low phase. A low pulse must load the latch: ENA falls while
    CLK is high, an unmeasured low pulse stores 0, and ENA rises again while CLK is high, so GCLK
    stays low until the measured low pulse has loaded a 1 and CLK has risen again.
    """
    vdd, gap = setting.vdd, setting.gap
    rise = ramp_seconds(clk_slew, setting.header, "rise")
    fall = ramp_seconds(clk_slew, setting.header, "fall")
    reference = setting.start
    names = dict(idle=f"idle_{tag}", reference=f"ref_{tag}", pre=f"pre_{tag}")
    enable, test = setting.logic.data
    if side == "high":
        pre = reference + rise + gap
        start = pre + fall + gap
        second = start + lead(setting, rise, "rise") + value * PS - lead(setting, fall, "fall")
        edges = [(reference, rise, vdd), (pre, fall, 0.0), (start, rise, vdd), (second, fall, 0.0)]
        enable_edges = []
        stop = second + fall + setting.tail
        old = vdd
    else:
        # the set-up edges take the measured ramps; 10 ps edges here stopped ngspice on "timestep too small"
        drop = reference + rise + gap
        unload = drop + fall + gap
        close = unload + fall + gap
        restore = close + rise + gap
        start = restore + rise + gap
        pre = start
        second = start + lead(setting, fall, "fall") + value * PS - lead(setting, rise, "rise")
        edges = [(reference, rise, vdd), (unload, fall, 0.0), (close, rise, vdd), (start, fall, 0.0), (second, rise, vdd)]
        enable_edges = [(drop, fall, 0.0), (restore, rise, vdd)]
        stop = second + rise + setting.tail
        old = 0.0
    waves = {setting.logic.clock: corners(0.0, edges), enable: corners(vdd, enable_edges), test: corners(0.0, [])}
    measures = [f"{names['idle']} find {node(setting)} at={reference:.9g}",
                delay_line(setting, names["reference"], setting.logic.clock, "rise", "rise", reference),
                f"{names['pre']} find {node(setting)} at={pre:.9g}"]
    bench = Bench(PULSE, waves, stop, old, vdd if side == "high" else 0.0, names, measures, [], f"{side}_pulse")
    gate_window(setting, bench, tag, start, "max")
    gate_rise_delay(setting, bench, tag, start, rise_test(setting, bench))
    return bench


# FLIP-FLOP BENCHES
def captured_values(logic, pin, edge):
    """IQ captured with the pin before and after its edge; the two must differ."""
    sides = logic.side_levels(pin)
    before, after = (0, 1) if edge == "rise" else (1, 0)
    values = tuple(logic.captured(dict(sides, **{pin: level})) for level in (before, after))
    if values[0] == values[1]:
        raise KitError(f"{logic.name}: {pin} {edge} does not change the captured value at {sides}")
    return values


def qn_levels(setting, stored):
    """Volts of QN holding a stored value."""
    return (1 - stored) * setting.vdd


def flip_flop_waves(setting, pin, clk_edges, pin_edges, start_level):
    """CLK and the constrained pin from their edges, every other data pin at its side level."""
    logic, vdd = setting.logic, setting.vdd
    waves = {logic.clock: corners(0.0, clk_edges), pin: corners(start_level * vdd, pin_edges)}
    for other_pin, level in logic.side_levels(pin).items():
        waves[other_pin] = corners(level * vdd, [])
    return {name: waves[name] for name in logic.inputs}


def flip_flop_check_bench(setting, tag, pin, check, edge, pin_slew, clk_slew, value, extent):
    """Setup or hold of one data pin against the rising CLK edge.

    The measured edge must move QN. For setup the flip-flop first stores the value of the pin's
    first level, and the pin moves to its second level value ps before the edge. For hold it
    stores the value of the second level, and the pin holds its first level through the edge and
    moves value ps after it. Either way a reference capture with the pin long settled gives the
    CLK to QN delay, and the first stored value is then stored again with fast edges.
    """
    vdd, gap, fast = setting.vdd, setting.gap, setting.fast
    before, after = (0, 1) if edge == "rise" else (1, 0)
    first, second = captured_values(setting.logic, pin, edge)
    if check == "hold":
        first, second = second, first
    pin_ramp = ramp_seconds(pin_slew, setting.header, edge)
    clk_ramp = ramp_seconds(clk_slew, setting.header, "rise")
    reference_ramp = pin_ramp if check == "setup" else ramp_seconds(pin_slew, setting.header, other(edge))
    settling = (after, before) if check == "setup" else (before, after)

    # store, reference capture, store again
    reference = 4 * gap + reference_ramp
    clk = [(gap, fast, vdd), (2 * gap, fast, 0.0), (reference, clk_ramp, vdd), (reference + clk_ramp + gap, fast, 0.0),
           (reference + clk_ramp + 3 * gap, fast, vdd), (reference + clk_ramp + 4 * gap, fast, 0.0)]
    pin_edges = [(3 * gap, reference_ramp, settling[0] * vdd), (reference + clk_ramp + 2 * gap, fast, settling[1] * vdd)]
    settled = reference + clk_ramp + 5 * gap + fast
    if check == "hold":
        pin_edges.append((settled - fast, fast, before * vdd))
        settled += gap
    q_edge = "fall" if second else "rise"
    names = dict(reference=f"ref_{tag}", delay=f"delay_{tag}")
    measures = [delay_line(setting, names["reference"], setting.logic.clock, "rise", q_edge, reference)]

    # measured edge
    close, start = event_times(setting, settled, check, clk_ramp, "rise", pin_ramp, edge, value, extent)
    close_start = close - lead(setting, clk_ramp, "rise")
    clk.append((close_start, clk_ramp, vdd))
    pin_edges.append((start, pin_ramp, after * vdd))
    stop = max(close_start + clk_ramp, start + pin_ramp) + setting.tail
    waves = flip_flop_waves(setting, pin, clk, pin_edges, before if check == "setup" else after)
    bench = Bench(check, waves, stop, qn_levels(setting, first), qn_levels(setting, second), names, measures, [])
    common_measures(setting, tag, bench, q_edge, settled)
    bench.conditional.append(crossing(setting, bench, q_edge,
                                      delay_line(setting, names["delay"], setting.logic.clock, "rise", q_edge, settled)))
    return bench


def flip_flop_pulse_bench(setting, tag, pulse, clk_slew, value):
    """A CLK pulse of value ps between its 50 % points that must capture a new D.

    A high pulse follows a long low phase with D settled, so the master holds the new value and the
    slave must take it before CLK falls. A low pulse follows a high phase in which D moved, so the
    master must take the new value before CLK rises again. Each first gives the reference CLK to QN
    delay of a long pulse, then stores the old value again with fast edges.
    """
    logic, vdd, gap, fast = setting.logic, setting.vdd, setting.gap, setting.fast
    side, edge = pulse.split("_")
    before, after = (0, 1) if edge == "rise" else (1, 0)
    old, new = captured_values(logic, logic.d, edge)
    rise = ramp_seconds(clk_slew, setting.header, "rise")
    fall = ramp_seconds(clk_slew, setting.header, "fall")
    q_edge = "fall" if new else "rise"
    if side == "high":
        # store old, D to new, reference capture, back to old
        reference = 4 * gap
        clk = [(gap, fast, vdd), (2 * gap, fast, 0.0), (reference, rise, vdd), (reference + rise + gap, fast, 0.0),
               (reference + rise + 3 * gap, fast, vdd), (reference + rise + 4 * gap, fast, 0.0)]
        data = [(3 * gap, fast, after * vdd), (reference + rise + 2 * gap, fast, before * vdd),
                (reference + rise + 5 * gap, fast, after * vdd)]
        start = reference + rise + 6 * gap + fast
        second = start + lead(setting, rise, "rise") + value * PS - lead(setting, fall, "fall")
        clk += [(start, rise, vdd), (second, fall, 0.0)]
        stop = second + fall + setting.tail
    else:
        # store old and stay high, D to new, a long low phase captures it, old again the same way
        reference = 4 * gap + fall
        clk = [(gap, fast, vdd), (3 * gap, fall, 0.0), (reference, rise, vdd),
               (reference + rise + 2 * gap, fast, 0.0), (reference + rise + 3 * gap, fast, vdd)]
        data = [(2 * gap, fast, after * vdd), (reference + rise + gap, fast, before * vdd),
                (reference + rise + 4 * gap, fast, after * vdd)]
        start = reference + rise + 5 * gap + fast
        second = start + lead(setting, fall, "fall") + value * PS - lead(setting, rise, "rise")
        clk += [(start, fall, 0.0), (second, rise, vdd)]
        stop = second + rise + setting.tail
    waves = flip_flop_waves(setting, logic.d, clk, data, before)
    names = dict(reference=f"ref_{tag}", delay=f"delay_{tag}")
    measures = [delay_line(setting, names["reference"], logic.clock, "rise", q_edge, reference)]
    bench = Bench(PULSE, waves, stop, qn_levels(setting, old), qn_levels(setting, new), names, measures, [])
    common_measures(setting, tag, bench, q_edge, start)
    bench.conditional.append(crossing(setting, bench, q_edge,
                                      delay_line(setting, names["delay"], logic.clock, "rise", q_edge, start)))
    return bench


# SETTLED BENCHES
def preceding_cycle(setting, first, second, first_level, second_level):
    """CLK edges of one clock cycle at the measured ramps from the operating point, and the time its last
    edge has settled; a clock gate keeps CLK low for start_ps first, as every clock-gate bench does."""
    begin = setting.start if setting.logic.gated else setting.gap
    back = begin + first + setting.gap
    return [(begin, first, first_level), (back, second, second_level)], back + second + setting.gap


def latch_settled_bench(setting, tag, kind, edge, pin_slew, clk_slew, value, extent):
    """Setup, hold or pulse width of a latch whose D held its old level from the operating point,
    with CLK closed, through an opening edge (and for the pulse width a closing one) at the measured ramps."""
    opening, closing, open_level, closed_level = clock_edges(setting)
    new, old = levels(setting, edge)
    open_ramp = ramp_seconds(clk_slew, setting.header, opening)
    close_ramp = ramp_seconds(clk_slew, setting.header, closing)
    if kind == PULSE:
        clk, settled = preceding_cycle(setting, open_ramp, close_ramp, open_level, closed_level)
        start = settled + setting.fast + setting.gap
        close_start = start + lead(setting, open_ramp, opening) + value * PS - lead(setting, close_ramp, closing)
        clk += [(start, open_ramp, open_level), (close_start, close_ramp, closed_level)]
        d = corners(old, [(settled, setting.fast, new)])
        stop = close_start + close_ramp + setting.tail
        bench = Bench(PULSE, {"CLK": corners(closed_level, clk), "D": d}, stop, old, new, dict(delay=f"delay_{tag}"), [], [])
        common_measures(setting, tag, bench, edge, start)
        bench.conditional.append(crossing(setting, bench, edge,
                                          delay_line(setting, bench.names["delay"], "CLK", opening, edge, start)))
        return bench

    return latch_event_bench(setting, tag, kind, edge, pin_slew, clk_slew, value, extent,
                             closed_level, [(setting.gap, open_ramp, open_level)], setting.gap + open_ramp + setting.gap)


def latch_transparent_bench(setting, tag, kind, edge, pin_slew, clk_slew, value, extent):
    """Setup or hold of a latch transparent from the operating point with D at its old level, as through
    a long open phase, up to the closing CLK edge at the measured ramp."""
    open_level = clock_edges(setting)[2]
    return latch_event_bench(setting, tag, kind, edge, pin_slew, clk_slew, value, extent, open_level, [], setting.gap)


def latch_event_bench(setting, tag, kind, edge, pin_slew, clk_slew, value, extent, clk_level, clk_edges, settled):
    """Setup or hold of a latch with D at its old level from the operating point and CLK starting at
    clk_level through clk_edges, all settled by settled s: D moves value ps before (setup) or after (hold)
    the closing edge."""
    opening, closing, open_level, closed_level = clock_edges(setting)
    new, old = levels(setting, edge)
    close_ramp = ramp_seconds(clk_slew, setting.header, closing)
    d_ramp = ramp_seconds(pin_slew, setting.header, edge)
    close, start = event_times(setting, settled, kind, close_ramp, closing, d_ramp, edge, value, extent)
    close_start = close - lead(setting, close_ramp, closing)
    clk = corners(clk_level, clk_edges + [(close_start, close_ramp, closed_level)])
    d = corners(old, [(start, d_ramp, new)])
    stop = max(close_start + close_ramp, start + d_ramp) + setting.tail
    if kind == "hold":
        bench = Bench("hold", {"CLK": clk, "D": d}, stop, old, new, {}, [], [], "hold")
        common_measures(setting, tag, bench, edge, settled)
        return bench
    bench = Bench("setup", {"CLK": clk, "D": d}, stop, old, new, dict(delay=f"delay_{tag}"), [], [])
    common_measures(setting, tag, bench, edge, start)
    bench.conditional.append(crossing(setting, bench, edge,
                                      delay_line(setting, bench.names["delay"], "D", edge, edge, start)))
    return bench


def gate_settled_bench(setting, tag, pin, kind, edge, pin_slew, clk_slew, value, extent):
    """Setup, hold or pulse width of a clock gate whose pin held the level its latch stores from the
    operating point, with CLK low, through one CLK cycle at the measured ramps.

    For a pulse the pin is ENA, with edge naming the pulse side: high with ENA high throughout, low with
    ENA low through the cycle and rising while CLK is high, so the measured low pulse must load 1.
    """
    vdd = setting.vdd
    rise = ramp_seconds(clk_slew, setting.header, "rise")
    fall = ramp_seconds(clk_slew, setting.header, "fall")
    names = dict(idle=f"idle_{tag}", pre=f"pre_{tag}")
    if kind == PULSE:
        enable, test = setting.logic.data
        if edge == "high":
            clk, start = preceding_cycle(setting, rise, fall, vdd, 0.0)
            second = start + lead(setting, rise, "rise") + value * PS - lead(setting, fall, "fall")
            clk += [(start, rise, vdd), (second, fall, 0.0)]
            enable_wave, old, new, stop = corners(vdd, []), vdd, vdd, second + fall + setting.tail
            pre = clk[1][0]
        else:
            begin = setting.start
            restore = begin + rise + setting.gap
            start = restore + setting.fast + setting.gap
            second = start + lead(setting, fall, "fall") + value * PS - lead(setting, rise, "rise")
            clk = [(begin, rise, vdd), (start, fall, 0.0), (second, rise, vdd)]
            enable_wave, old, new, stop = corners(0.0, [(restore, setting.fast, vdd)]), 0.0, 0.0, second + rise + setting.tail
            pre = start
        waves = {setting.logic.clock: corners(0.0, clk), enable: enable_wave, test: corners(0.0, [])}
        measures = [f"{names['idle']} find {node(setting)} at={clk[0][0]:.9g}",
                    f"{names['pre']} find {node(setting)} at={pre:.9g}"]
        bench = Bench(PULSE, waves, stop, old, new, names, measures, [], f"{edge}_pulse")
        gate_window(setting, bench, tag, start, "max")
        gate_rise_delay(setting, bench, tag, start, rise_test(setting, bench))
        return bench

    pin_ramp = ramp_seconds(pin_slew, setting.header, edge)
    rises = edge == "rise"
    stored = 0 if rises else 1
    clk, settled = preceding_cycle(setting, rise, fall, vdd, 0.0)
    close, start = event_times(setting, settled, kind, rise, "rise", pin_ramp, edge, value, extent)
    close_start = close - lead(setting, rise, "rise")
    clk = corners(0.0, clk + [(close_start, rise, vdd)])
    pin_wave = corners(stored * vdd, [(start, pin_ramp, vdd if rises else 0.0)])
    stop = max(close_start + rise, start + pin_ramp) + setting.tail
    measures = [f"{names['idle']} find {node(setting)} at={clk[1][0]:.9g}",
                f"{names['pre']} find {node(setting)} at={clk[3][0]:.9g}"]
    captured = (kind == "setup") == rises
    criterion = "low"
    if captured:
        criterion = "capture" if kind == "setup" else "held"
    elif kind == "setup":
        # the cycle's rise with the latch loaded 1 gives the reference that a setup record carries
        names["reference"] = f"ref_{tag}"
        measures.append(delay_line(setting, names["reference"], setting.logic.clock, "rise", "rise", clk[1][0]))
    bench = Bench(kind, gate_waves(setting, pin, clk, pin_wave), stop, stored * vdd, vdd if captured else 0.0,
                  names, measures, [], criterion)
    return gate_check_window(setting, bench, tag, settled)


def flip_flop_settled_bench(setting, tag, pin, kind, edge, pin_slew, clk_slew, value, extent):
    """Setup, hold or pulse width of a flip-flop whose pin held its first level from the operating point,
    with CLK low, through one CLK pulse at the measured ramps, which stores that level's value.

    Setup moves the pin to its second level value ps before the rising edge and QN must move. Hold moves
    it value ps after, and QN must keep the first level's value. For a pulse the pin is D and edge names
    side_edge: D moves a gap before the measured high pulse, or while CLK is high before the measured low
    pulse.
    """
    logic, vdd, gap, fast = setting.logic, setting.vdd, setting.gap, setting.fast
    rise = ramp_seconds(clk_slew, setting.header, "rise")
    fall = ramp_seconds(clk_slew, setting.header, "fall")
    if kind == PULSE:
        side, edge = edge.split("_")
    before, after = (0, 1) if edge == "rise" else (1, 0)
    first, second = captured_values(logic, pin, edge)
    q_edge = "fall" if second else "rise"
    names = dict(delay=f"delay_{tag}")
    if kind == PULSE:
        if side == "high":
            clk, change = preceding_cycle(setting, rise, fall, vdd, 0.0)
            start = change + fast + gap
            second_edge = start + lead(setting, rise, "rise") + value * PS - lead(setting, fall, "fall")
            clk += [(start, rise, vdd), (second_edge, fall, 0.0)]
            stop = second_edge + fall + setting.tail
        else:
            change = gap + rise + gap
            start = change + fast + gap
            second_edge = start + lead(setting, fall, "fall") + value * PS - lead(setting, rise, "rise")
            clk = [(gap, rise, vdd), (start, fall, 0.0), (second_edge, rise, vdd)]
            stop = second_edge + rise + setting.tail
        waves = flip_flop_waves(setting, pin, clk, [(change, fast, after * vdd)], before)
        bench = Bench(PULSE, waves, stop, qn_levels(setting, first), qn_levels(setting, second), names, [], [])
        common_measures(setting, tag, bench, q_edge, start)
        bench.conditional.append(crossing(setting, bench, q_edge,
                                          delay_line(setting, names["delay"], logic.clock, "rise", q_edge, start)))
        return bench

    pin_ramp = ramp_seconds(pin_slew, setting.header, edge)
    clk, settled = preceding_cycle(setting, rise, fall, vdd, 0.0)
    close, start = event_times(setting, settled, kind, rise, "rise", pin_ramp, edge, value, extent)
    close_start = close - lead(setting, rise, "rise")
    clk.append((close_start, rise, vdd))
    stop = max(close_start + rise, start + pin_ramp) + setting.tail
    waves = flip_flop_waves(setting, pin, clk, [(start, pin_ramp, after * vdd)], before)
    if kind == "hold":
        bench = Bench("hold", waves, stop, qn_levels(setting, first), qn_levels(setting, second), {}, [], [], "hold")
        common_measures(setting, tag, bench, q_edge, settled)
        return bench
    bench = Bench("setup", waves, stop, qn_levels(setting, first), qn_levels(setting, second), names, [], [])
    common_measures(setting, tag, bench, q_edge, settled)
    bench.conditional.append(crossing(setting, bench, q_edge,
                                      delay_line(setting, names["delay"], logic.clock, "rise", q_edge, settled)))
    return bench


def long_event(setting, table, key, extent):
    """The separation or width at which the two edges of the measured event lie two gaps apart, end to
    start, and the extent that places it: the event of a reference capture."""
    pin, kind, edge = split_table(table)
    j = key[1]
    gap = setting.gap
    if kind == PULSE:
        side = key[0].split("_")[0] if setting.logic.triggered else key[0]
        if side in SIDES:
            opening, closing = ("rise", "fall") if side == "high" else ("fall", "rise")
        else:
            opening, closing = clock_edges(setting)[:2]
        open_ramp = ramp_seconds(setting.slews[j], setting.header, opening)
        close_ramp = ramp_seconds(setting.slews[j], setting.header, closing)
        return (open_ramp - lead(setting, open_ramp, opening) + 2 * gap + lead(setting, close_ramp, closing)) / PS, extent
    closing = "rise" if setting.logic.gated or setting.logic.triggered else clock_edges(setting)[1]
    pin_ramp = ramp_seconds(setting.slews[key[0]], setting.header, edge)
    clk_ramp = ramp_seconds(setting.slews[j], setting.header, closing)
    if kind == "setup":
        value = (lead(setting, clk_ramp, closing) + 2 * gap + pin_ramp - lead(setting, pin_ramp, edge)) / PS
        return value, (extent[0], max(extent[1], value))
    return (clk_ramp - lead(setting, clk_ramp, closing) + 2 * gap + lead(setting, pin_ramp, edge)) / PS, extent


def settled_bench(setting, table, key, tag, value, extent):
    """The settled history's bench, with the reference run its criterion needs."""
    def build(tag, value, extent):
        if table == PULSE:
            side, j = key
            if setting.logic.gated:
                return gate_settled_bench(setting, tag, setting.logic.data[0], PULSE, side, None, setting.slews[j], value, extent)
            if setting.logic.triggered:
                return flip_flop_settled_bench(setting, tag, setting.logic.d, PULSE, side, None, setting.slews[j], value, extent)
            return latch_settled_bench(setting, tag, PULSE, side, None, setting.slews[j], value, extent)
        i, j = key
        pin, kind, edge = split_table(table)
        if setting.logic.gated:
            return gate_settled_bench(setting, tag, pin, kind, edge, setting.slews[i], setting.slews[j], value, extent)
        if setting.logic.triggered:
            return flip_flop_settled_bench(setting, tag, pin, kind, edge, setting.slews[i], setting.slews[j], value, extent)
        return latch_settled_bench(setting, tag, kind, edge, setting.slews[i], setting.slews[j], value, extent)

    return with_reference(setting, table, key, build, tag, value, extent)


def transparent_bench(setting, table, key, tag, value, extent):
    """The transparent history's bench of a latch setup or hold, with the reference run a setup needs."""
    if TRANSPARENT not in histories_of(setting.logic, table):
        raise KitError(f"{setting.cell} {table} has no {TRANSPARENT} history")
    i, j = key
    _, kind, edge = split_table(table)

    def build(tag, value, extent):
        return latch_transparent_bench(setting, tag, kind, edge, setting.slews[i], setting.slews[j], value, extent)

    return with_reference(setting, table, key, build, tag, value, extent)


def with_reference(setting, table, key, build, tag, value, extent):
    """The bench build makes, with the reference run its criterion needs: the same history with the
    event at the long separation or width, whose delay is measured unconditionally."""
    bench = build(tag, value, extent)
    if bench.criterion in ("hold", "low"):
        return bench
    run = build(f"{tag}r", *long_event(setting, table, key, extent))
    delay = run.names["delay"]
    run.measures += [line for _, line in run.conditional if line.startswith(f"{delay} ")]
    run.conditional = []
    bench.names["reference"] = delay
    bench.reference_run = run
    return bench


def bench_for(setting, table, key, tag, value, extent, history="moved"):
    if history == "settled":
        return settled_bench(setting, table, key, tag, value, extent)
    if history == TRANSPARENT:
        return transparent_bench(setting, table, key, tag, value, extent)
    if history != "moved":
        raise KitError(f"no input history {history}")
    if setting.logic.triggered:
        if table == PULSE:
            return flip_flop_pulse_bench(setting, tag, key[0], setting.slews[key[1]], value)
        i, j = key
        pin, kind, edge = split_table(table)
        return flip_flop_check_bench(setting, tag, pin, kind, edge, setting.slews[i], setting.slews[j], value, extent)
    if table == PULSE:
        edge, j = key
        if setting.logic.gated:
            return gate_pulse_bench(setting, tag, edge, setting.slews[j], value)
        return pulse_bench(setting, tag, edge, setting.slews[j], value)
    i, j = key
    pin, kind, edge = split_table(table)
    if setting.logic.gated:
        return gate_check_bench(setting, tag, pin, kind, edge, setting.slews[i], setting.slews[j], value, extent)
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
    droop: float | None = None

    def __bool__(self):
        return self.passes


def render(**context):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("opvar", "decks"),
                                     trim_blocks=True, lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    return environment.get_template("constraint.sp.j2").render(**context)


def runs_of(benches, known=()):
    """Transients of a session in order: each bench, after its reference run unless that is known or
    already in the session, in which case the bench reads the earlier run's delay."""
    runs, first = [], {}
    for bench in benches:
        run = bench.reference_run
        if run is not None and reference_key(run) not in known:
            key = reference_key(run)
            if key in first:
                bench.names["reference"] = first[key]
            else:
                first[key] = run.names["delay"]
                runs.append(run)
        runs.append(bench)
    return runs


def reference_key(run):
    """What makes two reference runs the same transient: waves, stop and the measurement without its name."""
    delay = run.names["delay"]
    lines = tuple(line.split(" ", 1)[1] for line in run.measures if line.startswith(f"{delay} "))
    return tuple((pin, pwl_text(wave)) for pin, wave in run.waves.items()) + (f"{run.stop:.9g}",) + lines


def deck(spec, setting, name, benches):
    kit = Kit.from_spec(spec)
    # Stop two and a half steps and a seventh of a step past the judged end. A measurement at the last time
    # point can fall outside the run, and a stop a whole number of maximum steps after the last source corner
    # made ngspice end in "timestep too small" at the stop itself. So did a stop two and a half steps after
    # it, on a settled DHLx1 pulse trial at 0.50 V; the seventh moved no measurement of the trials tried.
    sources = list(benches[0].waves)
    if any(list(bench.waves) != sources for bench in benches):
        raise KitError(f"{name}: benches of one session drive different pins")
    points = [dict(waves={pin: pwl_text(wave) for pin, wave in bench.waves.items()},
                   stop=f"{bench.stop + (2.5 + 1 / 7) * setting.step:.9g}",
                   measures=bench.measures, conditional=bench.conditional) for bench in benches]
    # Clock-gate decks converge on currents to a looser abstol. At the default 1 pA, ICGx1 trials at 0.70 V
    # with a 320 ps CLK ramp stopped on "timestep too small" at xdut.n_m6_d (an on NMOS at a few uV of
    # drain voltage) long after every input had settled, with Gear and with a 1e15 ohm rshunt too. At
    # 100 pA the delays of the other trials of those sessions moved by less than 0.005 ps.
    options = "noinit klu"
    if setting.logic.gated:
        options += f" abstol={setting.abstol:g}"
    return render(cell=setting.cell, name=name, corner=setting.corner, temp=setting.temp, vdd=setting.vdd,
                  options=options, models=setting.models, netlist=(KIT_DIR / f"{setting.cell}.sp").resolve(),
                  ports=kit.ports(setting.cell), output=spec_cell(spec, setting.cell)["output"],
                  load=f"{setting.load:.6g}", step=f"{setting.step:.6g}", sources=sources, points=points)


def read_session(output, benches, given=None):
    """Measured values by name, with given values that the session did not measure; a delay, reach or
    droop appears exactly when the output passed its level."""
    given = given or {}
    optional = {name for bench in benches for role, name in bench.names.items() if role in OPTIONAL}
    present = set()
    for line in output.splitlines():
        match = spice.RESULT.match(line)
        if match and match.group(1).lower() in optional:
            present.add(match.group(1).lower())
    required = [name for bench in benches for role, name in bench.names.items()
                if role not in OPTIONAL and name not in given]
    return dict(spice.parse_results(output, required + sorted(present)), **given)


def judge(setting, bench, values, name):
    """Verdict of one trial from its measurements; a bench that did not set the old value is a tool failure."""
    if setting.logic.gated:
        return judge_gate(setting, bench, values, name)
    names, limit = bench.names, setting.criteria["end_share"] * setting.vdd
    pre, peak, end = values[names["pre"]], values[names["peak"]], values[names["end"]]
    if abs(pre - bench.old) > limit:
        raise spice.ToolFailure(f"{name}: Q at {pre:.4g} V before the event, not the stored {bench.old:g} V")
    if bench.criterion == "hold":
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


def judge_gate(setting, bench, values, name):
    names, vdd, criteria = bench.names, setting.vdd, setting.criteria
    limit = criteria["end_share"] * vdd
    idle, pre = values[names["idle"]], values[names["pre"]]
    if abs(idle) > limit:
        raise spice.ToolFailure(f"{name}: GCLK at {idle:.4g} V after CLK was held low, not 0 V")
    if abs(pre - bench.old) > limit:
        raise spice.ToolFailure(f"{name}: GCLK at {pre:.4g} V in the storing pulse, not the stored {bench.old:g} V")
    reference = values[names["reference"]] if "reference" in names else None
    if reference is not None and reference <= 0:
        raise spice.ToolFailure(f"{name}: reference delay {reference} s")
    peak, end = values[names["peak"]], values[names["end"]]
    trial = Trial(False, None, None if reference is None else reference / PS, peak, end)
    if bench.criterion == "low":
        trial.passes = hold_passes(peak, end, 0.0, vdd, criteria)
        return trial

    if reference is None:
        raise KitError(f"{name}: a {bench.criterion} criterion without a reference delay")
    crossed = peak > q_threshold(setting, "rise")
    delay = values.get(names["delay"])
    if crossed != (delay is not None):
        raise spice.ToolFailure(f"{name}: GCLK extreme {peak:.4g} V and the delay measurement disagree")
    if delay is not None and delay <= 0:
        raise spice.ToolFailure(f"{name}: delay {delay} s against reference {reference} s")
    trial.delay_ps = None if delay is None else delay / PS
    delay, reference = trial.delay_ps, trial.reference_ps
    if bench.criterion == "capture":
        trial.passes = capture_passes(delay, reference, end, vdd, vdd, criteria)
    elif bench.criterion == "held":
        reached = peak > reach_level(setting)
        if reached != (names["droop"] in values) or reached != (names["reach"] in values):
            raise spice.ToolFailure(f"{name}: GCLK peak {peak:.4g} V and the droop measurement disagree")
        trial.droop = values.get(names["droop"])
        trial.passes = held_passes(delay, reference, trial.droop, end, vdd, criteria)
    elif bench.criterion == "high_pulse":
        trial.passes = high_pulse_passes(delay, reference, peak, vdd, criteria)
    elif bench.criterion == "low_pulse":
        trial.passes = low_pulse_passes(pre, delay, reference, end, vdd, criteria)
    else:
        raise KitError(f"{name}: no criterion {bench.criterion}")
    return trial


class Session:
    """One ngspice session per call, every point at its own trial value.

    Trials are keyed by (history, table point), or by any key that points maps to one. A reference run
    is simulated in the first session that needs it and its delay is kept for the later ones.
    """

    def __init__(self, spec, setting, table, folder, extents, points=None, log=None):
        self.spec, self.setting, self.table, self.folder = spec, setting, table, Path(folder)
        self.extents, self.points, self.log = extents, points or {}, log
        self.osdi = expand(spec["kit"]["osdi"])
        self.cpu = 0.0
        self.references = {}       # reference_key -> seconds

    def __call__(self, trials):
        keys = list(trials)
        targets = [self.points.get(key, key) for key in keys]
        benches = [bench_for(self.setting, self.table, point, str(n), trials[key], self.extents[key], history)
                   for n, (key, (history, point)) in enumerate(zip(keys, targets))]
        text = deck(self.spec, self.setting, self.table, runs_of(benches, self.references))
        before = child_cpu()
        output = spice.run(text, self.folder, self.osdi)
        self.cpu += child_cpu() - before
        given = {bench.names["reference"]: self.references[reference_key(bench.reference_run)] for bench in benches
                 if bench.reference_run is not None and reference_key(bench.reference_run) in self.references}
        values = read_session(output, benches, given)
        for bench in benches:
            if bench.reference_run is not None:
                self.references.setdefault(reference_key(bench.reference_run), values[bench.names["reference"]])
        verdicts = {key: judge(self.setting, bench, values, f"{label(self.table, point)}, {history}")
                    for key, (history, point), bench in zip(keys, targets, benches)}
        if self.log:
            for key, (history, point) in zip(keys, targets):
                trial = verdicts[key]
                self.log(f"{label(self.table, point)} {history} {trials[key]:9.4f} ps {'pass' if trial else 'fail'}"
                         f" delay {trial.delay_ps} ref {trial.reference_ps} peak {trial.peak:.4f} end {trial.end:.4f}"
                         + ("" if trial.droop is None else f" droop {trial.droop:.4f}"))
        return verdicts


def search_points(spec, cell_name, corner_name, table, keys, folder, log=None):
    """Full bisection of the given points of a table under each of its histories; returns (history, key)
    -> Found and the CPU seconds of ngspice."""
    current = setting(spec, cell_name, corner_name)
    targets = [(history, key) for key in keys for history in histories_of(current.logic, table)]
    brackets = {target: current.brackets[kind_of(table)] for target in targets}
    session = Session(spec, current, table, folder, brackets, log=log)
    found = lockstep(session, brackets, current.steps,
                     {target: f"{label(table, target[1])}, {target[0]}" for target in targets})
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
    if setting.logic.gated:
        return gate_pulse_rows(setting, found)
    if setting.logic.triggered:
        return flip_flop_pulse_rows(setting, found)
    rows = []
    for j, slew in enumerate(setting.slews):
        rise, fall = found[("rise", j)], found[("fall", j)]
        rows.append(dict(clk_slew_ps=slew, value_ps=float(greater_edge(rise.passing, fall.passing)),
                         rise_ps=float(rise.passing), rise_failing_ps=float(rise.failing),
                         rise_reference_ps=rise.trial.reference_ps,
                         fall_ps=float(fall.passing), fall_failing_ps=float(fall.failing),
                         fall_reference_ps=fall.trial.reference_ps))
    return rows


def gate_pulse_rows(setting, found):
    rows = []
    for j, slew in enumerate(setting.slews):
        row = dict(clk_slew_ps=slew)
        for side in SIDES:
            result = found[(side, j)]
            row.update({f"{side}_ps": float(result.passing), f"{side}_failing_ps": float(result.failing),
                        f"{side}_reference_ps": result.trial.reference_ps})
        rows.append(row)
    return rows


def flip_flop_pulse_rows(setting, found):
    rows = []
    for j, slew in enumerate(setting.slews):
        row = dict(clk_slew_ps=slew)
        for side in SIDES:
            rise, fall = found[(f"{side}_rise", j)], found[(f"{side}_fall", j)]
            row[f"{side}_ps"] = float(greater_edge(rise.passing, fall.passing))
        for pulse in FLIP_FLOP_PULSES:
            result = found[(pulse, j)]
            row.update({f"{pulse}_ps": float(result.passing), f"{pulse}_failing_ps": float(result.failing),
                        f"{pulse}_reference_ps": result.trial.reference_ps})
        rows.append(row)
    return rows


def worst(results):
    """The result with the greatest passing value, the first of equal ones: setup, hold and pulse width
    all grow more demanding upward."""
    return max(results, key=lambda result: result.passing)


def history_rows(setting, table, found):
    """Rows of the table, the worst history at every point, and of each history; found is keyed by
    (history, point)."""
    rows_of = (lambda found: pulse_rows(setting, found)) if table == PULSE else (lambda found: table_rows(setting, table, found))
    keys = table_keys(setting, table)
    each = histories_of(setting.logic, table)
    histories = {history: rows_of({key: found[(history, key)] for key in keys}) for history in each}
    return rows_of({key: worst([found[(history, key)] for history in each]) for key in keys}), histories


def write_tables(directory, setting, table, rows, histories):
    table_columns = columns(table, setting.logic.gated, setting.logic.triggered)
    write_csv(directory / f"{table}.csv", table_columns, rows)
    for history, history_table in histories.items():
        (directory / history).mkdir(exist_ok=True)
        write_csv(directory / history / f"{table}.csv", table_columns, history_table)


def columns(table, gated=False, triggered=False):
    if table == PULSE and triggered:
        return FLIP_FLOP_PULSE_COLUMNS
    if table == PULSE and gated:
        return GATE_PULSE_COLUMNS
    return {"setup": SETUP_COLUMNS, "hold": HOLD_COLUMNS, PULSE: PULSE_COLUMNS}[kind_of(table)]


def read_manifest(directory, tables=None):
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
    listed = manifest["tables"]
    if not isinstance(listed, list):
        raise RecordError(f"{path}: tables {listed!r}")
    for table in tables or TABLES + [PULSE]:
        if table not in listed:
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


def pulse_grids(path, slews, columns, pulses):
    """Passing, failing and reference widths of each named pulse by CLK slew in ps, and the rows by slew position."""
    rows = read_csv(path, columns)
    grids = {key: {pulse: [None] * len(slews) for pulse in pulses} for key in ("ps", "failing_ps", "reference_ps")}
    by_slew = {}
    for row in rows:
        j = position(path, slews, number(path, row, "clk_slew_ps"), "CLK slew")
        if j in by_slew:
            raise RecordError(f"{path}: CLK slew {slews[j]} ps recorded twice")
        by_slew[j] = row
        for pulse in pulses:
            for key in grids:
                grids[key][pulse][j] = number(path, row, f"{pulse}_{key}")
            if grids["failing_ps"][pulse][j] >= grids["ps"][pulse][j]:
                raise RecordError(f"{path}: {pulse} pulse at CLK slew {slews[j]} ps fails above its passing value")
            if grids["reference_ps"][pulse][j] <= 0:
                raise RecordError(f"{path}: {pulse} pulse at CLK slew {slews[j]} ps has no reference delay")
    for j, slew in enumerate(slews):
        if j not in by_slew:
            raise RecordError(f"{path}: CLK slew {slew} ps missing")
    return grids, by_slew


def read_flip_flop_pulse(path, slews):
    """High and low pulse widths by CLK slew in ps, each the greater of its two D edges, and the
    passing, failing and reference widths of every pulse and D edge."""
    grids, by_slew = pulse_grids(path, slews, FLIP_FLOP_PULSE_COLUMNS, FLIP_FLOP_PULSES)
    widths = {side: [None] * len(slews) for side in SIDES}
    for j, row in by_slew.items():
        for side in SIDES:
            widths[side][j] = number(path, row, f"{side}_ps")
            if widths[side][j] != greater_edge(grids["ps"][f"{side}_rise"][j], grids["ps"][f"{side}_fall"][j]):
                raise RecordError(f"{path}: {side} pulse {widths[side][j]:g} ps at CLK slew {slews[j]} ps "
                                  "is not the greater D edge")
    return widths, grids["ps"], grids["failing_ps"], grids["reference_ps"]


def read_gate_pulse(path, slews):
    """Passing, failing and reference widths of the high and low CLK pulse, each by CLK slew in ps."""
    grids, _ = pulse_grids(path, slews, GATE_PULSE_COLUMNS, SIDES)
    return grids["ps"], grids["failing_ps"], grids["reference_ps"]


@dataclass
class Records:
    cell: str
    corner: str
    manifest: dict
    slews: list                    # ps, constrained pin and CLK alike
    tables: dict                   # table name -> passing values [pin slew][clk slew], ps
    failing: dict
    reference: dict                # setup tables only
    min_pulse_width: list | None   # latch: by CLK slew, the greater D edge, ps; clock gate and flip-flop: None
    pulse_edges: dict              # latch: D edge -> by CLK slew, ps; flip-flop: side_edge -> by CLK slew; clock gate: empty
    pulse_failing: dict            # by D edge for a latch, by pulse side for a clock gate, by side_edge for a flip-flop
    pulse_reference: dict
    pulse: dict = field(default_factory=dict)   # high or low CLK pulse -> by CLK slew, ps
    histories: dict = field(default_factory=dict)   # history -> Records of that history alone


def read_records(cell, corner_name, root=None):
    """Every constraint record of one cell (its name or specification entry) and corner, with the record
    of each history, whose worst value every table point must be; a latch's transparent record holds its
    setup and hold tables only.

    Any missing or garbled file, header, point or number raises RecordError.
    """
    if not isinstance(cell, dict):
        cell = spec_cell(specification.load(), cell)
    cell_name, logic = cell["name"], cell_logic(cell)
    names = table_names(logic)
    directory = record_dir(cell_name, corner_name, root)
    manifest = read_manifest(directory, names)
    records = read_tables(directory, cell_name, corner_name, manifest, logic)
    for history in HISTORIES:
        records.histories[history] = read_tables(directory / history, cell_name, corner_name, manifest, logic)
    if TRANSPARENT in histories_of(logic, TABLES[0]):
        slews = manifest["slew_index_ps"]
        tables, failing, reference = read_grids(directory / TRANSPARENT, names[:-1], slews)
        records.histories[TRANSPARENT] = Records(cell_name, corner_name, manifest, slews, tables, failing,
                                                 reference, None, {}, {}, {})
    for table in names:
        for key in index_keys(logic, table, len(records.slews)):
            value = recorded_value(records, table, key)
            each = [recorded_value(records.histories[history], table, key) for history in histories_of(logic, table)]
            if value != max(each):
                raise RecordError(f"{directory / table}.csv: {label(table, key)} is {value:g} ps, not the worst "
                                  f"history's {max(each):g} ps")
    return records


def read_grids(directory, names, slews):
    """Passing, failing and reference grids of the setup and hold tables named, by table."""
    tables, failing, reference = {}, {}, {}
    for table in names:
        grids = read_grid(directory / f"{table}.csv", table, slews)
        tables[table], failing[table] = grids["value_ps"], grids["failing_ps"]
        if grids["reference_ps"] is not None:
            reference[table] = grids["reference_ps"]
    return tables, failing, reference


def read_tables(directory, cell_name, corner_name, manifest, logic):
    names = table_names(logic)
    slews = manifest["slew_index_ps"]
    tables, failing, reference = read_grids(directory, names[:-1], slews)
    if logic.triggered:
        pulse, edges, pulse_failing, pulse_reference = read_flip_flop_pulse(directory / f"{PULSE}.csv", slews)
        return Records(cell_name, corner_name, manifest, slews, tables, failing, reference, None, edges,
                       pulse_failing, pulse_reference, pulse)
    if logic.gated:
        pulse, pulse_failing, pulse_reference = read_gate_pulse(directory / f"{PULSE}.csv", slews)
        return Records(cell_name, corner_name, manifest, slews, tables, failing, reference, None, {},
                       pulse_failing, pulse_reference, pulse)
    values, edges, pulse_failing, pulse_reference = read_pulse(directory / f"{PULSE}.csv", slews)
    side = "high" if logic.open_level else "low"
    return Records(cell_name, corner_name, manifest, slews, tables, failing, reference, values, edges,
                   pulse_failing, pulse_reference, {side: values})


# STUDY
def task(job):
    spec, cell_name, corner_name, table, folder = job
    current = setting(spec, cell_name, corner_name)
    found, cpu = search_points(spec, cell_name, corner_name, table, table_keys(current, table), folder)
    shutil.rmtree(folder, ignore_errors=True)
    rows, histories = history_rows(current, table, found)
    return table, (rows, histories), cpu


def manifest_for(spec, current, run_id, cpu):
    reference = "setup: D to Q with D far ahead; pulse: CLK to Q of a long pulse"
    moved = "old value clocked in first, with D at the new level for the reference before it"
    extra = {}
    if current.logic.gated:
        reference = "CLK rise to GCLK rise with the latch loaded 1, same CLK slew"
        moved = "CLK low for start_ps, a reference pulse, then an unmeasured pulse storing the old value"
        extra = dict(kind=current.logic.kind, start_ps=round(current.start / PS, 6), abstol_a=current.abstol)
    if current.logic.triggered:
        reference = "CLK rise to QN of a capture with the pin long settled, same CLK slew"
        moved = "a fast CLK pulse storing the old value, a reference capture, then a fast pulse storing it again"
        extra = dict(kind=current.logic.kind)
    histories = dict(moved=moved, settled="the pin at its old level from the operating point through one CLK cycle "
                     "at the measured ramps; the reference from a transient of its own with the event two gaps long")
    if TRANSPARENT in histories_of(current.logic, TABLES[0]):
        histories[TRANSPARENT] = ("setup and hold only: CLK at its open level and D at its old level from the operating "
                                  "point up to the closing edge; the reference as for settled")
    return dict(run_id=run_id, git_commit=git_commit(), spec_hash=spec["_hash"],
                versions=spice.versions(expand(spec["kit"]["osdi"])), cell=current.cell, corner=current.corner,
                slew_index_ps=current.slews, load_ff=spec["constraints"]["load_ff"],
                criteria=dict(current.criteria, reference=reference),
                steps=current.steps, brackets_ps={kind: list(bracket) for kind, bracket in current.brackets.items()},
                max_step_ps=round(current.step / PS, 6), gap_ps=round(current.gap / PS, 6),
                tail_ps=round(current.tail / PS, 6), transient="DC operating point", histories=histories,
                table_value="the worst of the histories at every point", **extra,
                tables=current.tables, cpu_seconds=dict(cpu, total=round(sum(cpu.values()), 2)))


def study(spec, cell_name, corner_name, root=None, jobs=None):
    current = setting(spec, cell_name, corner_name)
    run_id = f"constraint-{cell_name}-{corner_name}-{time.strftime('%Y%m%dT%H%M%S', time.gmtime())}"
    folder = RUNS / run_id
    work = [(spec, cell_name, corner_name, table, folder / table) for table in current.tables]
    results, cpu = {}, {}
    with ProcessPoolExecutor(max_workers=jobs or spec["constraints"]["jobs"]) as pool:
        for table, rows, seconds in pool.map(task, work):
            results[table] = rows
            cpu[table] = round(seconds, 2)
            print(f"{cell_name} {corner_name} {table}: {len(rows[0])} rows, {seconds:.1f} CPU-s", flush=True)

    directory = record_dir(cell_name, corner_name, root)
    if directory.exists():
        shutil.rmtree(directory)
    directory.mkdir(parents=True)
    for table in current.tables:
        write_tables(directory, current, table, *results[table])
    manifest = manifest_for(spec, current, run_id, cpu)
    (directory / "manifest.json").write_text(json.dumps(manifest, indent=2) + "\n")
    shutil.rmtree(folder, ignore_errors=True)
    return directory, manifest


def rerun_tables(spec, cell_name, corner_name, tables, reason, root=None, jobs=None):
    """Run some tables of a committed record again and put them in its place, with a reruns entry in the
    manifest naming the run, the commit and the reason; the other tables are kept as they are."""
    current = setting(spec, cell_name, corner_name)
    directory = record_dir(cell_name, corner_name, root)
    manifest = read_manifest(directory, current.tables)
    unknown = [table for table in tables if table not in current.tables]
    if unknown or not tables:
        raise KitError(f"{cell_name} has no constraint table {', '.join(unknown) or '(none named)'}")
    if not reason.strip():
        raise KitError("a rerun of committed tables needs its reason")
    if manifest["versions"] != spice.versions(expand(spec["kit"]["osdi"])):
        raise KitError(f"{directory} was recorded under {manifest['versions']}, which this ngspice is not")
    run_id = f"constraint-{cell_name}-{corner_name}-{time.strftime('%Y%m%dT%H%M%S', time.gmtime())}-rerun"
    folder = RUNS / run_id
    results, cpu = {}, {}
    with ProcessPoolExecutor(max_workers=jobs or spec["constraints"]["jobs"]) as pool:
        for table, rows, seconds in pool.map(task, [(spec, cell_name, corner_name, table, folder / table) for table in tables]):
            results[table], cpu[table] = rows, round(seconds, 2)
            print(f"{cell_name} {corner_name} {table}: {len(rows[0])} rows, {seconds:.1f} CPU-s", flush=True)
    for table in tables:
        write_tables(directory, current, table, *results[table])
    entry = dict(run_id=run_id, git_commit=git_commit(), spec_hash=spec["_hash"], reason=reason)
    manifest.setdefault("reruns", {}).update({table: entry for table in tables})
    manifest["cpu_seconds"].update(cpu)
    manifest["cpu_seconds"]["total"] = round(sum(value for key, value in manifest["cpu_seconds"].items() if key != "total"), 2)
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


def rerun_keys(setting, table, entry):
    """The table to bisect and its points for one ci entry; a clock gate's pulse entry may name one side."""
    check_table(setting, table)
    j = entry["clk_slew"]
    pin, kind, side = split_table(table)
    if kind == PULSE:
        if side and setting.logic.triggered:
            keys = [(f"{side}_{edge}", j) for edge in EDGES]
        else:
            keys = [(side, j)] if side else [(edge, j) for edge in pulse_sides(setting)]
        table = PULSE
    else:
        keys = [(entry["d_slew"], j)]
    for key in keys:
        if not all(0 <= k < len(setting.slews) for k in key if isinstance(k, int)):
            raise IndexError(f"point {key} is off the index")
    return table, keys


def recorded_value(records, table, key):
    if table != PULSE:
        return records.tables[table][key[0]][key[1]]
    if key[0] in SIDES and key[0] in records.pulse:
        return records.pulse[key[0]][key[1]]
    return records.pulse_edges[key[0]][key[1]]


def ci_rerun(spec, root=None):
    """Rerun the ci profile's constraint points by full bisection under each history of the table and
    compare each with its record; returns the problems.

    A clock gate's pulse entry is named min_pulse_width_high or min_pulse_width_low.
    """
    problems = []
    current_versions = None
    for entry in spec["profiles"]["ci"]["constraint_points"]:
        name = f"{entry.get('table')} at ({entry.get('d_slew')}, {entry.get('clk_slew')})"
        try:
            cell_name, corner_name, table = entry["table"].split("/")
            current = setting(spec, cell_name, corner_name)
            table, keys = rerun_keys(current, table, entry)
            records = read_records(spec_cell(spec, cell_name), corner_name, root)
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
        for (history, key), result in found.items():
            recorded = recorded_value(records.histories[history], table, key)
            problems += compare(f"{cell_name}/{corner_name}/{label(table, key)}, {history}", result.passing, recorded,
                                rerun_limit(current, table, recorded, spec["limits"]))
    return problems


# SECOND SIMULATION
def confirm(spec, cell_name, corner_name, table, d_slew, clk_slew, value_ps):
    """The event at value + margin must pass under every history of the table and at value - margin must
    fail under at least one; returns the problems.

    For the pulse width d_slew must be None. A latch's two D edges must both pass above the value
    and at least one must fail below it. A clock gate's pulse is named by its side,
    min_pulse_width_high or min_pulse_width_low.
    """
    point = f"({clk_slew})" if kind_of_or_none(table) == PULSE else f"({d_slew}, {clk_slew})"
    name = f"{cell_name}/{corner_name}/{table} at {point}"
    try:
        current = setting(spec, cell_name, corner_name)
        check_table(current, table)
        pin, kind, side = split_table(table)
        margin = current.confirm_steps * final_step(current, kind)
        above, below = value_ps + margin, value_ps - margin
        if kind == PULSE:
            if d_slew is not None:
                raise ValueError("the pulse width has no D slew")
            if (current.logic.gated or current.logic.triggered) and side is None:
                raise ValueError(f"a clock gate's or flip-flop's pulse width is confirmed by side, {PULSE}_high or {PULSE}_low")
            if below <= 0:
                return [f"{name}: {value_ps:g} ps less the {margin:.3g} ps margin is no pulse, so it cannot be confirmed"]
            edges = [side] if side else EDGES
            if current.logic.triggered:
                edges = [f"{side}_{edge}" for edge in EDGES]
            trials = {(position, history, edge, clk_slew): value for history in histories_of(current.logic, table)
                      for position, value in (("above", above), ("below", below)) for edge in edges}
            keys = {trial: (trial[1], (trial[2], clk_slew)) for trial in trials}
            table = PULSE
        else:
            trials = {(position, history, d_slew, clk_slew): value for history in histories_of(current.logic, table)
                      for position, value in (("above", above), ("below", below))}
            keys = {trial: (trial[1], (d_slew, clk_slew)) for trial in trials}
        for _, key in keys.values():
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
    failing = sorted({trial[1] for trial, verdict in verdicts.items() if trial[0] == "above" and not verdict})
    below_passes = all(verdict for trial, verdict in verdicts.items() if trial[0] == "below")
    if failing:
        problems.append(f"{name}: fails at {above:.4g} ps, {margin:.3g} ps above the value {value_ps:g} ps, "
                        f"{' and '.join(failing)}")
    if below_passes:
        problems.append(f"{name}: passes at {below:.4g} ps, {margin:.3g} ps below the value {value_ps:g} ps")
    return problems


def kind_of_or_none(table):
    try:
        return kind_of(table)
    except KitError:
        return None


# COMMANDS
def register_study(studies):
    parser = register_cell_study(studies, "constraint", "setup, hold and minimum pulse width records of one latch, "
                                 "clock gate or flip-flop and corner", study_command, check_study)
    parser.add_argument("--tables", nargs="+", help="run these tables again in the committed record")
    parser.add_argument("--reason", default="", help="why the tables are run again, kept in the manifest")


def check_study(args, spec):
    arguments.cell(spec, args.cell, arguments.section(spec, "constraints", "cells"), "[constraints] cells")
    if args.tables is None:
        return
    current = arguments.held("--cell", args.cell, setting, spec, args.cell, args.corner)
    for table in args.tables:
        arguments.one_of("--tables", table, current.tables, f"the constraint tables of {args.cell}")
    if not args.reason.strip():
        raise arguments.Refused("--reason: a rerun of committed tables needs its reason")


def study_command(args, spec):
    try:
        if args.tables:
            directory, manifest = rerun_tables(spec, args.cell, args.corner, args.tables, args.reason, jobs=args.jobs)
        else:
            directory, manifest = study(spec, args.cell, args.corner, jobs=args.jobs)
    except (KitError, SpecError, BracketError, RecordError, spice.ToolFailure) as error:
        print(f"opvar study constraint: {error}", file=sys.stderr)
        return 1
    print(f"records in {directory}, {manifest['cpu_seconds']['total']} CPU-s")
    return 0

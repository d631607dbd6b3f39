"""Nominal delay, slew and pin-capacitance tables from ngspice, with their records."""

import csv
import json
import math
import resource
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import arguments, cells, liberty, spice
from .runner import git_commit, register_cell_study
from .kit import BUILD, Kit, KitError, expand
from .spec import ROOT, cell as spec_cell, corner as spec_corner

RESULTS = ROOT / "results" / "nominal"
RUNS = ROOT / "build" / "runs" / "nominal"
KIT_DIR = BUILD
TABLE_COLUMNS = ["slew_ps", "load_ff", "delay_ps", "transition_ps", "energy_fj"]
CAPACITANCE_COLUMNS = ["pin", "edge", "side", "capacitance_ff"]
PS = 1e-12
FF = 1e-15
FJ = 1e-15
# An internal energy this far below zero means the load's C V^2 was taken from the wrong edge.
LEAST_ENERGY_FJ = -0.05


class RecordError(RuntimeError):
    pass


# CELL BENCHES
@dataclass
class Arc:
    name: str                      # table name without the edge
    related: str                   # input pin whose edge is measured
    output: str
    timing_type: str
    timing_sense: str


# the opening edge of CLK is the one that launches Q
LATCH_ARCS = {
    "latch_high": [Arc("d_q", "D", "Q", "combinational", "positive_unate"),
                   Arc("clk_q", "CLK", "Q", "rising_edge", "non_unate")],
    "latch_low": [Arc("d_q", "D", "Q", "combinational", "positive_unate"),
                  Arc("clk_q", "CLK", "Q", "falling_edge", "non_unate")],
}
# the enabled clock gate, ENA high and SE low as in the ring
GATE_ARCS = {cells.CLOCK_GATE: [Arc("clk_gclk", "CLK", "GCLK", "combinational", "positive_unate")]}
FLIP_FLOP_ARCS = {cells.FLIP_FLOP: [Arc("clk_qn", "CLK", "QN", "rising_edge", "non_unate")]}


def kind_arcs(kind):
    return LATCH_ARCS.get(kind) or GATE_ARCS.get(kind) or FLIP_FLOP_ARCS.get(kind) or []


def arcs(cell):
    found = kind_arcs(cell["kind"])
    if not found:
        raise KitError(f"no nominal bench for {cell['name']} (kind {cell['kind']})")
    return found


def transparent_level(cell):
    """CLK level at which the latch passes D, in units of VDD."""
    if cell["kind"] not in LATCH_ARCS:
        raise KitError(f"{cell['name']} is no latch (kind {cell['kind']})")
    return 1 if cell["kind"] == "latch_high" else 0


def table_names(cell):
    return [f"{arc.name}_{edge}" for arc in arcs(cell) for edge in ("rise", "fall")]


def split_table(cell, table):
    for arc in arcs(cell):
        for edge in ("rise", "fall"):
            if table == f"{arc.name}_{edge}":
                return arc, edge
    raise KitError(f"{cell['name']} has no table {table}")


def pwl(start_level, events):
    """Piecewise-linear source; each event is (start time s, ramp, level), ramp a number or 'ramp'."""
    parts = ["0", f"{start_level:g}"]
    level = start_level
    for start, ramp, target in events:
        end = f"{{{start:.6g}+ramp}}" if ramp == "ramp" else f"{start + ramp:.6g}"
        parts += [f"{start:.6g}", f"{level:g}", end, f"{target:g}"]
        level = target
    return "PWL(" + " ".join(parts) + ")"


def held_sources(cell, vdd):
    """The pins the ring holds, at the same rails."""
    return [(pin, f"{vdd if rail == 'VDD' else 0.0:g}") for pin, rail in cell["held"].items()]


def flip_flop_sources(cell, edge, vdd, settle, setup_ramp):
    """A fast CLK pulse stores the old value, D moves to the new one while CLK is low, and the
    measured CLK edge rises a settle time later. QN rises when a 0 is captured. A scan flip-flop
    keeps SE low and SI opposite to D."""
    logic = cells.logic(cell)
    new = 0 if edge == "rise" else 1
    start = 4 * settle
    clock = pwl(0.0, [(settle, setup_ramp, vdd), (2 * settle, setup_ramp, 0.0), (start, "ramp", vdd)])
    sources = [(logic.clock, clock), (logic.d, pwl((1 - new) * vdd, [(3 * settle, setup_ramp, new * vdd)]))]
    if logic.scan_enable:
        sources += [(logic.scan_enable, "0"),
                    (logic.scan_input, pwl(new * vdd, [(3 * settle, setup_ramp, (1 - new) * vdd)]))]
    return sources, start, "rise"


def arc_sources(cell, arc, edge, vdd, settle, setup_ramp, high_time):
    """Sources of one arc table and the start of its measured input edge."""
    if cell["kind"] == cells.FLIP_FLOP:
        return flip_flop_sources(cell, edge, vdd, settle, setup_ramp)
    high = edge == "rise"
    final = vdd if high else 0.0
    first = 0.0 if high else vdd
    if arc.related == cell["input"]:
        if cell["kind"] == cells.CLOCK_GATE and not high:
            # CLK low first so that the enable latch loads ENA, then high for as long as the
            # slowest GCLK rise takes to settle before the measured fall
            start = settle + high_time
            clock = pwl(0.0, [(settle, setup_ramp, vdd), (start, "ramp", 0.0)])
            return held_sources(cell, vdd) + [(arc.related, clock)], start, edge
        start = settle
        return held_sources(cell, vdd) + [(arc.related, pwl(first, [(start, "ramp", final)]))], start, edge
    transparent = transparent_level(cell)
    opened = transparent * vdd
    closed = vdd - opened
    # close the latch on the old value, move D, then the measured opening edge
    start = 3 * settle
    clock = pwl(opened, [(settle, setup_ramp, closed), (start, "ramp", opened)])
    data = pwl(first, [(2 * settle, setup_ramp, final)])
    return [("CLK", clock), ("D", data)], start, "rise" if transparent else "fall"


def capacitance_sources(cell, pin, vdd, settle):
    """The pin rises at settle and falls at 2 settle; the other input is a DC source the points alter.

    A flip-flop alters D when CLK is measured and CLK otherwise, and keeps its other pins low.

    A clock gate keeps CLK low whenever it is not the measured pin, so its enable latch is
    always loaded, and alters the other data pin, or ENA when CLK is measured.
    """
    logic = cells.logic(cell)
    wave = pwl(0.0, [(settle, "ramp", vdd), (2 * settle, "ramp", 0.0)])
    if logic.triggered:
        other = logic.d if pin == logic.clock else logic.clock
        fixed = [(name, "0") for name in logic.inputs if name not in (pin, other)]
        return [(pin, wave), (other, "0")] + fixed, other
    if not logic.gated:
        other = logic.data[0] if pin == logic.clock else logic.clock
        return [(pin, wave), (other, "0")], other
    if pin == logic.clock:
        other = logic.data[0]
    else:
        other = next(name for name in logic.data if name != pin)
    fixed = [(name, "0") for name in logic.inputs if name not in (pin, other)]
    return [(pin, wave), (other, "0")] + fixed, other


# THRESHOLDS
def ramp_seconds(slew_ps, header, edge):
    """Full 0 to 100 % ramp whose lower-to-upper threshold time is the table slew."""
    span = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100
    return slew_ps * header["slew_derate_from_library"] / span * PS


def delay_measure(name, pin, input_edge, output, output_edge, vdd, header, td):
    level_in = header[f"input_threshold_pct_{input_edge}"] / 100 * vdd
    level_out = header[f"output_threshold_pct_{output_edge}"] / 100 * vdd
    return (f"{name} trig v({pin.lower()}) val={level_in:.6g} {input_edge}=1 td={td:.6g} "
            f"targ v({output.lower()}) val={level_out:.6g} {output_edge}=1 td={td:.6g}")


def transition_measure(name, output, edge, vdd, header, td):
    lower = header[f"slew_lower_threshold_pct_{edge}"] / 100 * vdd
    upper = header[f"slew_upper_threshold_pct_{edge}"] / 100 * vdd
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    node = f"v({output.lower()})"
    return (f"{name} trig {node} val={first:.6g} {edge}=1 td={td:.6g} "
            f"targ {node} val={second:.6g} {edge}=1 td={td:.6g}")


# SUPPLY ENERGY
# i(vvdd) is the current into the source's positive terminal, so the charge the supply
# delivers is the negative of its integral.
SUPPLY_NAMES = ("q", "i0", "i1")


def supply_measures(suffix, start, stop):
    return [f"q_{suffix} integ i(vvdd) from={start:.6g} to={stop:.6g}",
            f"i0_{suffix} find i(vvdd) at={start:.6g}",
            f"i1_{suffix} find i(vvdd) at={stop:.6g}"]


def internal_energy(charge, current_before, current_after, window, vdd, load, output_rises):
    """Internal energy in J: the supply's energy less its leakage over the window and, when Q
    rises, the C V^2 that the supply puts into the load."""
    delivered = -charge * vdd
    leakage = -(current_before + current_after) / 2 * vdd * window
    return delivered - leakage - (load * vdd * vdd if output_rises else 0.0)


# DECKS
def render(**context):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("opvar", "decks"),
                                     trim_blocks=True, lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    return environment.get_template("nldm.sp.j2").render(**context)


def corner_setting(spec, corner, key):
    return spec["nominal"][key][corner["name"]]


def deck_context(spec, cell_name, corner, name, sources, points, parameters=""):
    kit = Kit.from_spec(spec)
    return dict(cell=cell_name, name=name, corner=corner["name"], temp=corner["temp"], vdd=corner["vdd"],
                parameters=parameters,
                models=expand(spec["kit"]["models_dir"]) / corner["models"],
                netlist=(KIT_DIR / f"{cell_name}.sp").resolve(), ports=kit.ports(cell_name),
                output=spec_cell(spec, cell_name)["output"],
                sources=[dict(pin=pin, value=value) for pin, value in sources],
                step=f"{corner_setting(spec, corner, 'max_step_ps') * PS:.6g}", points=points)


def arc_deck(spec, cell_name, corner, table, positions, header, parameters=""):
    """One session over the given (slew position, load position) points of a table; parameters, such as
    the device lengths of a sampled DUT, go on its instance line."""
    cell = spec_cell(spec, cell_name)
    arc, edge = split_table(cell, table)
    vdd = corner["vdd"]
    settle = corner_setting(spec, corner, "settle_ps") * PS
    tail = corner_setting(spec, corner, "tail_ps") * PS
    sources, start, input_edge = arc_sources(cell, arc, edge, vdd, settle, spec["nominal"]["setup_ramp_ps"] * PS, tail)
    # the run goes a little past the window, because ngspice cannot find a value at its last point
    overrun = 2 * corner_setting(spec, corner, "max_step_ps") * PS
    points, expected, windows = [], [], {}
    for i, j in positions:
        ramp = ramp_seconds(corner["slew_index_ps"][i], header, input_edge)
        stop = start + ramp + tail
        windows[i, j] = stop - start
        delay, transition = f"d_{i}_{j}", f"t_{i}_{j}"
        points.append(dict(
            ramp=f"{ramp:.6g}", load=f"{corner['load_index_ff'][j] * FF:.6g}", alters=[],
            stop=f"{stop + overrun:.6g}",
            measures=[delay_measure(delay, arc.related, input_edge, arc.output, edge, vdd, header, start),
                      transition_measure(transition, arc.output, edge, vdd, header, start)]
            + supply_measures(f"{i}_{j}", start, stop)))
        expected += [delay, transition] + [f"{name}_{i}_{j}" for name in SUPPLY_NAMES]
    context = deck_context(spec, cell_name, corner, table, sources, points, parameters)
    return render(**context), expected, windows


def cycle_deck(spec, cell_name, corner, position, header):
    """The ring's input rises and falls again through the transparent latch or enabled gate, each edge
    given the window of its table point."""
    cell = spec_cell(spec, cell_name)
    vdd = corner["vdd"]
    settle = corner_setting(spec, corner, "settle_ps") * PS
    tail = corner_setting(spec, corner, "tail_ps") * PS
    i, j = position
    ramp = ramp_seconds(corner["slew_index_ps"][i], header, "rise")
    if ramp != ramp_seconds(corner["slew_index_ps"][i], header, "fall"):
        raise KitError("the energy cycle needs the same slew thresholds for both edges")
    window = ramp + tail
    sources = held_sources(cell, vdd) + [(cell["input"], pwl(0.0, [(settle, "ramp", vdd), (settle + window, "ramp", 0.0)]))]
    stop = settle + 2 * window
    overrun = 2 * corner_setting(spec, corner, "max_step_ps") * PS
    points = [dict(ramp=f"{ramp:.6g}", load=f"{corner['load_index_ff'][j] * FF:.6g}", alters=[],
                   stop=f"{stop + overrun:.6g}", measures=supply_measures("cycle", settle, stop))]
    context = deck_context(spec, cell_name, corner, "energy cycle", sources, points)
    return render(**context), [f"{name}_cycle" for name in SUPPLY_NAMES], stop - settle


def cycle_energy(spec, cell_name, corner_name, position, folder):
    """Internal energy in fJ of a full D cycle at a delay-table point: the supply's energy less
    leakage and the load's C V^2, which the supply gives once per cycle."""
    corner = spec_corner(spec, corner_name)
    header = liberty.kit_header(spec)
    deck, expected, window = cycle_deck(spec, cell_name, corner, position, header)
    values, _ = simulate(deck, expected, folder, osdi_path(spec))
    load = corner["load_index_ff"][position[1]] * FF
    return internal_energy(values["q_cycle"], values["i0_cycle"], values["i1_cycle"], window, corner["vdd"],
                           load, True) / FJ


def capacitance_deck(spec, cell_name, corner, pin, header):
    vdd = corner["vdd"]
    settle = corner_setting(spec, corner, "settle_ps") * PS
    window = corner_setting(spec, corner, "capacitance_window_ps") * PS
    sources, other = capacitance_sources(spec_cell(spec, cell_name), pin, vdd, settle)
    slew = corner["slew_index_ps"][spec["nominal"]["capacitance_slew"]]
    ramp = ramp_seconds(slew, header, "rise")
    if ramp != ramp_seconds(slew, header, "fall"):
        raise KitError("the capacitance bench needs the same slew thresholds for both edges")

    # one point per level of the other input
    points, expected = [], []
    for side, level in (("0", 0.0), ("1", vdd)):
        measures = []
        for edge, start in (("rise", settle), ("fall", 2 * settle)):
            name = f"q_{edge}_{side}"
            measures.append(f"{name} integ i(v{pin.lower()}) from={start:.6g} to={start + ramp + window:.6g}")
            expected.append(name)
        points.append(dict(ramp=f"{ramp:.6g}", load=f"{corner['load_index_ff'][0] * FF:.6g}",
                           alters=[f"v{other.lower()} dc = {level:g}"],
                           stop=f"{2 * settle + ramp + window:.6g}", measures=measures))
    context = deck_context(spec, cell_name, corner, f"{pin} capacitance", sources, points)
    return render(**context), expected, other


# RUNS
def osdi_path(spec):
    return expand(spec["kit"]["osdi"])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(deck, expected, folder, osdi):
    """Run one session; return its values and the CPU seconds of ngspice."""
    before = child_cpu()
    output = spice.run(deck, folder, osdi)
    values = spice.parse_results(output, expected)
    return values, child_cpu() - before


def arc_rows(values, corner, positions, edge, windows):
    rows = []
    for i, j in positions:
        delay, transition = values[f"d_{i}_{j}"] / PS, values[f"t_{i}_{j}"] / PS
        if transition <= 0:
            raise spice.ToolFailure(f"point {i},{j}: transition {transition} ps is not positive")
        load = corner["load_index_ff"][j]
        energy = internal_energy(values[f"q_{i}_{j}"], values[f"i0_{i}_{j}"], values[f"i1_{i}_{j}"],
                                 windows[i, j], corner["vdd"], load * FF, edge == "rise") / FJ
        rows.append(dict(slew_ps=corner["slew_index_ps"][i], load_ff=load,
                         delay_ps=delay, transition_ps=transition, energy_fj=energy))
    return rows


def capacitance_rows(values, pin, vdd):
    rows = []
    for side in ("0", "1"):
        for edge, sign in (("rise", -1), ("fall", 1)):
            capacitance = sign * values[f"q_{edge}_{side}"] / vdd / FF
            if capacitance <= 0:
                raise spice.ToolFailure(f"{pin} {edge} side {side}: charge of the wrong sign")
            rows.append(dict(pin=pin, edge=edge, side=side, capacitance_ff=capacitance))
    return rows


def run_arc(spec, cell_name, corner_name, table, positions, folder):
    corner = spec_corner(spec, corner_name)
    header = liberty.kit_header(spec)
    deck, expected, windows = arc_deck(spec, cell_name, corner, table, positions, header)
    values, cpu = simulate(deck, expected, folder, osdi_path(spec))
    edge = split_table(spec_cell(spec, cell_name), table)[1]
    return arc_rows(values, corner, positions, edge, windows), cpu


def run_capacitance(spec, cell_name, corner_name, pin, folder):
    corner = spec_corner(spec, corner_name)
    header = liberty.kit_header(spec)
    deck, expected, other = capacitance_deck(spec, cell_name, corner, pin, header)
    values, cpu = simulate(deck, expected, folder, osdi_path(spec))
    rows = capacitance_rows(values, pin, corner["vdd"])
    for row in rows:
        row["side"] = f"{other}={row['side']}"
    return rows, cpu


def capacitance_pins(cell):
    return sorted(cells.logic(cell).inputs)


# RECORDS
def record_dir(cell_name, corner_name, root=RESULTS):
    return Path(root) / cell_name / corner_name


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def read_csv(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing record {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != columns:
            raise RecordError(f"{path}: header {header} is not {columns}")
        rows = []
        for number, line in enumerate(reader, start=2):
            if len(line) != len(columns):
                raise RecordError(f"{path} line {number}: {len(line)} fields, expected {len(columns)}")
            rows.append(dict(zip(columns, line)))
    return rows


def number(path, row, key):
    try:
        value = float(row[key])
    except ValueError:
        raise RecordError(f"{path}: {key} {row[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: {key} is {row[key]}")
    return value


def read_manifest(directory):
    path = Path(directory) / "manifest.json"
    if not path.is_file():
        raise RecordError(f"missing manifest {path}")
    try:
        manifest = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    for key in ("run_id", "git_commit", "spec_hash", "versions", "slew_index_ps", "load_index_ff", "tables"):
        if key not in manifest:
            raise RecordError(f"{path}: no {key}")
    return manifest


def read_table(path, slews, loads):
    """Delay and transition grids [slew][load] in ps and energy in fJ; every index point exactly once."""
    rows = read_csv(path, TABLE_COLUMNS)
    delay = [[None] * len(loads) for _ in slews]
    transition = [[None] * len(loads) for _ in slews]
    energy = [[None] * len(loads) for _ in slews]
    for row in rows:
        slew, load = number(path, row, "slew_ps"), number(path, row, "load_ff")
        try:
            i = next(k for k, value in enumerate(slews) if math.isclose(value, slew, rel_tol=1e-9))
            j = next(k for k, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-9))
        except StopIteration:
            raise RecordError(f"{path}: point {slew} ps, {load} fF is not on the index") from None
        if delay[i][j] is not None:
            raise RecordError(f"{path}: point {slew} ps, {load} fF recorded twice")
        delay[i][j] = number(path, row, "delay_ps")
        transition[i][j] = number(path, row, "transition_ps")
        energy[i][j] = number(path, row, "energy_fj")
        if transition[i][j] <= 0:
            raise RecordError(f"{path}: transition {transition[i][j]} at {slew} ps, {load} fF")
        if energy[i][j] < LEAST_ENERGY_FJ:
            raise RecordError(f"{path}: internal energy {energy[i][j]} fJ at {slew} ps, {load} fF")
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            if delay[i][j] is None:
                raise RecordError(f"{path}: point {slew} ps, {load} fF missing")
    return delay, transition, energy


def read_capacitance(path):
    rows = read_csv(path, CAPACITANCE_COLUMNS)
    result = {}
    for row in rows:
        key = (row["pin"], row["edge"], row["side"])
        if key in result:
            raise RecordError(f"{path}: {key} recorded twice")
        result[key] = number(path, row, "capacitance_ff")
        if result[key] <= 0:
            raise RecordError(f"{path}: capacitance {result[key]} for {key}")
    return result


@dataclass
class Records:
    cell: str
    corner: str
    manifest: dict
    slews: list
    loads: list
    delay: dict                    # table name -> grid [slew][load], ps
    transition: dict
    energy: dict                   # internal energy, fJ
    capacitance: dict              # (pin, edge, side) -> fF


def read_records(cell, corner_name, root=None):
    """Every record of one cell and corner; any missing or garbled file raises RecordError."""
    directory = record_dir(cell["name"], corner_name, root or RESULTS)
    manifest = read_manifest(directory)
    slews, loads = manifest["slew_index_ps"], manifest["load_index_ff"]
    delay, transition, energy = {}, {}, {}
    for table in table_names(cell):
        if table not in manifest["tables"]:
            raise RecordError(f"{directory}: manifest lists no table {table}")
        delay[table], transition[table], energy[table] = read_table(directory / f"{table}.csv", slews, loads)
    capacitance = read_capacitance(directory / "capacitance.csv")
    for pin in capacitance_pins(cell):
        for edge in ("rise", "fall"):
            if not any(key[0] == pin and key[1] == edge for key in capacitance):
                raise RecordError(f"{directory}: no {edge} capacitance of {pin}")
    return Records(cell["name"], corner_name, manifest, slews, loads, delay, transition, energy, capacitance)


# STUDY
def task(job):
    kind, spec, cell_name, corner_name, name, folder = job
    if kind == "arc":
        corner = spec_corner(spec, corner_name)
        positions = [(i, j) for i in range(len(corner["slew_index_ps"])) for j in range(len(corner["load_index_ff"]))]
        rows, cpu = run_arc(spec, cell_name, corner_name, name, positions, folder)
    else:
        rows, cpu = run_capacitance(spec, cell_name, corner_name, name, folder)
    shutil.rmtree(folder, ignore_errors=True)
    return kind, name, rows, cpu


def study(spec, cell_name, corner_name, root=RESULTS, jobs=None):
    cell = spec_cell(spec, cell_name)
    corner = spec_corner(spec, corner_name)
    run_id = f"nominal-{cell_name}-{corner_name}-{time.strftime('%Y%m%dT%H%M%S', time.gmtime())}"
    folder = RUNS / run_id
    work = [("arc", spec, cell_name, corner_name, table, folder / table) for table in table_names(cell)]
    work += [("capacitance", spec, cell_name, corner_name, pin, folder / f"cap_{pin}") for pin in capacitance_pins(cell)]
    results, cpu = {}, {}
    with ProcessPoolExecutor(max_workers=jobs or spec["nominal"]["jobs"]) as pool:
        for kind, name, rows, seconds in pool.map(task, work):
            results[(kind, name)] = rows
            cpu[name if kind == "arc" else f"capacitance_{name}"] = round(seconds, 2)
            print(f"{cell_name} {corner_name} {name}: {len(rows)} points, {seconds:.1f} CPU-s", flush=True)

    directory = record_dir(cell_name, corner_name, root)
    if directory.exists():
        shutil.rmtree(directory)
    directory.mkdir(parents=True)
    for table in table_names(cell):
        write_csv(directory / f"{table}.csv", TABLE_COLUMNS, results[("arc", table)])
    write_csv(directory / "capacitance.csv", CAPACITANCE_COLUMNS,
              [row for pin in capacitance_pins(cell) for row in results[("capacitance", pin)]])
    manifest = dict(run_id=run_id, git_commit=git_commit(), spec_hash=spec["_hash"],
                    versions=spice.versions(osdi_path(spec)), cell=cell_name, corner=corner_name,
                    slew_index_ps=corner["slew_index_ps"], load_index_ff=corner["load_index_ff"],
                    tables=table_names(cell), cpu_seconds=dict(cpu, total=round(sum(cpu.values()), 2)))
    (directory / "manifest.json").write_text(json.dumps(manifest, indent=2) + "\n")
    shutil.rmtree(folder, ignore_errors=True)
    return directory, manifest


# CI RERUN
def within(new, recorded, pct, ps):
    return abs(new - recorded) <= max(abs(recorded) * pct / 100, ps)


def compare_point(label, new, recorded, limits):
    pct = limits["nominal_rerun_pct"]
    floors = dict(delay_ps=(limits["nominal_rerun_ps"], "ps"), transition_ps=(limits["nominal_rerun_ps"], "ps"),
                  energy_fj=(limits["nominal_rerun_fj"], "fJ"))
    problems = []
    for key, (floor, unit) in floors.items():
        if not within(new[key], recorded[key], pct, floor):
            problems.append(f"{label} {key}: rerun {new[key]:.4g} {unit} against recorded {recorded[key]:.4g} {unit} "
                            f"(limit {pct} % or {floor} {unit})")
    return problems


def ci_rerun(spec, root=RESULTS):
    """Rerun the ci profile's points and compare with the records; returns the problems found."""
    problems = []
    current = None
    for entry in spec["profiles"]["ci"]["nominal_points"]:
        label = f"{entry['table']} at ({entry['slew']}, {entry['load']})"
        try:
            cell_name, corner_name, table = entry["table"].split("/")
            cell = spec_cell(spec, cell_name)
            corner = spec_corner(spec, corner_name)
            records = read_records(cell, corner_name, root)
            i, j = entry["slew"], entry["load"]
            if records.slews != corner["slew_index_ps"] or records.loads != corner["load_index_ff"]:
                problems.append(f"{label}: recorded index differs from the specification's")
                continue
            if current is None:
                current = spice.versions(osdi_path(spec))
            if records.manifest["versions"] != current:
                problems.append(f"{label}: recorded under {records.manifest['versions']}, rerun under {current}")
                continue
            recorded = dict(delay_ps=records.delay[table][i][j], transition_ps=records.transition[table][i][j],
                            energy_fj=records.energy[table][i][j])
            folder = RUNS / "ci" / cell_name / corner_name / table
            rows, _ = run_arc(spec, cell_name, corner_name, table, [(i, j)], folder)
            shutil.rmtree(folder, ignore_errors=True)
        except (RecordError, KitError, spice.ToolFailure, IndexError, ValueError, KeyError) as error:
            problems.append(f"{label}: {error}")
            continue
        problems += compare_point(label, rows[0], recorded, spec["limits"])
    return problems


# COMMANDS
def register(subparsers):
    parser = subparsers.add_parser("nominal", help="rerun the ci profile's nominal points against the records")
    parser.set_defaults(run=rerun_command)


def register_study(studies):
    register_cell_study(studies, "nominal", "nominal delay, slew, energy and capacitance records of one cell and corner",
                        study_command, check_cell)


def check_cell(args, spec):
    benched = [entry["name"] for entry in spec["cell"] if kind_arcs(entry["kind"])]
    arguments.cell(spec, args.cell, benched, "the cells with a nominal bench")


def study_command(args, spec):
    try:
        directory, manifest = study(spec, args.cell, args.corner, jobs=args.jobs)
    except (KitError, spice.ToolFailure) as error:
        print(f"opvar study nominal: {error}", file=sys.stderr)
        return 1
    print(f"records in {directory}, {manifest['cpu_seconds']['total']} CPU-s")
    return 0


def rerun_command(args, spec):
    problems = ci_rerun(spec)
    for problem in problems:
        print(f"opvar nominal: {problem}", file=sys.stderr)
    print(f"{len(spec['profiles']['ci']['nominal_points'])} points rerun, {len(problems)} problems")
    return 1 if problems else 0

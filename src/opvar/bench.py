"""Direct clock-to-Q bench of the flip-flops and latches: deck, samples, records, reruns, report and the Liberty
check."""

import bisect
import csv
import functools
import hashlib
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import arguments, cells, liberty, nldm, runner, sampling, spice, stats
from . import spec as specification
from .kit import KitError, expand
from .ring import INVERTER, CircuitOutcome, finite, subckt_header
from .spice import ToolFailure

RESULTS = specification.ROOT / "results" / "bench"
REPORTS = specification.ROOT / "reports"
PS = 1e-12
FF = 1e-15

# QN edge, captured value
CAPTURES = (("fall", 1), ("rise", 0))
QUANTITIES = ("delay_ps", "clk_slew_ps", "qn_slew_ps", "load_ff", "threshold_load_ff")
ALWAYS = ("clk_slew", "charge", "start", "end")       # the deck gives these whatever the flip-flop does
ON_EDGE = ("delay", "qn_slew", "cross", "threshold_charge")   # these need a QN edge
SIMULATED = ("cells", "corner", "loads", "driver_slew_ps", "data_slew_ps", "data_lead_ps", "clock_high_ps",
             "clock_low_ps", "max_step_ps", "settled_share")


# FAMILIES
@dataclass(frozen=True)
class Family:
    name: str
    output: str
    captures: tuple                # (output edge, stored value) of the two measured edges, in time order
    cells_key: str                 # [bench] lists of the family's cells and shards
    shards_key: str

    @property
    def node(self):
        return self.output.lower()

    @property
    def quantities(self):
        return ("delay_ps", "clk_slew_ps", f"{self.node}_slew_ps", "load_ff", "threshold_load_ff")

    @property
    def on_edge(self):
        return ("delay", f"{self.node}_slew", "cross", "threshold_charge")

    @property
    def outcome(self):
        return f"no {self.output} edge"


FLIP_FLOPS = Family("flip-flop", "QN", CAPTURES, "cells", "shards")
LATCHES = Family("latch", "Q", (("rise", 1), ("fall", 0)), "latch_cells", "latch_shards")


def family_of(spec, name):
    kind = specification.cell(spec, name)["kind"]
    if kind == cells.FLIP_FLOP:
        return FLIP_FLOPS
    if kind in cells.LATCH_KINDS:
        return LATCHES
    raise KitError(f"{name} (kind {kind}) has no clock bench")


def opening_edge(spec, name):
    """The CLK edge that opens the cell: rising for a flip-flop and a latch that is transparent while CLK
    is high, falling for one transparent while CLK is low."""
    if family_of(spec, name) is FLIP_FLOPS:
        return "rise"
    return "rise" if nldm.transparent_level(specification.cell(spec, name)) else "fall"


# SHARDS
@dataclass(frozen=True)
class Shard:
    cell: str
    corner: str
    sigma_nm: float

    @classmethod
    def parse(cls, text):
        match = re.fullmatch(r"(\w+)/(\w+)/s(\d+)p(\d+)", text)
        if not match:
            raise ValueError(f"bench shard {text!r} is not CELL/CORNER/sSIGMA")
        cell, corner, whole, fraction = match.groups()
        return cls(cell, corner, float(f"{whole}.{fraction}"))

    @property
    def name(self):
        return f"{self.cell}/{self.corner}/s{self.sigma_nm:.1f}".replace(".", "p")


def input_hash(spec, family=FLIP_FLOPS):
    """Hash of what a bench sample of the family depends on: seed, sampling, the bench's corner, the
    family's cells and the settings, the model file and the prepared netlists of its cells and the
    inverter. Limits, report lists and kit entries that reach no bench deck may change."""
    bench = spec["bench"]
    names = sorted(set(bench[family.cells_key]) | {INVERTER})
    settings = {key: bench[key] for key in SIMULATED if key != "cells"}
    settings[family.cells_key] = bench[family.cells_key]
    corner = specification.corner(spec, bench["corner"])
    netlists = {name: hashlib.sha256(subckt_header(name)[0].read_bytes()).hexdigest() for name in names}
    inputs = {"seed": spec["seed"], "sampling": spec["sampling"], "corner": corner,
              "models": f"{spec['kit']['models_dir']}/{corner['models']}", "netlists": netlists,
              "cells": [entry for entry in spec["cell"] if entry["name"] in names],
              "bench": settings}
    text = json.dumps(inputs, sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def identity(spec, family=FLIP_FLOPS):
    return {"roles": ["DUT"], "bench_inputs": input_hash(spec, family)}


# TIMING
@dataclass(frozen=True)
class Timing:
    vdd: float
    step: float
    lead: float
    high: float
    period: float
    clock_fall: float              # driver ramp that makes CLK rise, full swing
    clock_rise: float
    data: float
    edges: tuple                   # driver ramp starts of the three opening CLK edges
    stop: float
    opens: str = "rise"            # CLK edge that opens the cell

    @property
    def opening(self):
        """Driver ramp of an opening CLK edge."""
        return self.clock_fall if self.opens == "rise" else self.clock_rise

    @property
    def closing(self):
        return self.clock_rise if self.opens == "rise" else self.clock_fall


def corner_value(spec, key, corner):
    table = spec["bench"][key]
    if corner not in table:
        raise specification.SpecError(f"[bench] {key} has no value for {corner}")
    return table[corner]


def timing(spec, corner_name, header=None, step_scale=1.0, opens="rise"):
    """Edge times of one sample. CLK opens the cell at each edge, D moves to the next value the lead
    before the driver ramp's 50 % point, and every capture is measured in the open phase, which lasts
    clock_high_ps whichever CLK level it is."""
    header = header or liberty.kit_header(spec)
    corner = specification.corner(spec, corner_name)
    lead = corner_value(spec, "data_lead_ps", corner_name) * PS
    high = corner_value(spec, "clock_high_ps", corner_name) * PS
    low = corner_value(spec, "clock_low_ps", corner_name) * PS
    driver = corner_value(spec, "driver_slew_ps", corner_name)
    clock_fall = nldm.ramp_seconds(driver, header, "fall")
    clock_rise = nldm.ramp_seconds(driver, header, "rise")
    data = max(nldm.ramp_seconds(corner_value(spec, "data_slew_ps", corner_name), header, edge) for edge in ("rise", "fall"))
    period = high + low
    first = lead + data
    edges = tuple(first + k * period for k in range(len(CAPTURES) + 1))
    opening, closing = (clock_fall, clock_rise) if opens == "rise" else (clock_rise, clock_fall)

    # D must move after the cell has closed again, so that each value is set up in a closed phase
    if lead + data / 2 + opening / 2 > low - closing:
        phase = "low" if opens == "rise" else "high"
        raise specification.SpecError(f"[bench] at {corner_name}: the data lead and ramps do not fit the {phase} phase "
                                      f"of {low / PS:g} ps")
    step = corner_value(spec, "max_step_ps", corner_name) * PS * step_scale
    return Timing(corner["vdd"], step, lead, high, period, clock_fall, clock_rise, data, edges,
                  edges[-1] + high + 2 * step, opens)


def data_moves(times):
    """Start of each D ramp, one per captured value."""
    return [edge + times.opening / 2 - times.lead - times.data / 2 for edge in times.edges[1:]]


# DECK
def dut_lengths(spec, shard, sample, drawn):
    """The DUT's lengths: the draws of ring element 0 in the ring sample of the same index. The sigma
    benches take the same, so a bench sample, a sigma sample and ring element 0 share their draws."""
    lengths = {}
    for device, length in enumerate(drawn):
        key = (sample, 0, "DUT", device)
        lengths[key] = sampling.draw(spec["seed"], shard.sigma_nm, key, length)
    return lengths


def sources(logic, vdd, times, family=FLIP_FLOPS):
    """D and, on a scan flip-flop, SE low and SI opposite to D."""
    moves = data_moves(times)
    events = [(start, times.data, level * vdd) for start, (_, level) in zip(moves, family.captures)]
    data = logic.d if logic.triggered else logic.data[0]
    found = [(data, nldm.pwl(0.0, events))]
    if logic.triggered and logic.scan_enable is not None:
        opposite = [(start, ramp, vdd - level) for start, ramp, level in events]
        found += [(logic.scan_enable, "0"), (logic.scan_input, nldm.pwl(vdd, opposite))]
    return found


def threshold(header, edge, vdd):
    return header[f"output_threshold_pct_{edge}"] / 100 * vdd


def measures(times, header, family=FLIP_FLOPS):
    """Measure lines of both captures and the names each gives, by capture."""
    lines, names = [], {}
    vdd, node, clock = times.vdd, family.node, times.opens
    for (edge, _), start in zip(family.captures, times.edges[1:]):
        end = start + times.high
        tag = f"{edge}_"
        lines += [nldm.delay_measure(tag + "delay", "CLK", clock, family.output, edge, vdd, header, start),
                  nldm.transition_measure(tag + "clk_slew", "CLK", clock, vdd, header, start),
                  nldm.transition_measure(f"{tag}{node}_slew", family.output, edge, vdd, header, start),
                  f"{tag}charge integ i(vload) from={start:.6g} to={end:.6g}",
                  f"{tag}cross when v({node})={threshold(header, edge, vdd):.6g} {edge}=1 td={start:.6g}",
                  f"{tag}threshold_charge integ i(vload) from={start:.6g} to=$&{tag}cross",
                  f"{tag}start find v({node}) at={start:.6g}",
                  f"{tag}end find v({node}) at={end:.6g}"]
        names[edge] = [tag + name for name in ALWAYS + family.on_edge]
    return lines, names


def render(**context):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("opvar", "decks"), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("bench.sp.j2").render(**context)


def build_deck(spec, shard, sample, step_scale=1.0):
    """Deck text and the result names of each capture; a short draw raises ShortLength."""
    cell = specification.cell(spec, shard.cell)
    family = family_of(spec, shard.cell)
    logic = cells.logic(cell)
    if logic.triggered != (family is FLIP_FLOPS) or logic.gated:
        raise KitError(f"{shard.cell} is no {family.name}")
    corner = specification.corner(spec, shard.corner)
    header = liberty.kit_header(spec)
    times = timing(spec, shard.corner, header, step_scale, opening_edge(spec, shard.cell))

    dut_path, ports, drawn = subckt_header(shard.cell)
    inverter_path, inverter_ports, _ = subckt_header(INVERTER)
    if inverter_ports != ["VSS", "VDD", "A", "Y"]:
        raise ToolFailure(f"{INVERTER} ports {inverter_ports}")
    lengths = dut_lengths(spec, shard, sample, drawn)
    sampling.check_lengths(lengths, spec["sampling"]["shortest_length_nm"])

    rails = {"VSS": "0", "VDD": "vdd"}
    nodes = []
    for port in ports:
        if port in rails:
            nodes.append(rails[port])
        elif port in logic.inputs or port == logic.output:
            nodes.append(port.lower())
        else:
            raise ToolFailure(f"{shard.cell} port {port} is neither rail, input nor output")
    parameters = " ".join(f"l{device}={lengths[(sample, 0, 'DUT', device)]:.6e}" for device in range(len(drawn)))

    # the driver rests at VDD in front of a cell that opens on a rising CLK
    closed = corner["vdd"] if times.opens == "rise" else 0.0
    opened = corner["vdd"] - closed
    drive = nldm.pwl(closed, [event for edge in times.edges for event in
                              ((edge, times.opening, opened), (edge + times.high, times.closing, closed))])
    lines, names = measures(times, header, family)
    text = render(family=family.name, output=family.node, cell=shard.cell, corner=shard.corner, sample=sample,
                  sigma_nm=shard.sigma_nm, models=expand(spec["kit"]["models_dir"]) / corner["models"],
                  netlists=[dut_path, inverter_path], temp=corner["temp"], vdd=corner["vdd"], drive=drive,
                  inverter=INVERTER, sources=[dict(node=pin.lower(), value=value) for pin, value
                                              in sources(logic, corner["vdd"], times, family)],
                  dut=f"{' '.join(nodes)} {shard.cell} {parameters}", loads=spec["bench"]["loads"],
                  step=f"{times.step:.6g}", stop=f"{times.stop:.6g}", measures=lines)
    return text, names


# MEASUREMENTS
def capture_figures(values, failed, edge, captured, times, settled, header, family=FLIP_FLOPS):
    """Delay, slews in ps and effective load in fF of one capture; a capture without a clean output edge
    raises CircuitOutcome."""
    tag = f"{edge}_"
    pin = family.output
    direction = "falling" if edge == "fall" else "rising"
    what = (f"capture of {captured} ({pin} {direction})" if family is FLIP_FLOPS
            else f"opening with D at {captured} ({pin} {direction})")
    vdd = times.vdd
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    start, end = values[tag + "start"], values[tag + "end"]
    if abs(start - old) > settled * vdd:
        raise CircuitOutcome(family.outcome, f"{what}: {pin} at {start:.3f} V before the edge, not at {old:g} V")
    missing = [tag + name for name in family.on_edge if tag + name in failed]
    if missing:
        raise CircuitOutcome(family.outcome, f"{what}: measurement {missing[0]} found no crossing")
    if abs(end - new) > settled * vdd:
        raise CircuitOutcome(family.outcome, f"{what}: {pin} at {end:.3f} V at the window end, not at {new:g} V")
    # the load up to the delay threshold is the one a capacitor in a timing table stands for
    loads = {"load_ff": (values[tag + "charge"], end - start),
             "threshold_load_ff": (values[tag + "threshold_charge"], threshold(header, edge, vdd) - start)}
    figures = {f"{edge}_{key}_ps": round(values[tag + key] / PS, 4)
               for key in ("delay", "clk_slew", f"{family.node}_slew")}
    for key, (charge, swing) in loads.items():
        figures[f"{edge}_{key}"] = round(charge / swing / FF, 5)
        if not figures[f"{edge}_{key}"] > 0:
            raise ToolFailure(f"{what}: charge {charge:.4g} C into the load over a {swing:.3f} V swing")
    return figures


def read_sample(output, names, times, spec, header, family=FLIP_FLOPS):
    """Row fields of one sample from what ngspice printed; a missing always-given measurement, an error
    line or an unparsed value raises ToolFailure."""
    optional = [name for edge in names for name in names[edge] if name.split("_", 1)[1] in family.on_edge]
    failed = set(runner.scan(output, optional))
    present = [name for edge in names for name in names[edge] if name not in failed]
    values = spice.parse_results(output, present)
    derate = header["slew_derate_from_library"]
    for name in list(values):
        if name.endswith("slew"):
            values[name] /= derate
    row = {"outcome": "ok", "detail": ""}
    for edge, captured in family.captures:
        row.update(capture_figures(values, failed, edge, captured, times, spec["bench"]["settled_share"], header,
                                   family))
    return row, values


def simulate(spec, shard, sample, folder, session=None, step_scale=1.0):
    """One bench sample in folder; returns its row and the raw measurements."""
    header = liberty.kit_header(spec)
    family = family_of(spec, shard.cell)
    times = timing(spec, shard.corner, header, step_scale, opening_edge(spec, shard.cell))
    row = {"sample": sample}
    try:
        deck, names = build_deck(spec, shard, sample, step_scale)
    except sampling.ShortLength as short:
        row.update(outcome="short length", detail=str(short))
        return row, {}
    osdi = str(expand(spec["kit"]["osdi"]))
    output = session(deck, folder, osdi) if session else spice.execute(deck, folder, osdi)
    try:
        fields, values = read_sample(output, names, times, spec, header, family)
    except CircuitOutcome as outcome:
        row.update(outcome=outcome.kind, detail=outcome.detail)
        return row, {}
    except ToolFailure as failure:
        raise ToolFailure(f"{shard.name} sample {sample}: {failure}") from None
    row.update(fields)
    return row, {"values": values}


# RECORDS
def columns(family=FLIP_FLOPS):
    names = ["sample", "outcome", "detail"]
    names += [f"{edge}_{quantity}" for edge, _ in family.captures for quantity in family.quantities]
    return names + ["cpu_s", "peak_rss_mb", "disk_kb", "run_id"]


def record_folder(shard, root=None):
    return Path(root or RESULTS) / shard.name


def read_rows(path, family=FLIP_FLOPS):
    """Rows of a bench record in sample order, the figures of valid samples as numbers; a wrong header,
    a short or long line, a repeated or unnumbered sample or a garbled figure raises ToolFailure."""
    path = Path(path)
    wanted = columns(family)
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != wanted:
            raise ToolFailure(f"{path}: header {header} is not the {family.name} bench's")
        rows, seen = [], set()
        for number, line in enumerate(reader, start=2):
            where = f"{path} line {number}"
            if len(line) != len(wanted):
                raise ToolFailure(f"{where}: {len(line)} fields, {len(wanted)} expected")
            row = dict(zip(wanted, line))
            if not re.fullmatch(r"\d+", row["sample"]):
                raise ToolFailure(f"{where}: sample {row['sample']!r}")
            row["sample"] = int(row["sample"])
            if row["sample"] in seen:
                raise ToolFailure(f"{where}: sample {row['sample']} recorded twice")
            seen.add(row["sample"])
            if not row["outcome"]:
                raise ToolFailure(f"{where}: no outcome")
            if row["outcome"] == "ok":
                for key in wanted[3:-4]:
                    row[key] = finite(row[key], f"{where}: {key}")
                    if row[key] <= 0:
                        raise ToolFailure(f"{where}: {key} is {row[key]:g}")
            rows.append(row)
    return sorted(rows, key=lambda row: row["sample"])


def load_rows(shard, root=None, family=FLIP_FLOPS):
    """Rows of a recorded shard; None when it has no record."""
    path = record_folder(shard, root) / "samples.csv"
    return read_rows(path, family) if path.is_file() else None


def valid(rows):
    return [row for row in rows if row["outcome"] == "ok"]


def outcome_note(rows):
    left = [f"{row['sample']} ({row['outcome']})" for row in rows if row["outcome"] != "ok"]
    return f"{len(left)} of {len(rows)} samples left out" + (f": {', '.join(left)}" if left else "")


def study(spec, shard, count, jobs=1, root=None, progress=True):
    """Run the samples 0 to count - 1 that have no row yet; returns (rows written, error or None)."""
    family = check_shard(spec, shard)
    times = timing(spec, shard.corner, opens=opening_edge(spec, shard.cell))
    extra = {"kind": f"{family.name} bench", "cell": shard.cell, "corner": shard.corner, "sigma_nm": shard.sigma_nm,
             "max_step_ps": round(times.step / PS, 4), "stop_ps": round(times.stop / PS, 1),
             "data_lead_ps": round(times.lead / PS, 1)}
    return runner.run_shard(spec, shard, list(range(count)), jobs, simulate, columns(family),
                            record_folder(shard, root), extra, progress=progress, identity=identity(spec, family),
                            kind="bench", inputs=input_hash(spec, family))


def check_shard(spec, shard):
    """The shard's family; a cell outside the family's [bench] list or an unknown level raises SpecError."""
    family = family_of(spec, shard.cell)
    if shard.cell not in spec["bench"].get(family.cells_key, []):
        raise specification.SpecError(f"{shard.cell} is not in [bench] {family.cells_key}")
    specification.corner(spec, shard.corner)
    if shard.sigma_nm not in spec["sampling"]["sigma_levels_nm"]:
        raise specification.SpecError(f"sigma {shard.sigma_nm:g} nm is not a level of [sampling]")
    return family


# DATA LEAD
def greatest_setup(tables):
    """The greatest D setup time over the rise and fall tables, with where it stands."""
    found = None
    for name in ("D_setup_rise", "D_setup_fall"):
        if name not in tables:
            raise ToolFailure(f"the constraint records have no {name}")
        for i, line in enumerate(tables[name]):
            for j, value in enumerate(line):
                if found is None or value > found[0]:
                    found = (value, name, i, j)
    if found is None:
        raise ToolFailure("the D setup tables are empty")
    return found


def lead_problem(label, lead, multiple, tables):
    """Why the data lead is too short for these D setup tables; None when it is long enough."""
    value, table, i, j = greatest_setup(tables)
    if lead < multiple * value:
        return (f"{label}: data lead {lead:g} ps is less than {multiple} x the greatest D setup time {value:g} ps "
                f"({table} at d slew {i}, clk slew {j})")
    return None


def lead_problems(spec, corner_name, root=None):
    """Every bench cell's data lead against its recorded D setup times at the corner."""
    from . import constraint

    lead = corner_value(spec, "data_lead_ps", corner_name)
    problems = []
    for name in spec["bench"]["cells"]:
        label = f"{name} {corner_name}"
        try:
            records = constraint.read_records(specification.cell(spec, name), corner_name, root)
            problem = lead_problem(label, lead, spec["bench"]["setup_multiple"], records.tables)
        except (ToolFailure, KitError, specification.SpecError, nldm.RecordError, OSError) as error:
            problem = f"{label}: no D setup time to hold the data lead against ({error})"
        if problem:
            problems.append(problem)
    return problems


# LIBERTY CHECK
class OffGrid(ValueError):
    pass


def bilinear(first, second, values, x, y):
    """Bilinear interpolation inside a table's grid; a point outside the grid raises OffGrid."""
    first, second = list(first), list(second)
    if any(b <= a for a, b in zip(first, first[1:])) or any(b <= a for a, b in zip(second, second[1:])):
        raise ValueError("table indexes must increase")
    if not first[0] <= x <= first[-1]:
        raise OffGrid(f"slew {x:g} lies outside the index {first[0]:g} to {first[-1]:g}")
    if not second[0] <= y <= second[-1]:
        raise OffGrid(f"load {y:g} lies outside the index {second[0]:g} to {second[-1]:g}")
    i = min(max(bisect.bisect_right(first, x) - 1, 0), len(first) - 2)
    j = min(max(bisect.bisect_right(second, y) - 1, 0), len(second) - 2)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def clock_to_q_tables(path, cell_name, clock, output, timing_type="rising_edge"):
    """The cell_rise and cell_fall tables of the clock-to-output arc of this timing type in ps and fF:
    {edge: (slew index, load index, values)}."""
    library, time_scale, load_scale, _ = liberty.parsed_library(path)
    groups = [group for group in library.get_groups("cell") if liberty.text_of(group.args[0]) == cell_name]
    if len(groups) != 1:
        raise ToolFailure(f"{path}: {len(groups)} cells named {cell_name}")
    timings = [timing for pin in groups[0].get_groups("pin") if liberty.text_of(pin.args[0]) == output
               for timing in pin.get_groups("timing")
               if liberty.text_of(timing["related_pin"]) == clock and liberty.text_of(timing["timing_type"]) == timing_type]
    if len(timings) != 1:
        raise ToolFailure(f"{path}: {cell_name} has {len(timings)} {timing_type} arcs from {clock} to {output}")
    tables = {}
    for edge in ("rise", "fall"):
        found = timings[0].get_groups(f"cell_{edge}")
        if len(found) != 1:
            raise ToolFailure(f"{path}: {cell_name} {clock} to {output} has {len(found)} cell_{edge} tables")
        group = found[0]
        first = [float(value) * time_scale for value in group.get_array("index_1")[0]]
        second = [float(value) * load_scale for value in group.get_array("index_2")[0]]
        values = np.asarray(group.get_array("values"), dtype=float) * time_scale
        if values.shape != (len(first), len(second)):
            raise ToolFailure(f"{path}: {cell_name} cell_{edge} has {values.shape} values for a "
                              f"{len(first)} x {len(second)} index")
        tables[edge] = (first, second, values.tolist())
    return tables


def limit_of(value, limits):
    return max(limits["clock_to_q_pct"] / 100 * abs(value), limits["clock_to_q_ps"])


def clock_to_q_check(row, tables, limits, label, family=FLIP_FLOPS):
    """Per output edge, the bench delay against the table at the bench's own CLK slew and load up to the
    delay threshold. Returns (problems, figures); a point outside a table's grid is a problem, never
    extrapolated, and so are two output edges too close for the check to tell them apart."""
    problems, figures = [], []
    pin = family.output
    for edge, _ in family.captures:
        slew, load, delay = row[f"{edge}_clk_slew_ps"], row[f"{edge}_threshold_load_ff"], row[f"{edge}_delay_ps"]
        first, second, values = tables[edge]
        try:
            table = bilinear(first, second, values, slew, load)
        except OffGrid as error:
            problems.append(f"{label} {pin} {edge}: {error}; not extrapolated")
            continue
        limit = limit_of(table, limits)
        figures.append({"edge": edge, "bench": delay, "table": table, "limit": limit, "slew": slew, "load": load})
        if abs(delay - table) > limit:
            problems.append(f"{label} {pin} {edge}: bench {delay:.3f} ps at {slew:.2f} ps CLK slew and {load:.3f} fF, "
                            f"cell_{edge} gives {table:.3f} ps (limit {limit:.3f} ps)")

    # a library with rise and fall exchanged must miss
    separation = abs(row["rise_delay_ps"] - row["fall_delay_ps"])
    widest = max(limit_of(row[f"{edge}_delay_ps"], limits) for edge, _ in family.captures)
    if separation <= widest:
        problems.append(f"{label}: the {pin} edges differ by {separation:.3f} ps, within the limit of {widest:.3f} ps, "
                        f"so exchanged rise and fall tables would pass")
    return problems, figures


def library_path(spec, corner_name, lib_dir):
    corner = specification.corner(spec, corner_name)
    return Path(lib_dir) / f"{liberty.library_name(spec, liberty.kit_header(spec), corner)}.lib"


def liberty_problems(spec, lib_dir, root=None, out=sys.stdout, family=FLIP_FLOPS):
    """The sigma-0 bench of each cell of the family against the written library's clock-to-output tables:
    the rising_edge arc, or the falling_edge arc of a latch that opens on a falling CLK."""
    corner = spec["bench"]["corner"]
    path = library_path(spec, corner, lib_dir)
    problems = []
    for name in spec["bench"][family.cells_key]:
        shard = Shard(name, corner, 0.0)
        try:
            rows = load_rows(shard, root, family)
            if not rows or not valid(rows):
                raise ToolFailure(f"no valid sigma-0 bench record of {shard.name}")
            logic = cells.logic(specification.cell(spec, name))
            timing_type = f"{'rising' if opening_edge(spec, name) == 'rise' else 'falling'}_edge"
            tables = clock_to_q_tables(path, name, logic.clock, logic.output, timing_type)
        except (ToolFailure, KitError, specification.SpecError, OSError) as error:
            problems.append(f"{name}: {error}")
            continue
        except Exception as error:  # a library that does not parse fails with the parser's message
            problems.append(f"{name}: {path} does not parse ({type(error).__name__}: {error})")
            continue
        found, figures = clock_to_q_check(valid(rows)[0], tables, spec["bench"], shard.name, family)
        for item in figures:
            print(f"clock to {family.output} {shard.name} {family.output} {item['edge']}: bench {item['bench']:.3f} ps, library "
                  f"{item['table']:.3f} ps at {item['slew']:.2f} ps, {item['load']:.3f} fF (limit {item['limit']:.3f} ps)",
                  file=out)
        problems += found
    return problems


# RERUNS
def rerun_one(spec, shard, sample, label, step_scale=1.0):
    """One sample in a run folder of its own shard and sample, removed after its row."""
    simulation = simulate if step_scale == 1.0 else functools.partial(simulate, step_scale=step_scale)
    return runner.work(simulation, spec, shard, sample, f"{label}-{shard.name.replace('/', '_')}")[0]


def rerun_all(spec, work, label, jobs=None, step_scale=1.0):
    """Every (shard, sample) of work side by side; returns, in order, each row or the ToolFailure that
    stopped it."""
    workers = jobs or min(len(work), len(os.sched_getaffinity(0))) or 1
    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(rerun_one, spec, shard, sample, f"{label}{os.getpid()}", step_scale)
                   for shard, sample in work]
        for future in futures:
            try:
                results.append(future.result())
            except ToolFailure as failure:
                results.append(failure)
    return results


def rerun_differences(fresh, recorded, limits, where, family=FLIP_FLOPS):
    if fresh["outcome"] != recorded["outcome"]:
        return [f"{where}: outcome {fresh['outcome']!r}, recorded {recorded['outcome']!r}"]
    if fresh["outcome"] != "ok":
        return []
    problems = []
    for edge, _ in family.captures:
        for quantity in family.quantities:
            key = f"{edge}_{quantity}"
            floor = 0.0 if quantity == "load_ff" else limits["nominal_rerun_ps"]
            limit = max(limits["nominal_rerun_pct"] / 100 * abs(recorded[key]), floor)
            if abs(fresh[key] - recorded[key]) > limit:
                problems.append(f"{where} {key}: rerun {fresh[key]:.4f}, recorded {recorded[key]:.4f} (limit {limit:.4f})")
    return problems


def ci_rerun(spec, profile="ci", jobs=None, root=None, out=sys.stdout):
    """Rerun the profile's bench samples against the records. Other tools or other bench inputs stop
    the rerun with both named."""
    wanted = spec["profiles"][profile].get("bench_samples")
    if not wanted:
        return [f"profile {profile} lists no bench_samples"]
    tools = spice.versions(str(expand(spec["kit"]["osdi"])))
    problems, work = [], []
    for name, samples in wanted.items():
        try:
            shard = Shard.parse(name)
            family = check_shard(spec, shard)
            inputs = input_hash(spec, family)
            rows = load_rows(shard, root, family)
        except (ValueError, ToolFailure, KitError) as error:
            problems.append(f"{name}: {error}")
            continue
        manifest = runner.read_manifest(record_folder(shard, root))
        if rows is None or manifest is None:
            problems.append(f"{name}: no committed record")
            continue
        if manifest.get("versions") != tools:
            recorded = manifest.get("versions") or {}
            return problems + [f"{name}: recorded under ngspice {recorded.get('ngspice')} and {recorded.get('osdi')}, "
                               f"rerun under ngspice {tools['ngspice']} and {tools['osdi']}"]
        if manifest.get("bench_inputs") != inputs:
            return problems + [f"{name}: recorded with bench inputs {manifest.get('bench_inputs')}, now {inputs}"]
        by_sample = {row["sample"]: row for row in rows}
        for sample in samples:
            if sample not in by_sample:
                problems.append(f"{name} sample {sample}: not in the record")
            else:
                work.append((shard, sample, by_sample[sample], family))

    cpu = 0.0
    results = rerun_all(spec, [(shard, sample) for shard, sample, _, _ in work], "benchci", jobs)
    for (shard, sample, recorded, family), fresh in zip(work, results):
        where = f"{shard.name} sample {sample}"
        if isinstance(fresh, ToolFailure):
            problems.append(f"{where}: {fresh}")
            continue
        cpu += fresh["cpu_s"]
        problems += rerun_differences(fresh, recorded, spec["limits"], where, family)
    print(f"bench rerun: {len(work)} samples, {cpu:.1f} CPU-s of ngspice", file=out)
    return problems


# HALF STEP
# The second simulation of the bench figures: the first samples of each varied shard again at half
# the maximum step, against the mean and sigma that the report gives for the same samples.
FIRST_SAMPLES = "## Samples 0 to {last}"
FIRST_COLUMNS = ["Shard", "QN edge", "Samples used", "Mean (ps)", "Sigma (ps)"]


def half_step_shards(spec):
    shards = [Shard.parse(name) for name in spec["bench"]["half_step_shards"]]
    for shard in shards:
        if check_shard(spec, shard) is not FLIP_FLOPS:
            raise specification.SpecError(f"[bench] half_step_shards: {shard.name} is no flip-flop shard")
        if shard.sigma_nm == 0:
            raise specification.SpecError(f"[bench] half_step_shards: {shard.name} has no spread to compare")
    return shards


def edge_figures(rows):
    """Per QN edge the count, mean and sigma (ddof 1) of the CLK to QN delay over the valid rows."""
    figures = shard_figures(rows)
    if figures["samples"] < 2:
        raise ToolFailure(f"{figures['samples']} valid sample(s) for a mean and sigma, two required")
    return {edge: dict(figures[edge], samples=figures["samples"]) for edge, _ in CAPTURES}


def report_first_samples(path, shards, count):
    """The per-edge figures that the report gives for samples 0 to count - 1 of each shard:
    {shard name: {edge: {samples, mean, sigma}}}. A missing report, section, row or number raises
    ToolFailure, and so does a row given twice."""
    path = Path(path)
    if not path.is_file():
        raise ToolFailure(f"{path} is missing")
    heading = FIRST_SAMPLES.format(last=count - 1)
    lines = path.read_text().splitlines()
    if heading not in lines:
        raise ToolFailure(f"{path} has no section '{heading}'")
    start = lines.index(heading) + 1
    section = []
    for line in lines[start:]:
        if line.startswith("#"):
            break
        section.append(line)
    table_lines = [line for line in section if line.startswith("|")]
    if len(table_lines) < 2 or [cell.strip() for cell in table_lines[0].strip("|").split("|")] != FIRST_COLUMNS:
        raise ToolFailure(f"{path}: '{heading}' has no table with the columns {', '.join(FIRST_COLUMNS)}")
    names = {shard.name for shard in shards}
    found = {}
    for line in table_lines[2:]:
        cells_ = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells_) != len(FIRST_COLUMNS):
            raise ToolFailure(f"{path}: line '{line}' has {len(cells_)} columns, {len(FIRST_COLUMNS)} expected")
        name, edge = cells_[0].strip("`"), cells_[1]
        if name not in names:
            continue
        if edge not in dict(CAPTURES):
            raise ToolFailure(f"{path}: {name} has a row for QN edge {edge!r}")
        if edge in found.get(name, {}):
            raise ToolFailure(f"{path}: {name} QN {edge} is given twice")
        try:
            figure = {"samples": int(cells_[2]), "mean": float(cells_[3]), "sigma": float(cells_[4])}
        except ValueError:
            raise ToolFailure(f"{path}: line '{line}' does not parse") from None
        if not all(np.isfinite(list(figure.values()))) or figure["mean"] <= 0 or figure["sigma"] <= 0:
            raise ToolFailure(f"{path}: line '{line}' holds a figure that is not positive")
        found.setdefault(name, {})[edge] = figure
    for name in sorted(names):
        for edge, _ in CAPTURES:
            if edge not in found.get(name, {}):
                raise ToolFailure(f"{path}: '{heading}' has no row for {name} QN {edge}")
    return found


def half_step_differences(label, reported, fresh, bench_spec):
    """Per QN edge, the half-step mean and sigma against the report's; the sample counts must agree."""
    problems = []
    for edge, _ in CAPTURES:
        ours, theirs = fresh[edge], reported[edge]
        where = f"{label} QN {edge}"
        if ours["samples"] != theirs["samples"]:
            problems.append(f"{where}: {ours['samples']} valid samples at half step, the report uses {theirs['samples']}")
            continue
        for key, limit_key in (("mean", "half_step_mean_pct"), ("sigma", "half_step_sigma_pct")):
            limit = bench_spec[limit_key] / 100 * abs(theirs[key])
            if abs(ours[key] - theirs[key]) > limit:
                problems.append(f"{where}: {key} {ours[key]:.3f} ps at half step, the report gives {theirs[key]:.3f} ps "
                                f"({100 * (ours[key] - theirs[key]) / theirs[key]:+.2f} %, limit {bench_spec[limit_key]} %)")
    return problems


def half_step_rows(spec, work, scale, jobs=None):
    """Rows of every (shard, sample) at the scaled step, side by side; returns (rows by shard, problems)."""
    rows, problems = {}, []
    for (shard, sample), fresh in zip(work, rerun_all(spec, work, "benchhalf", jobs, scale)):
        if isinstance(fresh, ToolFailure):
            problems.append(f"{shard.name} sample {sample} at half step: {fresh}")
        else:
            rows.setdefault(shard.name, []).append(fresh)
    return rows, problems


def half_step_problems(spec, report_path=None, jobs=None, out=sys.stdout, run=half_step_rows):
    """Run the first samples of every listed shard at half the maximum step and compare them with the
    report's figures for the same samples."""
    bench_spec = spec["bench"]
    shards = half_step_shards(spec)
    count, scale = bench_spec["half_step_samples"], bench_spec["half_step_scale"]
    path = Path(report_path or REPORTS / bench_spec["corner"] / "bench.md")
    reported = report_first_samples(path, shards, count)
    work = [(shard, sample) for shard in shards for sample in range(count)]
    rows, problems = run(spec, work, scale, jobs)
    if problems:
        return problems
    for shard in shards:
        fresh = edge_figures(rows[shard.name])
        for edge, _ in CAPTURES:
            print(f"half step {shard.name} samples 0 to {count - 1} QN {edge}: mean {fresh[edge]['mean']:.3f} ps, "
                  f"sigma {fresh[edge]['sigma']:.3f} ps; the report gives {reported[shard.name][edge]['mean']:.3f} "
                  f"and {reported[shard.name][edge]['sigma']:.3f} ps", file=out)
        problems += half_step_differences(shard.name, reported[shard.name], fresh, bench_spec)
    cpu = sum(float(row.get("cpu_s") or 0.0) for found in rows.values() for row in found)
    print(f"half step: {len(work)} samples, {cpu:.1f} CPU-s of ngspice", file=out)
    return problems


# BUILD
def build_problems(spec, profile, lib_dir, jobs=None, report_path=None):
    """What the build holds the clock bench to: the flip-flops' data lead against the setup records, the
    reruns, the sigma-0 delays of flip-flops and latches against the written library and the flip-flops'
    half-step rerun against the report. A part that crashes fails with its message."""
    parts = (("data lead", lambda: lead_problems(spec, spec["bench"]["corner"])),
             ("rerun", lambda: ci_rerun(spec, profile, jobs)),
             ("clock to QN", lambda: liberty_problems(spec, lib_dir)),
             ("latch clock to Q", lambda: liberty_problems(spec, lib_dir, family=LATCHES)),
             ("half step", lambda: half_step_problems(spec, report_path, jobs)))
    problems = []
    for name, part in parts:
        try:
            problems += [f"{name}: {problem}" for problem in part()]
        except Exception as error:  # a crash fails the build with its message
            problems.append(f"{name}: {type(error).__name__}: {error}")
    return problems


# REPORT
def shard_figures(rows, family=FLIP_FLOPS):
    """Per output edge the mean and sigma (ddof 1) of the clock-to-output delay over the valid samples."""
    good = valid(rows)
    figures = {"samples": len(good), "left_out": [row["sample"] for row in rows if row["outcome"] != "ok"]}
    for edge, _ in family.captures:
        delays = [row[f"{edge}_delay_ps"] for row in good]
        figures[edge] = {"mean": float(np.mean(delays)) if delays else None,
                         "sigma": float(np.std(delays, ddof=1)) if len(delays) > 1 else None}
    return figures


def clock_bench_figures(spec, cell_name, corner, sigma_nm, root=None):
    """Per output edge of a recorded flip-flop or latch shard, over its valid samples: the count, the mean
    and sigma (ddof 1) of the clock-to-output delay, and the mean CLK slew (ps) and load up to the delay
    threshold (fF). A missing, garbled or partial record, or one made under other bench inputs, raises
    ToolFailure."""
    shard = Shard(cell_name, corner, sigma_nm)
    try:
        family = check_shard(spec, shard)
    except (specification.SpecError, KitError) as error:
        raise ToolFailure(f"{shard.name}: {error}") from None
    rows = load_rows(shard, root, family)
    manifest = runner.read_manifest(record_folder(shard, root))
    if rows is None or manifest is None:
        raise ToolFailure(f"{shard.name} has no bench record")
    inputs = input_hash(spec, family)
    if manifest.get("bench_inputs") != inputs:
        raise ToolFailure(f"{shard.name} was recorded with bench inputs {manifest.get('bench_inputs')}, now {inputs}")
    wanted = spec["bench"]["samples"] if sigma_nm > 0 else 1
    if len(rows) < wanted or [row["sample"] for row in rows[:wanted]] != list(range(wanted)):
        raise ToolFailure(f"{shard.name} holds {len(rows)} samples, samples 0 to {wanted - 1} wanted")
    good = valid(rows)
    if len(good) < (2 if sigma_nm > 0 else 1):
        raise ToolFailure(f"{shard.name}: {len(good)} valid sample(s)")
    figures = {}
    for edge, _ in family.captures:
        delays = [row[f"{edge}_delay_ps"] for row in good]
        figures[edge] = {"samples": len(good), "mean": float(np.mean(delays)),
                         "sigma": float(np.std(delays, ddof=1)) if len(delays) > 1 else None,
                         "clk_slew": float(np.mean([row[f"{edge}_clk_slew_ps"] for row in good])),
                         "load": float(np.mean([row[f"{edge}_threshold_load_ff"] for row in good]))}
    return figures


def clock_bench_runs(cell_name, corner, sigma_nm, root=None):
    """The runs of a recorded flip-flop or latch shard; a record without a manifest raises ToolFailure."""
    shard = Shard(cell_name, corner, sigma_nm)
    manifest = runner.read_manifest(record_folder(shard, root))
    if manifest is None:
        raise ToolFailure(f"no clock bench record {shard.name}")
    return list(manifest.get("runs") or [manifest.get("run_id")])


def left_out_text(rows):
    left = ", ".join(f"{row['sample']} ({row['outcome']})" for row in rows if row["outcome"] != "ok") or "none"
    return f"{sum(1 for row in rows if row['outcome'] != 'ok')} ({left})"


def flip_flop_rows(shard, rows, runs):
    figures = shard_figures(rows)
    body = []
    for edge, _ in CAPTURES:
        item = figures[edge]
        mean = "n/a" if item["mean"] is None else f"{item['mean']:.3f}"
        sigma = "n/a" if item["sigma"] is None else f"{item['sigma']:.3f}"
        body.append([shard.cell, f"{shard.sigma_nm:g}", edge, figures["samples"], mean, sigma, left_out_text(rows),
                     ", ".join(runs)])
    return body


def latch_rows(spec, shard, rows, runs):
    good = valid(rows)
    cpu = np.mean([finite(row["cpu_s"], f"{shard.name} sample {row['sample']} cpu_s") for row in rows])
    opening = opening_edge(spec, shard.cell)
    body = []
    for edge, _ in LATCHES.captures:
        delays = [row[f"{edge}_delay_ps"] for row in good]
        mean = f"{np.mean(delays):.3f}" if delays else "n/a"
        sigma, interval = "n/a", "n/a"
        if len(delays) > 1:
            value, low, high = stats.sigma_interval(delays)
            sigma, interval = f"{value:.3f}", f"{low:.3f} to {high:.3f}"
        body.append([shard.cell, f"{shard.sigma_nm:g}", opening, edge, len(good), mean, sigma, interval,
                     left_out_text(rows), f"{cpu:.2f}", ", ".join(runs)])
    return body


def report(spec, corner=None, root=None, out_root=None):
    """reports/CORNER/bench.md: per cell, level and output edge the clock-to-output mean and sigma of the
    flip-flops and latches."""
    corner = corner or spec["bench"]["corner"]
    listed = {family: [shard for shard in map(Shard.parse, spec["bench"].get(family.shards_key, []))
                       if shard.corner == corner] for family in (FLIP_FLOPS, LATCHES)}
    if not any(listed.values()):
        return []
    bodies, runs, missing = {FLIP_FLOPS: [], LATCHES: []}, set(), []
    for family, shards in listed.items():
        for shard in shards:
            rows = load_rows(shard, root, family)
            if rows is None:
                missing.append(shard.name)
                continue
            manifest = runner.read_manifest(record_folder(shard, root)) or {}
            shard_runs = manifest.get("runs", [])
            runs.update(shard_runs)
            bodies[family] += (flip_flop_rows(shard, rows, shard_runs) if family is FLIP_FLOPS
                               else latch_rows(spec, shard, rows, shard_runs))
    folder = Path(out_root or REPORTS) / corner
    folder.mkdir(parents=True, exist_ok=True)
    out = [f"# Clock-to-Q bench at {corner}", ""]
    out.append(f"Generated by `opvar report` from the records under `results/bench/`, runs {', '.join(sorted(runs)) or 'none'}.")
    out.append("")
    out.append("An ideal ramp drives INVx1, whose output drives CLK, and the cell's output drives the inputs of four "
               "INVx1. The delay runs from CLK at the cell's pin to the output, at 50 % of VDD. Only the cell's device "
               "lengths vary, with the draws of ring element 0 in the ring sample of the same index. The sigma has "
               "ddof 1. A sample in which a measured edge gives no output edge, or with a length at or below the "
               "shortest, is left out by index and counted.")
    out.append("")
    if listed[FLIP_FLOPS]:
        out += ["## Flip-flops", ""]
        out.append("Each sample clocks in an unmeasured 0, then captures a 1 (QN falls) and a 0 (QN rises).")
        out.append("")
        header = ["Cell", "Sigma of L (nm)", "QN edge", "Samples used", "Mean (ps)", "Sigma (ps)",
                  "Outcomes (samples left out)", "Run"]
        out += [_table(header, bodies[FLIP_FLOPS]), ""]
    if listed[LATCHES]:
        out += ["## Latches", ""]
        out.append("Each sample opens the latch once, unmeasured, with D at 0. D moves to 1 while the latch is "
                   "closed, and the next opening edge is measured (Q rises). The latch closes, D moves to 0 and the "
                   "third opening edge is measured (Q falls). A latch that is transparent while CLK is low opens on "
                   "the falling CLK edge, so its driver's ramp rises. The sigma's interval is the 95 % chi-square "
                   "interval.")
        out.append("")
        header = ["Cell", "Sigma of L (nm)", "Opening CLK edge", "Q edge", "Samples used", "Mean (ps)", "Sigma (ps)",
                  "Sigma, 95 % interval (ps)", "Outcomes (samples left out)", "CPU-s per sample", "Run"]
        out += [_table(header, bodies[LATCHES]), ""]
    out += first_samples_section(spec, corner, root)
    if missing:
        out += [f"Missing records: {', '.join(missing)}.", ""]
    path = folder / "bench.md"
    path.write_text("\n".join(out).rstrip() + "\n")
    return [path]


def first_samples_section(spec, corner, root=None):
    """The figures of the samples that the half-step rerun simulates again, per shard and QN edge."""
    count = spec["bench"]["half_step_samples"]
    shards = [shard for shard in half_step_shards(spec) if shard.corner == corner]
    body = []
    for shard in shards:
        rows = load_rows(shard, root)
        if rows is None:
            continue
        figures = edge_figures([row for row in rows if row["sample"] < count])
        for edge, _ in CAPTURES:
            item = figures[edge]
            body.append([f"`{shard.name}`", edge, item["samples"], f"{item['mean']:.3f}", f"{item['sigma']:.3f}"])
    if not body:
        return []
    scale = spec["bench"]["half_step_scale"]
    out = [FIRST_SAMPLES.format(last=count - 1), ""]
    out.append(f"The first {count} samples of each varied shard, which `opvar bench halfstep` and the build simulate "
               f"again at {scale:g} times the maximum step. Their mean must agree within "
               f"{spec['bench']['half_step_mean_pct']} % and their sigma within {spec['bench']['half_step_sigma_pct']} % "
               "per QN edge.")
    return out + ["", _table(FIRST_COLUMNS, body), ""]


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


# COMMANDS
def register(subparsers):
    parser = subparsers.add_parser("bench", help="clock-to-Q bench of the flip-flops and latches: one sample, reruns "
                                                 "and the Liberty check")
    commands = parser.add_subparsers(dest="bench_command", required=True)
    sample = commands.add_parser("sample", help="simulate one bench sample and print its figures")
    sample.add_argument("--cell", required=True)
    sample.add_argument("--corner", required=True)
    sample.add_argument("--sigma", type=float, default=0.0)
    sample.add_argument("--sample", type=int, default=0)
    sample.set_defaults(run=command_sample, refuse=check_cell_and_level)
    check = commands.add_parser("check", help="data lead, reruns and the sigma-0 delays against the written library")
    check.add_argument("--profile", default="ci")
    check.add_argument("--lib-dir", default="build/lib")
    check.add_argument("--jobs", type=int, default=None, help="rerun workers (default: one per core)")
    check.set_defaults(run=command_check)
    half = commands.add_parser("halfstep", help="the first samples of each varied shard at half the maximum step "
                                                "against the report's figures")
    half.add_argument("--report", default=None, help="bench report to compare with (default: the committed one)")
    half.add_argument("--jobs", type=int, default=None, help="workers (default: one per core)")
    half.set_defaults(run=command_half_step, refuse=check_report)


def register_study(studies):
    parser = runner.register_cell_study(studies, "bench", "run a flip-flop or latch bench shard and append its rows "
                                                          "under results/bench", command_study,
                                         check_cell_and_level)
    parser.add_argument("--sigma", type=float, required=True, help="sigma of L in nm")
    parser.add_argument("--samples", type=int, default=None, help="samples 0..N-1 (default 1 at sigma 0, else [bench] samples)")
    parser.add_argument("--no-progress", action="store_true")


def check_cell_and_level(args, spec):
    bench = arguments.section(spec, "bench")
    arguments.cell(spec, args.cell, bench.get("cells", []) + bench.get("latch_cells", []),
                   "[bench] cells and latch_cells")
    arguments.level(spec, args.sigma)


def check_report(args, spec):
    if args.report is not None:
        arguments.existing("--report", args.report)


def command_sample(args, spec):
    try:
        shard = Shard(args.cell, args.corner, args.sigma)
        check_shard(spec, shard)
        row = rerun_one(spec, shard, args.sample, f"benchsample{os.getpid()}")
    except (ToolFailure, specification.SpecError, KitError) as failure:
        print(f"opvar bench sample: {failure}", file=sys.stderr)
        return 1
    print(f"{shard.name} sample {args.sample}: {row['outcome']}" + (f" ({row['detail']})" if row.get("detail") else ""))
    if row["outcome"] == "ok":
        family = family_of(spec, shard.cell)
        pin, node = family.output, family.node
        for edge, _ in family.captures:
            print(f"{pin} {edge}: delay {row[f'{edge}_delay_ps']:.3f} ps, CLK slew {row[f'{edge}_clk_slew_ps']:.3f} ps, "
                  f"{pin} slew {row[f'{edge}_{node}_slew_ps']:.3f} ps, load {row[f'{edge}_load_ff']:.4f} fF "
                  f"({row[f'{edge}_threshold_load_ff']:.4f} fF to the delay threshold)")
    print(f"{row['cpu_s']} CPU-s")
    return 0


def command_check(args, spec):
    problems = build_problems(spec, args.profile, args.lib_dir, args.jobs)
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"clock bench: {'pass' if not problems else f'{len(problems)} problem(s)'}")
    return 1 if problems else 0


def command_half_step(args, spec):
    try:
        problems = half_step_problems(spec, args.report, args.jobs)
    except (ToolFailure, specification.SpecError, KitError, ValueError) as failure:
        problems = [str(failure)]
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"half step: {'pass' if not problems else f'{len(problems)} problem(s)'}")
    return 1 if problems else 0


def command_study(args, spec):
    try:
        shard = Shard(args.cell, args.corner, args.sigma)
        count = args.samples or (1 if args.sigma == 0 else spec["bench"]["samples"])
        written, error = study(spec, shard, count, args.jobs or 1, progress=not args.no_progress)
        rows = load_rows(shard, family=family_of(spec, shard.cell)) or []
    except (ToolFailure, specification.SpecError, KitError) as failure:
        print(f"opvar study bench: {failure}", file=sys.stderr)
        return 1
    print(f"{shard.name}: {written} sample(s) written, {len(rows)} recorded; {outcome_note(rows)}")
    if error:
        print(f"opvar study bench: {error}", file=sys.stderr)
        return 1
    return 0

"""The reconfigurable ring: deck, measurements, checks and the solve for single-element delays."""

import hashlib
import json
import math
import os
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from . import arguments, runner, sampling, spice
from . import spec as specification
from .kit import BUILD, expand
from .spice import ToolFailure, parse_results

REFERENCE = "REF"
INVERTER = "INVx1_ASAP7_75t_R"
DECKS = Path(__file__).parent / "decks"
KIT_DIR = BUILD


class CircuitOutcome(Exception):
    """A measured result that leaves the sample out of the statistics."""

    def __init__(self, kind, detail):
        self.kind = kind
        self.detail = detail
        super().__init__(f"{kind}: {detail}")


class RankError(ToolFailure):
    pass


# GEOMETRY
@dataclass(frozen=True)
class Geometry:
    elements: int = 11
    ring_length: int = 5

    @classmethod
    def from_spec(cls, spec):
        return cls(spec["ring"]["elements"], spec["ring"]["ring_length"])

    def members(self, setting):
        return [(setting + m) % self.elements for m in range(self.ring_length)]

    def closed_switches(self, setting):
        """S switches and the SW switch that close the ring of this setting."""
        chain = [f"s{(setting + m) % self.elements}" for m in range(self.ring_length - 1)]
        return chain + [f"w{setting}"]

    def sw_source(self, index):
        """SW_k runs from out_(k+N-1) to in_k."""
        return (index + self.ring_length - 1) % self.elements


def shard_name(ring_type, corner, sigma_nm, variant=""):
    level = f"s{sigma_nm:.1f}".replace(".", "p")
    return f"{ring_type}/{corner}/{level}" + (f"-{variant}" if variant else "")


# Roles whose lengths vary, by ring frame. A cell ring varies its DUTs alone, so the
# inverters and switches are a fixed measuring frame and the first element of a setting
# sees the same driver as in its other settings. The reference ring's inverters are its
# cells under test, so they vary with the switches.
FRAMES = {
    "": ("DUT",),
    "all": ("DUT", "INV", "S", "SW"),
    "switches": ("S", "SW"),
}
REFERENCE_FRAMES = {
    "": ("INV", "S", "SW"),
    "switches": ("S", "SW"),
}
SWITCH_SCHEMES = {"": "shared", "swindep": "independent"}


def varied_roles(ring_type, frame):
    """Roles whose lengths vary in a ring type under a frame; an unknown pair is an error."""
    table = REFERENCE_FRAMES if ring_type == REFERENCE else FRAMES
    if frame not in table:
        known = ", ".join(repr(name) for name in table)
        raise ValueError(f"frame {frame!r} is not defined for {ring_type} (known: {known})")
    return table[frame]


@dataclass(frozen=True)
class Shard:
    ring_type: str
    corner: str
    sigma_nm: float
    variant: str = ""

    def __post_init__(self):
        varied_roles(self.ring_type, self.frame)

    @classmethod
    def parse(cls, text):
        match = re.fullmatch(r"(\w+)/(\w+)/s(\d+)p(\d+)((?:-\w+)*)", text)
        if not match:
            raise ValueError(f"shard {text!r} is not CELL/CORNER/sSIGMA[-VARIANT]")
        ring_type, corner, whole, fraction, variant = match.groups()
        return cls(ring_type, corner, float(f"{whole}.{fraction}"), variant.lstrip("-"))

    @property
    def name(self):
        return shard_name(self.ring_type, self.corner, self.sigma_nm, self.variant)

    @property
    def tokens(self):
        """Variant words as (frame, switch scheme, step); each may appear once, in that order."""
        slots, last = ["", "", ""], -1
        for word in self.variant.split("-") if self.variant else []:
            if word and (word in FRAMES or word in REFERENCE_FRAMES):
                kind = 0
            elif word and word in SWITCH_SCHEMES:
                kind = 1
            elif re.fullmatch(r"step\d+p\d+", word):
                kind = 2
            else:
                kind = None
            if kind is None or kind <= last:
                raise ValueError(f"variant {self.variant!r}: {word!r} is unknown, repeated or out of order "
                                 f"(frame, then swindep, then stepXpY)")
            slots[kind], last = word, kind
        return tuple(slots)

    @property
    def frame(self):
        return self.tokens[0]

    @property
    def roles(self):
        return varied_roles(self.ring_type, self.frame)

    @property
    def step_scale(self):
        step = self.tokens[2]
        match = re.fullmatch(r"step(\d+)p(\d+)", step)
        return float(f"{match.group(1)}.{match.group(2)}") if match else 1.0

    @property
    def switch_draws(self):
        return SWITCH_SCHEMES[self.tokens[1]]

    def identity(self):
        """What a record of this shard must have been made under: varied roles and switch draws."""
        return {"roles": list(self.roles), "switch_draws": self.switch_draws}


# INPUTS
# limits that decide a ring sample's outcome
OUTCOME_LIMITS = ("period_sum_pct", "settling_pct", "solve_rank")


def input_hash(spec, ring_type, corner_name):
    """Hash of what a ring sample of this type and corner depends on: seed, sampling, the corner, the
    ring geometry and windows with this type's element delay and step, the cell entries of the DUT and
    the inverter, their prepared netlists, the model file and the limits that decide an outcome.
    Another cell, another kit key or a report list may change without blocking a resume."""
    names = [INVERTER] + ([] if ring_type == REFERENCE else [ring_type])
    corner = specification.corner(spec, corner_name)
    section = {key: value for key, value in spec["ring"].items() if key not in ("element_delay_ps", "step_ps")}
    section["element_delay_ps"] = spec["ring"]["element_delay_ps"].get(ring_type, {}).get(corner_name)
    section["step_ps"] = spec["ring"].get("step_ps", {}).get(ring_type, {}).get(corner_name)
    inputs = {"seed": spec["seed"], "sampling": spec["sampling"], "corner": corner, "ring": section,
              "models": f"{spec['kit']['models_dir']}/{corner['models']}",
              "netlists": {name: hashlib.sha256(subckt_header(name)[0].read_bytes()).hexdigest() for name in names},
              "cells": [entry for entry in spec["cell"] if entry["name"] in names],
              "limits": {key: spec["limits"][key] for key in OUTCOME_LIMITS}}
    text = json.dumps(inputs, sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


# LENGTHS
def subckt_header(cell):
    path = KIT_DIR / f"{cell}.sp"
    if not path.is_file():
        raise ToolFailure(f"{path} is missing; run `opvar kit` first")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            ports = [word for word in words[2:] if "=" not in word]
            drawn = [float(word.split("=")[1]) for word in words[2:] if "=" in word]
            return path, ports, drawn
    raise ToolFailure(f"no .subckt {cell} in {path}")


def element_lengths(spec, shard, sample, geometry, dut_drawn, inv_drawn):
    """Every device length of one ring sample, keyed (sample, element, role, device).

    Roles outside the shard's frame keep their drawn lengths.
    """
    seed = spec["seed"]
    roles = shard.roles
    switch_l = spec["ring"]["switch_l_nm"] * 1e-9

    def length(key, drawn, source=None):
        return sampling.draw(seed, shard.sigma_nm, source or key, drawn) if key[2] in roles else drawn

    lengths = {}
    for element in range(geometry.elements):
        if shard.ring_type != REFERENCE:
            for device, drawn in enumerate(dut_drawn):
                key = (sample, element, "DUT", device)
                lengths[key] = length(key, drawn)
        for device, drawn in enumerate(inv_drawn):
            key = (sample, element, "INV", device)
            lengths[key] = length(key, drawn)
        for device in range(2):
            key = (sample, element, "S", device)
            lengths[key] = length(key, switch_l)
            # Both switches leaving out_k take the draws of S_k, so that element k keeps
            # its delay in the setting where it closes the ring through SW_(k-N+1).
            sw_key = (sample, element, "SW", device)
            source = (sample, geometry.sw_source(element), "S", device) if shard.switch_draws == "shared" else None
            lengths[sw_key] = length(sw_key, switch_l, source)
    return lengths


# DECK
def timing(spec, ring_type, corner_name, step_scale=1.0, margin=None):
    ring = spec["ring"]
    corner = specification.corner(spec, corner_name)
    d = ring["element_delay_ps"][ring_type][corner_name] * 1e-12
    period = 2 * ring["ring_length"] * d
    t1 = ring["t1_delays"] * d
    t2 = t1 + ring["t2_extra_delays"] * d
    laps = ring["launch_periods"] + ring["skipped_periods"] + ring["measured_periods"]
    stop = t2 + (ring["stop_margin"] if margin is None else margin) * laps * period
    step = ring.get("step_ps", {}).get(ring_type, {}).get(corner_name, corner["step_ps"]) * 1e-12
    return {"d": d, "t1": t1, "t2": t2, "stop": stop, "step": step * step_scale, "vdd": corner["vdd"]}


def measures(setting, geometry, has_dut, vh, t2, launch, skipped, measured):
    """Measure lines and result names of one setting; names carry the setting."""
    members = geometry.members(setting)
    lines, names = [], []

    def add(name, text):
        lines.append(f"meas tran {name} {text}")
        names.append(name)

    first = members[0]
    start = launch + 1
    # end of the launch lap: without it the ring never oscillated, with it a short setting is only slow
    add(f"s{setting}_lap", f"WHEN v(in_{first})={vh} RISE={start} TD={t2:.6e}")
    add(f"s{setting}_pskip", f"TRIG v(in_{first}) VAL={vh} RISE={start} TD={t2:.6e} TARG v(in_{first}) VAL={vh} RISE={start + skipped} TD={t2:.6e}")
    for lap in range(start + skipped, start + skipped + measured):
        tag = f"s{setting}_l{lap}"
        add(f"{tag}_p", f"TRIG v(in_{first}) VAL={vh} RISE={lap} TD={t2:.6e} TARG v(in_{first}) VAL={vh} RISE={lap + 1} TD={t2:.6e}")
        for m, element in enumerate(members):
            following = members[(m + 1) % len(members)]
            rise, fall = f"{tag}_t{element}r", f"{tag}_t{element}f"
            add(rise, f"WHEN v(in_{element})={vh} RISE={lap} TD={t2:.6e}")
            add(fall, f"WHEN v(in_{element})={vh} FALL={lap} TD={t2:.6e}")
            add(f"{tag}_h{m}", f"TRIG v(in_{element}) VAL={vh} RISE={lap} TD={t2:.6e} TARG v(in_{element}) VAL={vh} FALL=1 TD=$&{rise}")
            add(f"{tag}_e{element}r", f"TRIG v(in_{element}) VAL={vh} RISE={lap} TD={t2:.6e} TARG v(in_{following}) VAL={vh} FALL=1 TD=$&{rise}")
            add(f"{tag}_e{element}f", f"TRIG v(in_{element}) VAL={vh} FALL={lap} TD={t2:.6e} TARG v(in_{following}) VAL={vh} RISE=1 TD=$&{fall}")
            if has_dut:
                add(f"{tag}_d{element}r", f"TRIG v(in_{element}) VAL={vh} RISE={lap} TD={t2:.6e} TARG v(q_{element}) VAL={vh} RISE=1 TD=$&{rise}")
                add(f"{tag}_d{element}f", f"TRIG v(in_{element}) VAL={vh} FALL={lap} TD={t2:.6e} TARG v(q_{element}) VAL={vh} FALL=1 TD=$&{fall}")
    return lines, names


def fmt(value):
    return f"{value:.6e}"


def probe_measures(setting, element, vdd, t2, laps, lower, upper):
    """Measure lines and names of the operating point of a DUT in one setting: its input slew from the
    lower to the upper share of VDD, and, per edge, the charge into the inverter input and the output
    voltage, both from the DUT input's crossing of VDD / 2 to its output's."""
    vh = vdd / 2
    lines, names = [], []

    def add(name, text):
        lines.append(f"meas tran {name} {text}")
        names.append(name)

    low, high = lower * vdd, upper * vdd
    for lap in laps:
        tag = f"s{setting}_l{lap}"
        add(f"{tag}_x{element}r", f"TRIG v(in_{element}) VAL={low:.6g} RISE={lap} TD={t2:.6e} "
                                  f"TARG v(in_{element}) VAL={high:.6g} RISE={lap} TD={t2:.6e}")
        add(f"{tag}_x{element}f", f"TRIG v(in_{element}) VAL={high:.6g} FALL={lap} TD={t2:.6e} "
                                  f"TARG v(in_{element}) VAL={low:.6g} FALL={lap} TD={t2:.6e}")
        for edge, word in (("r", "RISE"), ("f", "FALL")):
            crossing = f"{tag}_t{element}{edge}"
            add(f"{tag}_y{element}{edge}", f"WHEN v(q_{element})={vh} {word}=1 TD=$&{crossing}")
            add(f"{tag}_v{element}{edge}", f"FIND v(q_{element}) AT=$&{crossing}")
            add(f"{tag}_c{element}{edge}", f"INTEG i(vprobe{element}) FROM=$&{crossing} TO=$&{tag}_y{element}{edge}")
    return lines, names


def build_deck(spec, shard, sample, geometry=None, only=None, margin=None, probe=None):
    """Deck text and the result names it must print, for every setting or those in only.

    probe, a dict of element, lower and upper (slew thresholds as shares of VDD), puts a zero-volt
    source in that element's DUT output and measures the DUT's operating point in every setting
    that holds it."""
    geometry = geometry or Geometry.from_spec(spec)
    ring = spec["ring"]
    corner = specification.corner(spec, shard.corner)
    times = timing(spec, shard.ring_type, shard.corner, shard.step_scale, margin)
    vdd = corner["vdd"]
    has_dut = shard.ring_type != REFERENCE

    inv_path, inv_ports, inv_drawn = subckt_header(INVERTER)
    if inv_ports != ["VSS", "VDD", "A", "Y"]:
        raise ToolFailure(f"{INVERTER} ports {inv_ports}")
    netlists = [inv_path]
    dut_drawn, dut_ports = [], []
    if has_dut:
        cell = specification.cell(spec, shard.ring_type)
        dut_path, dut_ports, dut_drawn = subckt_header(shard.ring_type)
        netlists.insert(0, dut_path)
        strange = [pin for pin in cell.get("held", {}) if pin not in dut_ports]
        if strange:
            raise ToolFailure(f"{shard.ring_type}: held pin {', '.join(strange)} is not a port ({' '.join(dut_ports)})")

    lengths = element_lengths(spec, shard, sample, geometry, dut_drawn, inv_drawn)
    sampling.check_lengths(lengths, spec["sampling"]["shortest_length_nm"])

    elements = []
    for k in range(geometry.elements):
        entry = {"index": k, "dut": None, "inv": [fmt(lengths[(sample, k, "INV", i)]) for i in range(len(inv_drawn))],
                 "probe": probe is not None and has_dut and k == probe["element"]}
        if has_dut:
            rails = {"VSS": "0", "VDD": "vdd"}
            nodes = []
            for port in dut_ports:
                if port in rails:
                    nodes.append(rails[port])
                elif port == cell["input"]:
                    nodes.append(f"in_{k}")
                elif port == cell["output"]:
                    nodes.append(f"q_{k}")
                elif port in cell.get("held", {}):
                    nodes.append(rails[cell["held"][port]])
                else:
                    raise ToolFailure(f"{shard.ring_type} port {port} is neither input, output, rail nor held")
            params = " ".join(f"l{i}={fmt(lengths[(sample, k, 'DUT', i)])}" for i in range(len(dut_drawn)))
            entry["dut"] = f"{' '.join(nodes)} {shard.ring_type} {params}"
        elements.append(entry)

    switches = []
    for k in range(geometry.elements):
        switches.append({"name": f"s{k}", "source": f"out_{k}", "sink": f"in_{(k + 1) % geometry.elements}",
                         "lengths": [fmt(lengths[(sample, k, "S", i)]) for i in range(2)]})
    for k in range(geometry.elements):
        switches.append({"name": f"w{k}", "source": f"out_{geometry.sw_source(k)}", "sink": f"in_{k}",
                         "lengths": [fmt(lengths[(sample, k, "SW", i)]) for i in range(2)]})

    never = 1.0
    settings, expected = [], []
    for s in range(geometry.elements) if only is None else sorted(only):
        closed = set(geometry.closed_switches(s))
        gates = []
        for switch in switches:
            on = switch["name"] in closed
            gates.append((f"g{switch['name']}", vdd if on else 0))
            gates.append((f"g{switch['name']}b", 0 if on else vdd))
        members = geometry.members(s)
        releases = []
        for k in range(geometry.elements):
            if k not in members:
                release = never
            elif k == members[0]:
                release = times["t2"]
            else:
                release = times["t1"]
            releases.append((k, fmt(release)))
        lines, names = measures(s, geometry, has_dut, vdd / 2, times["t2"], ring["launch_periods"],
                                ring["skipped_periods"], ring["measured_periods"])
        if probe is not None and has_dut and probe["element"] in members:
            first_lap = ring["launch_periods"] + ring["skipped_periods"] + 1
            extra, extra_names = probe_measures(s, probe["element"], vdd, times["t2"],
                                                range(first_lap, first_lap + ring["measured_periods"]),
                                                probe["lower"], probe["upper"])
            lines, names = lines + extra, names + extra_names
        settings.append({"index": s, "gates": gates, "releases": releases, "measures": lines})
        expected.extend(names)

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    models = expand(spec["kit"]["models_dir"]) / corner["models"]
    text = env.get_template("ring.sp.j2").render(
        ring_type=shard.ring_type, corner=shard.corner, sample=sample, sigma_nm=shard.sigma_nm,
        models=models, netlists=netlists, temp=corner["temp"], vdd=vdd,
        ron=ring["start_switch_ron"], roff=ring["start_switch_roff"], elements=elements, switches=switches,
        nfin=ring["switch_nfin"], never=fmt(never), settings=settings,
        step=fmt(times["step"]), stop=fmt(times["stop"]))
    return text, expected


# MEASUREMENTS
def setting_of(name):
    return int(re.match(r"s(\d+)_", name).group(1))


def read_values(output, expected):
    """Every expected measurement of a pass, with the setting named in a failure."""
    try:
        return parse_results(output, expected)
    except ToolFailure as failure:
        found = re.search(r"\bs(\d+)_\w+", str(failure))
        where = f"setting {found.group(1)}: " if found else ""
        raise ToolFailure(f"{where}{failure}") from None


def short_settings(failed):
    """Settings with a measurement that found no crossing before the stop."""
    return sorted({setting_of(name) for name in failed})


DUT_CROSSING = re.compile(r"_l\d+_d\d+[rf]$")     # in_e to q_e of one lap


def long_stop_failure(failed, expected, stop, long_stop):
    """The verdict on a setting that ends short again at the long stop.

    No launch lap means the edge never came round, a circuit outcome. A ring that did
    come round but is still short is slow, and the slow tail is what sigma measures,
    so it stops the shard instead of being left out.
    """
    first = min(failed, key=expected.index)
    stuck = [name for name in failed if name.endswith("_lap")]
    if stuck:
        name = min(stuck, key=expected.index)
        return CircuitOutcome("no oscillation", f"setting {setting_of(name)}: no lap completed by the long stop "
                                                f"{long_stop * 1e12:.0f} ps")
    if all(DUT_CROSSING.search(name) for name in failed):
        return ToolFailure(f"setting {setting_of(first)}: the DUT output crossing {first} was not found in either "
                           f"pass while the ring inputs completed their laps")
    return ToolFailure(f"setting {setting_of(first)}: ends short at the stop {stop * 1e12:.0f} ps and again at the "
                       f"long stop {long_stop * 1e12:.0f} ps (measurement {first} failed); the ring is slower than "
                       f"long_stop_margin allows")


def setting_entry(values, s, geometry, has_dut, launch, skipped, measured):
    """The measurements of one setting in ps, averaged over the measured laps."""
    laps = range(launch + skipped + 1, launch + skipped + measured + 1)
    members = geometry.members(s)

    def mean(pattern):
        return float(np.mean([values[pattern.format(s=s, lap=lap)] for lap in laps])) * 1e12

    entry = {
        "setting": s,
        "members": members,
        "pskip": values[f"s{s}_pskip"] * 1e12 / skipped,
        "p": mean("s{s}_l{lap}_p"),
        "h": [mean(f"s{{s}}_l{{lap}}_h{m}") for m in range(len(members))],
        "element_r": [mean(f"s{{s}}_l{{lap}}_e{e}r") for e in members],
        "element_f": [mean(f"s{{s}}_l{{lap}}_e{e}f") for e in members],
    }
    if has_dut:
        entry["dut_r"] = [mean(f"s{{s}}_l{{lap}}_d{e}r") for e in members]
        entry["dut_f"] = [mean(f"s{{s}}_l{{lap}}_d{e}f") for e in members]
    return entry


def settings_from(values, geometry, has_dut, launch, skipped, measured, stops=None):
    """Per-setting measurements in ps, averaged over the measured laps."""
    settings = []
    for s in range(geometry.elements):
        entry = setting_entry(values, s, geometry, has_dut, launch, skipped, measured)
        if stops:
            entry["stop_ps"] = round(stops[s] * 1e12, 1)
        settings.append(entry)
    return settings


def measure_sample(spec, shard, sample, folder, geometry, session=None):
    """Both passes of one sample: every setting to the trimmed stop, then the short ones to the long stop.

    Returns the per-setting measurements and the settings that needed the long stop.
    """
    session = session or runner.session
    ring = spec["ring"]
    osdi = str(expand(spec["kit"]["osdi"]))
    has_dut = shard.ring_type != REFERENCE
    deck, expected = build_deck(spec, shard, sample, geometry)
    output, failed = session(deck, folder, osdi, expected)
    short = short_settings(failed)
    values = read_values(output, [name for name in expected if setting_of(name) not in short])

    stop = timing(spec, shard.ring_type, shard.corner, shard.step_scale)["stop"]
    stops = {s: stop for s in range(geometry.elements)}
    if short:
        margin = ring["long_stop_margin"]
        long_stop = timing(spec, shard.ring_type, shard.corner, shard.step_scale, margin)["stop"]
        deck, long_expected = build_deck(spec, shard, sample, geometry, only=short, margin=margin)
        long_output, long_failed = session(deck, Path(folder) / "long_stop", osdi, long_expected)
        if long_failed:
            raise long_stop_failure(long_failed, long_expected, stop, long_stop)
        values.update(read_values(long_output, long_expected))
        stops.update({s: long_stop for s in short})
    settings = settings_from(values, geometry, has_dut, ring["launch_periods"], ring["skipped_periods"],
                             ring["measured_periods"], stops)
    return settings, short


def check_setting(entry, limits):
    """Harmonic-mode and settling checks of one setting."""
    s, period = entry["setting"], entry["p"]
    for key in ("p", "pskip"):
        if not isinstance(entry.get(key), (int, float)) or not math.isfinite(entry[key]) or entry[key] <= 0:
            raise ToolFailure(f"setting {s}: period {key} is {entry.get(key)!r}")
    direct = sum(entry["element_r"]) + sum(entry["element_f"])
    if abs(direct - period) > limits["period_sum_pct"] / 100 * period:
        raise CircuitOutcome("harmonic mode", f"setting {s}: direct delays sum to {direct:.2f} ps against period {period:.2f} ps")
    if abs(entry["pskip"] - period) > limits["settling_pct"] / 100 * period:
        raise CircuitOutcome("not settled", f"setting {s}: skipped period {entry['pskip']:.3f} ps against {period:.3f} ps")


# SOLVE
def system(geometry):
    """Rows are P_s then H_(s,m) for every setting; unknowns are r_0..r_(M-1), f_0..f_(M-1)."""
    M, N = geometry.elements, geometry.ring_length
    rows = []
    for s in range(M):
        members = geometry.members(s)
        row = np.zeros(2 * M)
        for e in members:
            row[e] += 1
            row[M + e] += 1
        rows.append(row)
        for m in range(N):
            row = np.zeros(2 * M)
            for j in range(N):
                e = members[(m + j) % N]
                row[e if j % 2 == 0 else M + e] += 1
            rows.append(row)
    return np.array(rows)


def right_side(settings):
    values = []
    for entry in settings:
        values.append(entry["p"])
        values.extend(entry["h"])
    return np.array(values)


def solve(settings, geometry, rank_required=None):
    """Least-squares r_e and f_e; the rank is checked on every solve."""
    M = geometry.elements
    matrix, rhs = system(geometry), right_side(settings)
    if not np.all(np.isfinite(rhs)):
        raise ToolFailure("non-finite period or high time in the solve")
    solution, _, rank, _ = np.linalg.lstsq(matrix, rhs, rcond=None)
    required = rank_required or 2 * M
    if rank != required:
        raise RankError(f"rank {rank} of the {matrix.shape[0]} x {matrix.shape[1]} system, {required} required "
                        f"(M = {M}, N = {geometry.ring_length}, gcd {math.gcd(M, geometry.ring_length)})")
    residual = rhs - matrix @ solution
    return {"r": solution[:M], "f": solution[M:], "rank": int(rank),
            "rms_residual": float(np.sqrt(np.mean(residual ** 2))), "max_residual": float(np.max(np.abs(residual)))}


def solve_periods(settings, geometry):
    """Period-only solution: r_e + f_e from the M period equations alone."""
    M = geometry.elements
    matrix = system(geometry)[:: geometry.ring_length + 1, :M]
    rank = np.linalg.matrix_rank(matrix)
    if rank != M:
        raise RankError(f"period equations have rank {rank}, {M} required")
    return np.linalg.solve(matrix, np.array([entry["p"] for entry in settings]))


def direct_means(settings, geometry, key):
    """Mean over the N settings that contain each element."""
    sums = np.zeros(geometry.elements)
    counts = np.zeros(geometry.elements)
    for entry in settings:
        for position, element in enumerate(entry["members"]):
            sums[element] += entry[key][position]
            counts[element] += 1
    return sums / counts


# SAMPLE
def columns(geometry, has_dut=True):
    names = ["sample", "outcome", "detail", "rank", "rms_residual_ps", "max_residual_ps"]
    for e in range(geometry.elements):
        names += [f"derived_r{e}", f"derived_f{e}", f"direct_r{e}", f"direct_f{e}", f"period_only{e}"]
        if has_dut:
            names += [f"dut_r{e}", f"dut_f{e}"]
    return names + ["long_stop_settings", "cpu_s", "peak_rss_mb", "disk_kb", "run_id"]


def evaluate(settings, geometry, spec):
    """Row fields of a sample from its per-setting measurements; raises on a failed check."""
    limits = spec["limits"]
    for entry in settings:
        check_setting(entry, limits)
    solved = solve(settings, geometry, limits["solve_rank"])
    periods = solve_periods(settings, geometry)
    row = {"outcome": "ok", "detail": "", "rank": solved["rank"],
           "rms_residual_ps": round(solved["rms_residual"], 4), "max_residual_ps": round(solved["max_residual"], 4)}
    direct_r, direct_f = direct_means(settings, geometry, "element_r"), direct_means(settings, geometry, "element_f")
    has_dut = "dut_r" in settings[0]
    if has_dut:
        dut_r, dut_f = direct_means(settings, geometry, "dut_r"), direct_means(settings, geometry, "dut_f")
    for e in range(geometry.elements):
        row[f"derived_r{e}"] = round(float(solved["r"][e]), 4)
        row[f"derived_f{e}"] = round(float(solved["f"][e]), 4)
        row[f"direct_r{e}"] = round(float(direct_r[e]), 4)
        row[f"direct_f{e}"] = round(float(direct_f[e]), 4)
        row[f"period_only{e}"] = round(float(periods[e]), 4)
        if has_dut:
            row[f"dut_r{e}"] = round(float(dut_r[e]), 4)
            row[f"dut_f{e}"] = round(float(dut_f[e]), 4)
    return row


def simulate(spec, shard, sample, folder, session=None):
    """Simulate one sample in folder; return its row and its per-setting measurements."""
    geometry = Geometry.from_spec(spec)
    row = {"sample": sample}
    try:
        settings, short = measure_sample(spec, shard, sample, folder, geometry, session)
    except sampling.ShortLength as short:
        row.update(outcome="short length", detail=str(short))
        return row, {"settings": []}
    except CircuitOutcome as outcome:
        row.update(outcome=outcome.kind, detail=outcome.detail)
        return row, {"settings": []}
    row["long_stop_settings"] = len(short)
    try:
        row.update(evaluate(settings, geometry, spec))
    except CircuitOutcome as outcome:
        row.update(outcome=outcome.kind, detail=outcome.detail)
    return row, {"settings": settings}


# RECORDS
RESULTS = specification.ROOT / "results" / "ring"


def record_folder(shard):
    return RESULTS / shard.name


def load_rows(shard):
    """Rows of a committed shard; None when its file is missing."""
    path = record_folder(shard) / "samples.csv"
    if not path.is_file():
        return None
    return sorted(runner.read_rows(path), key=lambda row: int(row["sample"]))


def valid(rows):
    return [row for row in rows if row["outcome"] == "ok"]


def outcome_note(rows):
    left = [f"{row['sample']} ({row['outcome']})" for row in rows if row["outcome"] != "ok"]
    return f"{len(left)} of {len(rows)} samples left out" + (f": {', '.join(left)}" if left else "")


def finite(text, where):
    """A recorded figure as a finite number; anything else is a tool failure naming where it stands."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ToolFailure(f"{where} is {text!r}") from None
    if not math.isfinite(value):
        raise ToolFailure(f"{where} is {text!r}")
    return value


def number(row, key):
    return finite(row.get(key, ""), f"sample {row.get('sample')}: {key}")


# CHECKS
def direct_errors(rows, elements, limits):
    """Derived against direct per sample, element and edge, with the limit of each."""
    errors = []
    for row in rows:
        for e in range(elements):
            for edge in ("r", "f"):
                derived, direct = number(row, f"derived_{edge}{e}"), number(row, f"direct_{edge}{e}")
                limit = max(limits["derived_vs_direct_pct"] / 100 * abs(direct), limits["derived_vs_direct_ps"])
                errors.append({"sample": int(row["sample"]), "element": e, "edge": edge,
                               "error": derived - direct, "limit": limit})
    return errors


def worst_direct(rows, elements, limits):
    """The largest error relative to its limit; None when no sample is valid."""
    errors = direct_errors(rows, elements, limits)
    return max(errors, key=lambda item: abs(item["error"]) / item["limit"], default=None)


def sigma_errors(rows, elements, limits):
    """Standard deviation of derived and direct delays per edge, pooled over elements and samples."""
    if len(rows) < 2:
        return []
    result = []
    for edge in ("r", "f"):
        derived = np.std([number(row, f"derived_{edge}{e}") for row in rows for e in range(elements)], ddof=1)
        direct = np.std([number(row, f"direct_{edge}{e}") for row in rows for e in range(elements)], ddof=1)
        limit = max(limits["sigma_vs_direct_pct"] / 100 * direct, limits["sigma_vs_direct_ps"])
        result.append({"edge": edge, "derived": float(derived), "direct": float(direct),
                       "error": float(derived - direct), "limit": float(limit)})
    return result


def sigma_ratios(rows, elements):
    """Per-element ratio of derived to direct sigma over samples, reported beside the pooled gate."""
    if len(rows) < 3:
        return []
    ratios = []
    for e in range(elements):
        for edge in ("r", "f"):
            derived = np.std([number(row, f"derived_{edge}{e}") for row in rows], ddof=1)
            direct = np.std([number(row, f"direct_{edge}{e}") for row in rows], ddof=1)
            ratios.append({"element": e, "edge": edge, "ratio": float(derived / direct) if direct > 0 else math.inf})
    return ratios


def uniformity(row, elements, limits):
    """Elements whose derived delay lies outside the limit around the ring median, per edge."""
    outside = []
    for edge in ("r", "f"):
        values = np.array([number(row, f"derived_{edge}{e}") for e in range(elements)])
        median = float(np.median(values))
        limit = max(limits["uniformity_pct"] / 100 * abs(median), limits["uniformity_ps"])
        for e, value in enumerate(values):
            if abs(value - median) > limit:
                outside.append({"element": e, "edge": edge, "value": float(value), "median": median, "limit": limit})
    return outside


EDGE = {"r": "rise", "f": "fall"}


# DUT ALONE
def dut_figures(rows, reference_rows, elements):
    """Per edge, the DUT alone from its in_e to q_e crossings and, beside it, the paired difference
    of derived delays against the reference ring on the same samples, both pooled over elements
    and over the samples valid in both shards."""
    reference = {row["sample"]: row for row in valid(reference_rows)}
    paired = [row for row in valid(rows) if row["sample"] in reference]
    if not paired:
        raise ToolFailure("no sample is valid in both the DUT shard and the reference shard")
    figures = {"samples": len(paired)}
    for edge in ("r", "f"):
        alone = np.array([number(row, f"dut_{edge}{e}") for row in paired for e in range(elements)])
        difference = np.array([number(row, f"derived_{edge}{e}") - number(reference[row["sample"]], f"derived_{edge}{e}")
                               for row in paired for e in range(elements)])
        for name, data in (("dut", alone), ("paired", difference)):
            mean = float(np.mean(data))
            sigma = float(np.std(data, ddof=1)) if len(paired) > 1 else None
            figures[f"{name}_{edge}"] = dict(mean=mean, sigma=sigma, cv=None if sigma is None else 100 * sigma / mean)
    return figures


def slower(means):
    """The cell with the greater DUT delay, from {cell: mean in ps}; a tie or fewer than two cells is an error."""
    if len(means) < 2:
        raise ValueError(f"need at least two cells to compare, got {sorted(means)}")
    ranked = sorted(means.items(), key=lambda item: item[1], reverse=True)
    if ranked[0][1] == ranked[1][1]:
        raise ValueError(f"{ranked[0][0]} and {ranked[1][0]} are equally slow ({ranked[0][1]:.3f} ps)")
    return ranked[0][0]


def describe_outside(item):
    return (f"element {item['element']} {EDGE[item['edge']]}: {item['value']:.3f} ps, "
            f"{item['value'] - item['median']:+.3f} ps from the median {item['median']:.3f} ps (limit {item['limit']:.3f} ps)")


def step_halving(spec, ring_type, corner):
    """Worst and RMS change of any derived delay when the step is halved, at sigma 0."""
    base = load_rows(Shard(ring_type, corner, 0.0))
    halved = load_rows(Shard(ring_type, corner, 0.0, "step0p5"))
    if not base or not halved:
        return None
    base, halved = valid(base), valid(halved)
    if not base or not halved:
        return None
    elements = spec["ring"]["elements"]
    changes = [number(halved[0], f"derived_{edge}{e}") - number(base[0], f"derived_{edge}{e}")
               for e in range(elements) for edge in ("r", "f")]
    changes = np.array(changes)
    return {"worst_ps": float(np.max(np.abs(changes))), "rms_ps": float(np.sqrt(np.mean(changes ** 2)))}


def paired_reference(shard):
    """The reference shard whose inverter and switch draws equal those of a DUT shard; None if none does.

    At sigma 0 every frame is at drawn lengths. The all frame varies the inverters and switches as
    the reference ring does, with the same keys. A DUT-only or switch-only frame has no such partner.
    """
    if shard.ring_type == REFERENCE:
        return None
    frame, scheme, step = shard.tokens
    if shard.sigma_nm == 0:
        return Shard(REFERENCE, shard.corner, 0.0, step)
    if frame == "all" and not step:
        return Shard(REFERENCE, shard.corner, shard.sigma_nm, scheme)
    return None


def dut_spread(rows, elements, edge):
    """Mean, sigma (ddof 1) and CV in % of the DUT-alone delay, pooled over elements and the given rows."""
    data = np.array([number(row, f"dut_{edge}{e}") for row in rows for e in range(elements)])
    if len(rows) < 2:
        raise ToolFailure(f"{len(rows)} sample(s) for a DUT sigma, two required")
    mean, sigma = float(np.mean(data)), float(np.std(data, ddof=1))
    return {"mean": mean, "sigma": sigma, "cv": 100 * sigma / mean}


def frame_comparison(own_rows, varied_rows, elements):
    """DUT-alone figures per edge under two frames, on the samples valid in both."""
    varied = {row["sample"]: row for row in valid(varied_rows)}
    common = [row for row in valid(own_rows) if row["sample"] in varied]
    figures = {"samples": len(common)}
    for edge in ("r", "f"):
        figures[edge] = (dut_spread(common, elements, edge), dut_spread([varied[row["sample"]] for row in common], elements, edge))
    return figures


def direct_spread(rows, zero_row, elements):
    """Per edge, the sigma of the direct element delays pooled over elements and samples, and the
    largest departure of one from the same element's direct delay at sigma 0."""
    spread = {}
    for edge in ("r", "f"):
        departures = [{"sample": int(row["sample"]), "element": e,
                       "departure": number(row, f"direct_{edge}{e}") - number(zero_row, f"direct_{edge}{e}")}
                      for row in rows for e in range(elements)]
        if len(rows) < 2:
            raise ToolFailure(f"{len(rows)} sample(s) for a direct-delay sigma, two required")
        values = [number(row, f"direct_{edge}{e}") for row in rows for e in range(elements)]
        spread[edge] = {"sigma": float(np.std(values, ddof=1)),
                        "worst": max(departures, key=lambda item: abs(item["departure"]))}
    return spread


# FIRST POSITION
def load_measurements(shard):
    """Per-setting crossings of a committed shard by sample; None when the file is missing."""
    path = record_folder(shard) / "measurements.jsonl"
    if not path.is_file():
        return None
    entries = {}
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            entries[int(entry["sample"])] = entry["settings"]
        except (ValueError, KeyError, TypeError) as error:
            raise ToolFailure(f"{path}:{number_}: {type(error).__name__}: {error}") from None
    return entries


def by_position(settings, elements, key, sample=None):
    """Each element's direct delay where it is first, and its mean over its other settings."""
    first, others = {}, {e: [] for e in range(elements)}
    for setting in settings:
        for position, element in enumerate(setting["members"]):
            value = setting[key][position]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ToolFailure(f"sample {sample} setting {setting.get('setting')}: {key} is {value!r}")
            if position == 0:
                first[element] = value
            else:
                others[element].append(value)
    for element in range(elements):
        if element not in first or not others[element]:
            raise ToolFailure(f"sample {sample}: element {element} lacks a setting")
    return first, {element: float(np.mean(values)) for element, values in others.items()}


def first_position(settings_by_sample, elements):
    """Direct delay of each element in the setting where it is first, less its mean over its other settings.

    The first element's input is driven through SW_s by the ring's last element, the
    others by their neighbour through S, so this is the part the solve cannot follow.
    """
    changes = []
    for sample, settings in sorted(settings_by_sample.items()):
        for edge, key in (("r", "element_r"), ("f", "element_f")):
            first, others = by_position(settings, elements, key, sample)
            changes += [{"sample": sample, "element": element, "edge": edge, "change": first[element] - others[element]}
                        for element in range(elements)]
    return changes


def first_position_summary(changes):
    """RMS and the worst change per edge; the worst keeps its sample and element."""
    summary = {}
    for edge in ("r", "f"):
        picked = [item for item in changes if item["edge"] == edge]
        if not picked:
            continue
        values = np.array([item["change"] for item in picked])
        worst = max(picked, key=lambda item: abs(item["change"]))
        summary[edge] = {"rms": float(np.sqrt(np.mean(values ** 2))), "worst": worst, "count": len(picked)}
    return summary


def without_first_position(settings, geometry):
    """Derived and direct delays of one sample with the first-position change taken out.

    Each element's direct delay in the setting where it is first is replaced by its mean
    over its other settings, periods and high times are summed again from the direct
    delays, and the system is solved as usual. Reported beside the gate, never gated.
    """
    elements, length = geometry.elements, geometry.ring_length
    means = {key: by_position(settings, elements, key)[1] for key in ("element_r", "element_f")}
    adjusted = []
    for setting in settings:
        members = setting["members"]
        rise = [means["element_r"][e] if m == 0 else setting["element_r"][m] for m, e in enumerate(members)]
        fall = [means["element_f"][e] if m == 0 else setting["element_f"][m] for m, e in enumerate(members)]
        highs = [sum(rise[(m + j) % length] if j % 2 == 0 else fall[(m + j) % length] for j in range(length))
                 for m in range(length)]
        adjusted.append({"setting": setting["setting"], "members": members, "p": sum(rise) + sum(fall),
                         "h": highs, "element_r": rise, "element_f": fall})
    solved = solve(adjusted, geometry, 2 * elements)
    direct_r, direct_f = direct_means(adjusted, geometry, "element_r"), direct_means(adjusted, geometry, "element_f")
    row = {}
    for e in range(elements):
        row[f"derived_r{e}"], row[f"derived_f{e}"] = float(solved["r"][e]), float(solved["f"][e])
        row[f"direct_r{e}"], row[f"direct_f{e}"] = float(direct_r[e]), float(direct_f[e])
    return row


# MEASURED MISSES
MISS_PREFIX = "ring:"


def listed_misses(rows):
    """Shards that stand on the pending list as measured misses, keyed ring:SHARD, with their reasons."""
    return {key[len(MISS_PREFIX):]: reason for key, reason in rows if key.startswith(MISS_PREFIX)}


def pending_misses():
    from .build import pending_rows

    return listed_misses(pending_rows())


REPORTED = ("ring_shards", "frame_shards", "ring_wide_shards")


def reported_shards(spec):
    """Every shard whose figures the ring report carries, in the order it carries them."""
    profile = spec["profiles"]["full"]
    return [Shard.parse(name) for key in REPORTED for name in profile.get(key, [])]


def shard_misses(shard, rows, elements, limits):
    """Each failed part of the derived-against-direct gates of one shard; empty when it passes."""
    good = valid(rows)
    worst = worst_direct(good, elements, limits)
    if worst is None:
        return ["no valid sample"]
    misses = []
    if abs(worst["error"]) > worst["limit"]:
        misses.append(f"worst derived - direct {worst['error']:+.3f} ps (limit {worst['limit']:.2f} ps) at sample "
                      f"{worst['sample']}, element {worst['element']} {EDGE[worst['edge']]}")
    if shard.sigma_nm > 0:
        sigmas = sigma_errors(good, elements, limits)
        if not sigmas:
            misses.append("fewer than two valid samples for the sigma gate")
        for item in sigmas:
            if abs(item["error"]) > item["limit"]:
                misses.append(f"pooled sigma {EDGE[item['edge']]} derived {item['derived']:.3f} ps against direct "
                              f"{item['direct']:.3f} ps ({100 * item['error'] / item['direct']:+.1f} %, "
                              f"limit {item['limit']:.2f} ps)")
    return misses


def worst_of(candidates):
    """The candidate with the largest error relative to its limit; None for none."""
    return max(candidates, key=lambda item: abs(item["error"]) / item["limit"], default=None)


def gates(spec, misses=None):
    """Accuracy gates on every reported shard; a missing record fails its gate.

    A shard listed on the pending list as a measured miss is judged apart: it must still
    miss, and its figures are named in the detail but do not fail the build.
    """
    limits = spec["limits"]
    elements = spec["ring"]["elements"]
    profile = spec["profiles"]["full"]
    misses = pending_misses() if misses is None else misses
    shards = reported_shards(spec)
    loaded, missing = {}, []
    for shard in shards:
        rows = load_rows(shard)
        if rows is None:
            missing.append(shard.name)
        else:
            loaded[shard] = rows
    missing_note = f"missing records: {', '.join(missing)}" if missing else ""
    judged = {shard: rows for shard, rows in loaded.items() if shard.name not in misses}
    results = []

    def gate(name, passed, detail):
        if missing:
            passed = False
            detail = f"{missing_note}; {detail}"
        results.append((name, bool(passed), detail))

    # DERIVED AGAINST DIRECT
    try:
        candidates, notes = [], []
        for shard, rows in judged.items():
            candidate = worst_direct(valid(rows), elements, limits)
            notes.append(f"{shard.name} {outcome_note(rows)}")
            if candidate:
                candidates.append(dict(candidate, shard=shard.name))
        worst = worst_of(candidates)
    except ToolFailure as failure:
        gate("ring derived vs direct", False, str(failure))
    else:
        if worst is None:
            gate("ring derived vs direct", False, "no valid sample")
        else:
            gate("ring derived vs direct", all(abs(item["error"]) <= item["limit"] for item in candidates),
                 f"worst {worst['error']:+.3f} ps (limit {worst['limit']:.3f} ps) at {worst['shard']} sample "
                 f"{worst['sample']} element {worst['element']} {EDGE[worst['edge']]}; " + "; ".join(notes))

    # SIGMA
    varied = [(shard, rows) for shard, rows in judged.items() if shard.sigma_nm > 0]
    try:
        sigmas = [dict(item, shard=shard.name) for shard, rows in varied for item in sigma_errors(valid(rows), elements, limits)]
        thin = [shard.name for shard, rows in varied if len(valid(rows)) < 2]
    except ToolFailure as failure:
        gate("ring sigma vs direct", False, str(failure))
    else:
        if not sigmas:
            gate("ring sigma vs direct", False, "no shard with two valid varied samples")
        else:
            top = worst_of(sigmas)
            gate("ring sigma vs direct", not thin and all(abs(item["error"]) <= item["limit"] for item in sigmas),
                 (f"fewer than two valid samples in {', '.join(thin)}; " if thin else "")
                 + f"worst {top['shard']} {EDGE[top['edge']]}: derived {top['derived']:.3f} ps, "
                 f"direct {top['direct']:.3f} ps (limit {top['limit']:.3f} ps); "
                 + "; ".join(f"{shard.name} {outcome_note(rows)}" for shard, rows in varied))

    # LISTED MISSES
    problems, figures = [], []
    reported = {shard.name: shard for shard in shards}
    for name in sorted(misses):
        if name not in reported:
            problems.append(f"{name} is listed as a miss but is no reported shard")
            continue
        shard = reported[name]
        if shard not in loaded:
            continue
        try:
            found = shard_misses(shard, loaded[shard], elements, limits)
        except ToolFailure as failure:
            problems.append(f"{name}: {failure}")
            continue
        if found:
            figures.append(f"{name}: {'; '.join(found)}")
            # the row must carry the measured error as it stands in the records now
            stale = [figure for miss in found for figure in re.findall(r"[-+]?\d+\.\d{3}", miss)
                     if figure.lstrip("+") not in misses[name]]
            if stale:
                problems.append(f"pending row ring:{name} does not carry the measured {', '.join(stale)}")
        else:
            problems.append(f"{name} is listed as a miss but passes every gate; remove its row")
    gate("ring listed misses", not problems,
         "; ".join(problems + figures) if problems or figures else "none listed")

    # UNIFORMITY
    nominal = [(shard, rows) for shard, rows in judged.items() if shard.sigma_nm == 0]
    problems, checked = [], 0
    for shard, rows in nominal:
        good = valid(rows)
        if not good:
            problems.append(f"{shard.name}: no valid sigma-0 sample")
            continue
        try:
            outside = uniformity(good[0], elements, limits)
        except ToolFailure as failure:
            problems.append(f"{shard.name}: {failure}")
            continue
        checked += 1
        problems.extend(f"{shard.name} {describe_outside(item)}" for item in outside)
    gate("ring uniformity at sigma 0", checked > 0 and not problems,
         "; ".join(problems) if problems else f"{checked} sigma-0 rings within limits")

    # RANK
    ranks = [(shard.name, row) for shard, rows in loaded.items() for row in valid(rows)]
    wrong = [f"{name} sample {row['sample']} rank {row['rank']}" for name, row in ranks if str(row["rank"]) != str(limits["solve_rank"])]
    gate(f"ring rank {limits['solve_rank']}", bool(ranks) and not wrong,
         "; ".join(wrong) if wrong else f"{len(ranks)} solves")

    # STEP HALVING
    figures, missing_steps = [], []
    for ring_type in profile.get("step_halving", []):
        result = step_halving(spec, ring_type, shards[0].corner)
        if result is None:
            missing_steps.append(ring_type)
        else:
            figures.append((ring_type, result))
    detail = "; ".join(f"{name} worst {r['worst_ps']:.3f} ps, RMS {r['rms_ps']:.3f} ps" for name, r in figures)
    if missing_steps:
        detail = f"no step-halving record for {', '.join(missing_steps)}" + (f"; {detail}" if detail else "")
    gate("ring step halving", not missing_steps and all(r["worst_ps"] <= limits["step_halving_ps"] for _, r in figures), detail)
    return results


# RERUNS
def rerun_one(spec, shard, sample, label):
    folder = runner.RUNS / f"{label}-{shard.name.replace('/', '_')}-{sample}"
    try:
        return simulate(spec, shard, sample, folder)[0]
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def ci_rerun(spec, profile="ci", jobs=None):
    """Rerun the profile's ring samples and compare them with the committed records."""
    limits = spec["limits"]
    elements = spec["ring"]["elements"]
    wanted = spec["profiles"][profile]["ring_samples"]
    tools = spice.versions(str(expand(spec["kit"]["osdi"])))
    problems, jobs_list = [], []
    for name, samples in wanted.items():
        shard = Shard.parse(name)
        rows = load_rows(shard)
        manifest = runner.read_manifest(record_folder(shard))
        if rows is None or manifest is None:
            problems.append(f"{name}: no committed record")
            continue
        if manifest["versions"] != tools:
            return problems + [f"{name}: recorded under ngspice {manifest['versions']['ngspice']} and {manifest['versions']['osdi']}, "
                               f"rerun under ngspice {tools['ngspice']} and {tools['osdi']}"]
        mismatch = runner.identity_mismatch(manifest, shard.identity(), name)
        if mismatch:
            problems.append(f"{mismatch}; rerun it only under the frame it was recorded with")
            continue
        halving = step_halving(spec, shard.ring_type, shard.corner)
        if halving is None:
            problems.append(f"{name}: no step-halving record for {shard.ring_type}")
            continue
        tolerance = limits["rerun_rms_multiple"] * halving["rms_ps"]
        by_sample = {int(row["sample"]): row for row in rows}
        for sample in samples:
            if sample not in by_sample:
                problems.append(f"{name} sample {sample}: not in the committed record")
                continue
            jobs_list.append((shard, sample, by_sample[sample], tolerance))

    workers = jobs or min(len(jobs_list), len(os.sched_getaffinity(0))) or 1
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(rerun_one, spec, shard, sample, f"ci{os.getpid()}") for shard, sample, _, _ in jobs_list]
        for (shard, sample, recorded, tolerance), future in zip(jobs_list, futures):
            where = f"{shard.name} sample {sample}"
            try:
                fresh = future.result()
            except ToolFailure as failure:
                problems.append(f"{where}: {failure}")
                continue
            if fresh["outcome"] != recorded["outcome"]:
                problems.append(f"{where}: outcome {fresh['outcome']!r}, recorded {recorded['outcome']!r}")
                continue
            if fresh["outcome"] != "ok":
                continue
            for e in range(elements):
                for edge in ("r", "f"):
                    key = f"derived_{edge}{e}"
                    change = fresh[key] - number(recorded, key)
                    if abs(change) > tolerance:
                        problems.append(f"{where} element {e} {EDGE[edge]}: rerun {fresh[key]:.4f} ps, "
                                        f"recorded {recorded[key]} ps (tolerance {tolerance:.4f} ps)")
    return problems


def restamp(spec, shard, label="restamp"):
    """Give a record taken under an older input hash the current one, once its last valid sample reproduces.

    The hash of a shard's inputs once covered every cell and kit key, so a record taken before a new
    cell or key cannot resume. The last valid sample is simulated again under the current inputs, and
    only when its outcome and every derived delay come back within the CI rerun tolerance does the
    manifest take the current hash, with what was rerun beside it. Returns (message, error)."""
    rows = load_rows(shard)
    manifest = runner.read_manifest(record_folder(shard))
    if not rows or manifest is None:
        return None, f"{shard.name}: no committed record"
    current = input_hash(spec, shard.ring_type, shard.corner)
    if manifest.get("input_hash") == current:
        return f"{shard.name}: already recorded with ring inputs {current}", None
    tools = spice.versions(str(expand(spec["kit"]["osdi"])))
    if manifest.get("versions") != tools:
        return None, f"{shard.name}: recorded under {manifest.get('versions')}, this machine has {tools}"
    mismatch = runner.identity_mismatch(manifest, shard.identity(), shard.name)
    if mismatch:
        return None, mismatch
    halving = step_halving(spec, shard.ring_type, shard.corner)
    if halving is None:
        return None, f"{shard.name}: no step-halving record for {shard.ring_type}"
    good = valid(rows)
    if not good:
        return None, f"{shard.name}: no valid sample to rerun"
    recorded = good[-1]
    sample = int(recorded["sample"])
    tolerance = spec["limits"]["rerun_rms_multiple"] * halving["rms_ps"]
    fresh = rerun_one(spec, shard, sample, f"{label}{os.getpid()}")
    if fresh["outcome"] != "ok":
        return None, f"{shard.name} sample {sample}: rerun outcome {fresh['outcome']!r}, recorded 'ok'"
    changes = [abs(fresh[f"derived_{edge}{e}"] - number(recorded, f"derived_{edge}{e}"))
               for e in range(spec["ring"]["elements"]) for edge in ("r", "f")]
    if max(changes) > tolerance:
        return None, (f"{shard.name} sample {sample}: a derived delay moved {max(changes):.4f} ps under the current "
                      f"inputs (tolerance {tolerance:.4f} ps); record the shard again")
    manifest["restamped"] = {"from": manifest.get("input_hash"), "sample": sample, "worst_change_ps": round(max(changes), 4),
                             "tolerance_ps": round(tolerance, 4), "git_commit": runner.git_commit()}
    manifest["input_hash"] = current
    (record_folder(shard) / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return (f"{shard.name}: sample {sample} reproduced within {max(changes):.4f} ps (tolerance {tolerance:.4f} ps); "
            f"ring inputs now {current}"), None


# COMMANDS
def register(subparsers):
    parser = subparsers.add_parser("ring", help="reconfigurable ring: single samples, uniformity and gates")
    commands = parser.add_subparsers(dest="ring_command", required=True)

    sample = commands.add_parser("sample", help="simulate one ring sample and print its delays")
    sample.add_argument("--cell", required=True, help="DUT cell, or REF for the inverter ring")
    sample.add_argument("--corner", required=True)
    sample.add_argument("--sigma", type=float, default=0.0, help="sigma of L in nm")
    sample.add_argument("--sample", type=int, default=0)
    sample.add_argument("--variant", default="", help="shard variant: a frame (all, switches), then swindep, then stepXpY")
    sample.set_defaults(run=command_sample, refuse=check_sample)

    check = commands.add_parser("uniformity", help="sigma-0 uniformity of the derived element delays")
    check.add_argument("--cell", required=True)
    check.add_argument("--corner", required=True)
    check.add_argument("--rerun", action="store_true", help="simulate the sigma-0 sample again instead of reading its record")
    check.set_defaults(run=command_uniformity, refuse=check_cell)

    listing = commands.add_parser("gates", help="accuracy gates on the committed ring records")
    listing.set_defaults(run=command_gates)

    rerun = commands.add_parser("rerun", help="rerun a profile's ring samples against the committed records")
    rerun.add_argument("--profile", default="ci")
    rerun.add_argument("--jobs", type=int, default=None)
    rerun.set_defaults(run=command_rerun)


def register_study(studies):
    parser = studies.add_parser("ring", help="run a ring shard and append its rows under results/ring")
    parser.add_argument("--shard", required=True, help="CELL/CORNER/sSIGMA, optionally -VARIANT")
    parser.add_argument("--samples", type=int, default=None, help="samples 0..N-1 (default: the profile's count)")
    parser.add_argument("--jobs", type=int, default=1, help="local worker processes")
    parser.add_argument("--scheduler", default=None,
                        help="address of a Dask distributed scheduler whose workers run the samples instead of the local pool")
    parser.add_argument("--step-scale", type=float, default=None, help="scale the maximum step, for the step-halving run")
    parser.add_argument("--restamp", action="store_true",
                        help="rerun the last valid sample of a record taken under an older input hash and, when it "
                             "reproduces, give the record the current hash so that it can resume")
    parser.add_argument("--no-progress", action="store_true")
    parser.set_defaults(run=command_study, refuse=check_study)


# ARGUMENTS
def ring_cells(spec):
    return [REFERENCE] + [entry["name"] for entry in spec["cell"] if entry["measured_by"] == "ring"]


def check_cell(args, spec):
    arguments.cell(spec, args.cell, ring_cells(spec), "the ring cells and REF")
    arguments.held("--cell", args.cell, shard_for, spec, args.cell, args.corner, 0.0)


def check_sample(args, spec):
    check_cell(args, spec)
    arguments.level(spec, args.sigma)
    arguments.held("--variant", args.variant, Shard, args.cell, args.corner, args.sigma, args.variant)


def study_shard(args):
    """The shard of `opvar study ring`, with the step of --step-scale added to its variant."""
    shard = Shard.parse(args.shard)
    if args.step_scale is not None and args.step_scale != 1.0:
        tag = f"step{args.step_scale:.1f}".replace(".", "p")
        shard = Shard(shard.ring_type, shard.corner, shard.sigma_nm, "-".join(filter(None, [shard.variant, tag])))
    return shard


def check_study(args, spec):
    shard = arguments.held("--shard", args.shard, Shard.parse, args.shard)
    arguments.cell(spec, shard.ring_type, ring_cells(spec), "the ring cells and REF", f"--shard {args.shard}: cell")
    arguments.corner(spec, shard.corner, f"--shard {args.shard}: corner")
    arguments.level(spec, shard.sigma_nm, "--shard", args.shard)
    arguments.held("--shard", args.shard, shard_for, spec, shard.ring_type, shard.corner, shard.sigma_nm, shard.variant)
    if args.step_scale is not None:
        arguments.held("--step-scale", f"{args.step_scale:g}", study_shard, args)


def shard_for(spec, cell, corner, sigma, variant=""):
    if cell != REFERENCE:
        entry = specification.cell(spec, cell)
        if entry["measured_by"] != "ring":
            raise specification.SpecError(f"{cell} is measured by {entry['measured_by']}, not in a ring")
    specification.corner(spec, corner)
    if cell not in spec["ring"]["element_delay_ps"] or corner not in spec["ring"]["element_delay_ps"][cell]:
        raise specification.SpecError(f"no element delay for {cell} at {corner} in [ring.element_delay_ps]")
    return Shard(cell, corner, sigma, variant)


def print_row(row, elements, out=sys.stdout):
    print(f"outcome: {row['outcome']}" + (f" ({row['detail']})" if row.get("detail") else ""), file=out)
    if row["outcome"] != "ok":
        return
    print(f"rank {row['rank']}, residual RMS {row['rms_residual_ps']} ps, largest {row['max_residual_ps']} ps", file=out)
    dut = "dut_r0" in row
    print("element  derived_r  direct_r  derived_f  direct_f" + ("  dut_r  dut_f" if dut else ""), file=out)
    for e in range(elements):
        line = (f"{e:7d}  {row[f'derived_r{e}']:9.3f}  {row[f'direct_r{e}']:8.3f}  "
                f"{row[f'derived_f{e}']:9.3f}  {row[f'direct_f{e}']:8.3f}")
        if dut:
            line += f"  {row[f'dut_r{e}']:5.2f}  {row[f'dut_f{e}']:5.2f}"
        print(line, file=out)


def command_sample(args, spec):
    try:
        shard = shard_for(spec, args.cell, args.corner, args.sigma, args.variant)
        row = rerun_one(spec, shard, args.sample, f"sample{os.getpid()}")
    except (ToolFailure, specification.SpecError, ValueError) as failure:
        print(f"opvar ring sample: {failure}", file=sys.stderr)
        return 1
    print(f"{shard.name} sample {args.sample}")
    print_row(row, spec["ring"]["elements"])
    return 0


def command_uniformity(args, spec):
    elements = spec["ring"]["elements"]
    try:
        shard = shard_for(spec, args.cell, args.corner, 0.0)
        if args.rerun:
            row = rerun_one(spec, shard, 0, f"uniformity{os.getpid()}")
        else:
            rows = load_rows(shard)
            if not rows:
                raise ToolFailure(f"no record for {shard.name}")
            row = rows[0]
        if row["outcome"] != "ok":
            raise ToolFailure(f"sigma-0 sample gave {row['outcome']}: {row.get('detail', '')}")
        outside = uniformity(row, elements, spec["limits"])
    except (ToolFailure, specification.SpecError) as failure:
        print(f"opvar ring uniformity: {failure}", file=sys.stderr)
        return 1
    for item in outside:
        print(describe_outside(item))
    if outside:
        print(f"{shard.name}: {len({item['element'] for item in outside})} element(s) outside the uniformity limit")
        return 1
    print(f"{shard.name}: all {elements} elements within the uniformity limit")
    return 0


def command_gates(args, spec):
    failed = 0
    for name, passed, detail in gates(spec):
        print(f"{'pass' if passed else 'FAIL'}  {name}: {detail}")
        failed += not passed
    return 1 if failed else 0


def command_rerun(args, spec):
    problems = ci_rerun(spec, args.profile, args.jobs)
    for problem in problems:
        print(problem)
    print(f"ring rerun ({args.profile}): {'pass' if not problems else f'{len(problems)} problem(s)'}")
    return 1 if problems else 0


def command_study(args, spec):
    shard = study_shard(args)
    if args.restamp:
        message, error = restamp(spec, shard)
        if error:
            print(f"opvar study ring: {error}", file=sys.stderr)
            return 1
        print(message)
        return 0
    count = args.samples
    if count is None:
        counts = spec["profiles"]["full"].get("shard_samples", {})
        count = 1 if shard.sigma_nm == 0 else counts.get(shard.name, spec["sampling"]["samples"])
    geometry = Geometry.from_spec(spec)
    times = timing(spec, shard.ring_type, shard.corner, shard.step_scale)
    long_stop = timing(spec, shard.ring_type, shard.corner, shard.step_scale, spec["ring"]["long_stop_margin"])["stop"]
    extra = {"ring_type": shard.ring_type, "corner": shard.corner, "sigma_nm": shard.sigma_nm,
             "max_step_ps": round(times["step"] * 1e12, 4), "stop_ps": round(times["stop"] * 1e12, 1),
             "long_stop_ps": round(long_stop * 1e12, 1)}
    written, error = runner.run_shard(spec, shard, list(range(count)), args.jobs, simulate,
                                      columns(geometry, shard.ring_type != REFERENCE), record_folder(shard), extra,
                                      progress=not args.no_progress, identity=shard.identity(),
                                      scheduler=args.scheduler,
                                      inputs=input_hash(spec, shard.ring_type, shard.corner))
    rows = load_rows(shard) or []
    print(f"{shard.name}: {written} sample(s) written, {len(rows)} recorded; {outcome_note(rows)}")
    if error:
        print(f"opvar study ring: {error}", file=sys.stderr)
        return 1
    return 0

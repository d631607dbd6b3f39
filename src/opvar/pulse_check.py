"""The enabled clock gates' minimum high CLK pulse, read from each written library and simulated again."""

import os
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import liberty, runner, spice
from . import spec as specification
from .cells import logic as cell_logic
from .kit import BUILD as KIT_DIR, Kit, expand
from .nldm import FF, PS, ramp_seconds

RUNS = specification.ROOT / "build" / "runs" / "pulse_check"
GRID_MARGIN = 0.05                 # a corner this share of a step from the grid is moved
GRID_NUDGE = 0.1                   # by this share of a step


@dataclass(frozen=True)
class Pulse:
    cell: str
    corner: str
    library: str                   # file name, for the message
    slew: float                    # ps, the CLK slew of the table entry
    written: float                 # ps, the table entry
    share: float                   # of the written width that is simulated

    @property
    def label(self):
        return f"{self.cell} {self.corner} in {self.library} at a {self.slew:g} ps CLK slew"


@dataclass
class Result:
    width: float                   # ps, 50 % to 50 % of the simulated CLK pulse
    peak: float                    # V, highest GCLK from the start of the pulse
    delay: float | None            # ps, CLK rise to GCLK rise of the pulse; None when GCLK never crossed
    reference: float               # ps, the same for the long pulse before it
    passes: bool


# WAVEFORM
def on_grid(time, step):
    fraction = (time / step) % 1
    return min(fraction, 1 - fraction) < GRID_MARGIN


def pulse_corners(start, ramp_rise, ramp_fall, fall_start, vdd):
    """Corners of a high pulse whose rise starts at start and fall at fall_start; the two straight edges
    meet below VDD when the pulse is narrower than its rise."""
    if fall_start >= start + ramp_rise:
        return [(start, 0.0), (start + ramp_rise, vdd), (fall_start, vdd), (fall_start + ramp_fall, 0.0)]
    meet = (1 + start / ramp_rise + fall_start / ramp_fall) / (1 / ramp_rise + 1 / ramp_fall)
    level = vdd * (meet - start) / ramp_rise
    if level <= 0:
        raise ValueError(f"a pulse whose fall starts {(start - fall_start) / PS:.3g} ps before its rise never leaves 0 V")
    return [(start, 0.0), (meet, level), (fall_start + ramp_fall, 0.0)]


def timing(width, ramp_rise, ramp_fall, rise_share, fall_share, settle, gap, tail, vdd, step, direction=1):
    """CLK low for the settle time, a long pulse for the reference delay, then the measured pulse of width
    ps between its input-threshold points. Every corner and the stop lie off the maximum-step grid,
    because an edge on the grid stopped other decks of this kit on "timestep too small". A corner on the
    grid moves the fall a tenth of a step later (direction 1) or earlier (-1)."""
    lead_rise, lead_fall = rise_share * ramp_rise, (1 - fall_share) * ramp_fall
    long_start = settle + step / 3
    long_fall = long_start + ramp_rise + gap
    start = long_fall + ramp_fall + gap
    corners = [(0.0, 0.0), *pulse_corners(long_start, ramp_rise, ramp_fall, long_fall, vdd)]
    fall_start = start + lead_rise + width * PS - lead_fall
    for _ in range(20):
        measured = pulse_corners(start, ramp_rise, ramp_fall, fall_start, vdd)
        stop = measured[-1][0] + tail
        if not any(on_grid(time, step) for time, _ in [*corners[1:], *measured, (stop, 0.0)]):
            break
        fall_start += direction * GRID_NUDGE * step
    else:
        raise ValueError(f"no fall start near {fall_start / PS:.3f} ps keeps the pulse off the {step / PS:g} ps grid")
    return dict(corners=corners + measured, stop=stop, before=start, long_threshold=long_start + lead_rise,
                threshold=start + lead_rise, width=(fall_start + lead_fall - start - lead_rise) / PS)


# DECK
def setting(spec, cell_name, corner_name):
    cell = specification.cell(spec, cell_name)
    corner = specification.corner(spec, corner_name)
    logic = cell_logic(cell)
    constraints, header = spec["constraints"], liberty.kit_header(spec)
    return dict(cell=cell, corner=corner, logic=logic, header=header, vdd=corner["vdd"],
                step=constraints["max_step_ps"][corner_name] * PS, settle=constraints["start_ps"][corner_name] * PS,
                gap=constraints["gap_ps"][corner_name] * PS, tail=constraints["tail_ps"][corner_name] * PS,
                load=constraints["load_ff"] * FF, abstol=constraints["gate_abstol_a"],
                push_out=constraints["push_out"], end_share=constraints["end_share"])


def deck(spec, pulse):
    found = setting(spec, pulse.cell, pulse.corner)
    cell, corner, header, vdd = found["cell"], found["corner"], found["header"], found["vdd"]
    times = timing(pulse.written * pulse.share, ramp_seconds(pulse.slew, header, "rise"),
                   ramp_seconds(pulse.slew, header, "fall"), header["input_threshold_pct_rise"] / 100,
                   header["input_threshold_pct_fall"] / 100, found["settle"], found["gap"], found["tail"], vdd,
                   found["step"], -1 if pulse.share >= 1 else 1)
    # a moved fall only makes the check harder: the written pulse narrower, the narrow one wider
    # the enabled gate: ENA high and SE low, as in the ring and the constraint benches
    held = {cell["enable"]: f"{vdd:g}", cell["test"]: "0"}
    environment = jinja2.Environment(loader=jinja2.PackageLoader("opvar", "decks"), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    text = environment.get_template("pulse.sp.j2").render(
        cell=pulse.cell, corner=pulse.corner, width=f"{times['width']:.4f}", slew=f"{pulse.slew:g}",
        models=expand(spec["kit"]["models_dir"]) / corner["models"], netlist=(KIT_DIR / f"{pulse.cell}.sp").resolve(),
        temp=corner["temp"], abstol=f"{found['abstol']:g}", vdd=f"{vdd:g}", held=held, clock=cell["input"],
        wave=" ".join(f"{time:.9g} {level:.6g}" for time, level in times["corners"]),
        ports=Kit.from_spec(spec).ports(pulse.cell), output=cell["output"], load=f"{found['load']:.6g}",
        step=f"{found['step']:.6g}", stop=f"{times['stop']:.9g}", before=f"{times['before']:.9g}",
        threshold=f"{header['output_threshold_pct_rise'] / 100 * vdd:.6g}")
    return text, times, found


def judge(values, times, found, label):
    vdd, limit = found["vdd"], found["end_share"] * found["vdd"]
    if values["before"] > limit:
        raise spice.ToolFailure(f"{label}: GCLK at {values['before']:.4g} V before the pulse, not low")
    reference = (values["long_cross"] - times["long_threshold"]) / PS
    delay = None if values.get("pulse_cross") is None else (values["pulse_cross"] - times["threshold"]) / PS
    passes = (delay is not None and delay <= (1 + found["push_out"]) * reference
              and vdd - values["peak"] <= limit)
    return Result(times["width"], values["peak"], delay, reference, passes)


def simulate(spec, pulse, folder):
    text, times, found = deck(spec, pulse)
    try:
        output, failed = runner.session(text, folder, expand(spec["kit"]["osdi"]), ["pulse_cross"])
        values = spice.parse_results(output, ["long_cross", "before", "peak"] + [name for name in ["pulse_cross"]
                                                                                 if name not in failed])
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return judge(values, times, found, pulse.label)


def task(job):
    spec, pulse, folder = job
    return simulate(spec, pulse, folder)


# CHECK
def pulses(spec, figures_by_cell, corner_name, library):
    """The written width at the table's fastest and slowest CLK slew, and the narrow share of it, per cell."""
    found, problems = [], []
    for name in spec["pulse_check"]["cells"]:
        clock = specification.cell(spec, name)["input"]
        table = {key[5]: value for key, value in figures_by_cell.get(name, {}).items()
                 if key[:5] == ("timing", clock, clock, "min_pulse_width", "rise_constraint")}
        if len(table) < 2:
            problems.append(f"{name} {corner_name} in {library}: no min_pulse_width rise_constraint of {clock} "
                            f"with two CLK slews")
            continue
        for slew in (min(table), max(table)):
            for share in (1.0, spec["pulse_check"]["narrow_share"]):
                found.append(Pulse(name, corner_name, library, slew, table[slew], share))
    return found, problems


def verdicts(pulses_run, results):
    """Problems of the written and the narrow pulse of each table entry, one line per result."""
    problems, lines = [], []
    for pulse, result in zip(pulses_run, results):
        delay = "no GCLK edge" if result.delay is None else f"delay {result.delay:.2f} ps"
        lines.append(f"pulse check {pulse.label}: {result.width:.2f} ps ({pulse.share:.0%} of {pulse.written:.2f} ps) "
                     f"{'passes' if result.passes else 'fails'}, GCLK peak {result.peak:.3f} V, {delay} against "
                     f"{result.reference:.2f} ps for a long pulse")
        if pulse.share == 1.0 and not result.passes:
            problems.append(f"{pulse.label}: a CLK high pulse of the written {pulse.written:.2f} ps does not pass to "
                            f"GCLK ({delay}, peak {result.peak:.3f} V)")
        if pulse.share < 1.0 and result.passes:
            problems.append(f"{pulse.label}: a CLK high pulse of {result.width:.2f} ps, {pulse.share:.0%} of the written "
                            f"{pulse.written:.2f} ps, passes to GCLK too ({delay}, peak {result.peak:.3f} V)")
    return problems, lines


def check(spec, libraries, jobs=None, out=sys.stdout):
    """libraries: (path, corner name) of each written library to read."""
    found, problems = [], []
    for path, corner_name in libraries:
        path = Path(path)
        if not path.is_file():
            problems.append(f"{path} is missing")
            continue
        listed, missing = pulses(spec, liberty.library_figures(path), corner_name, path.name)
        found += listed
        problems += missing
    run = RUNS / f"check-{os.getpid()}"
    with ProcessPoolExecutor(max_workers=jobs or min(len(found), os.cpu_count() or 1) or 1) as pool:
        results = list(pool.map(task, [(spec, pulse, run / str(i)) for i, pulse in enumerate(found)]))
    shutil.rmtree(run, ignore_errors=True)
    found_problems, lines = verdicts(found, results)
    for line in lines:
        print(line, file=out)
    return problems + found_problems


def build_problems(spec, lib_dir, out=sys.stdout):
    """The build stage over every corner library and the sigma library; a crash fails with its message."""
    from . import bench, sigma_library

    try:
        libraries = [(bench.library_path(spec, corner["name"], lib_dir), corner["name"]) for corner in spec["corner"]]
        libraries.append((sigma_library.library_path(spec, lib_dir), spec["sigma"]["corner"]))
        return check(spec, libraries, out=out)
    except Exception as error:  # a crash fails the build with its message
        return [f"{type(error).__name__}: {error}"]

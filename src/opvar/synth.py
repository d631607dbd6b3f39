"""Mapping of a small latch design onto every written library with Yosys."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .kit import KitError, expand
from .spec import ROOT, SpecError
from .spec import cell as spec_cell

# ABC's own warnings are harmless except those that show a kit library was dropped
# or misread, after which ABC maps with what is left or crashes.
FATAL_LINE = re.compile(r"^(Warning:|ERROR:)"
                        r"|^ABC: .*(cannot be used|cannot detect the|[Pp]arsing failed|Failed to parse)")
ERROR = re.compile(r"ERROR: ([^\n]*?)(?=ERROR:|$)", re.M)
SELECTED_GATE = re.compile(r"^Selected rising edge ICG \\?(\S+) from Liberty file", re.M)
LATCH_KINDS = ("latch_high", "latch_low")


class SynthError(RuntimeError):
    pass


def resolve(path):
    path = Path(path)
    return path if path.is_absolute() else ROOT / path


def kit_libraries(spec):
    """The kit libraries Yosys reads, by family, each checked to exist."""
    settings = spec["yosys"]
    families = {**spec["kit"]["liberty"], **settings.get("extra_liberty", {})}
    wanted = settings["logic_families"]
    paths = {}
    for family in wanted:
        if family not in families:
            raise SynthError(f"no kit Liberty for family {family}")
        path = expand(families[family])
        if not path.is_file():
            raise SynthError(f"missing kit Liberty {path}")
        paths[family] = path
    return paths


def declares(text, cell):
    return re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M) is not None


def declares_clock_gate(text):
    return re.search(r"^\s*clock_gating_integrated_cell\s*:", text, re.M) is not None


# LOG AND STATISTICS
def log_problems(text):
    """Every fatal line of a Yosys log, once each and in order."""
    problems = []
    for line in text.splitlines():
        line = line.strip()
        if not FATAL_LINE.search(line):
            continue
        if line.startswith("ERROR:"):
            messages = [f"ERROR: {message.strip()}" for message in ERROR.findall(line)]
        else:
            messages = [line]
        for message in messages:
            if message not in problems:
                problems.append(message)
    return problems


def cell_counts(stat_path, top):
    """Cell count by type of the top module from `stat -json`."""
    try:
        data = json.loads(Path(stat_path).read_text())
        counts = data["modules"][f"\\{top}"]["num_cells_by_type"]
    except FileNotFoundError:
        raise SynthError(f"no statistics {stat_path}") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SynthError(f"unreadable statistics {stat_path}: {type(error).__name__} {error}") from None
    if not isinstance(counts, dict) or not all(isinstance(value, int) for value in counts.values()):
        raise SynthError(f"unreadable cell counts in {stat_path}")
    return dict(sorted(counts.items()))


def outputs(lib_path, out_dir):
    stem = Path(lib_path).stem
    return {kind: Path(out_dir) / f"{stem}{suffix}"
            for kind, suffix in (("netlist", ".v"), ("json", ".json"), ("stat", ".stat.json"), ("log", ".log"))}


# GATED BANK
def read_netlist(path, top):
    """Cells of the top module from `write_json`, with their type and pins by direction, and its named nets."""
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
        cells = {}
        for name, cell in module["cells"].items():
            pins = {"input": {}, "output": {}}
            for pin, bits in cell["connections"].items():
                pins.setdefault(cell["port_directions"][pin], {})[pin] = list(bits)
            cells[name] = {"type": cell["type"], **pins}
        nets = {name: list(net["bits"]) for name, net in module["netnames"].items()}
    except FileNotFoundError:
        raise SynthError(f"no netlist {path}") from None
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise SynthError(f"unreadable netlist {path}: {type(error).__name__} {error}") from None
    return cells, nets


def feeds_back(start, bank_bits, cells, drivers):
    """Whether the bank's own outputs reach this bit through any cell."""
    seen = set()
    pending = [start]
    while pending:
        bit = pending.pop()
        if bit in bank_bits:
            return True
        if bit in seen or bit not in drivers:
            continue
        seen.add(bit)
        for bits in cells[drivers[bit]]["input"].values():
            pending += [each for each in bits if isinstance(each, int)]
    return False


def latch_pair(bit, cells, drivers, data_pins):
    """Clock connections of the slave latch driving the bit and of its master, and the master's data bit."""
    clocks = []
    for _ in ("slave", "master"):
        cell = cells.get(drivers.get(bit))
        pin = data_pins.get(cell["type"]) if cell else None
        if pin is None or len(cell["input"].get(pin, [])) != 1:
            return None
        others = [bits for name, bits in cell["input"].items() if name != pin]
        if not others:
            return None
        clocks += others
        bit = cell["input"][pin][0]
    return clocks, bit


def bit_list(net, indices):
    """Bits as ranges, for example bank[0:2,5]."""
    runs = []
    for index in indices:
        if runs and index == runs[-1][1] + 1:
            runs[-1][1] = index
        else:
            runs.append([index, index])
    return f"{net}[" + ",".join(f"{first}" if first == last else f"{first}:{last}" for first, last in runs) + "]"


def bank_problems(spec, netlist_path):
    """What keeps every bit of the enabled bank from being a latch pair on the clock gate's output."""
    settings = spec["yosys"]
    gate_type = settings["clock_gate"]
    bank = settings["gated_bank"]
    gate = spec_cell(spec, gate_type)
    if gate.get("kind") != "clock_gate":
        raise SpecError(f"{gate_type} is not a clock gate in the specification")
    data_pins = {entry["name"]: entry["input"] for entry in spec["cell"] if entry.get("kind") in LATCH_KINDS}
    cells, nets = read_netlist(netlist_path, settings["top"])
    if bank not in nets:
        return [f"no net {bank} in the mapped netlist"]
    drivers = {bit: name for name, cell in cells.items()
               for bits in cell["output"].values() for bit in bits if isinstance(bit, int)}

    # GATED CLOCK
    problems = []
    gates = [cell for cell in cells.values() if cell["type"] == gate_type]
    gated = None
    if len(gates) != 1:
        reason = f"the netlist has {len(gates)} instances of it"
    elif len(gates[0]["output"].get(gate["output"], [])) != 1:
        reason = f"its {gate['output']} is not connected"
    else:
        gated = gates[0]["output"][gate["output"]][0]
        reason = None

    # LATCH PAIRS
    unpaired, ungated, looped = [], [], []
    bank_bits = set(nets[bank])
    for index, bit in enumerate(nets[bank]):
        pair = latch_pair(bit, cells, drivers, data_pins)
        if pair is None:
            unpaired.append(index)
            continue
        clocks, master_data = pair
        if gated is None or any(bits != [gated] for bits in clocks):
            ungated.append(index)
        if feeds_back(master_data, bank_bits, cells, drivers):
            looped.append(index)
    if unpaired:
        problems.append(f"{bit_list(bank, unpaired)} not stored in a pair of latches")
    if ungated:
        detail = f" ({reason})" if reason else ""
        problems.append(f"{bit_list(bank, ungated)} not clocked by {gate['output']} of {gate_type}{detail}")
    if looped:
        problems.append(f"enable multiplexer left on {bit_list(bank, looped)}, whose next value depends on {bank}")
    return problems


# MAPPING
def map_library(spec, lib_path, out_dir):
    """Map the design onto one written library and list what is wrong with the result."""
    settings = spec["yosys"]
    lib_path = Path(lib_path).resolve()
    name = lib_path.name
    yosys = shutil.which("yosys")
    if yosys is None:
        return [f"{name}: yosys is not on PATH"]
    if not lib_path.is_file():
        return [f"{name}: missing library {lib_path}"]
    try:
        kit = kit_libraries(spec)
    except (KitError, SynthError) as error:
        return [f"{name}: {error}"]

    # RUN
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    files = outputs(lib_path, out_dir)
    for path in files.values():
        path.unlink(missing_ok=True)
    environment = dict(os.environ,
                       OPVAR_LIBERTY=str(lib_path),
                       OPVAR_DESIGN=str(resolve(settings["design"])),
                       OPVAR_TOP=settings["top"],
                       OPVAR_OUT=str((out_dir / lib_path.stem).resolve()),
                       OPVAR_REGISTER_MAP=str(resolve(settings["register_map"])),
                       OPVAR_LOGIC_LIBERTY=" ".join(str(kit[family]) for family in settings["logic_families"]),
                       OPVAR_LOGIC_DONT_USE=" ".join(settings["logic_dont_use"]))
    command = [yosys, "-q", "-l", str(files["log"]), "-c", str(resolve(settings["script"]))]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True,
                                timeout=settings["timeout_s"])
    except subprocess.TimeoutExpired:
        return [f"{name}: Yosys timed out after {settings['timeout_s']} s"]
    log = files["log"].read_text(errors="replace") if files["log"].is_file() else ""
    problems = [f"{name}: Yosys log: {line}" for line in log_problems(log + "\n" + result.stderr)]
    if result.returncode != 0:
        return [f"{name}: Yosys failed (exit {result.returncode})"] + problems

    # NETLIST
    if not files["netlist"].is_file() or files["netlist"].stat().st_size == 0:
        problems.append(f"{name}: no mapped netlist {files['netlist']}")
    try:
        counts = cell_counts(files["stat"], settings["top"])
    except SynthError as error:
        return problems + [f"{name}: {error}"]
    for cell_type, count in counts.items():
        if cell_type.startswith("$"):
            problems.append(f"{name}: {count} {cell_type} cell(s) left unmapped")
    text = lib_path.read_text(errors="replace")
    for cell in [*settings["expected_cells"], settings["clock_gate"]]:
        if counts.get(cell, 0) == 0:
            absent = "" if declares(text, cell) else " (the library has no such cell)"
            problems.append(f"{name}: {cell} is not used in the mapped netlist{absent}")

    # CLOCK GATE
    selected = SELECTED_GATE.findall(log)
    if not selected:
        absent = "" if declares_clock_gate(text) else " (no cell has clock_gating_integrated_cell)"
        problems.append(f"{name}: clockgate found no rising-edge clock gate in the library{absent}")
    elif selected[-1] != settings["clock_gate"]:
        problems.append(f"{name}: clockgate picked {selected[-1]}, not {settings['clock_gate']}")
    try:
        problems += [f"{name}: {problem}" for problem in bank_problems(spec, files["json"])]
    except (SynthError, SpecError) as error:
        problems.append(f"{name}: {error}")
    return problems


def map_all(spec, lib_dir):
    """Map the design onto every library in the folder."""
    lib_dir = Path(lib_dir)
    libraries = sorted(lib_dir.glob("*.lib"))
    if not libraries:
        return [f"no library in {lib_dir}"]
    out_dir = resolve(spec["yosys"]["out_dir"])
    problems = []
    for path in libraries:
        problems += map_library(spec, path, out_dir)
    return problems


# COMMAND
def register(subparsers):
    parser = subparsers.add_parser("yosys", help="map the latch design onto every written library with Yosys")
    parser.add_argument("--lib-dir", default="build/lib")
    parser.set_defaults(run=command)


def command(args, spec):
    problems = map_all(spec, args.lib_dir)
    out_dir = resolve(spec["yosys"]["out_dir"])
    for path in sorted(Path(args.lib_dir).glob("*.lib")):
        stat = outputs(path, out_dir)["stat"]
        if stat.is_file():
            try:
                counts = cell_counts(stat, spec["yosys"]["top"])
            except SynthError:
                continue
            print(f"{path.name}: " + ", ".join(f"{count} {cell}" for cell, count in counts.items()))
    for problem in problems:
        print(f"opvar yosys: {problem}", file=sys.stderr)
    return 1 if problems else 0

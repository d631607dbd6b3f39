"""Kit look-up and netlist preparation for the ASAP7 R-flavour cells."""

import gzip
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .spec import ROOT
from .spice import spice_number

BUILD = ROOT / "build" / "kit"


class KitError(RuntimeError):
    pass


def expand(path):
    """Expand $PDK_ROOT and $FLOW_HOME; an unset variable is an error."""
    def lookup(match):
        name = match.group(1)
        if name not in os.environ:
            raise KitError(f"{name} is not set (needed for {path})")
        return os.environ[name]

    return Path(re.sub(r"\$(\w+)", lookup, str(path)))


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"missing kit file {path}")
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as handle:
            return handle.read()
    return path.read_text()


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    length: float
    nfin: int


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


# NETLIST PARSING
def logical_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def index_subckts(text):
    """Map each subcircuit name to its header ports and body lines."""
    result = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = Subckt(words[1], words[2:])
            result[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            current.lines.append(line)
    return result


DEVICE = re.compile(r"^M(\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+(.*)$", re.I)


def parse_device(line):
    match = DEVICE.match(line)
    if not match:
        raise KitError(f"unparsed device line: {line}")
    name, d, g, s, b, model, rest = match.groups()
    params = dict(re.findall(r"(\w+)=(\S+)", rest))
    lowered = {key.lower(): value for key, value in params.items()}
    if "l" not in lowered or "nfin" not in lowered:
        raise KitError(f"device without L or NFIN: {line}")
    return Device(name, [d, g, s, b], model, spice_number(lowered["l"]), int(lowered["nfin"]))


# KIT
@dataclass
class Kit:
    spice_netlist: Path
    schematic_netlist: Path
    liberty: dict
    _spice: dict = None
    _schematic: dict = None

    @classmethod
    def from_spec(cls, spec):
        kit = spec["kit"]
        return cls(expand(kit["spice_netlist"]), expand(kit["schematic_netlist"]),
                   {family: expand(path) for family, path in kit["liberty"].items()})

    @property
    def spice(self):
        if self._spice is None:
            self._spice = index_subckts(read_text(self.spice_netlist))
        return self._spice

    @property
    def schematic(self):
        if self._schematic is None:
            self._schematic = index_subckts(read_text(self.schematic_netlist))
        return self._schematic

    def missing_names(self, cells):
        """List every (cell, source) where a cell name is absent."""
        missing = []
        liberty_cells = {}
        for cell in cells:
            name, family = cell["name"], cell["family"]
            if name not in self.spice:
                missing.append((name, f"SPICE netlist {self.spice_netlist}"))
            if name not in self.schematic:
                missing.append((name, f"schematic netlist {self.schematic_netlist}"))
            if family not in self.liberty:
                missing.append((name, f"no Liberty for family {family}"))
                continue
            if family not in liberty_cells:
                text = read_text(self.liberty[family])
                liberty_cells[family] = set(re.findall(r"^\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", text, re.M))
            if name not in liberty_cells[family]:
                missing.append((name, f"{family} Liberty {self.liberty[family]}"))
        return missing

    def pin_problems(self, cells):
        """Every pin a cell entry names (input, output, held, enable, test, data and scan pins) must be a port of its
        SPICE subcircuit; a misspelt pin would otherwise leave a port floating or tied wrong."""
        problems = []
        for cell in cells:
            if cell["name"] not in self.spice:
                continue
            ports = set(self.ports(cell["name"]))
            named = [("input", cell.get("input")), ("output", cell.get("output")),
                     ("enable", cell.get("enable")), ("test", cell.get("test")), ("data", cell.get("data")),
                     ("scan_enable", cell.get("scan_enable")), ("scan_input", cell.get("scan_input"))]
            named += [("held", pin) for pin in cell.get("held", {})]
            for role, pin in named:
                if pin is not None and pin not in ports:
                    problems.append((cell["name"], f"{role} pin {pin} is not a port ({' '.join(self.ports(cell['name']))})"))
            for pin, rail in cell.get("held", {}).items():
                if rail not in ("VDD", "VSS"):
                    problems.append((cell["name"], f"held pin {pin} is tied to {rail}, not VDD or VSS"))
        return problems

    def ports(self, cell):
        """Port order from the SPICE netlist, the one that is simulated."""
        return list(self.spice[cell].ports)

    def devices(self, cell):
        return [parse_device(line) for line in self.spice[cell].lines if line[:1] in "Mm"]

    def schematic_devices(self, cell):
        return [parse_device(line) for line in self.schematic[cell].lines if line[:1] in "Mm"]

    def prepare(self, cell, parametrised=True):
        """Return the cell and its parasitic subcircuits ready for ngspice with OSDI devices.

        Device lines become N instances without W. With parametrised set, each
        device's L is the subcircuit parameter l<i>, in netlist order, whose
        default is the drawn length.
        """
        top = self.spice[cell]
        body, lengths, used = [], [], set()
        for line in top.lines:
            if line.startswith("*"):
                continue
            if line[:1] in "Mm":
                device = parse_device(line)
                length = f"{{l{len(lengths)}}}" if parametrised else f"{device.length:.6g}"
                body.append(f"N{device.name} {' '.join(device.nodes)} {device.model} L={length} NFIN={device.nfin}")
                lengths.append(device.length)
                continue
            words = line.split()
            if words[0][:1].lower() == "x":
                used.add(words[-1])
            body.append(strip_comments(line))
        header = f".subckt {cell} {' '.join(top.ports)}"
        if parametrised:
            header += " " + " ".join(f"l{i}={length:.6g}" for i, length in enumerate(lengths))
        out = [f"* {cell}: prepared from {self.spice_netlist.name} by opvar.kit"]
        for name in sorted(used):
            if name not in self.spice:
                raise KitError(f"{cell} uses subcircuit {name}, absent from the netlist")
            sub = self.spice[name]
            out.append(f".subckt {name} {' '.join(sub.ports)}")
            out.extend(strip_comments(line) for line in sub.lines if not line.startswith("*"))
            out.append(".ends")
        out.append(header)
        out.extend(body)
        out.append(".ends")
        return "\n".join(out) + "\n", lengths


def strip_comments(line):
    """Drop the $X=... annotations that follow a parasitic element."""
    return line.split(" $")[0].rstrip()


def replace_text(path, text):
    """Write a prepared netlist only when it changes, and then by rename.

    A study may be reading these files while the tests or `opvar kit` prepare them again,
    and an ngspice that reads a half-written include stops the shard with a tool failure.
    """
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    partial.write_text(text)
    os.replace(partial, path)


def raise_resistors(text, floor):
    """Netlist text with every resistance below the floor raised to it, and the number raised."""
    lines, raised = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "rR":
            try:
                value = spice_number(words[3]) if len(words) == 4 else None
            except ValueError:
                value = None
            if value is None:
                raise KitError(f"resistor line {line!r} is not NAME NODE NODE VALUE")
            if value < floor:
                line = " ".join(words[:3] + [f"{floor:g}"])
                raised += 1
        lines.append(line)
    return "\n".join(lines) + "\n", raised


def resistor_floors(spec):
    """Cell name -> the floor its prepared netlists are raised to, for the kinds the kit section names."""
    floor = spec["kit"].get("resistor_floor")
    if not floor:
        return {}
    if not floor.get("ohm", 0) > 0 or not floor.get("kinds"):
        raise KitError("[kit] resistor_floor needs ohm above zero and the kinds it applies to")
    return {cell["name"]: floor["ohm"] for cell in spec["cell"] if cell["kind"] in floor["kinds"]}


def prepare_all(kit, cells, out_dir, floors=None):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = {}
    for cell in cells:
        text, lengths = kit.prepare(cell)
        plain, _ = kit.prepare(cell, parametrised=False)
        raised = 0
        if floors and cell in floors:
            text, raised = raise_resistors(text, floors[cell])
            plain, _ = raise_resistors(plain, floors[cell])
        path = out_dir / f"{cell}.sp"
        replace_text(path, text)
        replace_text(out_dir / f"{cell}.plain.sp", plain)
        written[cell] = {"path": path, "ports": kit.ports(cell), "devices": len(lengths), "raised": raised}
    return written


# COMMAND
def register(subparsers):
    parser = subparsers.add_parser("kit", help="confirm the cell names and prepare the netlists into build/kit")
    parser.add_argument("--out", default=str(BUILD))
    parser.set_defaults(run=command)


def command(args, spec):
    try:
        kit = Kit.from_spec(spec)
        missing = kit.missing_names(spec["cell"])
        wrong = kit.pin_problems(spec["cell"])
    except KitError as error:
        print(f"opvar kit: {error}", file=sys.stderr)
        return 1
    for name, where in missing:
        print(f"opvar kit: {name} absent from {where}", file=sys.stderr)
    for name, problem in wrong:
        print(f"opvar kit: {name}: {problem}", file=sys.stderr)
    if missing or wrong:
        return 1
    try:
        written = prepare_all(kit, [cell["name"] for cell in spec["cell"]], args.out, resistor_floors(spec))
    except KitError as error:
        print(f"opvar kit: {error}", file=sys.stderr)
        return 1
    for name, entry in written.items():
        raised = f", {entry['raised']} resistors raised to the floor" if entry["raised"] else ""
        print(f"{name}: ports {' '.join(entry['ports'])}, {entry['devices']} devices{raised} -> {entry['path']}")
    return 0

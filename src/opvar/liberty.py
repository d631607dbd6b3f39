"""Liberty libraries written from the nominal records."""

import re
import sys
from pathlib import Path

from . import nldm
from .kit import KitError, expand, read_text
from .spec import ROOT, cell as spec_cell, corner as spec_corner

UNIT_PS = {"1ps": 1.0, "1ns": 1000.0}
UNIT_FF = {("1", "ff"): 1.0, ("1", "pf"): 1000.0}
COPIED = [
    "delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "time_unit", "voltage_unit", "input_threshold_pct_fall", "input_threshold_pct_rise", "nom_process",
    "output_threshold_pct_fall", "output_threshold_pct_rise", "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
]
NUMERIC = [name for name in COPIED if "pct" in name or name in ("slew_derate_from_library", "nom_process")]


# KIT HEADER
def parse_header(text):
    """Library-level attributes of a Liberty text, up to its first cell."""
    match = re.search(r"^\s*library\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text, re.M)
    if not match:
        raise KitError("no library group in the kit's Liberty")
    header = {"library": match.group(1)}
    depth = 0
    for line in text[match.end():].splitlines():
        if depth == 0 and re.match(r"^\s*cell\s*\(", line):
            break
        if depth == 0:
            simple = re.match(r"^\s*(\w+)\s*:\s*\"?([^\";]*)\"?\s*;", line)
            complex_ = re.match(r"^\s*(\w+)\s*\(([^)]*)\)\s*;", line)
            group = re.match(r"^\s*operating_conditions\s*\(\s*\"?(\w+)\"?\s*\)", line)
            if simple:
                header[simple.group(1)] = simple.group(2).strip()
            elif complex_:
                header.setdefault(complex_.group(1), []).append([part.strip() for part in complex_.group(2).split(",")])
            elif group:
                header["operating_conditions"] = group.group(1)
        depth += line.count("{") - line.count("}")
    for name in COPIED + ["nom_voltage", "nom_temperature", "operating_conditions"]:
        if name not in header:
            raise KitError(f"kit Liberty header has no {name}")
    for name in NUMERIC:
        header[name] = float(header[name])
    return header


_HEADERS = {}


def kit_header(spec):
    path = expand(spec["kit"]["liberty"]["SEQ"])
    if path not in _HEADERS:
        header = parse_header(read_text(path))
        expected = pvt_name(float(header["nom_voltage"]), float(header["nom_temperature"]))
        if header["operating_conditions"] != expected:
            raise KitError(f"kit operating conditions {header['operating_conditions']} do not follow {expected}")
        _HEADERS[path] = header
    return _HEADERS[path]


def pvt_name(vdd, temp):
    return f"PVT_{f'{vdd:g}'.replace('.', 'P')}V_{temp:g}C"


def library_name(spec, header, corner):
    base = re.sub(r"_nldm_\w+$", "", header["library"])
    point = corner["name"].split("_", 1)[1]
    return f"{spec['liberty']['prefix']}_{base}_{point}"


def cell_area(spec, cell_name):
    text = read_text(expand(spec["liberty"]["lef"]))
    match = re.search(rf"^MACRO {re.escape(cell_name)}\s*$(.*?)^END {re.escape(cell_name)}", text, re.M | re.S)
    if not match:
        raise KitError(f"{cell_name} is not in the LEF")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    return float(size.group(1)) * float(size.group(2))


# CELL LOGIC
def cell_logic(cell):
    """Pins and storage of a cell, from its kind and the specification's pin names."""
    if cell["kind"] != "latch_high":
        raise KitError(f"no Liberty description for {cell['name']} (kind {cell['kind']})")
    (enable,) = cell["held"]
    return dict(
        inputs=[dict(name=enable, clock=True), dict(name=cell["input"], clock=False)],
        output=dict(name=cell["output"], function="IQ"),
        latch=dict(data_in=cell["input"], enable=enable),
    )


# WRITER
def numbers(values, digits=6):
    return ", ".join(f"{value:.{digits}g}" for value in values)


def table(kind, template, slews, loads, grid, scale):
    lines = [f"{kind} ({template}) {{",
             f'  index_1 ("{numbers(slews)}");',
             f'  index_2 ("{numbers(loads)}");',
             "  values ( \\"]
    rows = [f'    "{numbers([value / scale for value in row])}"' for row in grid]
    lines += [row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    lines += ["  );", "}"]
    return lines


def indent(lines, depth):
    return ["  " * depth + line if line else line for line in lines]


def units(header):
    time_unit = header["time_unit"]
    load_unit = tuple(header["capacitive_load_unit"][0])
    if time_unit not in UNIT_PS or load_unit not in UNIT_FF:
        raise KitError(f"unknown units {time_unit}, {load_unit}")
    return UNIT_PS[time_unit], UNIT_FF[load_unit]


def library_text(spec, header, corner, records_by_cell):
    time_scale, load_scale = units(header)
    first = next(iter(records_by_cell.values()))
    slews = [value / time_scale for value in first.slews]
    loads = [value / load_scale for value in first.loads]
    template = f"delay_template_{len(slews)}x{len(loads)}"
    vdd, temp = corner["vdd"], corner["temp"]
    pvt = pvt_name(vdd, temp)
    runs = ", ".join(f"{records.cell} run {records.manifest['run_id']}" for records in records_by_cell.values())

    out = [f"/* Generated by `opvar liberty` from results/nominal ({runs}). */",
           f"library ({library_name(spec, header, corner)}) {{"]
    body = []
    for name in COPIED:
        if name == "capacitive_load_unit":
            body.append(f"capacitive_load_unit ({','.join(header[name][0])});")
        elif name in NUMERIC:
            body.append(f"{name} : {header[name]:g};")
        elif name == "delay_model":
            body.append(f"{name} : {header[name]};")
        else:
            body.append(f'{name} : "{header[name]}";')
    body += [f"voltage_map (VDD, {vdd:g});", "voltage_map (VSS, 0);",
             f"nom_temperature : {temp:g};", f"nom_voltage : {vdd:g};",
             f"operating_conditions ({pvt}) {{", f"  process : {header['nom_process']:g};",
             f"  temperature : {temp:g};", f"  voltage : {vdd:g};", "}",
             f"default_operating_conditions : {pvt};",
             f"lu_table_template ({template}) {{", "  variable_1 : input_net_transition;",
             "  variable_2 : total_output_net_capacitance;", f'  index_1 ("{numbers(slews)}");',
             f'  index_2 ("{numbers(loads)}");', "}"]
    for cell_name, records in records_by_cell.items():
        if records.slews != first.slews or records.loads != first.loads:
            raise KitError(f"{cell_name}: index differs from {first.cell} at {corner['name']}")
        body += [""] + cell_text(spec, spec_cell(spec, cell_name), records, template, time_scale, load_scale)
    out += indent(body, 1) + ["}"]
    return "\n".join(out) + "\n"


def pin_capacitance(records, pin, edge):
    values = [value for (name, side_edge, _), value in records.capacitance.items() if name == pin and side_edge == edge]
    return max(values)


def cell_text(spec, cell, records, template, time_scale, load_scale):
    logic = cell_logic(cell)
    out = [f"cell ({cell['name']}) {{", f"  area : {cell_area(spec, cell['name']):.6g};",
           "  pg_pin (VDD) {", "    pg_type : primary_power;", '    voltage_name : "VDD";', "  }",
           "  pg_pin (VSS) {", "    pg_type : primary_ground;", '    voltage_name : "VSS";', "  }",
           "  latch (IQ,IQN) {", f'    data_in : "{logic["latch"]["data_in"]}";',
           f'    enable : "{logic["latch"]["enable"]}";', "  }"]
    for pin in logic["inputs"]:
        rise = pin_capacitance(records, pin["name"], "rise") / load_scale
        fall = pin_capacitance(records, pin["name"], "fall") / load_scale
        out += [f"  pin ({pin['name']}) {{", "    direction : input;"]
        if pin["clock"]:
            out.append("    clock : true;")
        out += ["    related_power_pin : VDD;", "    related_ground_pin : VSS;",
                f"    max_transition : {records.slews[-1] / time_scale:.6g};",
                f"    capacitance : {max(rise, fall):.6g};",
                f"    rise_capacitance : {rise:.6g};", f"    fall_capacitance : {fall:.6g};", "  }"]
    output = logic["output"]
    out += [f"  pin ({output['name']}) {{", "    direction : output;", f'    function : "{output["function"]}";',
            "    related_power_pin : VDD;", "    related_ground_pin : VSS;",
            f"    max_capacitance : {records.loads[-1] / load_scale:.6g};"]
    slews = [value / time_scale for value in records.slews]
    loads = [value / load_scale for value in records.loads]
    for arc in nldm.arcs(cell):
        out += ["    timing () {", f'      related_pin : "{arc.related}";',
                f"      timing_sense : {arc.timing_sense};", f"      timing_type : {arc.timing_type};"]
        for kind, source, edge in (("cell_rise", records.delay, "rise"), ("rise_transition", records.transition, "rise"),
                                   ("cell_fall", records.delay, "fall"), ("fall_transition", records.transition, "fall")):
            grid = source[f"{arc.name}_{edge}"]
            out += indent(table(kind, template, slews, loads, grid, time_scale), 3)
        out.append("    }")
    out += ["  }", "}"]
    return out


def write_corner(spec, corner_name, out_dir, root=None):
    header = kit_header(spec)
    corner = spec_corner(spec, corner_name)
    records = {name: nldm.read_records(spec_cell(spec, name), corner_name, root) for name in spec["nominal"]["cells"]}
    path = Path(out_dir) / f"{library_name(spec, header, corner)}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text(spec, header, corner, records))
    return path


def write_all(spec, out_dir=None, root=None):
    out_dir = Path(out_dir or ROOT / spec["liberty"]["out_dir"])
    return [write_corner(spec, corner["name"], out_dir, root) for corner in spec["corner"]]


# READBACK
def readback(spec, path, corner_name, root=None):
    """Parse a written library and compare every table entry and capacitance with the records."""
    from liberty.parser import parse_liberty

    limit = spec["liberty"]["readback_pct"] / 100
    problems = []
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        return [f"{path}: does not parse ({error})"]
    time_scale = UNIT_PS.get(str(library["time_unit"]).strip('"'))
    load_unit = library.get_attributes("capacitive_load_unit")
    load_scale = UNIT_FF.get((str(load_unit[0][0]), str(load_unit[0][1]).lower())) if load_unit else None
    if time_scale is None or load_scale is None:
        return [f"{path}: unknown time or load unit"]

    def differs(value, reference):
        return abs(value - reference) > limit * abs(reference) + 1e-9

    written = {cell.args[0].strip('"'): cell for cell in library.get_groups("cell")}
    for cell_name in spec["nominal"]["cells"]:
        cell = spec_cell(spec, cell_name)
        if cell_name not in written:
            problems.append(f"{path}: no cell {cell_name}")
            continue
        try:
            records = nldm.read_records(cell, corner_name, root)
        except nldm.RecordError as error:
            problems.append(str(error))
            continue
        pins = {pin.args[0].strip('"'): pin for pin in written[cell_name].get_groups("pin")}
        for pin_name in nldm.capacitance_pins(cell):
            for edge in ("rise", "fall"):
                value = float(pins[pin_name][f"{edge}_capacitance"]) * load_scale
                if differs(value, pin_capacitance(records, pin_name, edge)):
                    problems.append(f"{cell_name} {pin_name} {edge}_capacitance {value:.4g} fF, recorded "
                                    f"{pin_capacitance(records, pin_name, edge):.4g} fF")
        output = pins[cell["output"]]
        for arc in nldm.arcs(cell):
            timings = [group for group in output.get_groups("timing") if str(group["related_pin"]).strip('"') == arc.related]
            if len(timings) != 1:
                problems.append(f"{cell_name}: {len(timings)} timing groups from {arc.related}")
                continue
            for kind, source, edge in (("cell_rise", records.delay, "rise"), ("rise_transition", records.transition, "rise"),
                                       ("cell_fall", records.delay, "fall"), ("fall_transition", records.transition, "fall")):
                group = timings[0].get_group(kind)
                values = group.get_array("values") * time_scale
                slews = group.get_array("index_1")[0] * time_scale
                loads = group.get_array("index_2")[0] * load_scale
                grid = source[f"{arc.name}_{edge}"]
                if values.shape != (len(records.slews), len(records.loads)):
                    problems.append(f"{cell_name} {arc.name} {kind}: shape {values.shape}")
                    continue
                if any(differs(a, b) for a, b in zip(slews, records.slews)) or \
                        any(differs(a, b) for a, b in zip(loads, records.loads)):
                    problems.append(f"{cell_name} {arc.name} {kind}: index differs from the records")
                for i in range(len(records.slews)):
                    for j in range(len(records.loads)):
                        if differs(values[i][j], grid[i][j]):
                            problems.append(f"{cell_name} {arc.name} {kind} at {records.slews[i]} ps, "
                                            f"{records.loads[j]} fF: {values[i][j]:.4g} ps, recorded {grid[i][j]:.4g} ps")
    return problems


# COMMAND
def register(subparsers):
    parser = subparsers.add_parser("liberty", help="write one Liberty per corner from the nominal records")
    parser.add_argument("--out", default=None, help="folder (default: the specification's out_dir)")
    parser.set_defaults(run=command)


def command(args, spec):
    try:
        paths = write_all(spec, args.out)
    except (KitError, nldm.RecordError) as error:
        print(f"opvar liberty: {error}", file=sys.stderr)
        return 1
    failed = 0
    for path, corner in zip(paths, spec["corner"]):
        problems = readback(spec, path, corner["name"])
        for problem in problems:
            print(f"opvar liberty: {problem}", file=sys.stderr)
        failed += bool(problems)
        print(path)
    return 1 if failed else 0

"""The build: kit check, reruns against the records, Liberty from the records, gates."""

import functools
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import kit as kitmodule

PENDING = Path("signoff/pending")

# An accuracy gate of a built part may never stand on the pending list. Rows under
# plan: name parts of the design not built yet, which have no gate to miss.
ACCURACY = re.compile(r":(derived_vs_direct\w*|reference|arcs|unseen\w*|paths?|timed_paths?)(:|$|\s)")


def pending_rows(path=PENDING):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise ValueError(f"{path}:{number}: row {key} has no reason")
        rows.append((key, reason.strip()))
    return rows


def accuracy_rows(rows):
    return [key for key, _ in rows if not key.startswith("plan:") and ACCURACY.search(key + " ")]


def left_out_problems(misses, reports, libraries):
    """Listed ring misses that a report still heads a section with, or that a library of their level carries."""
    from .ring import INVERTER, REFERENCE, Shard

    problems = []
    for name in sorted(misses):
        try:
            shard = Shard.parse(name)
        except ValueError as error:
            problems.append(f"pending row ring:{name}: {error}")
            continue
        named = re.compile(rf"(?<![\w/-]){re.escape(name)}(?![\w-])")
        for path, text in sorted(reports.items()):
            for line in text.splitlines():
                if line.startswith(("#", "Shards:")) and named.search(line):
                    problems.append(f"{name} is a listed miss but {path} reports it under '{line.strip()}'")
        if shard.sigma_nm == 0 or shard.variant:
            continue
        cell = INVERTER if shard.ring_type == REFERENCE else shard.ring_type
        suffix = f"_{shard.corner.split('_', 1)[1]}_sl{shard.sigma_nm:.1f}.lib".replace(".", "p", 1)
        declared = re.compile(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', re.M)
        for path, text in sorted(libraries.items()):
            if Path(path).name.endswith(suffix) and declared.search(text):
                problems.append(f"{name} is a listed miss but {path} carries {cell}")
    return problems


def register(subparsers):
    parser = subparsers.add_parser("build", help="kit check, reruns, Liberty from the records and the gates")
    parser.add_argument("--profile", default="ci")
    parser.add_argument("--lib-dir", default="build/lib")
    parser.set_defaults(run=command)


def energy_cycles(spec, figures_by_cell, corner_name):
    """A full input cycle through each listed latch or enabled clock gate against the rise plus fall
    energy the library carries."""
    from . import cells, liberty, nldm
    from .spec import cell as spec_cell, corner as spec_corner

    corner = spec_corner(spec, corner_name)
    problems = []
    for entry in spec["profiles"]["ci"]["cycle_points"]:
        cell = spec_cell(spec, entry["cell"])
        figures = figures_by_cell.get(cell["name"], {})
        slew = round(corner["slew_index_ps"][entry["slew"]], 6)
        load = round(corner["load_index_ff"][entry["load"]], 6)
        label = f"{cell['name']} {corner_name} at {slew} ps, {load} fF"
        when = liberty.arc_when(cells.logic(cell))
        keys = [("power", cell["output"], cell["input"], when, f"{edge}_power", slew, load) for edge in ("rise", "fall")]
        if any(key not in figures for key in keys):
            problems.append(f"{label}: the library has no {cell['input']} to {cell['output']} energy")
            continue
        written = sum(figures[key] for key in keys)
        folder = nldm.RUNS / "ci" / cell["name"] / corner_name / "cycle"
        simulated = nldm.cycle_energy(spec, cell["name"], corner_name, (entry["slew"], entry["load"]), folder)
        print(f"energy cycle {label}: library rise plus fall {written:.4f} fJ, full cycle {simulated:.4f} fJ")
        problems += cycle_problems(label, written, simulated, spec["limits"]["energy_cycle_pct"])
    return problems


def cycle_problems(label, written, simulated, limit):
    if not simulated > 0:
        return [f"{label}: full-cycle energy {simulated:.4g} fJ is not positive"]
    difference = 100 * (written - simulated) / simulated
    if abs(difference) > limit:
        return [f"{label}: rise plus fall energy {written:.4f} fJ against a full cycle of {simulated:.4f} fJ "
                f"({difference:+.2f} %, limit {limit} %)"]
    return []


def confirmed_constraints(spec, figures_by_cell, corner_name):
    """Setup and hold values read back from the library, simulated a few bisection steps either side."""
    from . import constraint, liberty

    values = liberty.constraint_values(spec, figures_by_cell, corner_name)
    problems = []
    for entry in spec["profiles"]["ci"]["confirm_points"]:
        key = (entry["cell"], entry["table"], entry["d_slew"], entry["clk_slew"])
        if key not in values:
            problems.append(f"{corner_name}: the library has no {entry['table']} of {entry['cell']} "
                            f"at ({entry['d_slew']}, {entry['clk_slew']})")
            continue
        found = constraint.confirm(spec, entry["cell"], corner_name, entry["table"], entry["d_slew"],
                                   entry["clk_slew"], values[key])
        problems += [f"{corner_name} {problem}" for problem in found]
    return problems


def quiet_leakage(spec, figures_by_cell, corner_name):
    """A long transient of one listed state per cell against the leakage the library carries: a transparent
    state of a latch or clock gate, or a flip-flop state with CLK low."""
    from . import cells, power
    from .spec import cell as spec_cell, corner as spec_corner

    problems = []
    for entry in spec["profiles"]["ci"]["quiet_states"]:
        cell = spec_cell(spec, entry["cell"])
        settings = power.corner_settings(spec, spec_corner(spec, corner_name), cell)
        states = [state for state in power.leakage_states(cell) if state.when == entry["state"]]
        if len(states) != 1 or not power.quiet_held(cells.logic(cell), states[0]):
            problems.append(f"{cell['name']}: {entry['state']} is not one state with a quiet transient")
            continue
        written = figures_by_cell.get(cell["name"], {}).get(("leakage", entry["state"]))
        if written is None:
            problems.append(f"{cell['name']} {corner_name}: the library has no leakage when {entry['state']}")
            continue
        folder = power.RUNS / "ci" / cell["name"] / corner_name / "quiet"
        quiet, _ = power.run_quiet(spec, cell["name"], corner_name, states[0], folder)
        print(f"quiet leakage {cell['name']} {corner_name} when {entry['state']}: library {written:.2f} pW, "
              f"transient {quiet['first_pw']:.2f} pW")
        problems += [f"{cell['name']} {corner_name} {problem}"
                     for problem in power.quiet_problems(entry["state"], quiet, written, settings)]
    return problems


def corner_simulations(job):
    from . import liberty

    spec, path, corner_name = job
    figures_by_cell = liberty.library_figures(path)
    return (energy_cycles(spec, figures_by_cell, corner_name) + confirmed_constraints(spec, figures_by_cell, corner_name)
            + quiet_leakage(spec, figures_by_cell, corner_name))


def second_simulations(spec, written):
    """Our own second simulation of each figure kind that signoff compares only roughly, against the
    values read back from each written library: energy, setup and hold, and leakage. The libraries
    run side by side."""
    with ProcessPoolExecutor(max_workers=max(len(written), 1)) as pool:
        found = pool.map(corner_simulations, [(spec, path, corner_name) for path, corner_name in written])
        return [problem for problems in found for problem in problems]


def command(args, spec):
    from . import bench, constraint, liberty, nldm, power, ring, sigma, sigma_library, stage_check, synth

    failures = []

    started = time.monotonic()

    def stage(name, problems):
        for problem in problems:
            print(f"FAIL {name}: {problem}")
        print(f"{'FAIL' if problems else 'PASS'} {name} ({time.monotonic() - started:.0f} s into the build)", flush=True)
        failures.extend(f"{name}: {problem}" for problem in problems)

    # KIT
    try:
        kit = kitmodule.Kit.from_spec(spec)
        missing = kit.missing_names(spec["cell"])
        problems = [f"{name} absent from {where}" for name, where in missing]
        problems += [f"{name}: {problem}" for name, problem in kit.pin_problems(spec["cell"])]
        if not problems:
            kitmodule.prepare_all(kit, [cell["name"] for cell in spec["cell"]], kitmodule.BUILD, kitmodule.resistor_floors(spec))
    except kitmodule.KitError as error:
        problems = [str(error)]
    stage("kit", problems)
    if problems:
        return 1

    # RERUNS
    # The nominal, constraint and leakage points each run one at a time, so the three lists run side by side,
    # and beside the ring samples, which spread over every core.
    with ProcessPoolExecutor(max_workers=4) as pool:
        reruns = {name: pool.submit(function, spec) for name, function in
                  (("ring rerun", functools.partial(ring.ci_rerun, profile=args.profile)),
                   ("nominal rerun", nldm.ci_rerun), ("constraint rerun", constraint.ci_rerun),
                   ("leakage rerun", power.ci_rerun))}
        for name, future in reruns.items():
            try:
                stage(name, future.result())
            except Exception as error:  # a crashed rerun fails the build with its message
                stage(name, [f"{type(error).__name__}: {error}"])

    # LIBERTY
    try:
        written = liberty.write_all(spec, args.lib_dir)
        problems = [] if written else ["no library written"]
        for path, corner in zip(written, spec["corner"]):
            print(f"wrote {path}")
            problems += liberty.readback(spec, path, corner["name"])
        stage("liberty", problems)
    except Exception as error:  # a writer crash fails the build with its message
        stage("liberty", [f"{type(error).__name__}: {error}"])
        written = []

    # SIGMA LIBRARY
    try:
        stage("sigma library", sigma_library.build_problems(spec, args.lib_dir))
    except Exception as error:  # a crash of the writer or its checks fails the build with its message
        stage("sigma library", [f"{type(error).__name__}: {error}"])

    # SIGMA STAGE CHECK
    stage("sigma stage check", stage_check.build_problems(spec, args.lib_dir))

    # SECOND SIMULATIONS
    try:
        stage("second simulations", second_simulations(spec, [(path, corner["name"]) for path, corner
                                                              in zip(written, spec["corner"])])
              if written else ["no library to read the values from"])
    except Exception as error:  # a crash of a bench fails the build with its message
        stage("second simulations", [f"{type(error).__name__}: {error}"])

    # FLIP-FLOP BENCH
    stage("flip-flop bench", bench.build_problems(spec, args.profile, args.lib_dir))

    # YOSYS
    stage("yosys", synth.map_all(spec, args.lib_dir))

    # PENDING LIST
    try:
        rows = pending_rows()
        stage("pending list", [f"accuracy check {key} stands on the pending list" for key in accuracy_rows(rows)])
    except (FileNotFoundError, ValueError) as error:
        stage("pending list", [str(error)])
        rows = None

    # SIGMA BENCHES
    # sigma 0 against the written tables, the operating point, the pilot fill, the check points, the ring
    # check and the reruns
    stage("sigma benches", sigma.build_problems(spec, args.profile, rows or []))

    # GATES
    for name, passed, detail in ring.gates(spec, ring.listed_misses(rows) if rows is not None else {}):
        print(f"{'PASS' if passed else 'FAIL'} gate {name}: {detail}")
        if not passed:
            failures.append(f"gate {name}: {detail}")

    # LISTED MISSES LEFT OUT
    if rows is not None:
        root = Path(__file__).resolve().parents[2]
        reports = {str(path.relative_to(root)): path.read_text() for path in sorted((root / "reports").rglob("*.md"))}
        libraries = {str(path): path.read_text() for folder in (Path(args.lib_dir), root / "lib")
                     for path in sorted(folder.glob("*.lib"))}
        stage("listed misses left out", left_out_problems(ring.listed_misses(rows), reports, libraries))

    print(f"opvar build: {len(failures)} failure(s)")
    return 1 if failures else 0

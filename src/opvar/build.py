"""The build: kit check, reruns against the records, Liberty from the records, gates."""

import re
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
                if line.startswith("#") and named.search(line):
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


def command(args, spec):
    from . import liberty, nldm, ring

    failures = []

    def stage(name, problems):
        for problem in problems:
            print(f"FAIL {name}: {problem}")
        print(f"{'FAIL' if problems else 'PASS'} {name}")
        failures.extend(f"{name}: {problem}" for problem in problems)

    # KIT
    try:
        kit = kitmodule.Kit.from_spec(spec)
        missing = kit.missing_names(spec["cell"])
        problems = [f"{name} absent from {where}" for name, where in missing]
        if not problems:
            kitmodule.prepare_all(kit, [cell["name"] for cell in spec["cell"]], kitmodule.BUILD)
    except kitmodule.KitError as error:
        problems = [str(error)]
    stage("kit", problems)
    if problems:
        return 1

    # RERUNS
    stage("ring rerun", ring.ci_rerun(spec, args.profile))
    stage("nominal rerun", nldm.ci_rerun(spec))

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

    # PENDING LIST
    try:
        rows = pending_rows()
        stage("pending list", [f"accuracy check {key} stands on the pending list" for key in accuracy_rows(rows)])
    except (FileNotFoundError, ValueError) as error:
        stage("pending list", [str(error)])
        rows = None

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

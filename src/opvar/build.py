"""The build: kit check, reruns against the records, Liberty from the records, gates."""

import re
import sys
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

    # GATES
    for name, passed, detail in ring.gates(spec):
        print(f"{'PASS' if passed else 'FAIL'} gate {name}: {detail}")
        if not passed:
            failures.append(f"gate {name}: {detail}")

    # PENDING LIST
    try:
        rows = pending_rows()
        stage("pending list", [f"accuracy check {key} stands on the pending list" for key in accuracy_rows(rows)])
    except (FileNotFoundError, ValueError) as error:
        stage("pending list", [str(error)])

    print(f"opvar build: {len(failures)} failure(s)")
    return 1 if failures else 0

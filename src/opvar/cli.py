"""The opvar command."""

import argparse
import importlib
import sys

from . import arguments
from . import spec as specification

# each module registers its own subcommands, and its studies under `opvar study`
MODULES = ["kit", "ring", "runner", "nldm", "constraint", "power", "liberty", "synth", "build", "report", "benchmark", "bench", "sigma", "sigma_half_step", "kit_compare"]


class Parser(argparse.ArgumentParser):
    """A usage error is one line without the usage text."""

    def error(self, message):
        self.exit(arguments.STATUS, f"{self.prog}: {message}\n")


def parser():
    found = Parser(prog="opvar", description=__doc__)
    found.add_argument("--spec", default=str(specification.DEFAULT), help="specification TOML")
    subparsers = found.add_subparsers(dest="command", required=True)
    study = subparsers.add_parser("study", help="long runs whose records are committed under results/")
    studies = study.add_subparsers(dest="study", required=True)
    for name in MODULES:
        module = importlib.import_module(f"opvar.{name}")
        if hasattr(module, "register"):
            module.register(subparsers)
        if hasattr(module, "register_study"):
            module.register_study(studies)
    return found


def main(argv=None):
    args = parser().parse_args(argv)
    prog = " ".join(["opvar", args.command, *filter(None, [getattr(args, key, None) for key in
                                                           ("study", "ring_command", "bench_command", "sigma_command")])])
    try:
        spec = arguments.load(args.spec)
        arguments.check(args, spec)
    except arguments.Refused as refusal:
        print(f"{prog}: {refusal}", file=sys.stderr)
        return arguments.STATUS
    try:
        return args.run(args, spec) or 0
    except KeyboardInterrupt:
        return 130


if __name__ == "__main__":
    sys.exit(main())

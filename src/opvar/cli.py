"""The opvar command."""

import argparse
import importlib
import sys

from . import spec as specification

# each module registers its own subcommands, and its studies under `opvar study`
MODULES = ["kit", "ring", "runner", "nldm", "constraint", "power", "liberty", "synth", "build", "report", "benchmark", "bench", "sigma", "sigma_half_step", "kit_compare"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="opvar", description=__doc__)
    parser.add_argument("--spec", default=str(specification.DEFAULT), help="specification TOML")
    subparsers = parser.add_subparsers(dest="command", required=True)
    study = subparsers.add_parser("study", help="long runs whose records are committed under results/")
    studies = study.add_subparsers(dest="study", required=True)
    for name in MODULES:
        module = importlib.import_module(f"opvar.{name}")
        if hasattr(module, "register"):
            module.register(subparsers)
        if hasattr(module, "register_study"):
            module.register_study(studies)
    args = parser.parse_args(argv)
    spec = specification.load(args.spec)
    try:
        return args.run(args, spec) or 0
    except KeyboardInterrupt:
        return 130


if __name__ == "__main__":
    sys.exit(main())

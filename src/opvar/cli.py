"""The opvar command."""

import argparse
import importlib
import sys

from . import spec as specification

# each module registers its own subcommands
MODULES = ["kit", "ring", "runner", "nldm", "liberty", "build", "report"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="opvar", description=__doc__)
    parser.add_argument("--spec", default=str(specification.DEFAULT), help="specification TOML")
    subparsers = parser.add_subparsers(dest="command", required=True)
    for name in MODULES:
        module = importlib.import_module(f"opvar.{name}")
        register = getattr(module, "register", None)
        if register is not None:
            register(subparsers)
    args = parser.parse_args(argv)
    spec = specification.load(args.spec)
    try:
        return args.run(args, spec) or 0
    except KeyboardInterrupt:
        return 130


if __name__ == "__main__":
    sys.exit(main())

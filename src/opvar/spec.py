"""Specification loading."""

import hashlib
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "spec" / "asap7_seq.toml"


class SpecError(ValueError):
    pass


def load(path=DEFAULT):
    path = Path(path)
    data = tomllib.loads(path.read_text())
    data["_path"] = str(path)
    data["_hash"] = hashlib.sha256(path.read_bytes()).hexdigest()[:16]
    return data


def cell(spec, name):
    for entry in spec["cell"]:
        if entry["name"] == name:
            return entry
    raise SpecError(f"cell {name} is not in the specification ({', '.join(entry['name'] for entry in spec['cell'])})")


def corner(spec, name):
    for entry in spec["corner"]:
        if entry["name"] == name:
            return entry
    raise SpecError(f"corner {name} is not in the specification "
                    f"({', '.join(entry['name'] for entry in spec['corner'])})")

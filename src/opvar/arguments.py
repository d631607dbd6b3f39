"""Command-line arguments held against the specification before a command simulates or writes anything."""

import tomllib
from pathlib import Path

from . import spec as specification

STATUS = 2                         # argparse's status for a usage error
SECTIONS = ("seed", "kit", "corner", "cell", "nominal", "constraints", "pulse_check", "leakage", "bench", "sigma", "yosys",
            "liberty", "ring", "benchmark", "sampling", "limits", "profiles")


class Refused(Exception):
    """One line that names the argument and what the specification allows."""


# SPECIFICATION FILE
def load(path):
    try:
        spec = specification.load(path)
    except FileNotFoundError:
        raise Refused(f"--spec {path}: no such file") from None
    except IsADirectoryError:
        raise Refused(f"--spec {path}: a folder, not a specification file") from None
    except OSError as error:
        raise Refused(f"--spec {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise Refused(f"--spec {path}: not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise Refused(f"--spec {path}: not TOML ({error})") from None
    missing = [name for name in SECTIONS if name not in spec]
    if missing:
        raise Refused(f"--spec {path}: no {', '.join(name if name == 'seed' else f'[{name}]' for name in missing)}")
    return spec


def section(spec, *keys):
    """A value of the specification; a missing key is a refusal of the file, not a traceback."""
    value = spec
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            table = f"[{'.'.join(keys[:-1])}] {keys[-1]}" if len(keys) > 1 else f"[{keys[0]}]"
            raise Refused(f"--spec {spec.get('_path', '')}: no {table}")
        value = value[key]
    return value


# NAMES
def listed(names):
    return ", ".join(str(name) for name in names) or "none"


def one_of(argument, value, allowed, where):
    if value not in allowed:
        raise Refused(f"{argument} {value}: not in {where} ({listed(allowed)})")
    return value


def cell(spec, value, allowed=None, where="the specification", argument="--cell"):
    names = [entry["name"] for entry in section(spec, "cell")]
    return one_of(argument, value, names if allowed is None else [name for name in allowed], where)


def corner(spec, value, argument="--corner"):
    return one_of(argument, value, [entry["name"] for entry in section(spec, "corner")], "the specification")


def level(spec, value, argument="--sigma", text=None):
    """A sigma of L among the levels of [sampling]; text is the argument as given when it holds more."""
    levels = section(spec, "sampling", "sigma_levels_nm")
    shown = f"{', '.join(f'{level:g}' for level in levels)} nm"
    given = f"{argument} {text if text is not None else f'{value:g}'}"
    if value < 0:
        raise Refused(f"{given}: sigma {value:g} nm is negative; the levels of [sampling] are {shown}")
    if value not in levels:
        raise Refused(f"{given}: sigma {value:g} nm is not a level of [sampling] ({shown})")
    return value


def at_least(argument, value, least, what):
    if value is not None and value < least:
        raise Refused(f"{argument} {value}: below {least}, the least {what}")
    return value


def held(argument, value, validate, *parameters):
    """Run one of the specification's own validators; its refusal names this argument."""
    try:
        return validate(*parameters)
    except ValueError as error:  # SpecError too
        raise Refused(f"{argument} {value}: {error}") from None


def existing(argument, value, kind="file"):
    path = Path(value)
    if not (path.is_file() if kind == "file" else path.is_dir()):
        raise Refused(f"{argument} {value}: no such {kind}")
    return path


# ARGUMENTS EVERY COMMAND READS THE SAME WAY
def common(args, spec):
    if getattr(args, "corner", None) is not None:
        corner(spec, args.corner)
    if getattr(args, "profile", None) is not None:
        one_of("--profile", args.profile, list(section(spec, "profiles")), "[profiles]")
    at_least("--jobs", getattr(args, "jobs", None), 1, "worker count")
    at_least("--samples", getattr(args, "samples", None), 1, "sample count")
    at_least("--sample", getattr(args, "sample", None), 0, "sample index")
    if getattr(args, "step_scale", None) is not None and not args.step_scale > 0:
        raise Refused(f"--step-scale {args.step_scale:g}: a step scale must be above 0")


def check(args, spec):
    """Every refusal before the command runs: the common arguments, then the command's own."""
    common(args, spec)
    own = getattr(args, "refuse", None)
    if own is not None:
        own(args, spec)

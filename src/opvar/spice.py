"""ngspice runs and the parsing of what they print."""

import os
import re
import subprocess
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class ToolFailure(RuntimeError):
    """ngspice or its output failed in a way the deck must never produce."""


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


RESULT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+tran\s+(\w+)\s.*failed", re.I)


def parse_results(text, expected):
    """Read `name = value` lines; every expected name must appear once with a number.

    A measurement that ngspice could not make prints 'failed'; that raises
    with the name, as does a missing or garbled line.
    """
    values = {}
    for line in text.splitlines():
        failed = FAILED.match(line)
        if failed and failed.group(1).lower() in expected:
            raise ToolFailure(f"measurement {failed.group(1).lower()} failed")
        match = RESULT.match(line)
        if not match:
            continue
        name, raw = match.group(1).lower(), match.group(2)
        if name not in expected:
            continue
        if name in values:
            raise ToolFailure(f"{name} printed twice")
        if raw.lower().startswith("failed"):
            raise ToolFailure(f"measurement {name} failed")
        try:
            values[name] = spice_number(raw)
        except ValueError:
            raise ToolFailure(f"{name} has no number: {line.strip()!r}") from None
    missing = [name for name in expected if name not in values]
    if missing:
        raise ToolFailure(f"missing measurement {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return values


def spiceinit(osdi):
    return f"set num_threads=1\nset ngbehavior=hsa\nosdi {osdi}\n"


def execute(deck_text, folder, osdi, name="deck.sp"):
    """Run one deck in batch mode in its own folder and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    (folder / name).write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=env)
    output = proc.stdout + proc.stderr
    if proc.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise ToolFailure(f"ngspice exited {proc.returncode} in {folder}:\n{tail}")
    return output


def run(deck_text, folder, osdi, name="deck.sp"):
    """Run a deck in which every error line, a failed measurement too, is a tool failure."""
    output = execute(deck_text, folder, osdi, name)
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.I) and "no error" not in line.lower():
            raise ToolFailure(f"ngspice error in {folder}: {line.strip()}")
    return output


def versions(osdi):
    """ngspice and OSDI versions that go into every record."""
    proc = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", proc.stdout)
    if not match:
        raise ToolFailure("ngspice -v printed no version")
    import hashlib
    digest = hashlib.sha256(Path(osdi).read_bytes()).hexdigest()[:12]
    return {"ngspice": match.group(1), "osdi": f"bsimcmg.osdi sha256:{digest}"}

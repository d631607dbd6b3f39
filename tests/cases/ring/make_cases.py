"""Regenerates the recorded ngspice outputs of the REF and ICGx1 rings used by tests/test_ring.py.

Run from the project root after `opvar kit`: build/venv/bin/python tests/cases/ring/make_cases.py [NAME...]
With names, only those outputs are recorded again.
"""

import shutil
import sys
from pathlib import Path

from opvar import ring, spice
from opvar import spec as specification
from opvar.kit import expand

HERE = Path(__file__).parent
SHARD = ring.Shard("REF", "tt_0p50v_25c", 0.0)
SHORT_SETTING = 3
SHORT_MARGIN = 0.9                 # the launch and skipped laps fit, the measured lap does not
GATE = ring.Shard("ICGx1_ASAP7_75t_R", "tt_0p50v_25c", 0.0)
GATE_SETTING = 0


def without_phase1(deck, shard):
    """The deck with every input released at 0 instead of t1, so no CLK is held low while the
    enable latches load."""
    t1 = f"{ring.timing(SPEC, shard.ring_type, shard.corner)['t1']:.6e}"
    held = f"[ 1 0 {t1} 1e-12"
    if held not in deck:
        raise SystemExit(f"no release at t1 = {t1} in the deck")
    return deck.replace(held, "[ 1 0 0 1e-12")


def record(name, deck):
    folder = specification.ROOT / "build" / "runs" / f"cases-{name}"
    try:
        output = spice.execute(deck, folder, str(expand(SPEC["kit"]["osdi"])))
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    (HERE / name).write_text(f"* recorded by tests/cases/ring/make_cases.py\n{output}")
    print(f"wrote {HERE / name}")


SPEC = specification.load()
geometry = ring.Geometry.from_spec(SPEC)
CASES = {
    "ref_tt_0p50v_25c_s0_sample0.out": lambda: ring.build_deck(SPEC, SHARD, 0, geometry)[0],
    "ref_tt_0p50v_25c_s0_sample0_short.out":
        lambda: ring.build_deck(SPEC, SHARD, 0, geometry, only=[SHORT_SETTING], margin=SHORT_MARGIN)[0],
    "ref_tt_0p50v_25c_s0_sample0_long.out":
        lambda: ring.build_deck(SPEC, SHARD, 0, geometry, only=[SHORT_SETTING],
                                margin=SPEC["ring"]["long_stop_margin"])[0],
    "icgx1_tt_0p50v_25c_s0_sample0.out": lambda: ring.build_deck(SPEC, GATE, 0, geometry)[0],
    "icgx1_tt_0p50v_25c_s0_sample0_setting0.out": lambda: ring.build_deck(SPEC, GATE, 0, geometry, only=[GATE_SETTING])[0],
    "icgx1_tt_0p50v_25c_s0_sample0_setting0_no_phase1.out":
        lambda: without_phase1(ring.build_deck(SPEC, GATE, 0, geometry, only=[GATE_SETTING],
                                               margin=SPEC["ring"]["long_stop_margin"])[0], GATE),
}
unknown = [name for name in sys.argv[1:] if name not in CASES]
if unknown:
    raise SystemExit(f"no case named {', '.join(unknown)}")
for name in sys.argv[1:] or CASES:
    record(name, CASES[name]())
sys.exit(0)

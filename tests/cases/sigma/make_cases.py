"""Regenerates the recorded ngspice outputs of the sigma bench and the operating point used by
tests/test_sigma.py.

Run from the project root after `opvar kit`: build/venv/bin/python tests/cases/sigma/make_cases.py [NAME...]
With names, only those outputs are recorded again.
"""

import shutil
import sys
from pathlib import Path

from opvar import liberty, ring, sigma, spice
from opvar import spec as specification
from opvar.kit import expand

HERE = Path(__file__).parent
SPEC = specification.load()
GATE = sigma.Shard("ICGx3_ASAP7_75t_R", "clk_gclk", "tt_0p50v_25c", 1.8)
POINTS = ["1_1", "op"]
OPERATING = "DHLx1_ASAP7_75t_R"


def gate_deck(enable="0.5"):
    """Sample 0 of the ICGx3 study at two points; with enable 0 the enable latch never opens the gate."""
    chosen = [point for point in sigma.points(SPEC, GATE) if point.name in POINTS]
    deck = sigma.build_deck(SPEC, GATE, 0, chosen)[0]
    line = "Vena ena 0 0.5\n"
    if line not in deck:
        raise SystemExit("no ENA source at VDD in the deck")
    return deck.replace(line, f"Vena ena 0 {enable}\n")


def operating_deck():
    header = liberty.kit_header(SPEC)
    probe = {"element": 0, "lower": header["slew_lower_threshold_pct_rise"] / 100,
             "upper": header["slew_upper_threshold_pct_rise"] / 100}
    geometry = ring.Geometry.from_spec(SPEC)
    return ring.build_deck(SPEC, ring.Shard(OPERATING, "tt_0p50v_25c", 0.0), 0, geometry,
                           only=sigma.operating_settings(geometry), probe=probe)[0]


def record(name, deck):
    folder = specification.ROOT / "build" / "runs" / f"cases-{name}"
    try:
        output = spice.execute(deck, folder, str(expand(SPEC["kit"]["osdi"])))
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    (HERE / name).write_text(f"* recorded by tests/cases/sigma/make_cases.py\n{output}")
    print(f"wrote {HERE / name}")


CASES = {
    "icgx3_s1p8_sample0.out": gate_deck,
    "icgx3_s1p8_sample0_ena_low.out": lambda: gate_deck("0"),
    "dhlx1_operating_point.out": operating_deck,
}
unknown = [name for name in sys.argv[1:] if name not in CASES]
if unknown:
    raise SystemExit(f"no case named {', '.join(unknown)}")
for name, deck in CASES.items():
    if not sys.argv[1:] or name in sys.argv[1:]:
        record(name, deck())

import pytest

from opvar import spice
from setup_decks import run_case, written_setup

CELL = "DFFHQNx2_ASAP7_75t_R"
CLK_HALF_PS = 5201.0               # 50 % of the measured CLK ramp in the deck
D_RAMP_PS = 800.0                  # 0 to 100 % of a 640 ps 10 to 90 % slew


def settled_capture(spec, setup_ps, folder):
    """CLK to QN of the capture at setup_ps and of the reference, QN at the stop, in V and ps."""
    start = CLK_HALF_PS - setup_ps - D_RAMP_PS / 2
    output, values = run_case(spec, "settled_setup.sp", CELL, folder, ["stored", "qn_end", "qn_low", "reference"],
                              setup=f"{setup_ps:g}", start=f"{start:.4f}", end=f"{start + D_RAMP_PS:.4f}")
    if values["stored"] < 0.45:
        raise spice.ToolFailure(f"QN at {values['stored']:.3f} V before the event, not the stored 0")
    delay = None
    if values["qn_low"] < 0.25:
        delay = spice.parse_results(output, ["delay"])["delay"] / 1e-12
    return delay, values["reference"] / 1e-12, values["qn_end"]


@pytest.mark.spice
def test_written_setup_captures_with_d_settled_low(spec, tmp_path):
    """The library's DFFHQNx2 setup at (640, 640) ps must hold for a D that was low through an earlier
    CLK pulse, not only for the bench history that moved D shortly before."""
    setup = written_setup(spec, CELL, "D_setup_rise", 3, 3)
    delay, reference, end = settled_capture(spec, setup, tmp_path)
    assert delay is not None, f"QN never fell with D {setup:g} ps ahead of CLK"
    assert delay <= 1.10 * reference, f"CLK to QN {delay:.1f} ps against the reference {reference:.1f} ps"
    assert end <= 0.05


@pytest.mark.spice
def test_settled_deck_tells_a_short_setup_from_a_long_one(spec, tmp_path):
    """The same deck fails with D 20 ps ahead and passes with D 100 ps ahead."""
    short, reference, _ = settled_capture(spec, 20.0, tmp_path / "short")
    assert short is None or short > 1.10 * reference
    long, reference, end = settled_capture(spec, 100.0, tmp_path / "long")
    assert long is not None and long <= 1.10 * reference and end <= 0.05

import pytest

from opvar import spice
from setup_decks import run_case, written_setup

CELL = "DLLx2_ASAP7_75t_R"
CLK_HALF_PS = 2400.0               # 50 % of the closing CLK ramp in the deck
D_RAMP_PS = 12.5                   # 0 to 100 % of a 10 ps 10 to 90 % slew


def transparent_capture(spec, setup_ps, folder):
    """D to Q of the event at setup_ps and of the reference in ps, and Q at the stop in V."""
    start = CLK_HALF_PS - setup_ps - D_RAMP_PS / 2
    output, values = run_case(spec, "transparent_setup.sp", CELL, folder, ["stored", "q_end", "q_high", "reference"],
                              setup=f"{setup_ps:g}", start=f"{start:.4f}", end=f"{start + D_RAMP_PS:.4f}")
    if values["stored"] > 0.05:
        raise spice.ToolFailure(f"Q at {values['stored']:.3f} V before the event, not the stored 0")
    delay = None
    if values["q_high"] > 0.25:
        delay = spice.parse_results(output, ["delay"])["delay"] / 1e-12
    return delay, values["reference"] / 1e-12, values["q_end"]


@pytest.mark.spice
def test_written_setup_captures_in_a_latch_transparent_from_the_operating_point(spec, tmp_path):
    """The library's DLLx2 setup with D rising at (10, 640) ps must hold for a latch that has been
    transparent since the operating point, not only for one opened shortly before the event."""
    setup = written_setup(spec, CELL, "setup_rise", 0, 3)
    delay, reference, end = transparent_capture(spec, setup, tmp_path)
    assert delay is not None, f"Q never rose with D {setup:g} ps ahead of CLK"
    assert delay <= 1.10 * reference, f"D to Q {delay:.2f} ps against the reference {reference:.2f} ps"
    assert end >= 0.45


@pytest.mark.spice
def test_transparent_deck_tells_a_short_setup_from_a_long_one(spec, tmp_path):
    """The same deck fails with D 20 ps ahead and passes with D 300 ps ahead."""
    short, reference, _ = transparent_capture(spec, 20.0, tmp_path / "short")
    assert short is None or short > 1.10 * reference
    long, reference, end = transparent_capture(spec, 300.0, tmp_path / "long")
    assert long is not None and long <= 1.10 * reference and end >= 0.45

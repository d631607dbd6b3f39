import re
import shutil

import pytest

from opvar import pulse_check, spice
from opvar import spec as specification
from opvar.nldm import PS
from waves import crossings

SPEC = specification.load()
ICG = "ICGx1_ASAP7_75t_R"
CORNER = "tt_0p50v_25c"
LIBRARY = specification.ROOT / "lib" / "opvar_asap7sc7p5t_SEQ_RVT_TT_0p50v_25c.lib"
VDD = 0.5
STEP = 2 * PS


def measured(width, ramp_rise=12.5, ramp_fall=12.5, direction=1):
    return pulse_check.timing(width, ramp_rise * PS, ramp_fall * PS, 0.5, 0.5, 500 * PS, 400 * PS, 500 * PS, VDD, STEP,
                              direction)


# WAVEFORM
def test_a_wide_pulse_is_the_width_between_its_half_points():
    times = measured(30.0)
    rise, fall = crossings(times["corners"][-4:], VDD / 2)
    assert (fall - rise) / PS == pytest.approx(30.0) and times["width"] == pytest.approx(30.0)
    assert max(level for _, level in times["corners"][-4:]) == VDD
    assert times["threshold"] == pytest.approx(rise)


def test_a_pulse_narrower_than_its_edges_peaks_where_they_meet():
    # hand calculation: 12.5 ps edges and 5 ps between the half points meet 8.75 ps after the rise
    # starts, at 8.75 / 12.5 = 0.7 of VDD
    times = measured(5.0)
    start, peak, end = times["corners"][-3:]
    assert (peak[0] - start[0]) / PS == pytest.approx(8.75) and peak[1] == pytest.approx(0.7 * VDD)
    assert (end[0] - start[0]) / PS == pytest.approx(5.0 + 12.5)
    rise, fall = crossings([start, peak, end], VDD / 2)
    assert (fall - rise) / PS == pytest.approx(5.0)


def test_unequal_edges_keep_the_width_between_the_half_points():
    for ramps in ((10.0, 20.0), (20.0, 10.0)):
        times = measured(30.0, *ramps)
        rise, fall = crossings(times["corners"][-4:], VDD / 2)
        assert (fall - rise) / PS == pytest.approx(30.0)


def test_a_pulse_that_never_leaves_zero_is_refused():
    with pytest.raises(ValueError, match="never leaves 0 V"):
        measured(-13.0)


def test_every_corner_and_the_stop_lie_off_the_step_grid():
    for width in [30.0 + 0.01 * i for i in range(200)]:
        times = measured(width)
        for time, _ in times["corners"][1:] + [(times["stop"], 0.0)]:
            assert not pulse_check.on_grid(time, STEP), (width, time / PS)
        moves = (times["width"] - width) / 0.2
        assert moves == pytest.approx(round(moves)) and round(moves) in (0, 1, 2)


@pytest.mark.parametrize("direction", [1, -1])
def test_a_fall_on_the_grid_is_moved_a_tenth_of_a_step_either_way(direction):
    fraction = (measured(30.0)["corners"][-2][0] / STEP) % 1
    on = 30.0 + (1 - fraction) * STEP / PS
    assert pulse_check.on_grid(measured(30.0)["corners"][-2][0] + (on - 30.0) * PS, STEP)
    moved = measured(on, direction=direction)
    assert moved["width"] == pytest.approx(on + direction * 0.2)
    assert not pulse_check.on_grid(moved["corners"][-2][0], STEP)


# VERDICTS
def found(**changes):
    values = dict(before=0.01, long_cross=600 * PS, pulse_cross=2000 * PS, peak=0.49)
    values.update(changes)
    times = dict(long_threshold=550 * PS, threshold=1950 * PS, width=30.0)
    settings = dict(vdd=VDD, end_share=0.1, push_out=0.1)
    return pulse_check.judge(values, times, settings, "case")


def test_a_pulse_passes_within_the_push_out_and_at_full_swing():
    assert found().passes and found().delay == pytest.approx(50.0) and found().reference == pytest.approx(50.0)
    assert found(pulse_cross=2004.99 * PS).passes
    assert not found(pulse_cross=2005.01 * PS).passes
    assert found(peak=0.4501).passes
    assert not found(peak=0.4499).passes
    assert not found(pulse_cross=None).passes


def test_gclk_high_before_the_pulse_is_a_tool_failure():
    with pytest.raises(spice.ToolFailure, match="before the pulse, not low"):
        found(before=0.051)
    assert found(before=0.049).passes


def result(passes):
    return pulse_check.Result(30.0, 0.49 if passes else 0.2, 50.0 if passes else None, 50.0, passes)


@pytest.mark.parametrize("written, narrow, words", [
    (True, False, []),
    (False, False, ["a CLK high pulse of the written 30.00 ps does not pass"]),
    (True, True, ["80% of the written 30.00 ps, passes to GCLK too"]),
    (False, True, ["does not pass", "passes to GCLK too"]),
])
def test_the_written_width_must_pass_and_the_narrow_one_fail(written, narrow, words):
    pulses = [pulse_check.Pulse(ICG, CORNER, "x.lib", 10.0, 30.0, share) for share in (1.0, 0.8)]
    problems, lines = pulse_check.verdicts(pulses, [result(written), result(narrow)])
    assert len(problems) == len(words) and all(word in problem for word, problem in zip(words, problems))
    assert len(lines) == 2


def table(slews, values):
    return {ICG: {("timing", "CLK", "CLK", "min_pulse_width", "rise_constraint", slew, None): value
                  for slew, value in zip(slews, values)}}


@pytest.mark.parametrize("slews", [(10.0, 640.0, 40.0, 160.0), (640.0, 10.0, 160.0, 40.0)])
def test_the_fastest_and_slowest_clk_slews_are_taken_in_either_order(slews):
    spec = dict(SPEC, pulse_check=dict(cells=[ICG], narrow_share=0.8))
    values = [slew / 10 + 1 for slew in slews]
    pulses, problems = pulse_check.pulses(spec, table(slews, values), CORNER, "x.lib")
    assert not problems
    assert [(pulse.slew, pulse.written, pulse.share) for pulse in pulses] == [
        (10.0, 2.0, 1.0), (10.0, 2.0, 0.8), (640.0, 65.0, 1.0), (640.0, 65.0, 0.8)]


def test_a_library_without_the_table_or_the_file_fails(tmp_path):
    spec = dict(SPEC, pulse_check=dict(cells=[ICG], narrow_share=0.8))
    pulses, problems = pulse_check.pulses(spec, table([10.0], [2.0]), CORNER, "x.lib")
    assert not pulses and "no min_pulse_width rise_constraint of CLK" in problems[0]
    pulses, problems = pulse_check.pulses(spec, {}, CORNER, "x.lib")
    assert not pulses and len(problems) == 1
    assert pulse_check.check(spec, [(tmp_path / "none.lib", CORNER)]) == [f"{tmp_path / 'none.lib'} is missing"]


# SIMULATION ON A COPY OF THE LIBRARY
def scaled(tmp_path, factor):
    """The 0.50 V library with ICGx1's high CLK pulse widths multiplied by factor."""
    text = LIBRARY.read_text()
    start = text.index(f"cell ({ICG})")
    group = re.compile(r"(timing_type : min_pulse_width;.*?rise_constraint \(\w+\) \{\s*index_1 \([^)]*\);\s*values \(\")"
                       r"([^\"]*)(\")", re.S)
    match = group.search(text, start)
    values = ", ".join(f"{float(value) * factor:g}" for value in match.group(2).split(","))
    path = tmp_path / LIBRARY.name
    path.write_text(text[:match.start(2)] + values + text[match.end(2):])
    return path


@pytest.fixture(scope="module")
def one_cell():
    return dict(SPEC, pulse_check=dict(SPEC["pulse_check"], cells=[ICG]))


def test_the_written_library_passes(one_cell, tmp_path):
    path = tmp_path / LIBRARY.name
    shutil.copy(LIBRARY, path)
    assert pulse_check.check(one_cell, [(path, CORNER)], jobs=2) == []


def test_halved_widths_fail(one_cell, tmp_path):
    problems = pulse_check.check(one_cell, [(scaled(tmp_path, 0.5), CORNER)], jobs=2)
    assert len(problems) == 2 and all("of the written" in problem and "does not pass" in problem
                                      for problem in problems)


def test_doubled_widths_fail_because_the_narrow_pulse_passes(one_cell, tmp_path):
    problems = pulse_check.check(one_cell, [(scaled(tmp_path, 2.0), CORNER)], jobs=2)
    assert len(problems) == 2 and all("passes to GCLK too" in problem for problem in problems)

import math
import re

import pytest

from opvar import liberty, nldm
from opvar import spec as specification

CELL = "DHLx1_ASAP7_75t_R"
CORNER = "tt_0p70v_25c"
TAU_PS = {"rise": 30.0, "fall": 60.0}
POINT = (3, 3)

# A first-order stand-in for the latch: Q follows D AND CLK with a different time constant per edge.
STAND_IN = """\
.subckt DHLx1_ASAP7_75t_R VSS VDD CLK D Q
BQ VSS Q I = (v(D)*v(CLK)/{vdd} - v(Q)) * (v(D)*v(CLK)/{vdd} > v(Q) ? {rise} : {fall})
.ends
"""


def ramp_response(s, ramp, tau):
    """Unit first-order response to a 0 to 1 ramp of length ramp, at time s after the ramp starts."""
    if s <= ramp:
        return (s - tau * (1 - math.exp(-s / tau))) / ramp
    at_end = (ramp - tau * (1 - math.exp(-ramp / tau))) / ramp
    return 1 - (1 - at_end) * math.exp(-(s - ramp) / tau)


def crossing(level, ramp, tau):
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_response(middle, ramp, tau) < level else (low, middle)
    return (low + high) / 2


def expected(spec, edge):
    header = liberty.kit_header(spec)
    corner = specification.corner(spec, CORNER)
    slew = corner["slew_index_ps"][POINT[0]]
    span = (header[f"slew_upper_threshold_pct_{edge}"] - header[f"slew_lower_threshold_pct_{edge}"]) / 100
    ramp = slew / span
    tau = TAU_PS[edge]
    lower = header[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = header[f"slew_upper_threshold_pct_{edge}"] / 100
    if edge == "fall":
        lower, upper = 1 - upper, 1 - lower
    middle = header[f"output_threshold_pct_{edge}"] / 100
    if edge == "fall":
        middle = 1 - middle
    delay = crossing(middle, ramp, tau) - ramp * header[f"input_threshold_pct_{edge}"] / 100
    return delay, crossing(upper, ramp, tau) - crossing(lower, ramp, tau)


def test_hand_calculation_tells_the_edges_apart():
    spec = specification.load()
    rise, fall = expected(spec, "rise"), expected(spec, "fall")
    assert fall[0] > 1.5 * rise[0] and fall[1] > 1.5 * rise[1]


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bench_against_first_order_response(edge, tmp_path, monkeypatch):
    spec = specification.load()
    corner = specification.corner(spec, CORNER)
    load = corner["load_index_ff"][POINT[1]] * nldm.FF
    conductance = {key: load / (value * nldm.PS) for key, value in TAU_PS.items()}
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / f"{CELL}.sp").write_text(STAND_IN.format(vdd=corner["vdd"], **conductance))
    monkeypatch.setattr(nldm, "KIT_DIR", tmp_path / "kit")

    rows, _ = nldm.run_arc(spec, CELL, CORNER, f"d_q_{edge}", [POINT], tmp_path / "run")
    delay, transition = expected(spec, edge)
    assert rows[0]["delay_ps"] == pytest.approx(delay, rel=0.002)
    assert rows[0]["transition_ps"] == pytest.approx(transition, rel=0.002)


@pytest.mark.spice
def test_charge_over_swing_of_known_capacitors(tmp_path, monkeypatch):
    spec = specification.load()
    capacitance = {"CLK": 0.3, "D": 0.5}
    netlist = STAND_IN.format(vdd=1, rise=1e-4, fall=1e-4).replace(
        ".ends", "".join(f"C{pin} {pin} VSS {value}f\n" for pin, value in capacitance.items()) + ".ends")
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / f"{CELL}.sp").write_text(netlist)
    monkeypatch.setattr(nldm, "KIT_DIR", tmp_path / "kit")

    for pin, value in capacitance.items():
        rows, _ = nldm.run_capacitance(spec, CELL, CORNER, pin, tmp_path / pin)
        assert len(rows) == 4
        for row in rows:
            assert row["capacitance_ff"] == pytest.approx(value, rel=0.002), row


# A stand-in that charges Q from VDD and discharges it into VSS, with an internal
# capacitance on Q: rising, the supply gives (C_load + C_internal) V^2; falling, nothing.
# RHOLD gives the operating point a path at Q where both sources carry no current.
SUPPLIED_STAND_IN = """\
.subckt DHLx1_ASAP7_75t_R VSS VDD CLK D Q
BUP VDD Q I = max(v(D)*v(CLK)/{vdd} - v(Q), 0) * {conductance}
BDN Q VSS I = max(v(Q) - v(D)*v(CLK)/{vdd}, 0) * {conductance}
CINT Q VSS {internal}f
RHOLD Q VSS 1T
.ends
"""


INTERNAL_FF = 2.0


@pytest.fixture
def supplied_stand_in(tmp_path, monkeypatch):
    """The specification, with the stand-in in place of the prepared DHLx1."""
    spec = specification.load()
    corner = specification.corner(spec, CORNER)
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / f"{CELL}.sp").write_text(
        SUPPLIED_STAND_IN.format(vdd=corner["vdd"], conductance=1e-3, internal=INTERNAL_FF))
    monkeypatch.setattr(nldm, "KIT_DIR", tmp_path / "kit")
    return spec


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_internal_energy_against_hand_calculation(edge, supplied_stand_in, tmp_path):
    vdd = specification.corner(supplied_stand_in, CORNER)["vdd"]
    rows, _ = nldm.run_arc(supplied_stand_in, CELL, CORNER, f"d_q_{edge}", [(0, 6)], tmp_path / "run")
    expected = INTERNAL_FF * vdd ** 2 if edge == "rise" else 0.0
    assert rows[0]["energy_fj"] == pytest.approx(expected, abs=0.01)


@pytest.mark.spice
def test_cycle_energy_against_hand_calculation(supplied_stand_in, tmp_path):
    vdd = specification.corner(supplied_stand_in, CORNER)["vdd"]
    energy = nldm.cycle_energy(supplied_stand_in, CELL, CORNER, (0, 6), tmp_path / "run")
    assert energy == pytest.approx(INTERNAL_FF * vdd ** 2, abs=0.01)


# CLOCK-GATE BENCHES
GATE = "ICGx1_ASAP7_75t_R"


def clock_wave(deck):
    """Time and level pairs of the CLK source of a rendered deck."""
    line = next(line for line in deck.splitlines() if line.startswith("VCLK "))
    words = line.split("PWL(")[1].rstrip(")").split()
    return line, [(float(words[k]) if "{" not in words[k] else None, float(words[k + 1])) for k in range(0, len(words), 2)]


@pytest.mark.parametrize("corner_name", ["tt_0p70v_25c", "tt_0p50v_25c"])
@pytest.mark.parametrize("table", ["clk_gclk_rise", "clk_gclk_fall"])
def test_gate_tables_hold_clock_low_before_the_measured_edge(spec, corner_name, table):
    corner = specification.corner(spec, corner_name)
    deck, _, _ = nldm.arc_deck(spec, GATE, corner, table, [(3, 6)], liberty.kit_header(spec))
    settle = spec["nominal"]["settle_ps"][corner_name] * 1e-12
    _, points = clock_wave(deck)
    assert points[0] == (0.0, 0.0) and points[1] == (pytest.approx(settle), 0.0)
    assert "VENA ena 0 {:g}".format(corner["vdd"]) in deck and "VSE se 0 0" in deck
    measured = re.search(r"meas tran d_3_6 trig v\(clk\) val=\S+ (rise|fall)=1 td=(\S+)", deck)
    assert measured.group(1) == table.split("_")[-1]
    start = float(measured.group(2))
    assert start >= settle
    if table.endswith("fall"):
        # GCLK must have the tail to settle high, at the slowest slew and largest load, before CLK falls
        assert start - settle >= spec["nominal"]["tail_ps"][corner_name] * 1e-12 - 1e-15


@pytest.mark.parametrize("pin, other", [("CLK", "ENA"), ("ENA", "SE"), ("SE", "ENA")])
def test_gate_capacitance_keeps_clock_low_unless_measured(spec, pin, other):
    corner = specification.corner(spec, "tt_0p70v_25c")
    deck, _, altered = nldm.capacitance_deck(spec, GATE, corner, pin, liberty.kit_header(spec))
    assert altered == other
    if pin == "CLK":
        _, points = clock_wave(deck)
        assert points[0] == (0.0, 0.0) and points[1][1] == 0.0 and points[1][0] > 0
    else:
        assert "VCLK clk 0 0" in deck
    assert f"alter v{other.lower()} dc = 0.7" in deck


def test_gate_cycle_starts_with_clock_low(spec):
    corner = specification.corner(spec, "tt_0p50v_25c")
    deck, _, _ = nldm.cycle_deck(spec, GATE, corner, (3, 3), liberty.kit_header(spec))
    _, points = clock_wave(deck)
    assert points[0] == (0.0, 0.0) and points[1] == (pytest.approx(500e-12), 0.0)


# FLIP-FLOP BENCHES
def source_wave(deck, pin):
    line = next(line for line in deck.splitlines() if line.startswith(f"V{pin} "))
    if "PWL(" not in line:
        return [(0.0, float(line.split()[-1]))]
    words = line.split("PWL(")[1].rstrip(")").split()
    return [(float(words[k]) if "{" not in words[k] else None, float(words[k + 1])) for k in range(0, len(words), 2)]


@pytest.mark.parametrize("table, old, new", [("clk_qn_rise", 1, 0), ("clk_qn_fall", 0, 1)])
def test_flip_flop_table_stores_the_old_value_before_the_measured_edge(spec, table, old, new):
    corner = specification.corner(spec, "tt_0p50v_25c")
    deck, _, _ = nldm.arc_deck(spec, "SDFHx1_ASAP7_75t_R", corner, table, [(3, 6)], liberty.kit_header(spec))
    vdd, settle = corner["vdd"], spec["nominal"]["settle_ps"]["tt_0p50v_25c"] * 1e-12
    clock, data, scan_input = source_wave(deck, "CLK"), source_wave(deck, "D"), source_wave(deck, "SI")
    levels = [level for _, level in clock]
    assert levels == [0.0, 0.0, vdd, vdd, 0.0, 0.0, vdd]          # store, release, measured rise
    assert data[0][1] == old * vdd and data[-1][1] == new * vdd
    assert data[-2][0] == pytest.approx(3 * settle) and clock[-2][0] == pytest.approx(4 * settle)
    assert [level for _, level in scan_input] == [vdd - level for _, level in data]
    assert source_wave(deck, "SE") == [(0.0, 0.0)]
    measured = re.search(r"meas tran d_3_6 trig v\(clk\) val=\S+ rise=1 td=(\S+) targ v\(qn\) val=\S+ (rise|fall)=1", deck)
    assert float(measured.group(1)) == pytest.approx(4 * settle) and measured.group(2) == table.split("_")[-1]


@pytest.mark.parametrize("pin, other", [("CLK", "D"), ("D", "CLK"), ("SE", "CLK"), ("SI", "CLK")])
def test_flip_flop_capacitance_holds_the_other_pins(spec, pin, other):
    corner = specification.corner(spec, "tt_0p70v_25c")
    deck, _, altered = nldm.capacitance_deck(spec, "SDFHx1_ASAP7_75t_R", corner, pin, liberty.kit_header(spec))
    assert altered == other and f"alter v{other.lower()} dc = 0.7" in deck
    for held in {"CLK", "D", "SE", "SI"} - {pin, other}:
        assert f"V{held} {held.lower()} 0 0" in deck

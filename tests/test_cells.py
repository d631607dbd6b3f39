import copy

import pytest

from opvar import cells, liberty
from opvar import spec as specification
from opvar.kit import KitError

SPEC = specification.load()
GATE = specification.cell(SPEC, "ICGx1_ASAP7_75t_R")


def test_gate_logic_from_its_entry():
    logic = cells.logic(GATE)
    assert (logic.clock, logic.open_level, logic.data, logic.output) == ("CLK", 0, ("ENA", "SE"), "GCLK")
    assert logic.function == "CLK & IQ" and logic.data_in == "ENA | SE" and logic.enable == "!CLK"


def test_gate_states():
    states = cells.logic(GATE).states()
    assert len(states) == 12 and len({state.when for state in states}) == 12
    for state in states:
        if state.transparent:
            assert state.level("CLK") == 0 and state.level("GCLK") == 0
            assert state.stored == (state.level("ENA") | state.level("SE"))
        else:
            assert state.level("CLK") == 1 and state.level("GCLK") == state.stored
    assert "!CLK & !ENA & !SE & !GCLK" in [state.when for state in states]
    assert "!CLK & !ENA & !SE & GCLK" not in [state.when for state in states]


@pytest.mark.parametrize("name, states", [
    ("DHLx1_ASAP7_75t_R", ["CLK & D & Q", "CLK & !D & !Q", "!CLK & D & Q", "!CLK & D & !Q", "!CLK & !D & Q", "!CLK & !D & !Q"]),
    ("DLLx2_ASAP7_75t_R", ["CLK & D & Q", "CLK & D & !Q", "CLK & !D & Q", "CLK & !D & !Q", "!CLK & D & Q", "!CLK & !D & !Q"]),
])
def test_latch_states_keep_their_order(name, states):
    assert [state.when for state in cells.logic(specification.cell(SPEC, name)).states()] == states


def test_gate_output_follows_clock_and_stored_value():
    logic = cells.logic(GATE)
    assert logic.stored_after({"CLK": 0, "ENA": 0, "SE": 1}, 0) == 1
    assert logic.stored_after({"CLK": 1, "ENA": 0, "SE": 0}, 1) == 1
    assert logic.stored_after({"CLK": 1, "ENA": 1, "SE": 0}, 0) == 0
    assert logic.output_level({"CLK": 1, "ENA": 0, "SE": 0}, 1) == 1
    assert logic.output_level({"CLK": 0, "ENA": 1, "SE": 0}, 1) == 0


@pytest.mark.parametrize("levels", [{"CLK": 0, "ENA": 1}, {"CLK": 0, "ENA": 1, "SE": 0, "TE": 1}, {"CLK": 2, "ENA": 1, "SE": 0}])
def test_missing_unknown_or_garbled_level_fails(levels):
    with pytest.raises(KitError):
        cells.logic(GATE).stored_after(levels, 0)


@pytest.mark.parametrize("change", [
    {"held": {"EN": "VDD", "SE": "VSS"}},
    {"held": {"ENA": "VSS", "SE": "VDD"}},
    {"held": {"ENA": "VDD"}},
    {"test": None},
])
def test_misspelt_or_wrong_gate_entry_fails(change):
    entry = copy.deepcopy(GATE)
    for key, value in change.items():
        if value is None:
            del entry[key]
        else:
            entry[key] = value
    with pytest.raises(KitError):
        cells.logic(entry)


def test_latch_with_two_held_pins_fails():
    entry = dict(specification.cell(SPEC, "DHLx1_ASAP7_75t_R"), held={"CLK": "VDD", "D": "VSS"})
    with pytest.raises(KitError, match="exactly one clock pin"):
        cells.logic(entry)


# LIBERTY DESCRIPTION
def test_statetable_of_the_gate():
    logic = cells.logic(GATE)
    assert liberty.statetable(logic) == [
        'statetable ("CLK ENA SE", "IQ") {',
        '  table : "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N";',
        "}"]
    assert liberty.gating_kind(logic) == "latch_posedge_precontrol"
    assert liberty.check_when(logic, "ENA") == "!SE" and liberty.check_when(logic, "SE") == "!ENA"
    assert liberty.arc_when(logic) == "ENA | SE"


def test_gate_pin_attributes():
    assert [liberty.gate_attribute(GATE, pin) for pin in ("CLK", "ENA", "SE")] == [
        "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin"]


# FLIP-FLOPS
FLOP = specification.cell(SPEC, "DFFHQNx2_ASAP7_75t_R")
SCAN = specification.cell(SPEC, "SDFHx1_ASAP7_75t_R")


def test_flip_flop_logic_from_its_entry():
    flop, scan = cells.logic(FLOP), cells.logic(SCAN)
    assert flop.inputs == ("CLK", "D") and flop.next_state == "D" and flop.function == "IQN"
    assert scan.inputs == ("CLK", "D", "SE", "SI") and scan.next_state == "(D & !SE) | (SI & SE)"
    assert flop.triggered and not flop.gated and not cells.logic(GATE).triggered


@pytest.mark.parametrize("levels, captured", [
    ({"CLK": 0, "D": 1, "SE": 0, "SI": 0}, 1), ({"CLK": 1, "D": 0, "SE": 0, "SI": 1}, 0),
    ({"CLK": 0, "D": 0, "SE": 1, "SI": 1}, 1), ({"CLK": 1, "D": 1, "SE": 1, "SI": 0}, 0),
])
def test_scan_flip_flop_captures_through_its_mux(levels, captured):
    assert cells.logic(SCAN).captured(levels) == captured


def test_flip_flop_states_hold_either_value_at_every_input():
    states = cells.logic(FLOP).states()
    assert [state.when for state in states] == [
        "CLK & D & !QN", "CLK & D & QN", "CLK & !D & !QN", "CLK & !D & QN",
        "!CLK & D & !QN", "!CLK & D & QN", "!CLK & !D & !QN", "!CLK & !D & QN"]
    assert all(state.level("QN") == 1 - state.stored for state in states)
    assert len(cells.logic(SCAN).states()) == 32


@pytest.mark.parametrize("change, message", [
    ({"data": None}, "data pin"), ({"scan_input": None}, "both"), ({"scan_enable": None}, "both"),
])
def test_incomplete_flip_flop_entry_fails(change, message):
    entry = copy.deepcopy(SCAN)
    for key in change:
        del entry[key]
    with pytest.raises(KitError, match=message):
        cells.logic(entry)


def test_flip_flop_levels_must_name_its_pins():
    with pytest.raises(KitError):
        cells.logic(SCAN).captured({"CLK": 0, "D": 1})
    with pytest.raises(KitError):
        cells.logic(FLOP).captured({"CLK": 0, "D": 2})
    with pytest.raises(KitError, match="no data pin"):
        cells.logic(FLOP).side_levels("SE")

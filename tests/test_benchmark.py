import pytest

from opvar import benchmark
from opvar.spice import ToolFailure


def test_largest_change_in_either_order():
    first = {"derived_r0": "72.0", "direct_r0": "72.1", "dut_f3": "50.0", "cpu_s": "100"}
    second = {"derived_r0": "72.3", "direct_r0": "71.6", "dut_f3": "50.1", "cpu_s": "60"}
    assert benchmark.largest_change(first, second) == pytest.approx(0.5)
    assert benchmark.largest_change(second, first) == pytest.approx(0.5)


def test_largest_change_needs_the_same_delays():
    with pytest.raises(ToolFailure, match="same delays"):
        benchmark.largest_change({"derived_r0": "1", "dut_r0": "2"}, {"derived_r0": "1"})
    with pytest.raises(ToolFailure, match="same delays"):
        benchmark.largest_change({"cpu_s": "1"}, {"cpu_s": "2"})


def test_garbled_delay_fails():
    with pytest.raises(ValueError):
        benchmark.largest_change({"derived_r0": "x"}, {"derived_r0": "1"})

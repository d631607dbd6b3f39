import pytest

from opvar.spice import ToolFailure, parse_results, spice_number


@pytest.mark.parametrize("text, value", [("2e-08", 2e-08), ("20n", 2e-08), ("81.0n", 8.1e-08), ("1.5p", 1.5e-12),
                                         ("3meg", 3e6), ("-4.2e-12", -4.2e-12), ("0.0082106f", 8.2106e-18)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n20", "1.2.3", "abc", "--1"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        spice_number(text)


def test_results_read():
    out = "noise\nperiod = 7.640e-10\n h_0 =  3.1e-10 targ= 1 trig= 0\n"
    assert parse_results(out, ["period", "h_0"]) == {"period": 7.64e-10, "h_0": 3.1e-10}


def test_missing_result_fails():
    with pytest.raises(ToolFailure, match="missing measurement h_1"):
        parse_results("h_0 = 1e-10\n", ["h_0", "h_1"])


def test_garbled_result_fails():
    with pytest.raises(ToolFailure, match="h_0 has no number"):
        parse_results("h_0 = 1.0e-1x0\n", ["h_0"])


def test_failed_result_fails():
    with pytest.raises(ToolFailure, match="h_0 failed"):
        parse_results("h_0 = failed\n", ["h_0"])


def test_repeated_result_fails():
    with pytest.raises(ToolFailure, match="printed twice"):
        parse_results("h_0 = 1e-10\nh_0 = 2e-10\n", ["h_0"])


def test_ngspice_failed_meas_line_fails():
    out = " .meas tran h_2 trig v(in_3) val=0.25 rise=3 targ v(in_3) val=0.25 fall=4 failed!\nh_1 = 1e-10\n"
    with pytest.raises(ToolFailure, match="h_2 failed"):
        parse_results(out, ["h_1", "h_2"])

import numpy as np
import pytest

from opvar import stats
from opvar.spice import ToolFailure


def rows(count, seed=7, elements=3):
    rng = np.random.default_rng(seed)
    result = []
    for sample in range(count):
        row = {"sample": str(sample), "outcome": "ok", "detail": ""}
        for e in range(elements):
            for edge, base in (("r", 70.0), ("f", 80.0)):
                direct = base + rng.normal(0, 2.0)
                row[f"direct_{edge}{e}"] = f"{direct:.4f}"
                row[f"derived_{edge}{e}"] = f"{direct + rng.normal(0, 0.1):.4f}"
                row[f"dut_{edge}{e}"] = f"{direct - 20 + rng.normal(0, 0.3):.4f}"
        result.append(row)
    return result


def outcome(sample, kind="no oscillation", elements=3):
    row = {"sample": str(sample), "outcome": kind, "detail": "setting 4: no lap completed by the long stop"}
    row.update({f"{prefix}_{edge}{e}": "" for prefix in ("direct", "derived", "dut") for edge in "rf" for e in range(elements)})
    return row


def test_sigma_interval_against_a_hand_calculation():
    # eleven values 1..11: s = sqrt(110 / 10); chi-square quantiles of 10 degrees of freedom
    # from the printed table are 3.247 (2.5 %) and 20.483 (97.5 %)
    sigma, low, high = stats.sigma_interval(np.arange(1, 12))
    assert sigma == pytest.approx(3.31662, abs=1e-5)
    assert low == pytest.approx(3.31662 * (10 / 20.483) ** 0.5, abs=2e-3)
    assert high == pytest.approx(3.31662 * (10 / 3.247) ** 0.5, abs=2e-3)
    assert low == pytest.approx(2.3174, abs=2e-3) and high == pytest.approx(5.8204, abs=2e-3)


def test_sigma_interval_narrows_as_the_pooled_count_grows():
    values = np.random.default_rng(1).normal(0, 1, 1100)
    sigma, low, high = stats.sigma_interval(values)
    assert 0.95 < (high - low) / (2 * sigma) / 0.0427 < 1.05
    with pytest.raises(ToolFailure, match="two required"):
        stats.sigma_interval([1.0])


def test_circuit_outcome_is_left_out_by_index_and_counted():
    good = rows(8)
    mixed = good[:3] + [outcome(3)] + good[4:]
    figures = stats.cell_statistics(mixed, 3)
    assert figures["outcomes"] == 1 and figures["left_out"] == [3] and figures["samples"] == 7
    alone = stats.cell_statistics(good[:3] + good[4:], 3)
    for key in (("derived", "r"), ("derived", "f"), ("dut", "r"), ("dut", "f")):
        assert figures[key] == alone[key]
    assert figures["dut", "r"]["count"] == 21


def test_outcome_or_missing_row_in_a_pair_leaves_the_sample_out_of_the_shard():
    own, pair = rows(6), rows(6, seed=8)
    pair[4] = outcome(4, "harmonic mode")
    del pair[1]
    figures = stats.cell_statistics(own, 3, paired=[pair])
    assert figures["left_out"] == [4] and figures["outcomes"] == 0 and figures["samples"] == 4
    kept, left = stats.usable(own, pair)
    assert [row["sample"] for row in kept] == ["0", "2", "3", "5"] and left == [4]
    kept, left = stats.usable(pair, own)
    assert [row["sample"] for row in kept] == ["0", "2", "3", "5"] and left == [4]


def test_reference_rows_give_the_derived_delay_alone():
    reference = [{key: value for key, value in row.items() if not key.startswith("dut_")} for row in rows(5)]
    figures = stats.cell_statistics(reference, 3)
    assert ("derived", "r") in figures and ("dut", "r") not in figures


@pytest.mark.parametrize("garble", ["", "nan", "12.x", None])
def test_garbled_delay_in_a_valid_row_fails(garble):
    broken = rows(4)
    if garble is None:
        del broken[2]["dut_f1"]
    else:
        broken[2]["dut_f1"] = garble
    with pytest.raises(ToolFailure, match="sample 2: dut_f1"):
        stats.cell_statistics(broken, 3)


def test_row_without_a_sample_index_fails():
    broken = rows(3)
    del broken[1]["sample"]
    with pytest.raises(ToolFailure, match="no sample index"):
        stats.cell_statistics(broken, 3)


def test_too_few_valid_samples_and_a_non_positive_mean_fail():
    with pytest.raises(ToolFailure, match="1 valid sample"):
        stats.cell_statistics(rows(1) + [outcome(1)], 3)
    with pytest.raises(ToolFailure, match="not positive"):
        stats.spread([-1.0, -2.0, -3.0])


def bench_row(sample, fall, rise, outcome="ok"):
    return {"sample": sample, "outcome": outcome, "fall_delay_ps": fall, "rise_delay_ps": rise}


def test_bench_statistics_against_a_hand_calculation():
    # fall 140, 144, 146: mean 143.333, sigma sqrt((11.111 + 0.444 + 7.111) / 2) = 3.0551, CV 2.1315 %
    # rise 120, 126, 123: mean 123, sigma 3, CV 2.4390 %
    found = stats.bench_statistics([bench_row(0, 140.0, 120.0), bench_row(1, 144.0, 126.0), bench_row(2, 146.0, 123.0)])
    assert found["samples"] == 3 and found["outcomes"] == 0 and found["left_out"] == []
    assert found["fall"]["mean"] == pytest.approx(143.3333, abs=1e-4)
    assert found["fall"]["sigma"] == pytest.approx(3.0551, abs=1e-4)
    assert found["fall"]["cv"] == pytest.approx(2.1315, abs=1e-4)
    assert found["rise"]["sigma"] == pytest.approx(3.0, abs=1e-9)
    assert found["rise"]["cv"] == pytest.approx(2.4390, abs=1e-4)
    assert stats.edge_ratio(found) == pytest.approx(2.1315 / 2.4390, abs=1e-4)


def test_bench_outcome_is_left_out_by_index_and_counted():
    rows_ = [bench_row(0, 140.0, 120.0), bench_row(1, "", "", "no QN edge"), bench_row(2, 144.0, 126.0),
             bench_row(3, 146.0, 123.0)]
    found = stats.bench_statistics(rows_)
    assert found["samples"] == 3 and found["outcomes"] == 1 and found["left_out"] == [1]
    assert found["fall"]["mean"] == pytest.approx(143.3333, abs=1e-4)


@pytest.mark.parametrize("rows_, words", [
    ([bench_row(0, 140.0, 120.0), bench_row(1, "", "", "no QN edge")], "1 valid sample"),
    ([bench_row(0, 140.0, 120.0), bench_row(1, "14O", 126.0)], "fall_delay_ps"),
    ([bench_row(0, 140.0, 120.0), bench_row(1, 144.0, "nan")], "rise_delay_ps"),
    ([bench_row(0, 140.0, 120.0), {"sample": 1, "outcome": "ok", "fall_delay_ps": 144.0}], "rise_delay_ps"),
    ([bench_row(0, -140.0, -120.0), bench_row(1, -144.0, -126.0)], "not positive"),
])
def test_garbled_or_short_bench_rows_fail(rows_, words):
    with pytest.raises(ToolFailure, match=words):
        stats.bench_statistics(rows_)

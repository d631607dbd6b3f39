"""Cell statistics of the ring records: mean, sigma with its interval, CV."""

import math

import numpy as np
from scipy.stats import chi2

from .ring import number
from .spice import ToolFailure

CONFIDENCE = 0.95
QUANTITIES = (("derived", "element, derived"), ("dut", "DUT alone"))


def sample_index(row):
    try:
        return int(row["sample"])
    except (KeyError, TypeError, ValueError):
        raise ToolFailure(f"a row has no sample index: {row!r:.80}") from None


def usable(rows, *paired):
    """The rows of samples valid in this shard and in every pair, and the indices left out.

    A sample is left out by index when it is a circuit outcome in this shard or in any of its
    pairs. A sample that a pair has not reached yet is not common to both and is not counted.
    """
    outcomes = set()
    for group in (rows, *paired):
        for row in group:
            if row.get("outcome") != "ok":
                outcomes.add(sample_index(row))
    present = [{sample_index(row) for row in group} for group in paired]
    kept, left_out = [], set()
    for row in rows:
        index = sample_index(row)
        if any(index not in found for found in present):
            continue
        if index in outcomes:
            left_out.add(index)
        else:
            kept.append(row)
    return kept, sorted(left_out)


def sigma_interval(values, confidence=CONFIDENCE):
    """Two-sided interval of the standard deviation from the chi-square distribution of
    (n - 1) s^2 / sigma^2, for independent normal values."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 2:
        raise ToolFailure(f"{count} value(s) for a sigma interval, two required")
    sigma = float(np.std(values, ddof=1))
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt((count - 1) / chi2.ppf(1 - tail, count - 1))
    high = sigma * math.sqrt((count - 1) / chi2.ppf(tail, count - 1))
    return sigma, low, high


def spread(values):
    """Count, mean, sigma (ddof 1) with its interval, and CV in %."""
    sigma, low, high = sigma_interval(values)
    mean = float(np.mean(values))
    if mean <= 0:
        raise ToolFailure(f"mean delay {mean:.4f} ps is not positive, so a CV means nothing")
    return {"count": len(values), "mean": mean, "sigma": sigma, "low": low, "high": high, "cv": 100 * sigma / mean}


def pooled(rows, prefix, edge, elements):
    return [number(row, f"{prefix}_{edge}{e}") for row in rows for e in range(elements)]


def cell_statistics(rows, elements, paired=()):
    """Per quantity and input edge, the spread pooled over elements and the samples valid in the
    shard and its pairs, with the outcomes of the shard and the indices left out."""
    kept, left_out = usable(rows, *paired)
    if len(kept) < 2:
        raise ToolFailure(f"{len(kept)} valid sample(s) for a cell statistic, two required")
    figures = {"samples": len(kept), "outcomes": sum(1 for row in rows if row.get("outcome") != "ok"),
               "left_out": left_out}
    for prefix, _ in QUANTITIES:
        if f"{prefix}_r0" not in kept[0]:
            continue
        for edge in ("r", "f"):
            figures[prefix, edge] = spread(pooled(kept, prefix, edge, elements))
    return figures


def errors(rows, elements, edge):
    """Derived less direct delay per element of every given row."""
    return [number(row, f"derived_{edge}{e}") - number(row, f"direct_{edge}{e}") for row in rows for e in range(elements)]


def bench_statistics(rows):
    """Per QN edge the spread of the flip-flop bench's CLK to QN delay over the valid samples, with the
    outcomes and the indices left out."""
    kept = [row for row in rows if row.get("outcome") == "ok"]
    if len(kept) < 2:
        raise ToolFailure(f"{len(kept)} valid sample(s) for a bench statistic, two required")
    left_out = sorted(sample_index(row) for row in rows if row.get("outcome") != "ok")
    figures = {"samples": len(kept), "outcomes": len(left_out), "left_out": left_out}
    for edge in ("rise", "fall"):
        figures[edge] = spread([number(row, f"{edge}_delay_ps") for row in kept])
    return figures


def edge_ratio(figures, rise="rise", fall="fall"):
    """CV of the fall edge over that of the rise edge."""
    return figures[fall]["cv"] / figures[rise]["cv"]

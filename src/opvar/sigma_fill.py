"""The sigma fill against the measured sigma at every measured point it does not use."""

import io
import textwrap
from pathlib import Path

import numpy as np

from . import sigma
from . import spec as specification
from .spice import ToolFailure

REPORTS = specification.ROOT / "reports"
SOURCES = {"pilot": "pilot points off the sub-grid", "check": "check points"}


def entry(item, arc, source, edge, quantity, runs):
    measured = item["measured"]
    return dict(item, arc=arc, source=source, edge=edge, quantity=quantity, runs=runs,
                error_pct=100 * item["error"] / measured, limit_pct=100 * item["limit"] / measured)


def pilot_entries(spec, name, level):
    """The chosen fill of each quantity against the pilot's own sigma at every pilot point off the sub-grid."""
    found = sigma.arc_figures(spec, name, "pilot", level)
    table = sigma.pilot_table(spec, found.arc, found.figures, found.nominal)
    runs = found.manifest.get("runs", [])
    entries = []
    for edge in sigma.EDGES:
        for quantity in sigma.QUANTITIES:
            mode, scale = sigma.chosen_fill(spec, quantity)
            entries += [entry(item, name, "pilot", edge, quantity, runs)
                        for item in table[edge, quantity, mode, scale]["errors"]]
    return entries, found


def check_entries(spec, name, level):
    """The fill of the study shard against its bench at the check points."""
    found = sigma.arc_figures(spec, name, "study", level)
    runs = found.manifest.get("runs", [])
    entries = [entry(item, name, "check", item["edge"], item["quantity"], runs)
               for item in sigma.check_point_misses(spec, found.figures, found.nominal)]
    return entries, found


def fill_entries(spec):
    """Every measured point the fill leaves out, on the pilot arcs and on every study arc."""
    level = spec["sigma"]["level_nm"]
    entries, samples = [], {}
    for name in dict.fromkeys(spec["sigma"]["arcs"] + spec["sigma"]["pilot_arcs"]):
        if name in spec["sigma"]["pilot_arcs"]:
            found, figures = pilot_entries(spec, name, level)
            entries += found
            samples[name, "pilot"] = (len(figures.kept), len(figures.left_out))
        if name in spec["sigma"]["arcs"] and sigma.studied(spec, name, io.StringIO()):
            found, figures = check_entries(spec, name, level)
            entries += found
            samples[name, "check"] = (len(figures.kept), len(figures.left_out))
    return entries, samples


def worst(entries):
    """The entry with the largest error in % of the measured sigma, either sign; ties keep the first."""
    if not entries:
        raise ToolFailure("no point to judge")
    return max(entries, key=lambda item: abs(item["error_pct"]))


def summary(entries):
    """Per (arc, source, quantity): the count, the median error and the median of its size in % of the measured
    sigma, the worst entry and how many points lie within their bound."""
    groups = {}
    for item in entries:
        groups.setdefault((item["arc"], item["source"], item["quantity"]), []).append(item)
    found = {}
    for key, group in groups.items():
        errors = [item["error_pct"] for item in group]
        found[key] = {"count": len(group), "median_pct": float(np.median(errors)),
                      "median_size_pct": float(np.median(np.abs(errors))), "worst": worst(group),
                      "within": sum(1 for item in group if abs(item["error"]) <= item["limit"]),
                      "runs": group[0]["runs"]}
    return found


def histograms(entries, path, title):
    """One panel per arc: the delay and slew error of each source, in % of the measured sigma."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    arcs = list(dict.fromkeys(item["arc"] for item in entries))
    if not arcs:
        raise ToolFailure("no fill error to plot")
    columns = 2
    lines = -(-len(arcs) // columns)
    figure, axes = plt.subplots(lines, columns, figsize=(11, 2.8 * lines + 0.8), squeeze=False)
    for axis in axes.flat[len(arcs):]:
        axis.set_visible(False)
    top = max(abs(item["error_pct"]) for item in entries) * 1.1
    bins = np.linspace(-top, top, 41)
    styles = {"pilot": "-", "check": ":"}
    colours = {"delay": "tab:blue", "slew": "tab:orange"}
    for axis, arc in zip(axes.flat, arcs):
        for source in SOURCES:
            for quantity in sigma.QUANTITIES:
                errors = [item["error_pct"] for item in entries
                          if item["arc"] == arc and item["source"] == source and item["quantity"] == quantity]
                if errors:
                    axis.hist(errors, bins=bins, histtype="step", linestyle=styles[source], color=colours[quantity],
                              linewidth=1.4 if source == "check" else 1.0,
                              label=f"{quantity}, {SOURCES[source]} ({len(errors)})")
        axis.axvline(0, color="grey", linewidth=0.6)
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
        axis.set_title(arc, fontsize=8)
        axis.set_xlabel("filled - measured sigma, % of the measured sigma", fontsize=8)
        axis.set_ylabel("count", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
    figure.suptitle("\n".join(textwrap.wrap(title, 130)), fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def write_report(spec, entries, samples, folder):
    corner = specification.corner(spec, spec["sigma"]["corner"])
    sigma_spec = spec["sigma"]
    figures = summary(entries)
    runs = sorted({run for item in entries for run in item["runs"]})
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "sigma_fill_error.png"
    grid = sigma.sub_grid(spec)
    fills = ", ".join(f"{quantity} {' on '.join(sigma.chosen_fill(spec, quantity))} axes"
                      for quantity in sigma.QUANTITIES)

    out = [f"# Sigma fill error at {corner['name']}, {sigma_spec['level_nm']:g} nm", ""]
    out.append(f"Generated by `opvar report` from the records under `results/sigma/`, runs {', '.join(runs)}.")
    out.append("")
    out.append(f"Each table is filled from the bench's sigma on the sub-grid {sigma.grid_label(grid)} ({fills}) and "
               "compared with the measured sigma at every measured point the fill does not use. On the two pilot "
               "arcs these are the pilot points off the sub-grid, whose sigma comes from the pilot's own samples "
               f"and whose bound is {sigma_spec['pilot_share']:g} of the sigma bound. On every study arc they are the "
               f"two check points, bound {sigma_spec['bound_pct']} % or {sigma_spec['bound_ps']} ps. The error is the "
               "filled less the measured sigma, in % of the measured sigma, before the level factor. Both output "
               "edges are counted together. Points are (slew ps, load fF).")
    out.append("")
    body = []
    for (arc, source, quantity), item in figures.items():
        top = item["worst"]
        kept, left_out = samples[arc, source]
        body.append([arc, SOURCES[source], quantity, item["count"], f"{item['median_pct']:+.2f}",
                     f"{item['median_size_pct']:.2f}", f"{top['error_pct']:+.2f}",
                     f"{top['edge']} at {sigma._point_label(corner, '%d_%d' % top['point'])}", f"{top['limit_pct']:.2f}",
                     f"{item['within']} of {item['count']}", f"{kept} ({left_out})", ", ".join(item["runs"])])
    out += [sigma._table(["Arc", "Points", "Quantity", "Count", "Median error (%)", "Median size (%)",
                         "Worst error (%)", "Worst at", "Bound there (%)", "Within the bound", "Samples (left out)",
                         "Runs"], body), ""]
    out.append("The arcs without a study at this level (the latches' CLK to Q and the flip-flops' CLK to QN) have no "
               "fill and are not shown.")
    out += ["", f"![fill error at the points the fill does not use]({image.name})", ""]

    histograms(entries, image, f"Sigma fill against the measured sigma at {corner['name']}, generated by opvar report "
                               f"from results/sigma/, runs {', '.join(runs)}")
    path = folder / "sigma_fill.md"
    path.write_text("\n".join(out).rstrip() + "\n")
    return [path, image]


def report(spec, corner_name=None, out_root=None):
    """reports/CORNER/sigma_fill.md and sigma_fill_error.png at the sigma corner."""
    corner_name = corner_name or spec["sigma"]["corner"]
    if corner_name != spec["sigma"]["corner"]:
        return []
    entries, samples = fill_entries(spec)
    return write_report(spec, entries, samples, Path(out_root or REPORTS) / corner_name)

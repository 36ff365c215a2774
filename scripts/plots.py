"""Plots of the design notes from signoff run folders."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike  # noqa: E402
from measure_macro import ACCESS, FIRST_START, SCHEDULES, bit_access  # noqa: E402
from refresh import VALUE  # noqa: E402
from spiceraw import read_raw  # noqa: E402
from strike_curve import read_table  # noqa: E402
from waveform import crossings  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DPI = 100
# the read of word 15 after a read of word 14 in the access schedule
READ_INDEX = 3
HELD_ROWS = {15: "stored 0", 14: "stored 1"}


class PlotError(RuntimeError):
    pass


def run_file(folder, bench, name):
    """The one file of that name below a bench's corner folder of a signoff run."""
    found = sorted(Path(folder).glob(f"spec/{bench}/*/{name}"))
    if len(found) != 1:
        raise PlotError(f"{folder}: {len(found)} files spec/{bench}/*/{name}, expected one")
    return found[0]


def corner_setting(corner_folder, key):
    """A .param or .temp value of the deck or header that signoff wrote for a corner."""
    pattern = r"^\.temp ([-0-9.]+)" if key == "temp" else rf"^\.param {key}=([-0-9.]+)"
    for name in ("run.sp", "header.spice"):
        path = corner_folder / name
        if path.exists():
            found = re.search(pattern, path.read_text(), re.M)
            if found:
                return float(found.group(1))
    raise PlotError(f"{corner_folder}: no {key}")


def corner_label(corner_folder):
    return (f"{corner_folder.name}, {corner_setting(corner_folder, 'vdd'):g} V, "
            f"{corner_setting(corner_folder, 'temp'):g} C")


def with_plain_names(data):
    # ngspice writes vectors made by let under v(...)
    data.update({name[2:-1]: values for name, values in list(data.items())
                 if name.startswith("v(") and name[2:-1] not in data})
    return data


def read_plot(folder, png):
    path = run_file(folder, "access_waves", "access_waves.raw")
    vdd = corner_setting(path.parent, "vdd")
    data = with_plain_names(read_raw(path))
    time = data["time"]
    start = FIRST_START + READ_INDEX * ACCESS
    edge, valid = bit_access(data, SCHEDULES["access"], READ_INDEX, 15, vdd)
    access_ns = (valid - edge) * 1e9

    window = (time >= start - 1e-9) & (time <= start + ACCESS + 1e-9)
    ns = time[window] * 1e9
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 5.6), dpi=DPI)
    panels = [[("clk", "v(clk)")],
              [("wl15", "wl"), ("pre_n", "pre_n"), ("se", "se")],
              [("bl", "bl"), ("blb", "blb")],
              [("dout15", "v(dout15)")]]
    for axis, traces in zip(axes, panels):
        for label, name in traces:
            axis.plot(ns, data[name][window], linewidth=1, label=label)
        axis.set_ylabel("V")
        axis.set_ylim(-0.1 * vdd, 1.15 * vdd)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    for axis in axes:
        axis.axvline(edge * 1e9, color="grey", linewidth=0.8, linestyle=":")
        axis.axvline(valid * 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes[-1].annotate("", xy=(valid * 1e9, 0.5 * vdd), xytext=(edge * 1e9, 0.5 * vdd),
                      arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 0.8})
    axes[-1].text((edge + valid) / 2 * 1e9, 0.62 * vdd, f"access {access_ns:.2f} ns", ha="center", fontsize=7)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"read of word 15, column 15, {corner_label(path.parent)}", fontsize=9)
    save(figure, png)
    print(f"access_ns = {access_ns:.4f}")


def charge_ratio_limit():
    limits = tomllib.loads((ROOT / "signoff" / "loftra.limits.toml").read_text())
    for row in limits["spec"]:
        if row["name"] == "charge_ratio":
            return row["min"]
    raise PlotError("no charge_ratio row in signoff/loftra.limits.toml")


def strike_curve_plot(folder, png):
    path = run_file(folder, "strike_curve", "strike_curve.csv")
    rows = read_table(path)
    curves = {}
    for row in rows:
        curves.setdefault((row["cell"], row["when"]), []).append(row)
    labels = {("cell13t", "before"): "13T, 10 ns before a refresh (extracted)",
              ("cell13t", "after"): "13T, right after a refresh (extracted)",
              ("dice12t", "alone"): "DICE (schematic)"}
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.4), dpi=DPI,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for key, points in sorted(curves.items()):
        points.sort(key=lambda row: row["ratio"])
        ratio = np.array([row["ratio"] for row in points])
        upset = np.array([row["upset_fc"] for row in points])
        held = np.array([row["held_fc"] for row in points])
        line, = upper.plot(ratio, upset, marker="o", markersize=3, linewidth=1, label=labels.get(key, " ".join(key)))
        never = held >= strike.CEILING_FC
        if np.any(never):
            upper.plot(ratio[never], upset[never], marker="^", linestyle="none", color=line.get_color(), markersize=6)
    upper.axhline(strike.CEILING_FC, color="grey", linewidth=0.8, linestyle=":")
    upper.text(1.0, strike.CEILING_FC * 0.8, "never flips", ha="right", fontsize=7, color="grey")
    upper.set_yscale("log")
    upper.set_ylabel("upsetting primary charge (fC)")
    upper.grid(True, which="both", alpha=0.3)
    upper.legend(fontsize=7)

    # the 13T figure at each ratio is the lower of its two strike times, as in strike2
    dice = {row["ratio"]: row["upset_fc"] for row in curves[("dice12t", "alone")]}
    cell = {}
    for when in ("before", "after"):
        for row in curves[("cell13t", when)]:
            cell[row["ratio"]] = min(cell.get(row["ratio"], np.inf), row["upset_fc"])
    # a pair that never flips gives no ratio
    ratios = sorted(ratio for ratio in set(dice) & set(cell)
                    if max(dice[ratio], cell[ratio]) < strike.CEILING_FC)
    lower.plot(ratios, [cell[ratio] / dice[ratio] for ratio in ratios], marker="o", markersize=3, linewidth=1,
               color="black", label="13T over DICE")
    limit = charge_ratio_limit()
    lower.axhline(limit, color="red", linewidth=0.8, linestyle="--", label=f"charge_ratio limit {limit:g}")
    lower.axvline(strike.SECONDARY, color="red", linewidth=0.8, linestyle=":",
                  label=f"secondary {strike.SECONDARY:g} of the limit")
    lower.set_xlabel("secondary charge / primary charge")
    lower.set_ylabel("charge ratio")
    lower.set_ylim(bottom=0)
    lower.grid(True, alpha=0.3)
    lower.legend(fontsize=7)
    upper.set_title(f"13T d then a2, DICE x1 then x4, stored 0, {corner_label(path.parent)}", fontsize=9)
    save(figure, png)
    for ratio in ratios:
        print(f"ratio {ratio:g}: 13T {cell[ratio]:g} fC, DICE {dice[ratio]:g} fC, {cell[ratio] / dice[ratio]:.3f}")


def log_values(path):
    return {name.lower(): float(value) for name, value in VALUE.findall(path.read_text())}


def retention_plot(folder, png):
    path = run_file(folder, "retention", "retention/hold.raw")
    corner = path.parent.parent
    vdd = corner_setting(corner, "vdd")
    data = read_raw(path)
    time = data["time"]
    thresholds = log_values(corner / "thresholds" / "thresholds.log")
    ticks = crossings(time, data["v(tick)"], vdd / 2, "rise")
    if len(ticks) < 2:
        raise PlotError(f"{path}: {len(ticks)} ticks")
    first, last = ticks[-2], ticks[-1]

    figure, axes = plt.subplots(2, 2, sharey=True, figsize=(7.2, 5.2), dpi=DPI,
                                gridspec_kw={"width_ratios": [3, 1]})
    for (whole, zoom), (row, title) in zip(axes, HELD_ROWS.items()):
        cell = f"xmacro.xcolumn15.xcell{row}"
        spans = [(whole, first + 20e-9, last + 20e-9, 1e6), (zoom, last - 5e-9, last + 20e-9, 1e9)]
        for axis, start, stop, scale in spans:
            inside = (time >= start) & (time <= stop)
            for node in ("a1", "a2", "d", "db"):
                name = f"v({cell}.{node})"
                if name in data:
                    axis.plot((time[inside] - last) * scale, data[name][inside], linewidth=1, label=node)
            if row == 15:
                level = data[f"v({cell}.n9)"][inside] + thresholds["vth11"]
                axis.plot((time[inside] - last) * scale, level, color="black", linewidth=0.8, linestyle="--",
                          label="M11 off (n9 + Vth)")
            else:
                axis.axhline(thresholds["gate10"], color="black", linewidth=0.8, linestyle="--",
                             label="M10 off (vdd - |Vth|)")
            axis.grid(True, alpha=0.3)
        whole.set_ylabel(f"{title} (V)")
        whole.set_title(f"word {row}, column 15, {title}: one interval", fontsize=8)
        zoom.set_title("its refresh", fontsize=8)
        zoom.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes[1][0].set_xlabel("time from the last tick (us)")
    axes[1][1].set_xlabel("time from the last tick (ns)")
    figure.suptitle(f"retention at {corner_label(corner)}, interval {(last - first) * 1e6:.1f} us", fontsize=9)
    save(figure, png)
    print(f"interval_us = {(last - first) * 1e6:.3f}")


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)
    size = Path(png).stat().st_size
    print(f"{png}: {size / 1024:.0f} kB")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=("read", "strike-curve", "retention"))
    parser.add_argument("folder", help="signoff run folder (--out)")
    parser.add_argument("png")
    arguments = parser.parse_args()
    plot = {"read": read_plot, "strike-curve": strike_curve_plot, "retention": retention_plot}[arguments.plot]
    try:
        plot(arguments.folder, arguments.png)
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

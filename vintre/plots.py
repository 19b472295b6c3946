"""Plots for the documents: the eye at the slicer input or at the LA input from a lane run, and the offset trim."""

import argparse
import json
from pathlib import Path

import numpy as np

from . import lane_bench, measure


def eye_plot(folder, path, place="slicer"):
    """Both phases' slicer inputs, or the LA input, folded on each slicer's effective sampling instants.

    An effective instant is the clock's crossing plus the aperture. The LA input is shared, so its two
    phases differ only in the instants.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    names = (folder / "lane.dat").read_text().split("\n", 1)[0].split()
    table = np.loadtxt(folder / "lane.dat", skiprows=1)
    column = dict(zip(names, table.T))
    figures = json.loads((folder / "lane.json").read_text())
    time, unit = column["time"], lane_bench.UI
    aperture = figures["aperture_ps"] * 1e-12
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for phase, clock, colour in (("even", "v(xlane.clk0)", "tab:blue"), ("odd", "v(xlane.clk180)", "tab:orange")):
        level = (column[clock].max() + column[clock].min()) / 2
        edges = measure.crossings(time, column[clock], level) + aperture
        edges = edges[(edges > lane_bench.STARTUP) & (edges < time[-1] - unit)]
        nets = ("la_in_p", "la_in_n") if place == "la" else (f"slicer_{phase}_p", f"slicer_{phase}_n")
        differential = column[f"v(xlane.{nets[0]})"] - column[f"v(xlane.{nets[1]})"]
        for edge in edges:
            window = (time >= edge - unit) & (time <= edge + unit)
            axis.plot((time[window] - edge) * 1e12, differential[window] * 1e3, color=colour, lw=0.4, alpha=0.6)
    axis.axvline(0, color="k", lw=0.8)
    axis.set_xlabel("time from the effective sampling instant (ps)")
    label, key = ("LA input", "la_eye") if place == "la" else ("Slicer input", "eye")
    axis.set_ylabel(f"{label} (mV differential)")
    axis.set_title(f"{label}, {figures.get('corner', '')} long channel, eq {figures['eq_code']} phase {figures['pi_code']}: "
                   f"{figures[key + '_mv']:.0f} mV, {figures[key + '_ui']:.2f} UI (schematic)", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def offset_plot(path, png, limit_mv=8.0):
    """Each seed's offset at the slicer input before and after trim, from an offset bench's offset.json."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    data = json.loads(Path(path).read_text())
    seeds = data["seeds"]
    if not seeds:
        raise ValueError(f"{path} holds no seeds")
    number = [seed["seed"] for seed in seeds]
    before = [seed["before_mv"] for seed in seeds]
    after = [seed["after_mv"] for seed in seeds]
    figure, (whole, trimmed) = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=80, gridspec_kw={"width_ratios": (3, 2)})
    for axis in (whole, trimmed):
        axis.axhspan(-limit_mv, limit_mv, color="tab:green", alpha=0.12, lw=0)
        for level in (-limit_mv, limit_mv):
            axis.axhline(level, color="tab:green", lw=0.8, ls="--")
        axis.axhline(0, color="k", lw=0.5)
        axis.set_xlabel("seed")
        axis.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
        axis.grid(alpha=0.3)
    whole.vlines(number, before, after, color="0.6", lw=0.8)
    whole.plot(number, before, "o", mfc="none", color="tab:red", label="before trim")
    whole.plot(number, after, "o", color="tab:blue", ms=4, label="after trim")
    whole.set_ylabel("offset at the slicer input (mV)")
    whole.legend(fontsize=7, loc="upper right")
    trimmed.plot(number, after, "o", color="tab:blue", ms=4)
    trimmed.set_ylim(-1.5 * limit_mv, 1.5 * limit_mv)
    trimmed.text(number[0], limit_mv * 1.08, f"limit \u00b1{limit_mv:g} mV", fontsize=7, color="tab:green")
    trimmed.set_title("after trim", fontsize=8)
    worst_before = max(abs(value) for value in before)
    worst_after = max(abs(value) for value in after)
    figure.suptitle(f"Offset trim, {data.get('corner', '')}, {len(seeds)} seeds: worst {worst_before:.1f} mV before, "
                    f"{worst_after:.2f} mV after (schematic)", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a lane bench's run folder, or an offset bench's offset.json")
    parser.add_argument("png", type=Path)
    parser.add_argument("--at", choices=("slicer", "la"), default="slicer", help="the slicer input or the LA input")
    parser.add_argument("--offset", action="store_true", help="draw each seed's offset before and after trim")
    args = parser.parse_args(argv)
    if args.offset:
        offset_plot(args.run, args.png)
    else:
        eye_plot(args.run, args.png, args.at)


if __name__ == "__main__":
    main()

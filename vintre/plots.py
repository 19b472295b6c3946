"""Plots for the documents: the eye at the slicer input from a lane run."""

import argparse
import json
from pathlib import Path

import numpy as np

from . import lane_bench, measure


def eye_plot(folder, path):
    """Both phases' slicer inputs folded on their own effective sampling instants, the clock's crossing plus the aperture."""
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
        differential = column[f"v(xlane.slicer_{phase}_p)"] - column[f"v(xlane.slicer_{phase}_n)"]
        for edge in edges:
            window = (time >= edge - unit) & (time <= edge + unit)
            axis.plot((time[window] - edge) * 1e12, differential[window] * 1e3, color=colour, lw=0.4, alpha=0.6)
    axis.axvline(0, color="k", lw=0.8)
    axis.set_xlabel("time from the effective sampling instant (ps)")
    axis.set_ylabel("slicer input (mV differential)")
    axis.set_title(f"Slicer input, {figures.get('corner', '')} long channel, eq {figures['eq_code']} phase {figures['pi_code']}: "
                   f"{figures['eye_mv']:.0f} mV, {figures['eye_ui']:.2f} UI (schematic)", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a lane bench's run folder")
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)
    eye_plot(args.run, args.png)


if __name__ == "__main__":
    main()

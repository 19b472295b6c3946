"""Plots for the documents: the eye at the slicer input or at the LA input from a lane run."""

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a lane bench's run folder")
    parser.add_argument("png", type=Path)
    parser.add_argument("--at", choices=("slicer", "la"), default="slicer", help="the slicer input or the LA input")
    args = parser.parse_args(argv)
    eye_plot(args.run, args.png, args.at)


if __name__ == "__main__":
    main()

"""The equaliser's AC response from the pads to the last CTLE stage at one code and corner, printed and drawn."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import channel

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "ctle_ac.sp"
FIGURES = ("dc_gain_db", "gain_8g_db", "boost_8g_db")


def figures(log):
    """The deck's printed figures, every one of them present exactly once."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(values) != 1:
            raise ValueError(f"the run printed {name} {len(values)} times")
        found[name] = float(values[0])
    return found


def response(path):
    """Frequency and gain in dB from the deck's wrdata file."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 100:
        raise ValueError(f"{path} is not a two-column AC sweep")
    return table[:, 0], table[:, 1]


def plot(frequency, gain_db, code, corner, found, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    axis.semilogx(frequency / 1e9, gain_db - gain_db[0], color="k", label=f"equaliser, code {code}")
    for name, colour in (("long", "tab:blue"), ("short", "tab:orange")):
        loss = 20 * np.log10(np.abs(channel.s21(name, frequency)))
        axis.semilogx(frequency / 1e9, loss + gain_db - gain_db[0], color=colour, label=f"{name} channel and equaliser")
    axis.axvline(8, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain over DC (dB)")
    axis.set_title(f"Equaliser at code {code}, {corner}: {found['boost_8g_db']:.2f} dB at 8 GHz, "
                   f"peak at {found['peak_ghz']:.1f} GHz (schematic)", fontsize=9)
    axis.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, help="run folder (default build/runs/ctle_ac/CORNER_codeN)")
    parser.add_argument("--plot", type=Path, help="PNG to draw")
    args = parser.parse_args(argv)
    if not 0 <= args.code <= 15:
        parser.error("the code must be 0 to 15")
    folder = args.out or ROOT / "build" / "runs" / "ctle_ac" / f"{args.corner}_code{args.code}"

    done = subprocess.run([sys.executable, str(ROOT / "tools" / "run_deck.py"), str(DECK), "--corner", args.corner,
                           "--param", f"code={args.code}", "--out", str(folder)], capture_output=True, text=True)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-3000:] + done.stderr)
        return 1
    found = figures(done.stdout)
    frequency, gain_db = response(folder / "ctle_ac.dat")
    found["peak_db"] = gain_db.max()
    found["peak_ghz"] = frequency[gain_db.argmax()] / 1e9

    print(f"equaliser code {args.code} at {args.corner}, pads to the last CTLE stage (schematic)")
    for name in FIGURES + ("peak_db", "peak_ghz"):
        print(f"{name} = {found[name]:.3f}")
    if args.plot:
        plot(frequency, gain_db, args.code, args.corner, found, args.plot)
        print(f"drawn to {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

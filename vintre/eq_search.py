"""Pick the equaliser code from the front end's AC response at every code and the channel's S21.

The front end (termination, three CTLE stages, coupling and one LA with its DAC, loaded by a slicer) is
run in ngspice at the corner. Its response times the channel's gives a pulse response for each code, and
the code whose worst-case eye at the slicer input is largest wins.
"""

import argparse
from pathlib import Path

import numpy as np

from . import channel, spice
from .lane_bench import SWING, UI

ROOT = Path(__file__).resolve().parent.parent
STEP = 20e6
TOP = 32e9


def ac_deck(header, netlist, vdd):
    points = int(round(TOP / STEP))
    lines = ["* vintre front end AC response at every equaliser code", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'lane' / 'la_dac.spice'}",
             "Vsupply vdd 0 {vdd}",
             "Vsourcep sourcep 0 dc {0.72*vdd} ac 0.5", "Vsourcen sourcen 0 dc {0.72*vdd} ac -0.5",
             "Rsourcep sourcep inp 50", "Rsourcen sourcen inn 50",
             "xbias ib1 ib2 ib3 ibla ib5 ibdac ib7 ib8 vdd 0 bias",
             "Cbias5 ib5 0 1f", "Cbias7 ib7 0 1f", "Cbias8 ib8 0 1f",
             "xterm inp inn vcm vdd 0 term",
             "xlow inp inn c1p c1n e0 e1 e2 e3 0 ib1 vdd 0 ctle_low",
             "xhigh1 c1p c1n c2p c2n e0 e1 e2 e3 0 ib2 vdd 0 ctle_high",
             "xhigh2 c2p c2n c3p c3n e0 e1 e2 e3 0 ib3 vdd 0 ctle_high",
             "xcouple c3p c3n lap lan 0 vdd 0 couple",
             "xla lap lan outp outn 0 0 0 0 0 0 0 0 ibla ibdac vdd 0 la_dac",
             "xslicer outp outn 0 decidep deciden vdd 0 strongarm",
             "Cdecidep decidep 0 1f", "Cdeciden deciden 0 1f"]
    lines += [f"Veq{bit} e{bit} 0 0" for bit in range(4)]
    lines += [spice.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames"]
    for code in range(16):
        lines += [f"alter veq{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4)]
        lines += [f"ac lin {points} {STEP:g} {TOP:g}", f"wrdata code{code}.dat real(v(outp)-v(outn)) imag(v(outp)-v(outn))"]
    lines += [f"echo {spice.FINISHED}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_response(path):
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path} is not a table of frequency, real and imaginary parts")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def pulse_eye(frequency, response, amplitude):
    """Worst-case inner eye for NRZ levels of +-amplitude: twice the cursor less the sum of every other tap."""
    time, pulse = channel.pulse_response(frequency, response, width=UI, amplitude=amplitude)
    samples_per_ui = int(round(UI / (time[1] - time[0])))
    best = None
    for start in range(samples_per_ui):
        taps = pulse[start::samples_per_ui]
        main = int(np.argmax(taps))
        eye = 2 * (taps[main] - (np.abs(taps).sum() - abs(taps[main])))
        if best is None or eye > best[0]:
            best = (eye, taps[main])
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.setting("CORNER", "tt"))
    parser.add_argument("--channel", default="long", choices=("short", "long"))
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    folder = args.out or ROOT / "build" / "runs" / "eq_search" / args.corner
    folder, header, netlist, vdd = spice.prepare(folder, args.corner)
    spice.run(ac_deck(header, netlist, vdd), folder, "front_end_ac")

    grid, s21 = channel.load_s21(ROOT / "build" / "channels" / f"{args.channel}.npz")
    kept = grid <= TOP
    results = []
    for code in range(16):
        frequency, front_end = read_response(folder / f"code{code}.dat")
        shaped = np.interp(grid[kept], frequency, front_end.real) + 1j * np.interp(grid[kept], frequency, front_end.imag)
        # the channel's Thevenin voltage is S21 times the far end's open-circuit voltage, and pulse_response halves it
        eye, cursor = pulse_eye(grid[kept], 2 * s21[kept] * shaped, SWING)
        results.append((code, eye, cursor))
        print(f"code {code:2d}: eye estimate {eye * 1e3:7.1f} mV, cursor {cursor * 1e3:6.1f} mV")
    best = max(results, key=lambda row: row[1])
    print(f"eq_code = {best[0]}")
    print(f"eye_estimate_mv = {best[1] * 1e3:.4g}")


if __name__ == "__main__":
    main()

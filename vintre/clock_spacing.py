"""clk180's spacing from clk0 at rest, over fixed seeds of threshold draws on every transistor of the clock path.

The clock path runs from the bench's clock pins through pi, cml2cmos and clkbuf into both StrongARMs, as
the model bench's timing run has it, at one static phase code. The deck is flattened in Python so that every
transistor has a draw of its own (offset_bench's threshold_draw, 10 mV sigma).
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, measure, model, offset_bench, spice

SEEDS = tuple(range(1, 9))
HALF_PERIOD = model.CLOCK_PERIOD / 2
SETTLE = 1.5e-9  # the bias and cml2cmos's coupling nodes start from the operating point, so the first edges are left out
STOP = 2.5e-9
# The slicers' inputs sit at about the LA's output common mode. Their clock load hardly depends on it.
SLICER_COMMON_BELOW_VDD = 0.17


def deck(header, cells_text, vdd, seed, code=0):
    """A flat deck of the clock path at one phase code, and its draws. No seed keeps every threshold nominal."""
    top = blocks.bias_lines(("ib_pi",)) + blocks.clock_lines(vdd)
    top += [f"Vpi{bit} pi{bit} 0 {vdd * ((code >> bit) & 1):.6g}" for bit in range(6)]
    top += ["Vsupply vdd 0 {vdd}", "Vpd pd 0 0",
            "xpi clk_ip clk_in clk_qp clk_qn pi0 pi1 pi2 pi3 pi4 pi5 pi_p pi_n ib_pi vdd 0 pi",
            "xcml pi_p pi_n ib_pi cmos_p cmos_n vdd 0 cml2cmos",
            "xclkbuf cmos_p cmos_n pd clk0 clk180 dclk0 dclk180 vdd 0 clkbuf"]
    top += blocks.wire_loads(("pi_p", "pi_n", "cmos_p", "cmos_n", "clk0", "clk180", "dclk0", "dclk180"))
    top += blocks.slicer_lines(vdd - SLICER_COMMON_BELOW_VDD, vdd) + blocks.demux_lines()
    records = offset_bench.flatten(offset_bench.logical_lines("\n".join(top)),
                                   offset_bench.subcircuits(cells_text))
    flat, draws = offset_bench.write_flat(records, seed)
    title = f"clock spacing, code {code}, " + (f"seed {seed}" if seed is not None else "nominal thresholds")
    lines = [f"* {title}", f".include {header}"] + flat
    lines += [spice.OPTIONS, ".options itl1=500", f".tran 1p {STOP:.4e}", ".control", spice.OPERATING_POINT,
              "set wr_singlescale", "set wr_vecnames",
              "save v(clk0) v(clk180)", "run", "linearize", "wrdata spacing.dat v(clk0) v(clk180)",
              f"echo {spice.FINISHED}", ".endc", ".end"]
    return "\n".join(lines) + "\n", draws


def spacing(time, clk0, clk180, level, start=SETTLE):
    """clk180's rising edges after each of clk0's from start on, less half a period, in seconds.

    Each clk0 edge is paired with the first clk180 edge after it, so an edge missing from either clock shows
    as a spacing near a whole period, never as a pairing that slips by one.
    """
    rising0 = measure.crossings(time, clk0, level)
    rising180 = measure.crossings(time, clk180, level)
    rising0 = rising0[rising0 >= start]
    if len(rising0) < 3:
        raise measure.MeasureError(f"clk0 has {len(rising0)} rising edges after {start * 1e9:g} ns, too few")
    errors = []
    for edge in rising0:
        later = rising180[rising180 > edge]
        if len(later) == 0:
            break
        errors.append(later[0] - edge - HALF_PERIOD)
    if len(errors) < 2:
        raise measure.MeasureError("clk180 has too few rising edges after clk0's")
    return np.array(errors)


def worst(errors):
    """The error farthest from zero, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("no spacing to take the worst of")
    return float(errors[np.argmax(np.abs(errors))])


def run_seed(folder, header, cells_text, vdd, seed, code):
    name = f"seed{seed}" if seed is not None else "nominal"
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True, exist_ok=True)
    text, _ = deck(header, cells_text, vdd, seed, code)
    _, cpu = spice.simulate(text, run_folder, "spacing")
    table = blocks.read_columns(run_folder / "spacing.dat", ("time", "v(clk0)", "v(clk180)"))
    errors = spacing(table["time"], table["v(clk0)"], table["v(clk180)"], vdd / 2)
    return worst(errors), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--header", type=Path, help="a model header in place of the corner's own (the fringe's)")
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    folder = args.out or spice.ROOT / "build" / "runs" / "clock_spacing" / args.corner
    folder, header, netlist, vdd = spice.prepare(folder, args.corner)
    header = args.header.resolve() if args.header else header
    cells_text = netlist.read_text()
    seeds = (None,) + SEEDS
    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda seed: run_seed(folder, header, cells_text, vdd, seed, args.code), seeds))
    except (spice.SimulationError, measure.MeasureError, blocks.BlockError, offset_bench.NetlistError) as error:
        sys.exit(f"clock spacing: {error}")
    for seed, (error, _) in zip(seeds, results):
        print(f"spacing_error_{'nominal' if seed is None else f'seed{seed}'}_ps = {error * 1e12:.3f}")
    print(f"clock_spacing_error_ps = {abs(worst([error for error, _ in results[1:]])) * 1e12:.3f}")
    print(f"cpu_s = {sum(cpu for _, cpu in results):.1f}")


if __name__ == "__main__":
    main()

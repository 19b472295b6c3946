"""The phase-step run: the transistor lane with pi_code walked one code at a time across a quadrant boundary."""

import argparse
import dataclasses
import json
from pathlib import Path

import numpy as np

from . import lane_bench, measure, spice

ROOT = Path(__file__).resolve().parent.parent
CODE_STEP = lane_bench.CLOCK_PERIOD / lane_bench.PHASE_CODES
QUADRANT = lane_bench.PHASE_CODES // 4
WALK = 8

# One step every rx_clk1g cycle, four times as often as the sequencer may, keeps the walk there and back
# within about 300 bit times. The clock path settles within six 8 GHz periods of a step, even at ss_cold.
SPACING = 1e-9

# rx_clk1g rises about 451 ps into every ns at tt at code 60 and about 660 ps in at ss_hot, so these steps
# land after its rising edge, where the logic's output register would move pi_code, and at least one whole
# cycle at rest comes before the first of them at either corner.
FIRST_STEP = 4.47e-9

# The logic's six pi_code outputs reach the lane with their own routing, so each bit's edge is moved by up
# to 5 ps against the others. The interpolator's register must take them as one code.
BIT_SKEW = (0.0, 5e-12, -5e-12, 2.5e-12, -2.5e-12, 1e-12)

# A one-code step moves the clock by at most 1.61 codes (clock_phase.sp at tt), while a glitch across a
# quadrant costs 16 codes and a miscount 64. rx_clk1g's halves differ from each other by 13 to 26 ps at
# rest, so each half is judged against its own value before the first step.
SHORT_MARGIN = 4 * CODE_STEP

# The interpolator's register samples pi_code on rx_clk1g's falling edge, so a step must land well clear
# of it.
FALL_CLEARANCE = 100e-12
FINE_SETTINGS = dataclasses.replace(lane_bench.SETTINGS, max_step=lane_bench.FINE_STEP)


def start_code(code):
    """The walk's start: half a walk below the quadrant boundary nearest the code."""
    boundary = QUADRANT * round(code / QUADRANT)
    return (boundary - WALK // 2) % lane_bench.PHASE_CODES


def walk(start, first=FIRST_STEP, spacing=SPACING, length=WALK):
    """pi_code from start up by length steps, one every spacing, then back down to start."""
    path = [start + index for index in range(length + 1)] + [start + index for index in range(length - 1, -1, -1)]
    path = [code % lane_bench.PHASE_CODES for code in path]
    return [(0.0, path[0])] + [(first + index * spacing, code) for index, code in enumerate(path[1:])]


def stop_time(schedule):
    return schedule[-1][0] + SPACING + 0.1e-9


def clock_cycles(time, clock, vdd, after):
    """Each rx_clk1g cycle from a rising edge after `after` (period, high time, low time, falling edges), and the rising edges."""
    rises = measure.crossings(time, clock, vdd / 2)
    falls = measure.crossings(time, clock, vdd / 2, rising=False)
    rises = rises[rises > after]
    if len(rises) < 2:
        raise measure.MeasureError("rx_clk1g has fewer than two rising edges after start-up")
    cycles = []
    for begin, end in zip(rises, rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        high = inside[0] - begin if len(inside) else np.nan
        low = end - inside[-1] if len(inside) else np.nan
        cycles.append((end - begin, high, low, len(inside)))
    return np.array(cycles), rises


def short_cycles(cycles, rest_high, rest_low, margin=SHORT_MARGIN):
    """Cycles with a half more than margin shorter than that half at rest, or with other than one falling edge."""
    _, high, low, falls = cycles.T
    return int(np.sum((falls != 1) | ~(high >= rest_high - margin) | ~(low >= rest_low - margin)))


def rest_halves(cycles, rises, first_step):
    """The median high and low half of the whole cycles that end before the first step."""
    before = cycles[rises[1:] < first_step]
    if len(before) < 1:
        raise measure.MeasureError("no whole rx_clk1g cycle before the first step")
    return float(np.median(before[:, 1])), float(np.median(before[:, 2]))


def fall_clearance(schedule, time, clock, vdd):
    """The closest any step's mid-edge comes to a falling edge of rx_clk1g."""
    falls = measure.crossings(time, clock, vdd / 2, rising=False)
    if len(falls) < 1:
        raise measure.MeasureError("rx_clk1g has no falling edge")
    middles = np.array([step + lane_bench.CODE_EDGE / 2 for step, _ in schedule[1:]])
    return float(np.min(np.abs(middles[:, None] - falls[None, :])))


def step_delays(schedule, rises):
    """Each step's mid-edge time after the last rising edge of rx_clk1g before it."""
    delays = []
    for time, _ in schedule[1:]:
        middle = time + lane_bench.CODE_EDGE / 2
        before = rises[rises <= middle]
        delays.append(middle - before[-1] if len(before) else np.nan)
    return np.array(delays)


def analyse(table, probes, bits, vdd, schedule):
    time, column = lane_bench.columns(table, probes)
    data = np.array([column[f"rx_data{bit}"] for bit in range(8)])
    settle = lane_bench.STARTUP + lane_bench.LATENCY_BITS * lane_bench.UI
    received, _ = measure.capture_words(time, data, column["xlane.clk2g"], vdd / 2, settle)
    result = measure.compare(received, bits[:lane_bench.PATTERN_BITS], lane_bench.PATTERN_BITS)

    cycles, rises = clock_cycles(time, column["rx_clk1g"], vdd, lane_bench.STARTUP)
    period, high, low, _ = cycles.T
    rest_high, rest_low = rest_halves(cycles, rises, schedule[1][0])
    delays = step_delays(schedule, rises)
    drift = (rises - rises[0] + SPACING / 2) % SPACING - SPACING / 2
    figures = {
        "short_cycles": short_cycles(cycles, rest_high, rest_low), "bit_errors": result.errors, "bits": result.bits,
        "steps": len(schedule) - 1, "errors_even": result.errors_even, "errors_odd": result.errors_odd,
        "cycles": len(cycles),
        "period_min_ps": np.nanmin(period) * 1e12, "period_max_ps": np.nanmax(period) * 1e12,
        "high_min_ps": np.nanmin(high) * 1e12, "high_max_ps": np.nanmax(high) * 1e12,
        "low_min_ps": np.nanmin(low) * 1e12, "low_max_ps": np.nanmax(low) * 1e12,
        "rest_high_ps": rest_high * 1e12, "rest_low_ps": rest_low * 1e12, "short_margin_ps": SHORT_MARGIN * 1e12,
        "step_from_clk1g_fall_min_ps": fall_clearance(schedule, time, column["rx_clk1g"], vdd) * 1e12,
        "step_after_clk1g_min_ps": np.nanmin(delays) * 1e12, "step_after_clk1g_max_ps": np.nanmax(delays) * 1e12,
        "clk1g_moved_ps": (drift.max() - drift.min()) * 1e12,
    }
    trace = {"rises_ns": (rises * 1e9).tolist(), "cycles_ps": (cycles[:, :3] * 1e12).tolist()}
    return figures, trace


def run(folder, corner, channel, codes, header, netlist, vdd, schedule, lane=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = lane_bench.checked_codes(codes | {"pi": schedule, "pi_skew": BIT_SKEW})
    stop = stop_time(codes["pi"])
    # 1 ps steps, as before the lane bench went to 1.5 ps: the halves are judged to a few ps, and a 1.5 ps
    # step moved the stand-in lane's rx_clk1g period by 1.2 ps
    table, bits, probes, cpu = lane_bench.simulate(folder, channel, codes, header, netlist, vdd, stop, lane=lane,
                                                   settings=FINE_SETTINGS)
    figures, trace = analyse(table, probes, bits, vdd, codes["pi"])
    figures |= {"cpu_s": cpu, "sim_bits": stop / lane_bench.UI}
    record = figures | {"corner": corner, "channel": channel, "codes": codes} | trace
    (folder / "phase_steps.json").write_text(json.dumps(record, indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.setting("CORNER", "tt"))
    parser.add_argument("--channel", default="long", choices=("short", "long"))
    parser.add_argument("--out", type=Path, default=None, help="run folder")
    parser.add_argument("--netlist", type=Path, help="the lane's cells (default: $SIGNOFF_NETLIST, else build/cells)")
    parser.add_argument("--lane", type=Path, help="a stand-in for lane/lane.spice and its levels")
    parser.add_argument("--start", type=int, help="first code of the walk (default: four below the nearest quadrant)")
    for name in ("eq", "pi", "dac_e", "dac_o"):
        parser.add_argument(f"--{name.replace('_', '-')}", type=int, dest=name,
                            help="a code in place of the RTL's training on the model at the corner")
    args = parser.parse_args(argv)

    folder = args.out or ROOT / "build" / "runs" / "phase_steps" / f"{args.corner}_{args.channel}"
    try:
        folder, header, netlist, vdd = spice.prepare(folder, args.corner, args.netlist)
        given = {name: getattr(args, name) for name in ("eq", "pi", "dac_e", "dac_o")}
        codes = lane_bench.codes_for(args.corner, args.channel, folder, args.netlist, given)
        start = start_code(codes["pi"]) if args.start is None else args.start
        schedule = walk(start)
        figures = run(folder, args.corner, args.channel, codes, header, netlist, vdd, schedule, args.lane)
    except (lane_bench.LaneError, spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(str(error)) from None

    top = schedule[WALK][1]
    print(f"phase steps at {args.corner}, {args.channel} channel, codes eq {codes['eq']} dac_e {codes['dac_e']} "
          f"dac_o {codes['dac_o']}, pi {start} up to {top} and back, one code every {SPACING * 1e9:g} ns "
          f"from {FIRST_STEP * 1e9:g} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if figures["short_cycles"] or figures["bit_errors"]:
        raise SystemExit("phase-step run failed: a short rx_clk1g cycle or a bit error")
    if figures["step_from_clk1g_fall_min_ps"] < FALL_CLEARANCE * 1e12:
        raise SystemExit(f"phase-step run failed: a step landed within {FALL_CLEARANCE * 1e12:g} ps of the "
                         "falling edge of rx_clk1g, where the interpolator's register samples")


if __name__ == "__main__":
    main()

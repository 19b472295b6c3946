"""The transistor lane's PRBS bench: pads, channel and lane in ngspice, then bits, errors, eye and energy."""

import argparse
import dataclasses
import json
from pathlib import Path

import numpy as np

from . import measure, spice
from .prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
BIT_RATE = 16e9
UI = 1 / BIT_RATE
CLOCK_PERIOD = 2 * UI
STARTUP = 2e-9
PATTERN_BITS = 127
LATENCY_BITS = 30
STOP = STARTUP + (PATTERN_BITS + LATENCY_BITS + 16) * UI  # 136 to 144 bits reach the comparison
EDGE = 20e-12 / 0.6  # 20 ps from 20 to 80%, as a linear ramp
CODE_EDGE = 20e-12  # the logic's CMOS outputs, vss to vdd
PHASE_CODES = 64
SWING = 0.4  # volts peak to peak differential into a matched 100 ohm load
CLOCK_SWING = 0.2  # volts peak to peak on each side
SUPPLIES = ("term", "ctle", "la", "slicer", "demux", "clock", "bias")
LANE_FILES = ("lane/la_dac.spice", "lane/demux.spice", "lane/lane.spice")
DIVIDERS = ("xdivide4", "xdivide2", "xdivide1")
SLICER_CLOCKS = {"even": "xlane.clk0", "odd": "xlane.clk180"}  # the nets on the StrongARMs' clock pins
BANK_CLOCKS = {"even": "xlane.dclk0", "odd": "xlane.dclk180"}  # the shift registers' clocks
LOAD_PROBES = [*BANK_CLOCKS.values()] + [f"xlane.xdemux_{bank}.{node}" for bank in BANK_CLOCKS
                                          for node in ("load", "s0", "s1", "s2", "s3")]
LA_INPUT_PROBES = ["xlane.la_in_p", "xlane.la_in_n"]


class LaneError(RuntimeError):
    """The lane bench can't run: a missing channel, code or input file."""


@dataclasses.dataclass(frozen=True)
class Settings:
    """The transient's printed step, its largest internal step and tolerances.

    With no largest step given, ngspice caps the internal step at the printed one.
    """
    step: float = 1e-12
    # 1.5 ps once stopped at ff_cold and 2 ps at tt with the time step too small, both after the old 2 ps
    # transient start. After the 5 ps one, 1.5 ps ran at tt and ff_cold with eyes within 0.7% of 1 ps's and the
    # same error count, energy and load windows, for 501 and 506 CPU s against 681 (1 ps) and 1030 (1 ps and the
    # 2 ps start); a run that still stops on its time step runs again at FINE_STEP.
    max_step: float | None = 1.5e-12
    options: str = spice.OPTIONS

    def lines(self, stop):
        maximum = "" if self.max_step is None else f" 0 {self.max_step:.6e}"
        return [self.options, f".tran {self.step:.6e} {stop:.6e}{maximum}"]


SETTINGS = Settings()
FINE_STEP = 1e-12


def pwl(times, values):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values)) + ")"


def data_source(bits, common, amplitude):
    """Open-circuit voltage of one side of the far-end source: twice the swing it delivers into the channel.

    The source rests at its common mode at time 0, so the operating point leaves no charge on the coupling
    capacitors that a DC-balanced pattern would not.
    """
    bits = [int(bit) for bit in bits]
    times, values = [0.0, EDGE / 2], [common, common + amplitude * (2 * bits[0] - 1)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * UI - EDGE / 2
            times += [start, start + EDGE]
            values += [values[-1], common + amplitude * (2 * bits[index] - 1)]
    return times, values


def clock_source(delay, common, amplitude):
    """A trapezoid 8 GHz clock, low first, rising at delay plus whole periods."""
    high, low = common + amplitude / 2, common - amplitude / 2
    return (f"PULSE({low:.4f} {high:.4f} {delay:.6e} {EDGE:.6e} {EDGE:.6e} "
            f"{CLOCK_PERIOD / 2 - EDGE:.6e} {CLOCK_PERIOD:.6e})")


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def dac_bits(value):
    """Sign and magnitude, sign in bit 6."""
    return code_bits(abs(value), 6) + [1 if value < 0 else 0]


def checked_schedule(schedule):
    """A phase schedule as (time, code) pairs: the code from time 0, then steps of exactly one code modulo 64."""
    try:
        pairs = [(float(time), int(code)) for time, code in schedule]
        whole = all(code == int(code) for _, code in schedule)
    except (TypeError, ValueError):
        whole = False
    if not whole or not all(np.isfinite(time) for time, _ in pairs):
        raise LaneError(f"a phase schedule is a list of (time, code) pairs, not {schedule!r}")
    if not pairs or pairs[0][0] != 0:
        raise LaneError("a phase schedule starts with its code at time 0")
    for time, code in pairs:
        if not 0 <= code < PHASE_CODES:
            raise LaneError(f"phase code {code} at {time:.4g} s is out of range")
    for (before, old), (after, new) in zip(pairs, pairs[1:]):
        if after < before + CODE_EDGE:
            raise LaneError(f"the step at {after:.4g} s comes less than one edge after the one before")
        if (new - old) % PHASE_CODES not in (1, PHASE_CODES - 1):
            raise LaneError(f"the step from code {old} to {new} at {after:.4g} s is not one code")
    return pairs


def schedule_waveforms(schedule, width=6, edge=CODE_EDGE, skew=None):
    """Each code bit's corners (times, levels as a fraction of vdd) for a phase schedule.

    Every bit that a step changes ramps over the same edge from the step's time, as from one register,
    delayed by its own entry of skew where one is given.
    """
    pairs = checked_schedule(schedule)
    skew = [0.0] * width if skew is None else [float(value) for value in skew]
    if len(skew) != width or not all(abs(value) < edge for value in skew):
        raise LaneError(f"a skew is one delay a bit, each shorter than the {edge:g} s edge, not {skew!r}")
    waveforms = [([0.0], [float(level)]) for level in code_bits(pairs[0][1], width)]
    for (_, old), (time, new) in zip(pairs, pairs[1:]):
        for bit, (times, levels) in enumerate(waveforms):
            level = float((new >> bit) & 1)
            if level != levels[-1]:
                times += [time + skew[bit], time + skew[bit] + edge]
                levels += [levels[-1], level]
    return waveforms


def vdd_pwl(times, levels):
    return "PWL(" + " ".join(f"{t:.6e} {{{v:g}*vdd}}" for t, v in zip(times, levels)) + ")"


def deck(corner_vdd, header, netlist, channel_file, channel, codes, stop, sleep_at=None, lane=None, settings=SETTINGS,
         operating_point=spice.CLOCKED_OPERATING_POINT):
    bits = prbs(7, int(stop / UI) + 2)
    common = 0.72 * corner_vdd
    clock_common = corner_vdd - 0.2
    lines = [f"* vintre lane bench, {channel} channel",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(lane).resolve()}"] if lane else [f".include {ROOT / name}" for name in LANE_FILES]
    lines += [f".include {channel_file}"]
    lines += [f"V{name} vdd_{name} 0 {{vdd}}" for name in SUPPLIES]

    # each side's open-circuit swing is half the differential swing at a matched load, peak to peak
    times, positive = data_source(bits, common, SWING / 2)
    _, negative = data_source(1 - bits, common, SWING / 2)
    lines += [f"Vdatap farp 0 {pwl(times, positive)}", f"Vdatan farn 0 {pwl(times, negative)}",
              "Rsourcep farp chp 50", "Rsourcen farn chn 50",
              f"Xchannelp chp inp channel_{channel}_mod", f"Xchanneln chn inn channel_{channel}_mod"]

    quarter = CLOCK_PERIOD / 4
    for name, delay in (("ip", 0.0), ("in", CLOCK_PERIOD / 2), ("qp", quarter), ("qn", quarter + CLOCK_PERIOD / 2)):
        lines += [f"Vclock{name} clocksource_{name} 0 {clock_source(delay, clock_common, CLOCK_SWING)}",
                  f"Rclock{name} clocksource_{name} clk_{name} 50"]

    # pi is a fixed code or a schedule of (time, code) pairs
    phase = codes["pi"]
    stepped = isinstance(phase, (list, tuple))
    levels = {"eq": code_bits(codes["eq"], 4),
              "pi": schedule_waveforms(phase, skew=codes.get("pi_skew")) if stepped else code_bits(phase, 6),
              "dac_e": dac_bits(codes["dac_e"]), "dac_o": dac_bits(codes["dac_o"])}
    pins = []
    for name, values in levels.items():
        for bit, value in enumerate(values):
            source = vdd_pwl(*value) if name == "pi" and stepped else f"{{{value}*vdd}}"
            lines.append(f"V{name}{bit} {name}{bit} 0 {source}")
            pins.append(f"{name}{bit}")
    if sleep_at is None:
        lines.append(f"Vpd pd 0 {{{codes.get('pd', 0)}*vdd}}")
    else:
        lines.append(f"Vpd pd 0 PWL(0 0 {sleep_at:.6e} 0 {sleep_at + EDGE:.6e} {{vdd}})")
    lines.append("Vpdctle3 pd_ctle3 0 0")

    data_pins = [f"rx_data{bit}" for bit in range(8)]
    lines.append("Xlane inp inn clk_ip clk_in clk_qp clk_qn " + " ".join(pins[:4]) + " " + " ".join(pins[4:10]) + " "
                 + " ".join(pins[10:17]) + " " + " ".join(pins[17:24]) + " pd pd_ctle3 0 " + " ".join(data_pins)
                 + " rx_clk1g " + " ".join(f"vdd_{name}" for name in SUPPLIES) + " 0 lane")
    lines += [f"Cload{bit} rx_data{bit} 0 1f" for bit in range(8)] + ["Cloadclk rx_clk1g 0 1f"]
    probes = (data_pins + ["xlane.clk2g", *SLICER_CLOCKS.values(),
                           "xlane.slicer_even_p", "xlane.slicer_even_n", "xlane.slicer_odd_p", "xlane.slicer_odd_n", "rx_clk1g"])
    probes += LOAD_PROBES
    probes += LA_INPUT_PROBES
    vectors = [f"v({name})" for name in probes] + [f"i(v{name})" for name in SUPPLIES]
    # The dividers have no reset, and with the clock still their loop has no operating point at ff_hot.
    # Their start state is set here, which also fixes which four bits make a word.
    lines.append(".ic " + " ".join(f"v(xlane.xdivider.{name}.third)=0" for name in DIVIDERS))
    lines += settings.lines(stop)
    lines += [".control", "set num_threads=1", operating_point,
              "save " + " ".join(vectors), "run", "linearize", "set wr_singlescale", "set wr_vecnames",
              "wrdata lane.dat " + " ".join(vectors), f"echo {spice.FINISHED}", ".endc", ".end"]
    return "\n".join(lines) + "\n", bits, probes


def read_table(path, count):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"the simulator's table {path} can't be read: {error}") from None
    if table.ndim != 2 or table.shape[1] != count + 1:
        raise measure.MeasureError(f"the table {path} has the shape {table.shape}, not {count + 1} columns")
    return header, table


def columns(table, probes):
    """The time and each probe's vector, then each supply's current as i_NAME."""
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(probes + [f"i_{name}" for name in SUPPLIES])}


def slicer_eyes(time, column, bits, vdd, aperture):
    """Each phase's eye at its slicer's effective instants.

    An instant is the rising crossing of vdd/2 on the StrongARM's clock pin, moved by the StrongARM's
    aperture offset (seconds, positive when the decision samples later than the crossing).
    """
    eyes = {}
    for phase, clock in SLICER_CLOCKS.items():
        instants = slicer_instants(time, column[clock], vdd, aperture)
        differential = column[f"xlane.slicer_{phase}_p"] - column[f"xlane.slicer_{phase}_n"]
        eyes[phase] = measure.eye(time, differential, instants, bits, UI, stride=2)
    return eyes


def slicer_instants(time, clock, vdd, aperture):
    instants = measure.crossings(time, clock, vdd / 2) + aperture
    return instants[instants > STARTUP]


def la_delays(time, column):
    """Each LA's delay in the lane, from its input's zero crossings to its own output's."""
    differential = column["xlane.la_in_p"] - column["xlane.la_in_n"]
    window = time > STARTUP
    return {phase: measure.delay(time[window], differential[window],
                                 (column[f"xlane.slicer_{phase}_p"] - column[f"xlane.slicer_{phase}_n"])[window], UI)
            for phase in SLICER_CLOCKS}


def la_input_eyes(time, column, bits, vdd, aperture, delays=None):
    """The linear eye at the LA input at each slicer's effective instants, or earlier by that LA's delay."""
    differential = column["xlane.la_in_p"] - column["xlane.la_in_n"]
    eyes = {}
    for phase, clock in SLICER_CLOCKS.items():
        instants = slicer_instants(time, column[clock], vdd, aperture) - (delays or {}).get(phase, 0.0)
        eyes[phase] = measure.eye(time, differential, instants, bits, UI, stride=2)
    return eyes


def eye_figures(eyes):
    """The worse phase's height and width at the effective instants, each phase's height, and the common best."""
    best_height, best_phase = measure.common_best(list(eyes.values()))
    return {"eye_mv": min(found.height for found in eyes.values()) * 1e3,
            "eye_ui": min(found.width for found in eyes.values()) / UI,
            "eye_even_mv": eyes["even"].height * 1e3, "eye_odd_mv": eyes["odd"].height * 1e3,
            "eye_best_mv": best_height * 1e3, "eye_best_phase_ps": best_phase * 1e12}


def stop_time(pattern_bits=PATTERN_BITS):
    """The transient's length for a pattern of pattern_bits compared bits."""
    if int(pattern_bits) != pattern_bits or pattern_bits < PATTERN_BITS:
        raise LaneError(f"the lane compares at least {PATTERN_BITS} bits, not {pattern_bits}")
    return STARTUP + (int(pattern_bits) + LATENCY_BITS + 16) * UI


def analyse(table, probes, bits, vdd, aperture=0.0, pattern_bits=PATTERN_BITS):
    """Compare rx_data with the sent PRBS7, and take each phase's eye and every block's energy."""
    time, column = columns(table, probes)
    data = np.array([column[f"rx_data{bit}"] for bit in range(8)])
    received, _ = measure.capture_words(time, data, column["xlane.clk2g"], vdd / 2, STARTUP + LATENCY_BITS * UI)
    result = measure.compare(received, bits[:PATTERN_BITS], pattern_bits)
    eyes = slicer_eyes(time, column, bits, vdd, aperture)
    energy = measure.energy_per_bit(time, {name: -column[f"i_{name}"] for name in SUPPLIES}, vdd,
                                    STARTUP, time[-1] - UI, BIT_RATE)
    return result, eyes, energy


def load_margins(table, probes, vdd):
    """The worst setup and hold margin (seconds) of either bank's load flops over every word after start-up.

    Each is measured by measure.load_window at vdd/2, from the bank's shift outputs s0 to s3 at the load
    flops' inputs and the load clock at their pins, with the bank's clock telling one shift from the next.
    """
    time, column = columns(table, probes)
    margins = [measure.load_window(time, column[f"xlane.xdemux_{bank}.load"], column[clock],
                                   [column[f"xlane.xdemux_{bank}.s{bit}"] for bit in range(4)], vdd / 2, STARTUP)
               for bank, clock in BANK_CLOCKS.items()]
    return min(early for early, _ in margins), min(late for _, late in margins)


def analyse_sleep(table, probes, vdd, sleep_at):
    """rx_clk1g must keep toggling after pd rises, and the LA and DAC supply must fall."""
    time, column = columns(table, probes)
    asleep = sleep_at + 1e-9
    edges = measure.crossings(time, column["rx_clk1g"], vdd / 2)
    awake_current = measure.energy_per_bit(time, {"la": -column["i_la"]}, 1.0, sleep_at - 1e-9, sleep_at, 1.0)["la"]
    asleep_current = measure.energy_per_bit(time, {"la": -column["i_la"]}, 1.0, asleep, time[-1], 1.0)["la"]
    return int(np.sum(edges > asleep)), awake_current, asleep_current, (time[-1] - asleep)


def codes_for(corner, channel, folder, netlist=None, given=None):
    """The codes given, and for any that are missing, those that the RTL trains on the model at the corner.

    Training needs the model's block runs at the corner, a few CPU minutes, in folder/model.
    """
    given = {name: value for name, value in (given or {}).items() if value is not None}
    if all(name in given for name in ("eq", "pi", "dac_e", "dac_o")):
        return given
    from . import bench  # the model bench imports this module

    front_end, *_ = bench.block_runs(Path(folder) / "model", corner, "vintre.lane_bench", netlist)
    return bench.rtl_codes(front_end, Path(folder) / "model" / "rtl", channel) | given


def checked_codes(codes):
    missing = [name for name in ("eq", "pi", "dac_e", "dac_o") if name not in codes]
    if missing:
        raise LaneError(f"the lane needs the codes {', '.join(missing)}")
    checked = {"pd": 0} | {name: int(value) for name, value in codes.items() if name not in ("pi", "pi_skew")}
    phase = codes["pi"]
    fixed = isinstance(phase, (int, float, np.integer, np.floating))
    checked["pi"] = int(phase) if fixed else checked_schedule(phase)
    if "pi_skew" in codes:
        if fixed:
            raise LaneError("a skew of the code bits needs a phase schedule")
        checked["pi_skew"] = tuple(float(value) for value in codes["pi_skew"])
        schedule_waveforms(checked["pi"], skew=checked["pi_skew"])
    return checked


def simulate(folder, channel, codes, header, netlist, vdd, stop, sleep_at=None, lane=None, settings=SETTINGS):
    """Write and run the lane's deck. Returns its table, the sent bits, the probes and ngspice's CPU seconds."""
    channel_file = ROOT / "build" / "channels" / f"{channel}.spice"
    for path in (channel_file, Path(header), Path(netlist)) + ((Path(lane),) if lane else ()):
        if not path.exists():
            raise LaneError(f"{path} is missing" + " (make channels builds it)" * (path == channel_file))
    _, bits, probes = deck(vdd, header, netlist, channel_file, channel, codes, stop, sleep_at, lane, settings)

    def run(chosen):
        return spice.simulate_clocked(
            lambda point: deck(vdd, header, netlist, channel_file, channel, codes, stop, sleep_at, lane, chosen,
                               point)[0], folder, "lane")
    try:
        _, cpu = run(settings)
    except spice.SimulationError:
        errors = (Path(folder) / "lane.err").read_text(errors="replace").lower()
        if settings.max_step is None or settings.max_step <= FINE_STEP or "timestep too small" not in errors:
            raise
        _, cpu = run(dataclasses.replace(settings, max_step=FINE_STEP))
    _, table = read_table(folder / "lane.dat", len(probes) + len(SUPPLIES))
    return table, bits, probes, cpu


def la_input_figures(table, probes, bits, vdd, aperture=0.0):
    """The LA input's eye at the slicers' effective instants, each LA's delay, and the eye that much earlier."""
    missing = [name for name in LA_INPUT_PROBES if name not in probes]
    if missing:
        raise measure.MeasureError(f"the lane's table lacks {', '.join(missing)}")
    time, column = columns(table, probes)
    eyes = la_input_eyes(time, column, bits, vdd, aperture)
    delays = la_delays(time, column)
    earlier = la_input_eyes(time, column, bits, vdd, aperture, delays)
    return {"la_eye_mv": min(found.height for found in eyes.values()) * 1e3,
            "la_eye_ui": min(found.width for found in eyes.values()) / UI,
            "la_eye_even_mv": eyes["even"].height * 1e3, "la_eye_odd_mv": eyes["odd"].height * 1e3,
            "la_delay_even_ps": delays["even"] * 1e12, "la_delay_odd_ps": delays["odd"] * 1e12,
            "la_eye_early_mv": min(found.height for found in earlier.values()) * 1e3}


def coverage_figures(result):
    even, odd, both = measure.pattern_coverage(result, PATTERN_BITS)
    return {"pattern_even": even, "pattern_odd": odd, "pattern_both": both}


def run_lane(folder, corner, channel, codes, header, netlist, vdd, aperture=0.0, lane=None, pattern_bits=PATTERN_BITS):
    """Run the PRBS7 through the channel and the lane, and return the figures, also written to lane.json.

    aperture is the StrongARM's aperture offset at this corner in seconds, and lane a stand-in file for
    the lane's SPICE levels. pattern_bits sets how many bits are compared (127 by default).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = checked_codes(codes)
    stop = stop_time(pattern_bits)
    table, bits, probes, cpu = simulate(folder, channel, codes, header, netlist, vdd, stop, lane=lane)
    result, eyes, energy = analyse(table, probes, bits, vdd, aperture, pattern_bits)
    load_early, load_late = load_margins(table, probes, vdd)
    figures = {
        "bits": result.bits, "errors": result.errors, "errors_even": result.errors_even, "errors_odd": result.errors_odd,
        **eye_figures(eyes),
        "energy_pj": sum(energy.values()) * 1e12,
        **{f"energy_{name}_pj": value * 1e12 for name, value in energy.items()},
        "load_early_ps": load_early * 1e12, "load_late_ps": load_late * 1e12,
        "eq_code": codes["eq"], "pi_code": codes["pi"],
        "cpu_s": cpu, "sim_bits": stop / UI,
    }
    figures |= la_input_figures(table, probes, bits, vdd, aperture) | coverage_figures(result)
    record = figures | {"corner": corner, "channel": channel, "aperture_ps": aperture * 1e12, "codes": codes}
    (folder / "lane.json").write_text(json.dumps(record, indent=1))
    return figures


def sleep_check(folder, corner, channel, codes, header, netlist, vdd, lane=None):
    """Raise pd on the running lane. rx_clk1g must keep toggling and the LA and DAC supply must fall."""
    sleep_at, stop = STARTUP + 1e-9, STARTUP + 4e-9
    codes = checked_codes(codes)
    table, _, probes, _ = simulate(folder, channel, codes, header, netlist, vdd, stop, sleep_at, lane)
    edges, awake, asleep, span = analyse_sleep(table, probes, vdd, sleep_at)
    print(f"lane at {corner} with pd raised at {sleep_at * 1e9:g} ns")
    print(f"clk1g_edges_asleep = {edges}")
    print(f"la_current_awake_ma = {awake * 1e3:.4g}")
    print(f"la_current_asleep_ma = {asleep * 1e3:.4g}")
    # rx_clk1g rises once a ns, so a running clock shows at least one edge a ns asleep
    if edges < int(span * 1e9) or asleep > 0.05 * awake:
        raise LaneError("sleep check failed: rx_clk1g stopped or the LA and DAC current did not fall")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.setting("CORNER", "tt"))
    parser.add_argument("--channel", default="long", choices=("short", "long"))
    parser.add_argument("--out", type=Path, default=None, help="run folder")
    parser.add_argument("--netlist", type=Path, help="the lane's cells (default: $SIGNOFF_NETLIST, else build/cells)")
    parser.add_argument("--lane", type=Path, help="a stand-in for lane/lane.spice and its levels")
    parser.add_argument("--aperture-ps", type=float, default=0.0,
                        help="the StrongARM's aperture offset at this corner, positive when it samples later")
    for name in ("eq", "pi", "dac_e", "dac_o", "pd"):
        parser.add_argument(f"--{name.replace('_', '-')}", type=int, dest=name)
    parser.add_argument("--bits", type=int, default=PATTERN_BITS, help="bits to compare (the CI runs 127)")
    parser.add_argument("--sleep", action="store_true",
                        help="raise pd after start-up and check that rx_clk1g runs on while the LA current falls")
    args = parser.parse_args(argv)

    folder = args.out or spice.setting("DIR", ROOT / "build" / "runs" / "lane" / f"{args.corner}_{args.channel}")
    try:
        folder, header, netlist, vdd = spice.prepare(folder, args.corner, args.netlist)
        given = {name: getattr(args, name) for name in ("eq", "pi", "dac_e", "dac_o", "pd")}
        codes = codes_for(args.corner, args.channel, folder, args.netlist, given)
        if args.sleep:
            sleep_check(folder, args.corner, args.channel, codes, header, netlist, vdd, args.lane)
            return
        figures = run_lane(folder, args.corner, args.channel, codes, header, netlist, vdd, args.aperture_ps * 1e-12, args.lane,
                           args.bits)
    except (LaneError, spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(str(error)) from None
    print(f"lane at {args.corner}, {args.channel} channel, codes eq {codes['eq']} pi {codes['pi']} "
          f"dac_e {codes['dac_e']} dac_o {codes['dac_o']}, aperture {args.aperture_ps:g} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

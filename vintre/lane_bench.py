"""The transistor lane's PRBS bench: pads, channel and lane in ngspice, then bits, errors, eye and energy."""

import argparse
import json
import tomllib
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
EDGE = 20e-12 / 0.6  # 20 ps from 20 to 80%, as a linear ramp
SWING = 0.4  # volts peak to peak differential into a matched 100 ohm load
CLOCK_SWING = 0.2  # volts peak to peak on each side
SUPPLIES = ("term", "ctle", "la", "slicer", "demux", "clock", "bias")
CODES = ROOT / "benches" / "lane_codes.toml"
LANE_FILES = ("lane/la_dac.spice", "lane/demux.spice", "lane/lane.spice")
DIVIDERS = ("xdivide4", "xdivide2", "xdivide1")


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


def deck(corner_vdd, header, netlist, channel_file, channel, codes, stop, sleep_at=None):
    bits = prbs(7, int(stop / UI) + 2)
    common = 0.72 * corner_vdd
    clock_common = corner_vdd - 0.2
    lines = [f"* vintre lane bench, {channel} channel",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in LANE_FILES]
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

    levels = {"eq": code_bits(codes["eq"], 4), "pi": code_bits(codes["pi"], 6),
              "dac_e": dac_bits(codes["dac_e"]), "dac_o": dac_bits(codes["dac_o"])}
    pins = []
    for name, values in levels.items():
        for bit, value in enumerate(values):
            lines.append(f"V{name}{bit} {name}{bit} 0 {{{value}*vdd}}")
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
    probes = (data_pins + ["xlane.clk2g", "xlane.clk0", "xlane.clk180",
                           "xlane.slicer_even_p", "xlane.slicer_even_n", "xlane.slicer_odd_p", "xlane.slicer_odd_n", "rx_clk1g"])
    vectors = [f"v({name})" for name in probes] + [f"i(v{name})" for name in SUPPLIES]
    # The dividers have no reset, and with the clock still their loop has no operating point at ff_hot.
    # Their start state is set here, which also fixes which four bits make a word.
    lines.append(".ic " + " ".join(f"v(xlane.xdivider.{name}.third)=0" for name in DIVIDERS))
    lines += [spice.OPTIONS, f".tran 0.5p {stop:.6e}", ".control", "set num_threads=1", spice.OPERATING_POINT,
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


def analyse(table, probes, bits, vdd):
    """Compare rx_data with the sent PRBS7, and take each phase's eye and every block's energy."""
    time, column = columns(table, probes)
    data = np.array([column[f"rx_data{bit}"] for bit in range(8)])
    received, _ = measure.capture_words(time, data, column["xlane.clk2g"], vdd / 2, STARTUP + LATENCY_BITS * UI)
    result = measure.compare(received, bits[:PATTERN_BITS], PATTERN_BITS)

    eyes = {}
    for phase, clock in (("even", "xlane.clk0"), ("odd", "xlane.clk180")):
        edges = measure.crossings(time, column[clock], vdd / 2)
        edges = edges[edges > STARTUP]
        differential = column[f"xlane.slicer_{phase}_p"] - column[f"xlane.slicer_{phase}_n"]
        eyes[phase] = measure.eye(time, differential, edges, bits, UI, stride=2)
    energy = measure.energy_per_bit(time, {name: -column[f"i_{name}"] for name in SUPPLIES}, vdd,
                                    STARTUP, time[-1] - UI, BIT_RATE)
    return result, eyes, energy


def analyse_sleep(table, probes, vdd, sleep_at):
    """rx_clk1g must keep toggling after pd rises, and the LA and DAC supply must fall."""
    time, column = columns(table, probes)
    asleep = sleep_at + 1e-9
    edges = measure.crossings(time, column["rx_clk1g"], vdd / 2)
    awake_current = measure.energy_per_bit(time, {"la": -column["i_la"]}, 1.0, sleep_at - 1e-9, sleep_at, 1.0)["la"]
    asleep_current = measure.energy_per_bit(time, {"la": -column["i_la"]}, 1.0, asleep, time[-1], 1.0)["la"]
    return int(np.sum(edges > asleep)), awake_current, asleep_current, (time[-1] - asleep)


def codes_for(corner, channel, given):
    table = tomllib.loads(CODES.read_text())
    codes = dict(table.get("default", {})) | dict(table.get(corner, {}).get(channel, {}))
    codes |= {name: value for name, value in given.items() if value is not None}
    missing = [name for name in ("eq", "pi", "dac_e", "dac_o") if name not in codes]
    if missing:
        raise SystemExit(f"no codes {', '.join(missing)} for {corner}.{channel} in {CODES.name}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.setting("CORNER", "tt"))
    parser.add_argument("--channel", default="long", choices=("short", "long"))
    parser.add_argument("--out", type=Path, default=None, help="run folder")
    parser.add_argument("--netlist", type=Path, help="the lane's cells (default: $SIGNOFF_NETLIST, else build/cells)")
    parser.add_argument("--lane", type=Path, help="a stand-in for lane/lane.spice and its levels")
    for name in ("eq", "pi", "dac_e", "dac_o", "pd"):
        parser.add_argument(f"--{name.replace('_', '-')}", type=int, dest=name)
    parser.add_argument("--sleep", action="store_true",
                        help="raise pd after start-up and check that rx_clk1g runs on while the LA current falls")
    args = parser.parse_args(argv)

    folder = args.out or spice.setting("DIR", ROOT / "build" / "runs" / "lane" / f"{args.corner}_{args.channel}")
    folder, header, netlist, vdd = spice.prepare(folder, args.corner, args.netlist)
    channel_file = ROOT / "build" / "channels" / f"{args.channel}.spice"
    if not channel_file.is_file():
        raise SystemExit(f"{channel_file} is missing: run make channels first")

    codes = codes_for(args.corner, args.channel, {name: getattr(args, name) for name in ("eq", "pi", "dac_e", "dac_o", "pd")})
    stop = STARTUP + (PATTERN_BITS + 2 * LATENCY_BITS + 16) * UI
    sleep_at = None
    if args.sleep:
        sleep_at, stop = STARTUP + 1e-9, STARTUP + 4e-9
    text, bits, probes = deck(vdd, header, netlist, channel_file, args.channel, codes, stop, sleep_at)
    if args.lane:
        text = text.replace("\n".join(f".include {ROOT / name}" for name in LANE_FILES), f".include {args.lane.resolve()}")
    try:
        spice.run(text, folder, "lane")
    except spice.SimulationError as error:
        raise SystemExit(str(error)) from None

    _, table = read_table(folder / "lane.dat", len(probes) + len(SUPPLIES))
    if args.sleep:
        edges, awake, asleep, span = analyse_sleep(table, probes, vdd, sleep_at)
        print(f"lane at {args.corner} with pd raised at {sleep_at * 1e9:g} ns")
        print(f"clk1g_edges_asleep = {edges}")
        print(f"la_current_awake_ma = {awake * 1e3:.4g}")
        print(f"la_current_asleep_ma = {asleep * 1e3:.4g}")
        # rx_clk1g rises once a ns, so a running clock shows at least one edge a ns asleep
        if edges < int(span * 1e9) or asleep > 0.05 * awake:
            raise SystemExit("sleep check failed: rx_clk1g stopped or the LA and DAC current did not fall")
        return
    result, eyes, energy = analyse(table, probes, bits, vdd)
    worst = min(eyes.values(), key=lambda found: found.height)
    narrowest = min(eyes.values(), key=lambda found: found.width)
    figures = {
        "bits": result.bits, "errors": result.errors, "errors_even": result.errors_even, "errors_odd": result.errors_odd,
        "eye_mv": worst.height * 1e3, "eye_ui": narrowest.width / UI,
        "eye_even_mv": eyes["even"].height * 1e3, "eye_odd_mv": eyes["odd"].height * 1e3,
        "energy_pj": sum(energy.values()) * 1e12,
        **{f"energy_{name}_pj": value * 1e12 for name, value in energy.items()},
        "eq_code": codes["eq"], "pi_code": codes["pi"],
    }
    (folder / "lane.json").write_text(json.dumps(figures | {"corner": args.corner, "channel": args.channel}, indent=1))
    print(f"lane at {args.corner}, {args.channel} channel, codes eq {codes['eq']} pi {codes['pi']} "
          f"dac_e {codes['dac_e']} dac_o {codes['dac_o']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

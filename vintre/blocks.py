"""Block runs that give the model its figures at one corner: front end, LA and DAC, clock timing and slicer."""

import concurrent.futures
import dataclasses
import json
import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit, minimize_scalar

from . import lane_bench, measure, model, spice

ROOT = Path(__file__).resolve().parent.parent
BIAS_PINS = ("ib_ctle1", "ib_ctle2", "ib_ctle3", "ib_la_even", "ib_la_odd", "ib_dac_even", "ib_dac_odd", "ib_pi")
LOW_BAND = (1e4, 4e7, 10)  # start, stop, points a decade
HIGH_BAND = (2e8, 3.2e10, 160)  # start, stop, points; 200 MHz apart
COUPLING_FIT_TOP = 2e9
NOISE_BAND = (1e5, 1e11)  # the LA's output noise is summed over this band, past its own bandwidth
BLOCK_RUNS = ("front_end", "la", "timing", "slicer", "stages")
OWNER = "made_by"  # the command whose run filled the folder
STAGES = ("ctle1", "ctle2", "ctle3")
STAGE_SWEEP = (2 * model.SWING, 0.04)  # reach and step of the stages' DC sweep, differential at the source
STAGE_PUSH = 0.5  # share of the sweep that each later stage's series source adds to its input
DAC_CODES = (-63, -32, 0, 32, 63)
TIMING_CODES = tuple(range(0, model.PHASE_CODES, 8))  # every_code needs 16 q and 16 q + 8
TIMING_SETTLE = 0.5e-9
TIMING_HOLD = 6 * model.CLOCK_PERIOD
CODE_CLOCK_LAG = 95e-12  # past the decoder's settling, so the register samples each code once
SLICER_LEVELS = (2e-3, 0.5e-3, 0.1e-3, 0.02e-3)
APERTURE_STEPS = 32
APERTURE_STEP = model.CLOCK_PERIOD / 64
APERTURE_CENTRE = 25e-12  # clkbuf's delay less the LA's at tt, so that the sweep straddles the clock's crossing
APERTURE_DRIVE = 0.4  # volts peak to peak at the LA input, the far end's swing, so the LA limits
DATA_EDGE = 20e-12
SLICER_START = 0.5e-9
# clkbuf puts clk180's edges 10 to 30 ps before each period's start, so levels changed on the period's start
# moved inside the odd slicer's aperture. They change half a period later.
LEVEL_START = SLICER_START + model.CLOCK_PERIOD / 2
# Clock gates on the demux's clocks: 9 fins a flip-flop or divider and 8 for the load gate's input, at the
# cards' 0.058 fF a fin (a 3+3-fin inverter reads 0.349 fF). dclk0 clocks the even bank's shifts and xenable1
# and its gate. dclk180 clocks the odd bank's seven flops and gate, the even bank's first enable flop and the
# divider's three.
GATE_PER_FIN = 0.058e-15
DEMUX_LOAD_EVEN = (5 * 9 + 8) * GATE_PER_FIN
DEMUX_LOAD_ODD = (11 * 9 + 8) * GATE_PER_FIN


class BlockError(RuntimeError):
    """A block run is missing, failed or gave a figure that can't be right."""


def header_lines(title, header, netlist, extra=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / name}" for name in extra]
    return lines


def bias_lines(used, vdd_node="vdd"):
    """The bias cell with every output that the deck leaves unused on a 2-fin diode, as a block's mirror."""
    lines = ["xbias " + " ".join(BIAS_PINS) + f" {vdd_node} 0 bias"]
    for pin in BIAS_PINS:
        if pin not in used:
            lines.append(f"Nload_{pin} {pin} {pin} 0 0 nmos_lvt l=20n nfin=2 nf=1 {spice.junctions(2, 1)}")
        lines.append(f"Cw_{pin} {pin} 0 {{cwire}}")
    return lines


def wire_loads(nets):
    return [f"Cw_{net} {net} 0 {{cwire}}" for net in nets]


def read_columns(path, names):
    """A wrdata table with its vector names on the first line, as named columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"the table {path} can't be read: {error}") from None
    if table.shape[1] != len(header) or len(table) < 2 or not np.all(np.isfinite(table)):
        raise BlockError(f"the table {path} is garbled: {table.shape[1]} columns under {len(header)} names")
    found = dict(zip(header, table.T))
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"the table {path} lacks {', '.join(missing)}")
    return found


def printed(log, name):
    """The value of a line "name = value" in an ngspice log; a missing or unreadable one is an error."""
    values = []
    for line in log.splitlines():
        left, equals, right = line.partition("=")
        if equals and left.strip() == name:
            values.append(right.split()[0] if right.split() else "")
    if len(values) != 1:
        raise BlockError(f"the log prints {name} {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise BlockError(f"{name} = {values[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} is not finite")
    return value


# Front end

def front_end_deck(header, netlist, vdd):
    """term, three CTLE stages, the coupling and both LAs with their slicers, as in the lane, at every code."""
    lines = header_lines("vintre model: front end AC response at every equaliser code", header, netlist,
                         ["lane/la_dac.spice"])
    lines += ["Vsupply vdd 0 {vdd}", f"Vcommon common 0 {0.72 * vdd:.6g}", "Vdiff diff 0 dc 0 ac 1",
              "Esourcep sourcep common diff 0 0.5", "Esourcen sourcen common diff 0 -0.5",
              "Rsourcep sourcep inp 50", "Rsourcen sourcen inn 50"]
    lines += bias_lines(("ib_ctle1", "ib_ctle2", "ib_ctle3", "ib_la_even", "ib_la_odd", "ib_dac_even", "ib_dac_odd"))
    lines += ["xterm inp inn vcm vdd 0 term",
              "xctle1 inp inn ctle1_p ctle1_n e0 e1 e2 e3 0 ib_ctle1 vdd 0 ctle_low",
              "xctle2 ctle1_p ctle1_n ctle2_p ctle2_n e0 e1 e2 e3 0 ib_ctle2 vdd 0 ctle_high",
              "xctle3 ctle2_p ctle2_n ctle3_p ctle3_n e0 e1 e2 e3 0 ib_ctle3 vdd 0 ctle_high",
              "xcouple ctle3_p ctle3_n la_in_p la_in_n 0 vdd 0 couple",
              "xla_even la_in_p la_in_n slicer_even_p slicer_even_n 0 0 0 0 0 0 0 0 ib_la_even ib_dac_even vdd 0 la_dac",
              "xla_odd la_in_p la_in_n slicer_odd_p slicer_odd_n 0 0 0 0 0 0 0 0 ib_la_odd ib_dac_odd vdd 0 la_dac",
              "xslicer_even slicer_even_p slicer_even_n 0 decide_even_p decide_even_n vdd 0 strongarm",
              "xslicer_odd slicer_odd_p slicer_odd_n 0 decide_odd_p decide_odd_n vdd 0 strongarm",
              "xlatch_even decide_even_n decide_even_p bit_even bit_even_b vdd 0 sr_latch",
              "xlatch_odd decide_odd_n decide_odd_p bit_odd bit_odd_b vdd 0 sr_latch"]
    lines += wire_loads(("vcm", "ctle1_p", "ctle1_n", "ctle2_p", "ctle2_n", "ctle3_p", "ctle3_n", "la_in_p", "la_in_n",
                         "slicer_even_p", "slicer_even_n", "slicer_odd_p", "slicer_odd_n", "decide_even_p",
                         "decide_even_n", "decide_odd_p", "decide_odd_n", "bit_even", "bit_even_b", "bit_odd", "bit_odd_b"))
    lines += [f"Veq{bit} e{bit} 0 0" for bit in range(4)]
    lines += [spice.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "op",
              "let la_in_cm = (v(la_in_p) + v(la_in_n)) / 2", "let la_out_cm = (v(slicer_even_p) + v(slicer_even_n)) / 2",
              "echo \"la_in_cm = $&la_in_cm\"", "echo \"la_out_cm = $&la_out_cm\""]
    start, stop, per_decade = LOW_BAND
    high_start, high_stop, high_points = HIGH_BAND
    for code in range(model.EQ_CODES):
        lines += [f"alter veq{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4)]
        for band, analysis in (("low", f"ac dec {per_decade} {start:g} {stop:g}"),
                               ("high", f"ac lin {high_points} {high_start:g} {high_stop:g}")):
            lines += [analysis, "let out_re = real(v(slicer_even_p) - v(slicer_even_n))",
                      "let out_im = imag(v(slicer_even_p) - v(slicer_even_n))",
                      "let la_re = real(v(la_in_p) - v(la_in_n))", "let la_im = imag(v(la_in_p) - v(la_in_n))"]
            lines += [f"let {stage}_{part[:2]} = {part}(v({stage}_p) - v({stage}_n))"
                      for stage in STAGES for part in ("real", "imag")]
            stage_columns = " ".join(f"{stage}_re {stage}_im" for stage in STAGES)
            lines += [f"wrdata code{code}_{band}.dat out_re out_im la_re la_im {stage_columns}"]
            if code == 0:
                lines += ["let couple = (v(la_in_p) - v(la_in_n)) / (v(ctle3_p) - v(ctle3_n))",
                          "let couple_re = real(couple)", "let couple_im = imag(couple)",
                          f"wrdata couple_{band}.dat couple_re couple_im"]
    lines += ["rusage totalcputime", f"echo {spice.FINISHED}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_deck(header, netlist, vdd):
    """term and the three CTLE stages alone, each stage's output swept against its own input at every code.

    The coupling blocks DC, so nothing behind it bears on these sweeps, and the LAs, slicers and latches are
    left out. Stages 2 and 3 take their input through series sources that follow the sweep and rest at 0 V.
    Stage 1 stops near 260 mV, which would leave the later stages short of their own limit.
    """
    lines = header_lines("vintre model: CTLE stages' DC limiting at every equaliser code", header, netlist)
    lines += ["Vsupply vdd 0 {vdd}", f"Vcommon common 0 {0.72 * vdd:.6g}", "Vsweep sweep 0 0",
              "Esourcep sourcep common sweep 0 0.5", "Esourcen sourcen common sweep 0 -0.5",
              "Rsourcep sourcep inp 50", "Rsourcen sourcen inn 50"]
    lines += bias_lines(("ib_ctle1", "ib_ctle2", "ib_ctle3"))
    lines += ["xterm inp inn vcm vdd 0 term",
              "xctle1 inp inn ctle1_p ctle1_n e0 e1 e2 e3 0 ib_ctle1 vdd 0 ctle_low",
              "xctle2 ctle2_in_p ctle2_in_n ctle2_p ctle2_n e0 e1 e2 e3 0 ib_ctle2 vdd 0 ctle_high",
              "xctle3 ctle3_in_p ctle3_in_n ctle3_p ctle3_n e0 e1 e2 e3 0 ib_ctle3 vdd 0 ctle_high",
              "xcouple ctle3_p ctle3_n la_in_p la_in_n 0 vdd 0 couple"]
    for previous, stage in zip(STAGES, STAGES[1:]):
        lines += [f"E{stage}_push_p {stage}_in_p {previous}_p sweep 0 {STAGE_PUSH / 2:g}",
                  f"E{stage}_push_n {stage}_in_n {previous}_n sweep 0 {-STAGE_PUSH / 2:g}"]
    lines += wire_loads(("vcm", "ctle1_p", "ctle1_n", "ctle2_p", "ctle2_n", "ctle3_p", "ctle3_n", "la_in_p", "la_in_n"))
    lines += [f"Veq{bit} e{bit} 0 0" for bit in range(4)]
    # With the series sources in, 100 Newton iterations missed the operating point at some codes at
    # ff_cold, and ss_cold needed the lane's transient fallback
    lines += [spice.OPTIONS, ".options itl1=500", ".control", spice.OPERATING_POINT, "set wr_singlescale",
              "set wr_vecnames", "op"]

    # ngspice starts every analysis from the last solution, and at ff_cold an operating point taken from the
    # far end of a sweep did not converge, so each sweep walks out from rest and back to it
    reach, step = STAGE_SWEEP
    inputs = (("inp", "inn"), ("ctle2_in_p", "ctle2_in_n"), ("ctle3_in_p", "ctle3_in_n"))
    for code in range(model.EQ_CODES):
        lines += [f"alter veq{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4)]
        lines += [f"dc vsweep 0 {reach:g} {2 * step:g}", f"dc vsweep {reach:g} {-reach:g} {-step:g}"]
        for stage, (input_p, input_n) in zip(STAGES, inputs):
            lines += [f"let {stage}_in = v({input_p}) - v({input_n})", f"let {stage}_out = v({stage}_p) - v({stage}_n)"]
        lines += [f"wrdata code{code}_dc.dat " + " ".join(f"{stage}_in {stage}_out" for stage in STAGES),
                  f"dc vsweep {-reach:g} 0 {2 * step:g}"]
    lines += ["rusage totalcputime", f"echo {spice.FINISHED}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_front_end(folder):
    """The transfer to the slicer input, to the LA input and to each CTLE stage's output at every code."""
    columns = ("out", "la") + STAGES
    rows = {name: [] for name in columns}
    frequency = None
    for code in range(model.EQ_CODES):
        tables = [read_columns(Path(folder) / f"code{code}_{band}.dat",
                               ("frequency",) + tuple(f"{name}_{part}" for name in columns for part in ("re", "im")))
                  for band in ("low", "high")]
        grid = np.concatenate([table["frequency"] for table in tables])
        if frequency is None:
            frequency = grid
        elif len(grid) != len(frequency) or not np.allclose(grid, frequency):
            raise BlockError(f"code {code}'s frequencies differ from code 0's")
        for name in columns:
            rows[name].append(np.concatenate([table[f"{name}_re"] + 1j * table[f"{name}_im"] for table in tables]))
    if np.any(np.diff(frequency) <= 0):
        raise BlockError("the front end's frequencies do not rise")
    stages = np.stack([np.array(rows[name]) for name in STAGES], axis=1)
    return frequency, np.array(rows["out"]), np.array(rows["la"]), stages


def read_stage_limits(folder):
    """Each CTLE stage's output-referred tanh limit at every code, from its output against its own input."""
    names = tuple(f"{stage}_{end}" for stage in STAGES for end in ("in", "out"))
    limits = np.empty((model.EQ_CODES, len(STAGES)))
    for code in range(model.EQ_CODES):
        sweep = read_columns(Path(folder) / f"code{code}_dc.dat", names)
        for index, stage in enumerate(STAGES):
            try:
                limits[code, index], _, _ = fit_limiting(sweep[f"{stage}_in"], sweep[f"{stage}_out"])
            except BlockError as error:
                raise BlockError(f"{stage}'s DC sweep at code {code}: {error}") from None
    return limits


def fit_highpass(frequency, response):
    """The coupling's corner, fitted to the phase of its own transfer as a first-order high-pass.

    The transfer is the LA input over the last CTLE stage's output, so only the series capacitor, the bias
    resistors and the LA's input capacitance shape it, and its phase is atan(corner / f) at any corner.
    """
    band = frequency < COUPLING_FIT_TOP
    if band.sum() < 8:
        raise BlockError("the coupling's AC run has too few points below the fit's top")
    low, phase = frequency[band], np.unwrap(np.angle(response[band]))

    def misfit(log_corner):
        return np.sum((np.arctan(math.exp(log_corner) / low) - phase) ** 2)

    found = minimize_scalar(misfit, bounds=(math.log(low[0]), math.log(low[-1])), method="bounded",
                            options={"xatol": 1e-6})
    corner = math.exp(found.x)
    rms = math.sqrt(found.fun / len(low))
    if rms > math.radians(2) or not low[0] < corner < low[-1] / 4:
        raise BlockError(f"the coupling is no first-order high-pass (corner {corner:.3g} Hz, "
                         f"rms phase error {math.degrees(rms):.2f} degrees)")
    return corner


def read_coupling(folder):
    """The coupling's own transfer at code 0, over both bands."""
    parts = [read_columns(Path(folder) / f"couple_{band}.dat", ("frequency", "couple_re", "couple_im"))
             for band in ("low", "high")]
    frequency = np.concatenate([part["frequency"] for part in parts])
    response = np.concatenate([part["couple_re"] + 1j * part["couple_im"] for part in parts])
    if np.any(np.diff(frequency) <= 0):
        raise BlockError("the coupling's frequencies do not rise")
    return frequency, response


# LA and DAC

def la_deck(header, netlist, vdd, common):
    """The even LA with its DAC, driven around the coupling's output level and loaded by its slicer."""
    lines = header_lines("vintre model: LA limiting and DAC steps", header, netlist, ["lane/la_dac.spice"])
    lines += ["Vsupply vdd 0 {vdd}"]
    lines += bias_lines(("ib_la_even", "ib_dac_even"))
    lines += [f"Vcommon common 0 {common:.6g}", "Vdiff diff 0 dc 0 ac 1",
              "Einp la_in_p common diff 0 0.5", "Einn la_in_n common diff 0 -0.5",
              "Vsign sign 0 0"] + [f"Vd{bit} d{bit} 0 0" for bit in range(6)]
    lines += ["xla la_in_p la_in_n slicer_p slicer_n sign d0 d1 d2 d3 d4 d5 0 ib_la_even ib_dac_even vdd 0 la_dac",
              "xslicer slicer_p slicer_n 0 decide_p decide_n vdd 0 strongarm",
              "xlatch decide_n decide_p bit bit_b vdd 0 sr_latch"]
    lines += wire_loads(("slicer_p", "slicer_n", "decide_p", "decide_n", "bit", "bit_b"))
    lines += [spice.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              "dc vdiff -0.3 0.3 0.002", "let out = v(slicer_p) - v(slicer_n)", "wrdata la_dc.dat out"]

    # own noise at DAC code 0, before the DAC steps move the operating point
    low, high = NOISE_BAND
    lines += [f"noise v(slicer_p, slicer_n) vdiff dec 20 {low:g} {high:g}", "setplot noise2",
              "echo \"la_noise = $&onoise_total\""]
    for code in DAC_CODES:
        magnitude = abs(code)
        lines += [f"alter vsign dc = {vdd if code < 0 else 0:g}"]
        lines += [f"alter vd{bit} dc = {vdd * ((magnitude >> bit) & 1):g}" for bit in range(6)]
        name = f"dac_{'minus' if code < 0 else 'plus'}{magnitude}"
        lines += ["op", f"let {name} = v(slicer_p) - v(slicer_n)", f"echo \"{name} = $&{name}\""]
    lines += ["rusage totalcputime", f"echo {spice.FINISHED}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_name(code):
    return f"dac_{'minus' if code < 0 else 'plus'}{abs(code)}"


def tanh_curve(x, limit, gain, offset):
    return limit * np.tanh(gain * (x - offset) / limit)


def fit_limiting(drive, output):
    """A limiting stage's limit, small-signal gain and input offset from its DC sweep, as a tanh."""
    if len(drive) < 20 or np.ptp(drive) <= 0:
        raise BlockError("the DC sweep has too few points")
    guess = (np.abs(output).max(), np.abs(np.gradient(output, drive)).max(), 0.0)
    try:
        found, _ = curve_fit(tanh_curve, drive, output, p0=guess, maxfev=2000)
    except RuntimeError as error:
        raise BlockError(f"the DC sweep does not fit a tanh: {error}") from None
    limit, gain, offset = found
    residual = np.sqrt(np.mean((tanh_curve(drive, *found) - output) ** 2))
    if limit <= 0 or gain <= 0 or residual > 0.05 * limit:
        raise BlockError(f"the DC sweep fits a tanh badly (limit {limit:.3g} V, gain {gain:.3g}, "
                         f"rms residual {residual:.3g} V)")
    return float(limit), float(gain), float(offset)


# Clock timing

def clock_lines(vdd):
    """The lane bench's quadrature clocks: clk_ip rising at 0 through 50 ohm, clk_qp a quarter period later."""
    common = vdd - 0.2
    quarter = model.CLOCK_PERIOD / 4
    lines = []
    for name, delay in (("ip", 0.0), ("in", model.CLOCK_PERIOD / 2), ("qp", quarter),
                        ("qn", quarter + model.CLOCK_PERIOD / 2)):
        lines += [f"Vclock{name} clocksource_{name} 0 {lane_bench.clock_source(delay, common, lane_bench.CLOCK_SWING)}",
                  f"Rclock{name} clocksource_{name} clk_{name} 50"]
    return lines


def slicer_lines(common, vdd):
    """Both slicers with their latches, held at a small input through the LA's output resistance."""
    # the LA's second stage drives the slicers through its 950 ohm loads
    lines = [f"Vslicerp slicer_src_p 0 {common + 0.01:.6g}", f"Vslicern slicer_src_n 0 {common - 0.01:.6g}",
             "Rslicerp slicer_src_p slicer_p {950*rspread}", "Rslicern slicer_src_n slicer_n {950*rspread}",
             "xslicer_even slicer_p slicer_n clk0 decide_even_p decide_even_n vdd 0 strongarm",
             "xslicer_odd slicer_p slicer_n clk180 decide_odd_p decide_odd_n vdd 0 strongarm",
             "xlatch_even decide_even_n decide_even_p bit_even bit_even_b vdd 0 sr_latch",
             "xlatch_odd decide_odd_n decide_odd_p bit_odd bit_odd_b vdd 0 sr_latch"]
    return lines + wire_loads(("slicer_p", "slicer_n", "decide_even_p", "decide_even_n", "decide_odd_p",
                               "decide_odd_n", "bit_even", "bit_even_b", "bit_odd", "bit_odd_b"))


def demux_lines():
    """The demux banks' and dividers' clock pins on dclk0 and dclk180, as capacitors.

    The banks and dividers toggle at up to 8 GHz and cost more to simulate than the clock path itself, and
    dclk0 and dclk180 have inverters of their own in clkbuf, so their load reaches clk0 only weakly.
    """
    return [f"Cdemux_even dclk0 0 {DEMUX_LOAD_EVEN:.4g}", f"Cdemux_odd dclk180 0 {DEMUX_LOAD_ODD:.4g}"]


def code_source(bit, codes, vdd):
    """PWL on pi bit: codes[i] from TIMING_SETTLE + (i - 1) TIMING_HOLD, with 10 ps edges."""
    level = lambda code: vdd * ((code >> bit) & 1)
    points = [(0.0, level(codes[0]))]
    for index in range(1, len(codes)):
        change = TIMING_SETTLE + (index - 1) * TIMING_HOLD + TIMING_HOLD
        points += [(change - 5e-12, level(codes[index - 1])), (change + 5e-12, level(codes[index]))]
    return lane_bench.pwl(*zip(*points))


def code_clock_lines(vdd):
    """The interpolator's register clock, falling CODE_CLOCK_LAG after each change of code_source's codes.

    The first edge falls before the first change, so the register holds codes[0] through its hold.
    """
    first, edge = TIMING_SETTLE + CODE_CLOCK_LAG, 20e-12
    return [f"Vcode_clk code_clk_src 0 pulse({vdd:.6g} 0 {first:.6e} {edge:.1e} {edge:.1e} {TIMING_HOLD / 2 - edge:.6e} "
            f"{TIMING_HOLD:.6e})", "Rcode_clk code_clk_src code_clk 1k"]


def timing_deck(header, netlist, vdd, slicer_common):
    """Bench clocks through pi, cml2cmos and clkbuf to both slicers, the phase code stepping every 375 ps."""
    lines = header_lines("vintre model: sampling clock against the phase code", header, netlist)
    lines += ["Vsupply vdd 0 {vdd}", "Vpd pd 0 0"]
    lines += bias_lines(("ib_pi",))
    lines += clock_lines(vdd)
    lines += [f"Vpi{bit} pi{bit} 0 {code_source(bit, TIMING_CODES, vdd)}" for bit in range(6)]
    lines += code_clock_lines(vdd)
    lines += ["xpi clk_ip clk_in clk_qp clk_qn pi0 pi1 pi2 pi3 pi4 pi5 code_clk pi_p pi_n ib_pi vdd 0 pi",
              "xcml pi_p pi_n ib_pi cmos_p cmos_n vdd 0 cml2cmos",
              "xclkbuf cmos_p cmos_n pd clk0 clk180 dclk0 dclk180 vdd 0 clkbuf"]
    lines += wire_loads(("pi_p", "pi_n", "cmos_p", "cmos_n", "clk0", "clk180", "dclk0", "dclk180"))
    lines += slicer_lines(slicer_common, vdd) + demux_lines()
    stop = TIMING_SETTLE + len(TIMING_CODES) * TIMING_HOLD
    lines += [spice.OPTIONS, f".tran 1p {stop:.6e}", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(clk0) v(clk180)", "run", "linearize", "wrdata timing.dat v(clk0) v(clk180)",
              "rusage totalcputime", f"echo {spice.FINISHED}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_timing(path, vdd):
    """clk0's and clk180's rising crossings of vdd/2, modulo the period, at the end of each code's hold."""
    table = read_columns(path, ("time", "v(clk0)", "v(clk180)"))
    time = table["time"]
    found = {}
    for name in ("clk0", "clk180"):
        edges = measure.crossings(time, table[f"v({name})"], vdd / 2)
        instants = []
        for index in range(len(TIMING_CODES)):
            end = TIMING_SETTLE + (index + 1) * TIMING_HOLD
            # an edge can sit on the last period's start, so the last one before the hold ends is taken
            inside = edges[(edges >= end - 1.25 * model.CLOCK_PERIOD) & (edges < end)]
            if len(inside) == 0:
                raise BlockError(f"{name} has no rising edge in the last period of phase code {TIMING_CODES[index]}")
            instants.append(inside[-1] % model.CLOCK_PERIOD)
        found[name] = np.array(instants)
    return found


def every_code(instants):
    """The clock's instant at each of the 64 codes from those measured at codes 16 q and 16 q + 8.

    Each quadrant is a parabola through its first, middle and last code, because the interpolator moves
    fastest at the start of a quadrant and slowest at its end. A higher code delays the clock, and the
    codes together must span one period.
    """
    unwrapped = [instants[0]]
    for value in instants[1:]:
        unwrapped.append(unwrapped[-1] + (value - unwrapped[-1]) % model.CLOCK_PERIOD)
    unwrapped.append(unwrapped[0] + model.CLOCK_PERIOD)
    unwrapped = np.array(unwrapped)
    gaps = np.diff(unwrapped)
    if unwrapped[-2] - unwrapped[0] >= model.CLOCK_PERIOD or np.any(gaps > model.CLOCK_PERIOD / 4):
        raise BlockError("the clock does not step through one period in order of the phase code: gaps "
                         + ", ".join(f"{gap * 1e12:.1f}" for gap in gaps) + " ps")
    found = []
    for quadrant in range(4):
        first, middle, last = unwrapped[2 * quadrant:2 * quadrant + 3]
        curve = (last - 2 * middle + first) / 128
        slope = (middle - first) / 8 - 8 * curve
        found += [first + slope * weight + curve * weight ** 2 for weight in range(16)]
    return np.array(found) % model.CLOCK_PERIOD


# Slicer

def level_wave():
    """Differential levels for the offset and dead zone: each of SLICER_LEVELS in both signs, held two periods."""
    levels = []
    for amplitude in SLICER_LEVELS:
        levels += [amplitude, -amplitude]
    times, values = [0.0], [levels[0]]
    time = LEVEL_START
    for level in levels:
        times += [time - DATA_EDGE / 2, time + DATA_EDGE / 2]
        values += [values[-1], level]
        time += 2 * model.CLOCK_PERIOD
    return times, values, levels


def aperture_wave():
    """Differential data at the LA input for the aperture: +-APERTURE_DRIVE / 2, changing sign once a period.

    Each change comes APERTURE_STEP later against the bench clock than the one before, so that the changes
    sweep half a period around APERTURE_CENTRE. Returns the source's corners, the changes and the run's end.
    """
    period = model.CLOCK_PERIOD
    times, values = [0.0], [-APERTURE_DRIVE / 2]
    sign = 1.0
    changes = []
    for step in range(APERTURE_STEPS):
        change = SLICER_START + APERTURE_CENTRE + step * period + (step - APERTURE_STEPS / 2) * APERTURE_STEP
        times += [change - DATA_EDGE / 2, change + DATA_EDGE / 2]
        values += [values[-1], sign * APERTURE_DRIVE / 2]
        changes.append(change)
        sign = -sign
    stop = SLICER_START + (APERTURE_STEPS + 2) * period
    return times, values, changes, stop


def differential_source(name, times, values, common):
    return [f"V{name}p {name}_src_p 0 {lane_bench.pwl(times, [common + value / 2 for value in values])}",
            f"V{name}n {name}_src_n 0 {lane_bench.pwl(times, [common - value / 2 for value in values])}"]


def slicer_deck(header, netlist, vdd, common, la_common):
    """Both StrongARMs with their latches, clocked through clkbuf from a rail-to-rail bench clock through 50 ohm.

    The odd one takes small held levels through the LA's output resistance for its offset and dead zone. The
    even one hangs on an LA with its DAC at code 0, as in the lane, whose input steps far enough to limit, and
    its aperture is taken against the clock's crossing at the StrongARM. The clock path ahead of clkbuf only
    needs to give clkbuf's input a real edge.
    """
    level_times, level_values, _ = level_wave()
    data_times, data_values, _, stop = aperture_wave()
    lines = header_lines("vintre model: slicer offset, dead zone and aperture", header, netlist, ["lane/la_dac.spice"])
    lines += ["Vsupply vdd 0 {vdd}", "Vpd pd 0 0"]
    lines += bias_lines(("ib_la_even", "ib_dac_even"))
    lines += [f"Vclockp clocksource_p 0 {lane_bench.clock_source(0.0, vdd / 2, vdd)}",
              f"Vclockn clocksource_n 0 {lane_bench.clock_source(model.CLOCK_PERIOD / 2, vdd / 2, vdd)}",
              "Rclockp clocksource_p cmos_p 50", "Rclockn clocksource_n cmos_n 50",
              "xclkbuf cmos_p cmos_n pd clk0 clk180 dclk0 dclk180 vdd 0 clkbuf"]

    # aperture: the last CTLE stage's load as the LA's source
    lines += differential_source("data", data_times, data_values, la_common)
    lines += ["Rdatap data_src_p la_in_p {205*rspread}", "Rdatan data_src_n la_in_n {205*rspread}",
              "xla la_in_p la_in_n slicer_p slicer_n 0 0 0 0 0 0 0 0 ib_la_even ib_dac_even vdd 0 la_dac",
              "xslicer_even slicer_p slicer_n clk0 decide_even_p decide_even_n vdd 0 strongarm",
              "xlatch_even decide_even_n decide_even_p bit_even bit_even_b vdd 0 sr_latch"]

    # offset and dead zone
    lines += differential_source("level", level_times, level_values, common)
    # the LA's 950 ohm loads as the levels' source
    lines += ["Rlevelp level_src_p level_p {950*rspread}", "Rleveln level_src_n level_n {950*rspread}",
              "xslicer_odd level_p level_n clk180 decide_odd_p decide_odd_n vdd 0 strongarm",
              "xlatch_odd decide_odd_n decide_odd_p bit_odd bit_odd_b vdd 0 sr_latch"]

    # each latch drives its demux bank's first flip-flop, as in the lane
    lines += ["xload_even bit_even dclk0 load_even vdd 0 dff", "xload_odd bit_odd dclk180 load_odd vdd 0 dff"]

    lines += wire_loads(("load_even", "load_odd", "cmos_p", "cmos_n", "clk0", "clk180", "dclk0", "dclk180", "la_in_p", "la_in_n",
                         "slicer_p", "slicer_n", "level_p", "level_n", "decide_even_p", "decide_even_n",
                         "decide_odd_p", "decide_odd_n", "bit_even", "bit_even_b", "bit_odd", "bit_odd_b"))
    lines += demux_lines()
    saved = "v(clk0) v(clk180) v(slicer_p) v(slicer_n) v(bit_even) v(bit_odd)"
    lines += [spice.OPTIONS, f".tran 1p {stop:.6e}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {saved}", "run", "linearize", f"wrdata slicer.dat {saved}", "rusage totalcputime",
              f"echo {spice.FINISHED}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_slicer(path, vdd):
    """Offset, dead zone and aperture of the slicer run.

    A decision counts when the latch has settled within 10% of a rail 61 ps after its clock edge. The dead
    zone is twice the smallest level that both signs decide right, less the offset's share, and the
    aperture is where a data change at the StrongARM's input stops reaching the decision, measured from the
    clock's crossing.
    """
    table = read_columns(path, ("time", "v(clk0)", "v(clk180)", "v(slicer_p)", "v(slicer_n)", "v(bit_even)",
                                "v(bit_odd)"))
    time = table["time"]

    def decision(bit, edge):
        value = measure.sample(time, bit, [edge + 61e-12])[0]
        if min(value, vdd - value) > 0.1 * vdd:
            return None
        return value > vdd / 2

    # offset and dead zone on the odd slicer
    edges = measure.crossings(time, table["v(clk180)"], vdd / 2)
    _, _, levels = level_wave()
    passed = {1: [], -1: []}
    for index, level in enumerate(levels):
        held_from = LEVEL_START + (2 * index + 1) * model.CLOCK_PERIOD
        inside = edges[(edges >= held_from) & (edges < held_from + model.CLOCK_PERIOD)]
        if len(inside) != 1:
            raise BlockError(f"the slicer run has {len(inside)} clock edges in level {index}'s second period")
        if decision(table["v(bit_odd)"], inside[0]) == (level > 0):
            passed[1 if level > 0 else -1].append(abs(level))
    if not passed[1] or not passed[-1]:
        raise BlockError("the slicer decided no level of one sign right, even 2 mV")
    threshold_plus, threshold_minus = min(passed[1]), min(passed[-1])
    offset = (threshold_plus - threshold_minus) / 2
    sensitivity = threshold_plus + threshold_minus

    # aperture on the even slicer behind the LA
    edges = measure.crossings(time, table["v(clk0)"], vdd / 2)
    differential = table["v(slicer_p)"] - table["v(slicer_n)"]
    _, _, changes, _ = aperture_wave()
    lags, fresh = [], []
    sign = 1.0
    for change in changes:
        crossing = measure.crossings(time, sign * differential, 0.0)
        if len(crossing) == 0:
            raise BlockError("the LA's output never crosses zero in the slicer run")
        crossing = crossing[np.argmin(np.abs(crossing - change))]
        inside = edges[(edges >= crossing - model.CLOCK_PERIOD / 2) & (edges < crossing + model.CLOCK_PERIOD / 2)]
        if len(inside) != 1:
            raise BlockError("the slicer run's clock edges do not pair with its data changes")
        taken = decision(table["v(bit_even)"], inside[0])
        if taken is None:
            raise BlockError("the slicer did not settle on the LA's full swing")
        lags.append(crossing - inside[0])
        fresh.append(taken == (sign > 0))
        sign = -sign
    order = np.argsort(lags)
    lags, fresh = np.array(lags)[order], np.array(fresh)[order]
    flips = np.flatnonzero(fresh[:-1] != fresh[1:])
    if len(flips) != 1 or not fresh[0] or fresh[-1]:
        raise BlockError("the slicer's decisions do not change once from the new bit to the old one as the data "
                         "change moves later")
    aperture = (lags[flips[0]] + lags[flips[0] + 1]) / 2
    return offset, sensitivity, float(aperture)


# All blocks

@dataclasses.dataclass
class Figures:
    """Scalar figures of the block runs, printed by the bench beside the model's."""
    la_in_cm: float
    la_out_cm: float
    highpass_hz: float
    la_limit_mv: float
    la_gain: float
    la_offset_mv: float
    slicer_offset_mv: float
    slicer_dead_zone_mv: float
    aperture_ps: float
    dac_lsb_mv: float
    dac_range_mv: float
    clock_code0_ps: float
    la_noise_mv: float


def run_all(folder, header, netlist, vdd, owner, workers=None):
    """Every block run at the corner, two ngspice processes at most, and the model's front end from them.

    owner names the command that ran them, which load() asks for. VINTRE_SPICE_JOBS=1 runs them one at a
    time, beside a long run of another bench.
    """
    folder = Path(folder)
    workers = workers or int(os.environ.get("VINTRE_SPICE_JOBS", "2"))
    (folder / OWNER).unlink(missing_ok=True)
    for name in BLOCK_RUNS:
        (folder / name).mkdir(parents=True, exist_ok=True)

    front_log = spice.run(front_end_deck(header, netlist, vdd), folder / "front_end", "front_end")
    la_in_cm, la_out_cm = printed(front_log, "la_in_cm"), printed(front_log, "la_out_cm")
    decks = {"la": la_deck(header, netlist, vdd, la_in_cm),
             "timing": timing_deck(header, netlist, vdd, la_out_cm),
             "slicer": slicer_deck(header, netlist, vdd, la_out_cm, la_in_cm),
             "stages": stage_deck(header, netlist, vdd)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        running = {name: pool.submit(spice.run, text, folder / name, name) for name, text in decks.items()}
        logs = {name: job.result() for name, job in running.items()}
    found = build(folder, logs["la"], vdd, la_in_cm, la_out_cm)
    (folder / OWNER).write_text(owner + "\n")
    return found


def load(folder, vdd, owner):
    """The model's front end from block runs that an earlier run of the same command left in folder, with no
    simulation."""
    folder = Path(folder)
    try:
        made_by = (folder / OWNER).read_text().strip()
    except OSError:
        raise BlockError(f"{folder} holds no finished block runs of {owner}") from None
    if made_by != owner:
        raise BlockError(f"the block runs in {folder} were made by {made_by}, not by {owner}")
    try:
        logs = {name: (folder / name / f"{name}.log").read_text() for name in BLOCK_RUNS}
    except OSError as error:
        raise BlockError(f"no earlier block runs to reuse: {error}") from None
    unfinished = [name for name, log in logs.items() if spice.FINISHED not in log]
    if unfinished:
        raise BlockError(f"an earlier block run did not finish: {', '.join(unfinished)}")
    front_log = logs["front_end"]
    return build(folder, logs["la"], vdd, printed(front_log, "la_in_cm"), printed(front_log, "la_out_cm"))


def build(folder, la_log, vdd, la_in_cm, la_out_cm):
    """The model's front end and the printed figures from the block runs' files in folder."""
    folder = Path(folder)
    frequency, response, chain, stages = read_front_end(folder / "front_end")
    coupling = read_coupling(folder / "front_end")
    highpass = fit_highpass(*coupling)
    stage_limits = read_stage_limits(folder / "stages")

    sweep = read_columns(folder / "la" / "la_dc.dat", ("v-sweep", "out"))
    limit, gain, input_offset = fit_limiting(sweep["v-sweep"], sweep["out"])
    la_offset = float(tanh_curve(0.0, limit, gain, input_offset))
    la_noise = printed(la_log, "la_noise")
    if not la_noise > 0:
        raise BlockError(f"the LA's noise run gave {la_noise} V rms")
    dac = {code: printed(la_log, dac_name(code)) for code in DAC_CODES}
    dac_lsb = (dac[63] - dac[-63]) / 126
    if dac_lsb == 0:
        raise BlockError("the DAC does not move the slicer input")
    dac_range = min(abs(dac[63] - dac[0]), abs(dac[-63] - dac[0]))
    steps = [dac[high] - dac[low] for low, high in zip(DAC_CODES, DAC_CODES[1:])]
    if any(step * dac_lsb <= 0 for step in steps):
        raise BlockError("the DAC's output does not move one way with its code")

    timing = read_timing(folder / "timing" / "timing.dat", vdd)
    clock_even, clock_odd = every_code(timing["clk0"]), every_code(timing["clk180"])
    slicer_offset, dead_zone, aperture = read_slicer(folder / "slicer" / "slicer.dat", vdd)

    front_end = model.FrontEnd(frequency=frequency, response=response, highpass=highpass, limit=limit,
                               offset=slicer_offset - la_offset, sensitivity=dead_zone, aperture=aperture,
                               dac_lsb=dac_lsb, dac_range=dac_range, clock_even=clock_even, clock_odd=clock_odd,
                               la_offset=la_offset, chain=chain, stages=stages, stage_limits=stage_limits,
                               la_noise=la_noise)
    figures = Figures(la_in_cm, la_out_cm, highpass, limit * 1e3, gain, la_offset * 1e3, slicer_offset * 1e3,
                      dead_zone * 1e3, aperture * 1e12, dac_lsb * 1e3, dac_range * 1e3, clock_even[0] * 1e12,
                      la_noise * 1e3)
    (folder / "blocks.json").write_text(json.dumps(dataclasses.asdict(figures), indent=1) + "\n")
    return front_end, figures

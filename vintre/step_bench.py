"""Phase-code steps through the clock path and dividers, and clk180's spacing from clk0 over fixed threshold draws.

The decoder's register is clocked from the dividers' own rx_clk1g through a bench delay, so that the
registered lines switch at a chosen point of the interpolator's output. A walk steps into a quadrant, across
its upper boundary and back, and every clk0, clk180 and rx_clk1g edge is counted. CI runs one walk a corner,
the corners taking the boundaries, delay points and skew directions in turn, because the four walks cost
about 15 CPU minutes a corner; --all-walks runs every boundary at its own delay point.
"""

import argparse
import dataclasses
import math
import re
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, lane_bench, measure, offset_bench, spice
from .spice import corners

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 125e-12
WORD_PERIOD = 8 * PERIOD
NOMINAL = {"clk0": PERIOD, "clk180": PERIOD, "rx_clk1g": WORD_PERIOD}
CODE_EDGE = 20e-12
# The code sources move in 1 ps, so that a bench flip-flop whose clock edge falls on a change of its input still
# takes the whole new code on that edge.
SOURCE_EDGE = 1e-12
# Each bit lags bit 0 by its own amount, so no two bits change together.
BIT_SKEW = (0.0, 5e-12, 2e-12, 4e-12, 1e-12, 3e-12)
BOUNDARIES = (15, 31, 47, 63)  # the code below each quadrant boundary
DELAY_BASE = 10e-12
DELAY_POINTS = 4
SETTLE = 2.5e-9
# The sequencer steps at least 4 words apart, but the register samples 0.3 to 0.7 ns after the bits change
# and the clock settles within 0.75 ns of that, so CI's walks step 2 words apart, which halves their cost.
# --spacing 4 runs them as the sequencer would.
SPACING_WORDS = 2
WINDOW = 0.5e-9  # rest before each step, four 8 GHz periods, where the settled phase is read
SETTLED = 0.5e-12  # the phase may drift no more than this between a window's halves
# The code bits leave bench flip-flops on rx_clk1g's rising edge, as the logic's pi_code does, this long
# after it, so that they change half a word from the register's sampling edge whatever rx_clk1g's phase
# at the corner. The bench checks the distance that each run got.
LOGIC_DELAY = 100e-12
LAUNCH_MARGIN = 200e-12
# Added on every true line of the registered decoder in one run and on every complement in the other, in
# proportion to the gate fins that each line drives, since each driver is sized to its own load. A uniform
# 3 fF moved the overlap of the lines into eight units by about 4.5 ps at tt, and that of unit 15's select,
# which drives one, by 21 ps at ss_hot. step_skew_added_ps prints the move that each corner got.
SKEW_SHARE = 0.6  # of the line's gate load
# A 2 ps largest step moved clk180's spacing by at most 0.14 ps against 1 ps steps at ss_hot, for 0.7 of the cost.
LARGEST_STEP = 2e-12
SEEDS = tuple(range(1, 9))
# The seeds take ib_pi from an ideal source of the bias cell's own current at the corner (reference_current),
# because the bias's start-up set the seeds' 12 ns transient start, more than half of each seed's cost, and with
# its own threshold draws at ss_cold seed 4's bias was still starting after 12 ns (ib_pi at 0.22 V, not 0.36 V,
# the interpolator's output 7 mV wide), so that no clock ran. The bias's draws would move only the
# interpolator's current, which clk0 and clk180 share through one node. Without the bias the clock path at
# rest settles within its couplings' 1 ns time constants, and the seeds start from 5 ns in 5 ps steps.
SEED_OPERATING_POINT = "optran 0 0 0 5p 5n 0"
REFERENCE_LOAD_FINS = 4  # the interpolator's own reference diode, NREF
REFERENCE_OPERATING_POINT = "optran 0 0 0 2p 20n 0"  # from zero, where the bias's start-up circuit starts it
SPACING_STOP = 2.0e-9
SPACING_WINDOW = 0.5e-9
SPACING_CODES = tuple(range(0, 64, 8))  # one code a seed
SLICER_COMMON = 0.75  # of vdd, near the LA's output common mode
# Gate fins on the demux's clocks, at GATE_PER_FIN. The banks are left out and stand here as their clock pins:
# dclk0 clocks the even bank's five flops and its gate, dclk180 the odd bank's seven and gate and the even
# bank's first enable flop, and clk2g reaches each bank's first enable flop at its data pin (3 fins).
DEMUX_FINS = {"dclk0": 5 * 9 + 8, "dclk180": 8 * 9 + 8, "clk2g": 2 * 3}
LOGIC_LOAD = 1e-15  # rx_clk1g into the logic, as in the lane bench
# The seeds' runs leave the dividers out, whose flip-flops cost the operating point a 12 ns transient, and
# load dclk180 with their three clock pins instead. The register loads its code on the bench clock's first
# falling edge.
DIVIDER_FINS = 3 * 9
CODE_CLOCK_FALL = 0.1e-9
SEED_NETS = ("pi_p", "pi_n", "cmos_p", "cmos_n", "clk0", "clk180", "dclk0", "dclk180", "code_clk")
CLOCK_NETS = ("pi_p", "pi_n", "cmos_p", "cmos_n", "clk0", "clk180", "dclk0", "dclk180", "clk2g", "code_clk_in",
              "code_clk_far", "code_clk")


PI_PINS = {"ip": "clk_ip", "in": "clk_in", "qp": "clk_qp", "qn": "clk_qn", "outp": "pi_p", "outn": "pi_n",
           "ib": "ib_pi", "vdd": "vdd", "vss": "0", "code_clk": "code_clk"} | {f"c{bit}": f"pi{bit}" for bit in range(6)}


class StepError(RuntimeError):
    """A run's record is missing, garbled or can't give a figure."""


# walks

@dataclasses.dataclass(frozen=True)
class Walk:
    codes: tuple  # the code held from the start and after each step
    delay: float  # the bench delay ahead of the register's clock
    skew: str  # "true" or "complement": the lines that carry the skew capacitors
    name: str
    spacing: float = SPACING_WORDS * WORD_PERIOD

    @property
    def steps(self):
        return len(self.codes) - 1

    def step_times(self):
        """When each new code reaches the bench flip-flops, which pass it on at the next rising edge of rx_clk1g."""
        return [SETTLE + index * self.spacing for index in range(self.steps)]

    def stop(self):
        # the last window ends where the next step would come, the last step up to a word after its time
        return self.step_times()[-1] + WORD_PERIOD + LOGIC_DELAY + max(BIT_SKEW) + CODE_EDGE + self.spacing


def boundary_walk(below, inside=False):
    """Across the quadrant's upper boundary and back, from one code inside the quadrant first if inside."""
    codes = [below, (below + 1) % 64, below]
    return tuple([(below - 1) % 64] + codes + [(below - 1) % 64] if inside else codes)


def walk(index, spacing_words=SPACING_WORDS, inside=False, flip=False):
    """The walk across boundary index at delay point index, its skew capacitors on the true lines for an even
    index and on the complements for an odd one, the other way round if flip."""
    boundary = BOUNDARIES[index]
    skew = ("true", "complement")[(index + flip) % 2]
    delay = DELAY_BASE + index * PERIOD / 2 / DELAY_POINTS
    return Walk(boundary_walk(boundary, inside), delay, skew, f"step{index}_b{boundary}_d{index}_{skew}",
                spacing_words * WORD_PERIOD)


def walks(spacing_words=SPACING_WORDS):
    """One walk a boundary, each at its own delay point, the skew capacitors on the true lines and on the
    complements in turn. The first walk also steps within its quadrant, up and down."""
    return [walk(index, spacing_words, inside=index == 0) for index in range(len(BOUNDARIES))]


def corner_walk(corner_name, spacing_words=SPACING_WORDS):
    """The one walk that CI runs at a corner, with steps within the quadrant as well. The corners take the
    boundaries and delay points in turn, in the order of the corner list, and the fifth takes the first
    boundary again with the skew capacitors on the other lines."""
    names = list(corners.corners())
    if corner_name not in names:
        raise StepError(f"no corner {corner_name}")
    position = names.index(corner_name)
    return walk(position % len(BOUNDARIES), spacing_words, inside=True, flip=bool(position // len(BOUNDARIES) % 2))


def code_sources(codes, times, vdd):
    """The six code bits from bench flip-flops on rx_clk1g's rising edge, each LOGIC_DELAY and its own lag
    after it, fed with codes[0] at first and codes[i + 1] from times[i].

    Each flip-flop is a pair of ideal switches and capacitors, the master closed while rx_clk1g is low and the
    slave while it is high, so it has no setup time and all six bits take the same edge. An RC and a threshold
    delay the slave's value into the pin. The flip-flops are analog on purpose: XSPICE flip-flops made ngspice solve
    the operating point again each time an event moved, up to 14 times at ss_cold, and the second solve
    stopped with its time step too small. code_state() sets the start state.
    """
    lines = [f".model code_master sw(vt={-vdd / 2:.4f} vh=0 ron=100 roff=1e12)",  # closed while rx_clk1g is low
             f".model code_slave sw(vt={vdd / 2:.4f} vh=0 ron=100 roff=1e12)"]  # closed while rx_clk1g is high
    for bit in range(6):
        level = lambda code: vdd * ((code >> bit) & 1)  # noqa: E731
        points = [(0.0, level(codes[0]))]
        for index, start in enumerate(times):
            points += [(start, level(codes[index])), (start + SOURCE_EDGE, level(codes[index + 1]))]
        lines += [f"Vcode{bit} code{bit} 0 {lane_bench.pwl(*zip(*points))}",
                  f"Scode_master{bit} code{bit} code_held{bit} 0 rx_clk1g code_master",
                  f"Ccode_master{bit} code_held{bit} 0 10f",
                  f"Ecode_held{bit} code_kept{bit} 0 code_held{bit} 0 1",
                  f"Scode_slave{bit} code_kept{bit} code_out{bit} rx_clk1g 0 code_slave",
                  # 100 ohm and 10 fF: a 1 ps time constant, so the slave copies the master at once
                  f"Ccode_slave{bit} code_out{bit} 0 10f",
                  # The delay is an RC that a threshold reads, so the start state holds at every instant. A
                  # line would do it too, but ngspice starts a line's history from zero after a transient
                  # operating point, and the bits then jumped from 0 to their code in the first 4 ps.
                  f"Ecode{bit} code_send{bit} 0 code_out{bit} 0 1",
                  f"Rcode_delay{bit} code_send{bit} code_slow{bit} {delay_ohms(LOGIC_DELAY + BIT_SKEW[bit])}",
                  f"Ccode_delay{bit} code_slow{bit} 0 10f",
                  # A threshold at half the supply, about 10 ps from 10 to 90% on the RC's slope
                  f"Bcode{bit} pi{bit} 0 V={vdd / 2:.4f}*(1+tanh((v(code_slow{bit})-{vdd / 2:.4f})/0.01))"]
    return lines


def delay_ohms(delay, capacitance=10e-15):
    """The resistance that with capacitance crosses half a step delay after it."""
    return f"{delay / math.log(2) / capacitance:.1f}"


def code_state(codes, vdd):
    """The bench flip-flops' start state: both capacitors at the first code's bits."""
    return " ".join(f"v(code_held{bit})={vdd * ((codes[0] >> bit) & 1):.4f} "
                    f"v(code_out{bit})={vdd * ((codes[0] >> bit) & 1):.4f}" for bit in range(6))


def step_instants(time, table, walk, vdd):
    """When each step's code bits start to change: the first crossing of any bit that the step moves."""
    instants = []
    for index, start in enumerate(walk.step_times()):
        moved = [bit for bit in range(6) if (walk.codes[index] ^ walk.codes[index + 1]) >> bit & 1]
        found = []
        for bit in moved:
            wave = table[f"v(pi{bit})"]
            crossings = np.concatenate([measure.crossings(time, wave, vdd / 2),
                                        measure.crossings(time, wave, vdd / 2, rising=False)])
            later = crossings[crossings > start]
            if len(later):
                found.append(later.min() - CODE_EDGE / 2)
        if not found:
            raise StepError(f"{walk.name}: step {index} moved no code bit")
        instants.append(min(found))
    if np.any(np.diff(instants) <= 0) or instants[0] - walk.step_times()[0] > WORD_PERIOD + 2 * LOGIC_DELAY:
        raise StepError(f"{walk.name}: the code bits changed at {np.round(np.array(instants) * 1e9, 3)} ns")
    return instants


# netlist

def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text)
    if match is None:
        raise StepError(f"the netlist has no subcircuit {name}")
    return [word.lower() for word in match[1].replace("\n+", " ").split() if "=" not in word]


def instance(name, cell, ports, nets):
    """An instance line that wires a cell by its port names, so that a pin added to the cell is caught."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise StepError(f"{cell} has the pins {', '.join(missing)}, which the bench does not wire")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def unit_lines(text):
    """The interpolator's unit lines and their complements as wired to its unit array, and its sign lines:
    (true, complement)."""
    ports = subckt_ports(text, "pi_unit")
    body = re.search(r"(?ims)^\.subckt\s+pi\s.*?^\.ends", text)
    if body is None:
        raise StepError("the netlist has no subcircuit pi")
    true, complement = set(), set()
    for line in body[0].split("\n"):
        words = line.split()
        if len(words) > len(ports) and words[0].lower().startswith("x") and words[-1].lower() == "pi_unit":
            wired = dict(zip(ports, (word.lower() for word in words[1:-1])))
            true |= {wired[port] for port in ("x", "y", "z")}
            complement |= {wired[port] for port in ("xb", "yb", "zb")}
    # the sign switches' gates pair up by name
    nets = {word.lower() for line in body[0].split("\n")[1:] for word in line.split()[1:]}
    signs = {net for net in nets if net.startswith("sign_") and f"{net}b" in nets}
    true |= signs
    complement |= {f"{net}b" for net in signs}
    supplies = {"vdd", "vss", "0"}
    true, complement = true - supplies, complement - supplies
    if not true or not complement:
        raise StepError("no pi_unit instance in pi wires its x, y, z and xb, yb, zb lines")
    return sorted(true), sorted(complement)


def gate_fins(text, nets):
    """The gate fins on each of pi's nets, its unit cells' included."""
    found = offset_bench.subcircuits(text)
    ports = found["pi"][0]
    records = offset_bench.flatten([f"xpi {' '.join(ports)} pi"], found)
    fins = dict.fromkeys(nets, 0)
    for kind, _, nodes, _, params in records:
        gate = nodes[1].removeprefix("xpi.") if kind == "n" else None
        if gate in fins:
            fins[gate] += int(params.get("nfin", 1)) * int(params.get("nf", 1))
    missing = [net for net, count in fins.items() if count == 0]
    if missing:
        raise StepError(f"no gate in pi on {', '.join(missing)}")
    return fins


def skewed_netlist(text, capacitances):
    """A copy of the cells with a capacitor from each net to vss inside pi, ahead of its .ends."""
    lines = [f"Cskew_{net} {net} vss {value:.4e}" for net, value in capacitances.items()]
    copy, count = re.subn(r"(?ims)(^\.subckt\s+pi\s.*?)(^\.ends)", lambda match: match[1] + "\n".join(lines) + "\n"
                          + match[2], text, count=1)
    if count != 1:
        raise StepError("the netlist has no subcircuit pi to add the skew capacitors to")
    return copy


# decks

def delay_lines(delay):
    """rx_clk1g through a bench inverter, an ideal line and a second inverter to the register's clock pin.

    The line stands in for a layout skew and is no part of the IP. It is lossless and of high impedance,
    matched at its end to vdd/2 so that it reflects nothing, and the inverters give the clock real edges.
    """
    return ["Vhalf half 0 {vdd/2}",
            f"Ndelay1n code_clk_in rx_clk1g 0 0 nmos_lvt l=20n nfin=4 nf=1 {spice.junctions(4, 1)}",
            f"Ndelay1p code_clk_in rx_clk1g vdd vdd pmos_lvt l=20n nfin=6 nf=1 {spice.junctions(6, 1)}",
            f"Tdelay code_clk_in 0 code_clk_far 0 z0=10k td={delay:.4e} rel=10",
            "Rdelay code_clk_far half 10k",
            f"Ndelay2n code_clk code_clk_far 0 0 nmos_lvt l=20n nfin=4 nf=1 {spice.junctions(4, 1)}",
            f"Ndelay2p code_clk code_clk_far vdd vdd pmos_lvt l=20n nfin=4 nf=1 {spice.junctions(4, 1)}"]


def circuit(netlist_text, vdd, sources, dividers=True, reference=None):
    """The clock path as the lane wires it, with the lane's loads, and the bench's own lines beside it.

    Without the dividers, their clock pins stand on dclk180 as gate load and the register's clock comes from
    the bench. With a reference current, an ideal source gives ib_pi in place of the bias cell.
    """
    pi_ports, converter_ports = subckt_ports(netlist_text, "pi"), subckt_ports(netlist_text, "cml2cmos")
    bias = (blocks.bias_lines(("ib_pi",)) if reference is None
            else [f"Iib_pi vdd ib_pi DC {reference:.6e}", "Cw_ib_pi ib_pi 0 {cwire}"])
    lines = ["Vsupply vdd 0 {vdd}", "Vpd pd 0 0"] + bias + blocks.clock_lines(vdd) + sources
    lines += [instance("xpi", "pi", pi_ports, PI_PINS),
              instance("xcml", "cml2cmos", converter_ports, {"inp": "pi_p", "inn": "pi_n", "outp": "cmos_p",
                                                              "outn": "cmos_n", "ib": "ib_pi", "vdd": "vdd", "vss": "0"}),
              "xclkbuf cmos_p cmos_n pd clk0 clk180 dclk0 dclk180 vdd 0 clkbuf"]
    if dividers:
        lines += ["xdivider dclk180 clk2g rx_clk1g vdd 0 clkdiv", f"Clogic rx_clk1g 0 {LOGIC_LOAD:.4e}"]
    else:
        lines += [f"Cdivider dclk180 0 {DIVIDER_FINS * blocks.GATE_PER_FIN:.4e}",
                  f"Vcode_clock code_clk_source 0 PULSE({{vdd}} 0 {CODE_CLOCK_FALL:.4e} {CODE_EDGE:.4e} "
                  f"{CODE_EDGE:.4e} {WORD_PERIOD / 2:.4e} {WORD_PERIOD:.4e})",
                  "Rcode_clock code_clk_source code_clk 1k"]
    lines += blocks.slicer_lines(SLICER_COMMON * vdd, vdd)
    lines += [f"Cdemux_{net} {net} 0 {fins * blocks.GATE_PER_FIN:.4e}" for net, fins in DEMUX_FINS.items()
              if dividers or net != "clk2g"]
    lines += blocks.wire_loads(CLOCK_NETS if dividers else [net for net in CLOCK_NETS if net in SEED_NETS])
    return lines, "code_clk" in pi_ports


def probes(netlist_text):
    units = [f"xpi.xu_{index}_.s" for index in range(16)]
    return ["clk0", "clk180", "rx_clk1g", "code_clk", "pi_p", "pi_n"] + [f"pi{bit}" for bit in range(6)] + units


def control(vectors, table, stop, operating_point=spice.CLOCKED_OPERATING_POINT):
    save = " ".join(f"v({name})" for name in vectors)
    return [spice.OPTIONS, f".tran 1p {stop:.6e} 0 {LARGEST_STEP:.1e}", ".control", "set num_threads=1", operating_point,
            f"save {save}", "run", "linearize", "set wr_singlescale", "set wr_vecnames", f"wrdata {table} {save}",
            f"echo {spice.FINISHED}", ".endc", ".end"]


def initial_state():
    """The dividers' start state, as the lane bench sets it, so that rx_clk1g's phase is the same in every run."""
    return ".ic " + " ".join(f"v(xdivider.{name}.third)=0" for name in lane_bench.DIVIDERS)


def step_deck(walk, header, netlist, netlist_text, vdd, operating_point=spice.CLOCKED_OPERATING_POINT):
    """The deck of one walk. netlist is the bench's copy of the cells and the demux, its text netlist_text."""
    sources = code_sources(walk.codes, walk.step_times(), vdd)
    lines, registered = circuit(netlist_text, vdd, sources)
    lines += delay_lines(walk.delay)
    text = [f"* vintre step bench: codes {' '.join(map(str, walk.codes))}, register clock {walk.delay * 1e12:.1f} ps "
            f"behind the delay line's own, skew capacitors on the {walk.skew} lines",
            "* The demux banks stand here as the gate load of their clock pins (Cdemux), the dividers are real.",
            f".include {header}",
            f".include {netlist}"] + lines + [initial_state() + " " + code_state(walk.codes, vdd)]
    vectors = list(dict.fromkeys(probes(netlist_text) + skew_probes(netlist_text)))
    return "\n".join(text + control(vectors, "step.dat", walk.stop(), operating_point)) + "\n", vectors


def line_probe(net, netlist_text):
    """The deck's name for one of pi's nets: the net outside for a pin, else the net inside the instance."""
    return PI_PINS[net] if net in subckt_ports(netlist_text, "pi") else f"xpi.{net}"


def skew_probes(netlist_text):
    true, complement = unit_lines(netlist_text)
    return [line_probe(net, netlist_text) for net in true + complement]


def spacing_deck(seed, header, found, netlist_text, vdd, reference, operating_point=SEED_OPERATING_POINT):
    """The clock path at rest at one code, every transistor with its own threshold draw, and ib_pi from an
    ideal source of the reference current."""
    code = SPACING_CODES[(seed - 1) % len(SPACING_CODES)]
    sources = [f"Vpi{bit} pi{bit} 0 {vdd * ((code >> bit) & 1):.4f}" for bit in range(6)]
    lines, _ = circuit(netlist_text, vdd, sources, dividers=False, reference=reference)
    flat, draws = offset_bench.write_flat(offset_bench.flatten(lines, found), seed)
    text = [f"* vintre step bench: clock path at code {code}, threshold draws of seed {seed}, "
            f"ib_pi {reference * 1e6:.3f} uA from an ideal source",
            "* The dividers stand here as the gate load of their clock pins (Cdivider), the demux banks as theirs.",
            f".include {header}"] + flat
    return ("\n".join(text + control(("clk0", "clk180"), "spacing.dat", SPACING_STOP, operating_point)) + "\n",
            code, len(draws))


# measurements

def read_table(path, names):
    try:
        return blocks.read_columns(path, [f"v({name})" for name in names])
    except blocks.BlockError as error:
        raise StepError(str(error)) from None


def edges(time, wave, vdd):
    return measure.crossings(time, wave, vdd / 2)


def settled_phase(found, start, stop, period):
    """The mean instant of the edges in [start, stop), each folded onto the first by whole periods."""
    inside = found[(found >= start) & (found < stop)]
    if len(inside) == 0:
        raise StepError(f"no edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    folded = inside - period * np.round((inside - inside[0]) / period)
    half = len(folded) // 2
    drift = abs(np.mean(folded[half:]) - np.mean(folded[:half])) if half else 0.0
    if np.ptp(folded) > period / 8 or drift > SETTLED:
        raise StepError(f"the edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns spread over {np.ptp(folded) * 1e12:.2f} ps "
                        "after folding, so the clock is not at rest there")
    return float(np.mean(folded))


def phase_moves(found, windows, period):
    """Each step's phase move: the settled phase after it less the one before, within half a period."""
    moves = []
    for before, after in zip(windows[:-1], windows[1:]):
        move = settled_phase(found, *after, period) - settled_phase(found, *before, period)
        moves.append(float(move - period * np.round(move / period)))
    return moves


def step_edges(found, windows, period, moves):
    """Lost or added edges and the worst period error of one clock over a run.

    windows are the rest intervals, one before each step and one after the last, and moves[i] the phase
    move of step i, between windows i and i + 1. Across a step the count of periods must be the time between
    the last edge at rest before it and the first at rest after it, less the move, in whole periods. A
    period's error is its distance from the nominal beyond the span from nominal to nominal plus the move,
    so a move spread over several periods costs nothing. At rest the move is zero.
    """
    if len(moves) != len(windows) - 1:
        raise StepError(f"{len(moves)} phase moves for {len(windows) - 1} steps")
    lost, worst = 0, 0.0
    first, last = windows[0][0], windows[-1][1]
    span = found[(found >= first) & (found < last)]
    if len(span) < 2:
        raise StepError("fewer than two edges over the run")
    spans = []
    for (before, after), move in zip(zip(windows[:-1], windows[1:]), moves):
        ahead = found[(found >= before[0]) & (found < before[1])]
        behind = found[(found >= after[0]) & (found < after[1])]
        if len(ahead) == 0 or len(behind) == 0:
            raise StepError("a rest window holds no edge")
        start, end = ahead[-1], behind[0]
        counted = int(np.sum((found > start) & (found <= end)))
        whole = (end - start - move) / period
        expected = int(round(whole))
        if abs(whole - expected) > 0.25:
            raise StepError(f"the edges around the step at {before[1] * 1e9:.3f} ns are {whole:.2f} periods apart "
                            "less the move, so the clock had not settled")
        lost += abs(counted - expected)
        spans.append((start, end, move))
    for begin, end in zip(span[:-1], span[1:]):
        move = next((shift for low, high, shift in spans if begin >= low - 1e-15 and end <= high + 1e-15), 0.0)
        deviation = end - begin - period
        error = max(deviation - max(move, 0.0), min(move, 0.0) - deviation, 0.0)
        worst = max(worst, error)
    return lost, worst


def rest_windows(walk, instants, width=WINDOW):
    """A window of the given width before each step and one a spacing after the last."""
    windows = [(start - width, start) for start in instants]
    end = instants[-1] + walk.spacing
    if end > walk.stop():
        raise StepError(f"{walk.name}: the last step came too late to rest before the run ends")
    return windows + [(end - width, end)]


def tail_minimum(table, units, start):
    """The lowest voltage of any unit tail after start, and the unit where it fell."""
    time = table["time"]
    keep = time >= start
    if not np.any(keep):
        raise StepError("no sample after the settling time")
    lows = {unit: float(np.min(table[f"v({unit})"][keep])) for unit in units}
    unit = min(lows, key=lows.get)
    return lows[unit], unit


def common_mode_step(time, positive, negative, windows, period):
    """The worst excursion of the output common mode, averaged over one clock period, from its level at rest
    before each step, up to the end of the rest after it."""
    step = np.median(np.diff(time))
    if np.ptp(np.diff(time)) > 1e-3 * step:
        raise StepError("the common mode needs an evenly sampled record")
    width = max(1, int(round(period / step)))
    if width >= len(time):
        raise StepError("the record is shorter than one clock period")
    common = (positive + negative) / 2
    average = np.convolve(common, np.ones(width) / width, mode="valid")
    middle = time[width // 2:width // 2 + len(average)]
    worst = 0.0
    for before, after in zip(windows[:-1], windows[1:]):
        rest = average[(middle >= before[0]) & (middle < before[1])]
        through = average[(middle >= before[1]) & (middle < after[1])]
        if len(rest) == 0 or len(through) == 0:
            raise StepError("a rest window of the common mode holds no sample")
        worst = max(worst, float(np.max(np.abs(through - np.mean(rest)))))
    return worst


def launch_distance(time, table, walk, vdd, registered):
    """The shortest time from any code bit's change to a falling edge of the register's clock."""
    if not registered:
        return None
    falls = measure.crossings(time, table["v(code_clk)"], vdd / 2, rising=False)
    changes = []
    for bit in range(6):
        wave = table[f"v(pi{bit})"]
        changes += list(measure.crossings(time, wave, vdd / 2)) + list(measure.crossings(time, wave, vdd / 2, rising=False))
    if len(falls) == 0:
        raise StepError("the register's clock never falls")
    expected = sum(1 for index in range(walk.steps) for bit in range(6)
                   if (walk.codes[index] ^ walk.codes[index + 1]) >> bit & 1)
    if len(changes) != expected:
        raise StepError(f"the code bits change {len(changes)} times, not {expected}")
    return min(float(np.min(np.abs(falls - change))) for change in changes)


def overlaps(time, table, netlist_text, vdd, start=0.0):
    """How long each switching pair overlaps, over every change in the run, in seconds by (line, direction).

    A true line and its complement are paired by name, the complement carrying a trailing b. The overlap is
    the time from the line that turns its switch network on crossing vdd/2 to the other one crossing it, so
    it is positive when the pair makes before it breaks. The direction is the true line's, "rising" or
    "falling". Changes before start, where the register takes its first code, are left out.
    """
    true, complement = unit_lines(netlist_text)
    found = {}
    for net in true:
        partner = f"{net}b"
        if partner not in complement:
            continue
        for rising in (True, False):
            lines = measure.crossings(time, table[f"v({line_probe(net, netlist_text)})"], vdd / 2, rising)
            partners = measure.crossings(time, table[f"v({line_probe(partner, netlist_text)})"], vdd / 2, not rising)
            for edge in lines[lines >= start]:
                near = partners[np.abs(partners - edge) < 50e-12]
                if len(near):
                    other = float(near[np.argmin(np.abs(near - edge))])
                    found.setdefault((net, "rising" if rising else "falling"), []).append(
                        other - float(edge) if rising else float(edge) - other)
    return found


def added_skew(true_runs, complement_runs):
    """Half the change of overlap between the runs loaded on the complements and those loaded on the true
    lines, for a rising true line, over the lines and directions that both switched. None if none did."""
    shifts = []
    for key in sorted(set(true_runs) & set(complement_runs)):
        sign = 1 if key[1] == "rising" else -1
        shifts.append(sign * (np.mean(complement_runs[key]) - np.mean(true_runs[key])) / 2)
    return float(np.mean(shifts)) if shifts else None


def spacing_error(time, early, late, vdd, start, period=PERIOD):
    """The worst distance of late's rising edge from half a period after early's, over every early edge after start."""
    first = edges(time, early, vdd)
    second = edges(time, late, vdd)
    first = first[first >= start]
    worst = None
    for edge in first:
        following = second[second > edge]
        if len(following) == 0:
            continue
        distance = abs(following[0] - edge - period / 2)
        worst = distance if worst is None else max(worst, distance)
    if worst is None:
        raise StepError("no clk0 edge after the settling time with a clk180 edge after it")
    return float(worst)


def worst_of(values):
    if not values:
        raise StepError("no value to take the worst of")
    return max(values)


# runs

@dataclasses.dataclass
class StepResult:
    walk: Walk
    lost: dict
    period_error: dict
    tail: float
    tail_unit: str
    common_step: float
    launch: float | None
    overlaps: tuple
    cpu: float


def run_walk(walk, folder, header, cells_text, vdd):
    folder = Path(folder) / walk.name
    folder.mkdir(parents=True, exist_ok=True)
    true, complement = unit_lines(cells_text)
    loaded = true if walk.skew == "true" else complement
    fins = gate_fins(cells_text, loaded)
    skewed = skewed_netlist(cells_text, {net: SKEW_SHARE * blocks.GATE_PER_FIN * fins[net] for net in loaded})
    netlist = folder / "cells_skewed.spice"
    netlist.write_text(skewed)
    _, vectors = step_deck(walk, header, netlist, skewed, vdd)
    _, cpu = spice.simulate_clocked(lambda point: step_deck(walk, header, netlist, skewed, vdd, point)[0], folder, "step")
    table = read_table(folder / "step.dat", vectors)
    time = table["time"]
    instants = step_instants(time, table, walk, vdd)
    windows = rest_windows(walk, instants)
    found = {name: edges(time, table[f"v({name})"], vdd) for name in NOMINAL}
    moves = {name: phase_moves(found[name], windows, NOMINAL[name]) for name in ("clk0", "clk180")}
    # rx_clk1g takes clk180's move, the edge that the dividers count, so that a slip of the dividers is no move
    moves["rx_clk1g"] = moves["clk180"]
    # rx_clk1g's windows are a whole word, so that each holds an edge. Its edge early in the window may still be
    # settling from the step before, by at most that step's move, which the count's rounding to whole words absorbs.
    word_windows = rest_windows(walk, instants, width=WORD_PERIOD)
    lost, period_error = {}, {}
    for name in NOMINAL:
        lost[name], period_error[name] = step_edges(found[name], word_windows if name == "rx_clk1g" else windows,
                                                    NOMINAL[name], moves[name])
    units = [f"xpi.xu_{index}_.s" for index in range(16)]
    tail, unit = tail_minimum(table, units, windows[0][0])
    common_step = common_mode_step(time, table["v(pi_p)"], table["v(pi_n)"], windows, PERIOD)
    registered = "code_clk" in subckt_ports(cells_text, "pi")
    launch = launch_distance(time, table, walk, vdd, registered)
    if launch is not None and launch < LAUNCH_MARGIN:
        raise StepError(f"{walk.name}: a code bit changes {launch * 1e12:.0f} ps from the register's sampling edge")
    return StepResult(walk, lost, period_error, tail, unit, common_step, launch, overlaps(time, table, skewed, vdd, windows[0][0]), cpu)


def reference_current(folder, header, netlist, vdd):
    """The bias cell's ib_pi current at the corner into a diode of the interpolator's reference size, from the
    2 ps transient start (the bias has a start-up circuit, so Newton's method could find it off)."""
    folder = Path(folder) / "reference"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* vintre step bench: the bias cell's ib_pi current", f".include {header}", f".include {netlist}",
             "Vsupply vdd 0 {vdd}"] + blocks.bias_lines(("ib_pi",))
    lines += ["Vsense ib_pi ib_pi_diode 0",
              f"Nreference ib_pi_diode ib_pi_diode 0 0 nmos_lvt l=20n nfin={REFERENCE_LOAD_FINS} nf=1 "
              f"{spice.junctions(REFERENCE_LOAD_FINS, 1)}",
              spice.OPTIONS, ".tran 1p 2p", ".control", "set num_threads=1", REFERENCE_OPERATING_POINT, "run",
              "set wr_singlescale", "set wr_vecnames", "wrdata reference.dat i(vsense)", f"echo {spice.FINISHED}",
              ".endc", ".end"]
    spice.simulate("\n".join(lines) + "\n", folder, "reference")
    try:
        current = abs(float(blocks.read_columns(folder / "reference.dat", ["i(vsense)"])["i(vsense)"][-1]))
    except blocks.BlockError as error:
        raise StepError(str(error)) from None
    if not 1e-7 < current < 1e-3:
        raise StepError(f"the bias cell gives ib_pi {current * 1e6:.3f} uA, which is not a running bias")
    return current


def run_seed(seed, folder, header, found, cells_text, vdd, reference):
    folder = Path(folder) / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    _, code, count = spacing_deck(seed, header, found, cells_text, vdd, reference)
    _, cpu = spice.simulate_clocked(
        lambda point: spacing_deck(seed, header, found, cells_text, vdd, reference, point)[0], folder, "spacing",
        SEED_OPERATING_POINT)
    table = read_table(folder / "spacing.dat", [offset_bench.net_name("clk0"), offset_bench.net_name("clk180")])
    error = spacing_error(table["time"], table["v(clk0)"], table["v(clk180)"], vdd, SPACING_STOP - SPACING_WINDOW)
    return seed, code, error, count, cpu


def span(found, direction):
    values = [value for (_, side), events in found.items() if side == direction for value in events]
    return f"{min(values) * 1e12:+.1f} to {max(values) * 1e12:+.1f}" if values else "none"


def merged(results, skew):
    found = {}
    for result in results:
        if result.walk.skew == skew:
            for key, events in result.overlaps.items():
                found.setdefault(key, []).extend(events)
    return found


def report(results, spacings, cpu):
    print("run                        codes             delay_ps  lost  period_err_ps  tail_min_v  cm_step_mv  "
          "launch_ps  overlap_rising_ps  overlap_falling_ps")
    for result in results:
        walk = result.walk
        launch = "unregistered" if result.launch is None else f"{result.launch * 1e12:.0f}"
        print(f"{walk.name:26s} {'-'.join(map(str, walk.codes)):17s} {walk.delay * 1e12:8.1f}  "
              f"{sum(result.lost.values()):4d}  {max(result.period_error.values()) * 1e12:13.2f}  {result.tail:10.3f}  "
              f"{result.common_step * 1e3:10.2f}  {launch:>9s}  {span(result.overlaps, 'rising'):>17s}  "
              f"{span(result.overlaps, 'falling'):>18s}")
    print("seed  code  spacing_error_ps  transistors")
    for seed, code, error, count, _ in spacings:
        print(f"{seed:4d}  {code:4d}  {error * 1e12:16.2f}  {count}")
    figures = {"step_lost_edges": sum(sum(result.lost.values()) for result in results),
               "step_period_error_ps": worst_of([max(result.period_error.values()) for result in results]) * 1e12,
               "step_tail_min_v": min(result.tail for result in results),
               "step_cm_step_mv": worst_of([result.common_step for result in results]) * 1e3,
               "clock_spacing_error_ps": worst_of([error for _, _, error, _, _ in spacings]) * 1e12}
    for name in NOMINAL:
        figures[f"step_lost_edges_{name}"] = sum(result.lost[name] for result in results)
        figures[f"step_period_error_{name}_ps"] = worst_of([result.period_error[name] for result in results]) * 1e12
    events = [value for result in results for found in result.overlaps.values() for value in found]
    if events:
        figures["step_overlap_min_ps"] = min(events) * 1e12
    added = added_skew(merged(results, "true"), merged(results, "complement"))
    if added is not None:
        figures["step_skew_added_ps"] = added * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"step_cpu_s = {cpu:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.setting("CORNER", "tt"))
    parser.add_argument("--out", type=Path, help="run folder")
    parser.add_argument("--netlist", type=Path, help="the cells (default: $SIGNOFF_NETLIST, else build/cells)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--all-walks", action="store_true",
                        help="every boundary at its own delay point, in place of the corner's one walk")
    parser.add_argument("--walk", action="append", help="run only this walk (by its folder name), while working")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run only the first seeds, while working")
    parser.add_argument("--spacing", type=int, default=SPACING_WORDS, help="words of rx_clk1g between steps")
    args = parser.parse_args(argv)
    started = clock.time()
    folder = args.out or spice.setting("DIR", ROOT / "build" / "runs" / "step" / args.corner)
    try:
        folder, header, netlist, vdd = spice.prepare(folder, args.corner, args.netlist)
        cells_text = netlist.read_text() + (ROOT / "lane" / "demux.spice").read_text()
        found = offset_bench.subcircuits(cells_text)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            planned = walks(args.spacing) if args.all_walks else [corner_walk(args.corner, args.spacing)]
            chosen = [walk for walk in planned if not args.walk or walk.name in args.walk]
            steps = [pool.submit(run_walk, walk, folder, header, cells_text, vdd) for walk in chosen]
            reference = reference_current(folder, header, netlist, vdd) if args.seeds else None
            seeds = [pool.submit(run_seed, seed, folder, header, found, cells_text, vdd, reference)
                     for seed in SEEDS[:args.seeds]]
            results = [future.result() for future in steps]
            spacings = [future.result() for future in seeds]
        report(results, spacings, spice.cpu_seconds())
    except (spice.SimulationError, StepError, offset_bench.NetlistError, measure.MeasureError) as error:
        raise SystemExit(f"step bench failed: {error}") from None
    print(f"wall_s = {clock.time() - started:.1f}")


if __name__ == "__main__":
    main()

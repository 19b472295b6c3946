"""Offset trim of one phase over 16 fixed mismatch seeds: LA and DAC, StrongARM slicer and SR latch.

Every transistor gets its own threshold shift, delvtrand with a sigma of 10 mV, drawn from the seed and the
device's full instance path. The bench flattens the circuit in Python before it writes a deck, so that two
instances of one subcircuit (an instance array of unit cells, say) never share a draw.
"""

import argparse
import hashlib
import json
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import spice

ROOT = Path(__file__).resolve().parent.parent
SEEDS = tuple(range(1, 17))
SIGMA_VT = 0.010  # delvtrand sigma on every transistor, volts
BITS = 6
FULL = 2 ** BITS - 1
CLOCK_PERIOD = 125e-12
CLOCK_EDGE = 15e-12
IMPEDANCE_FREQUENCY = 8e9
TRIP_BRACKET = 0.15  # the slicer's trip point is searched within +-150 mV
TRIP_STEPS = 9
SLICER_RESOLUTION = 2e-3  # below this a decision may follow either sign
DWELL = 300e-12  # a code of the transfer staircase; 100 ps leaves the DAC's unit nodes unsettled
PIN_EDGE = 30e-12  # with 10 ps edges the bias core's gate line stalled the time step on the +32 carry at ff_cold
# The coupling node drifts slowly through the staircase (about 0.1 LSB in 38 ns at tt), so the check is on
# the change between codes that the search took by operating points, in LSB for each code between them,
# held to the precision at which the DNL is quoted.
SETTLED = 0.05
# DC steps of a code change, tried in turn while Newton fails at a step. Whether it fails depends on where
# the steps fall as well as on their size (at tt seed 8's 0 to +63 passed in 8 to 48 steps, not in 64).
RAMP_STEPS = (24, 44, 70)
LEAF_CELLS = ("bias", "couple", "la", "offset_dac", "strongarm", "sr_latch", "dff")
PORTS = {"inp", "inn", "outp", "outn", "sign", "pd", "ib_la", "ib_dac", "vdd", "vss"} | {f"d{bit}" for bit in range(BITS)}


class NetlistError(ValueError):
    """A netlist holds a line that the flattener can't place."""


# netlist reading and flattening

def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line with nothing before it: {stripped}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def split_params(words):
    """(positional words, {name: value}) of an element or .subckt line; 'params:' is dropped."""
    positional, params = [], {}
    for word in words:
        if word.lower() == "params:":
            continue
        if "=" in word:
            name, _, value = word.partition("=")
            params[name.lower()] = value
        elif params:
            raise NetlistError(f"a positional word after a parameter in: {' '.join(words)}")
        else:
            positional.append(word)
    return positional, params


def subcircuits(text):
    """{name: (ports, default parameters, [element lines])} of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current}")
            positional, params = split_params(words[1:])
            current = positional[0].lower()
            found[current] = ([port.lower() for port in positional[1:]], params, [])
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None:
            if keyword.startswith("."):
                raise NetlistError(f"{keyword} inside subcircuit {current} is not supported by the flattener")
            found[current][2].append(line)
    return found


def substitute(value, params):
    """A parameter value with the enclosing instance's parameters put in, as numbers or bracketed expressions."""
    if not params:
        return value
    if value.lower() in params:
        return params[value.lower()]

    def expression(match):
        return re.sub(r"[A-Za-z_]\w*", lambda word: f"({params[word[0].lower()]})" if word[0].lower() in params
                      else word[0], match[0])
    return re.sub(r"\{[^}]*\}", expression, value)


def bare(value):
    """An expression value without its braces, so that it can sit inside another one."""
    return value[1:-1] if value.startswith("{") and value.endswith("}") else value


def flat_net(path, net):
    return f"{path}.{net}" if path else net


def flatten(lines, found, path="", nets=None, params=None):
    """Flat element records (kind, path, nodes, model or value, parameters) of element lines under path.

    nets maps the subcircuit's ports to the nets outside. Ground stays ground, and every other net is named
    by the instance path, so two instances of one cell share no inner net.
    """
    nets = nets or {}
    params = params or {}
    records = []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        kind = name[0]
        positional, own = split_params(words[1:])
        own = {key: substitute(value, params) for key, value in own.items()}
        where = flat_net(path, name)

        def net(node):
            node = node.lower()
            if node in ("0", "gnd"):
                return "0"
            return nets.get(node, flat_net(path, node))

        if kind == "x":
            cell = positional[-1].lower()
            if cell not in found:
                raise NetlistError(f"{where} uses {cell}, which no netlist defines")
            ports, defaults, body = found[cell]
            if len(ports) != len(positional) - 1:
                raise NetlistError(f"{where} connects {len(positional) - 1} nets to {cell}'s {len(ports)} ports")
            inner = {key: substitute(value, params) for key, value in defaults.items()} | own
            inner = {key: bare(value) for key, value in inner.items()}
            records += flatten(body, found, where, dict(zip(ports, map(net, positional[:-1]))), inner)
        elif kind == "n":
            if len(positional) < 3:
                raise NetlistError(f"{where} has too few words for a transistor")
            records.append((kind, where, [net(node) for node in positional[:-1]], positional[-1], own))
        elif kind in "rcl":
            if len(positional) != 3:
                raise NetlistError(f"{where} needs two nodes and a value")
            records.append((kind, where, [net(node) for node in positional[:2]], substitute(positional[2], params), own))
        elif kind in "vib" and not path:
            records.append((kind, where, [net(node) for node in positional[:2]], " ".join(positional[2:]), own))
        else:
            raise NetlistError(f"{where}: the flattener places only X, N, R, C and L elements inside cells")
    return records


def threshold_draw(seed, device):
    """delvtrand of one transistor: a normal draw of SIGMA_VT from the seed and the device's path alone."""
    digest = hashlib.sha256(f"{seed}:{device}".encode()).digest()
    return float(np.random.default_rng(int.from_bytes(digest[:8], "little")).normal(0.0, SIGMA_VT))


def element_name(kind, path):
    return kind.upper() + "_" + re.sub(r"[^a-z0-9_]", "_", path)


def net_name(net):
    return net if net == "0" else re.sub(r"[^a-z0-9_]", "_", net)


def write_flat(records, seed):
    """SPICE lines of flat records, with delvtrand on every transistor, and {device path: draw}.

    With no seed the transistors keep their nominal threshold and no draw is made.
    """
    lines, draws, names, nets = [], {}, set(), {}
    for kind, path, nodes, value, params in records:
        name = element_name(kind, path)
        if name in names:
            raise NetlistError(f"two elements flatten to the name {name}")
        names.add(name)
        for node in nodes:
            if nets.setdefault(net_name(node), node) != node:
                raise NetlistError(f"the nets {nets[net_name(node)]} and {node} flatten to one name")
        words = [name] + [net_name(node) for node in nodes] + [value]
        words += [f"{key}={item}" for key, item in params.items() if key != "delvtrand"]
        if kind == "n" and seed is not None:
            draws[path] = threshold_draw(seed, path)
            words.append(f"delvtrand={draws[path]:.6e}")
        lines.append(" ".join(words))
    return lines, draws


# the phase as the lane connects it

def phase_lines(found):
    """Element lines of one phase (bias, coupling, LA and DAC, slicer, latch), cut from the lane subcircuit.

    The lane's own net names are kept, except that every supply becomes vdd and ground 0, the last CTLE
    stage's outputs rest at vdd as they do while pd_ctle3 is set for the trim, and the DAC's code pins and
    pd get nets of their own. Returns the lines and the nets of the ports that the bench drives.
    """
    if "lane" not in found:
        raise NetlistError("the lane subcircuit is missing")
    ports, _, body = found["lane"]
    instances = [line.split() for line in body if line[0] in "xX"]
    by_cell = {}
    for words in instances:
        positional, _ = split_params(words)
        by_cell.setdefault(positional[-1].lower(), []).append(positional)

    def single(cell):
        if len(by_cell.get(cell, [])) != 1:
            raise NetlistError(f"the lane holds {len(by_cell.get(cell, []))} instances of {cell}, not one")
        return by_cell[cell][0]

    phases = by_cell.get("la_dac", [])
    if not phases:
        raise NetlistError("the lane holds no la_dac")
    amplifier = next((words for words in phases if "even" in words[0].lower()), phases[0])
    own = found["la_dac"][0]
    if set(own) != PORTS:
        raise NetlistError(f"la_dac's ports are {' '.join(own)}, not the sign, {BITS} bits and pins that the bench drives")
    pins = dict(zip(own, (net.lower() for net in amplifier[1:-1])))
    slicer = next((words for words in by_cell.get("strongarm", []) if [net.lower() for net in words[1:3]]
                   == [pins["outp"], pins["outn"]]), None)
    if slicer is None:
        raise NetlistError(f"no strongarm in the lane reads {pins['outp']} and {pins['outn']}")
    decisions = {net.lower() for net in slicer[4:6]}
    latch = next((words for words in by_cell.get("sr_latch", []) if {net.lower() for net in words[1:3]} == decisions), None)
    if latch is None:
        raise NetlistError(f"no sr_latch in the lane reads {', '.join(sorted(decisions))}")
    bias, couple = single("bias"), single("couple")

    supplies = {net.lower() for net in ports if net.lower().startswith("vdd")}
    rest = {net.lower() for net in couple[1:3]}
    named = {pins["sign"]: "sign", pins["pd"]: "pd"} | {pins[f"d{bit}"]: f"d{bit}" for bit in range(BITS)}
    # Left floating, the settle switch's gate lands anywhere from 0 to 0.3 V from one operating point to the
    # next and moves the LA's input bias with it. The lane holds settle low.
    held = {dict(zip(found["couple"][0], (net.lower() for net in couple[1:-1])))["settle"]}

    def rename(net):
        net = net.lower()
        if net in supplies or net in rest:
            return "vdd"
        if net == "vss" or net in held:
            return "0"
        return named.get(net, net)

    spare = [net.lower() for net in bias[1:-1] if net.lower() not in (pins["ib_la"], pins["ib_dac"])
             and net.lower() not in supplies and net.lower() != "vss"]
    lines = []
    for words in (bias, couple, amplifier, slicer, latch):
        lines.append(" ".join([words[0]] + [rename(net) for net in words[1:-1]] + [words[-1]]))
    clock = rename(slicer[3])
    wired = {rename(net) for words in (amplifier, slicer, latch) for net in words[1:-1]}
    wired |= {rename(pins["ib_la"]), rename(pins["ib_dac"])}
    wired -= {"vdd", "0", "sign", "pd", clock} | {f"d{bit}" for bit in range(BITS)}
    return lines, {"spare": spare, "clock": clock, "outp": rename(pins["outp"]), "outn": rename(pins["outn"]),
                   "slicer": slicer[0].lower(), "latch": latch, "bit": rename(latch[3]),
                   "bit_b": rename(latch[4]), "wired": sorted(wired)}


def clock_driver(net, delay):
    """A clock at 8 GHz, low first, through two inverters so that its edges are the gates' own.

    The second inverter is clkbuf's 5/5-fin slicer driver.
    """
    high_time = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return [f"Vclock clock_source 0 PULSE(0 {{vdd}} {delay:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
            f"{high_time:.4e} {CLOCK_PERIOD:.4e})",
            f"Nclock1n clock_mid clock_source 0 0 nmos_lvt l=20n nfin=2 nf=1 {spice.junctions(2, 1)}",
            f"Nclock1p clock_mid clock_source vdd vdd pmos_lvt l=20n nfin=2 nf=1 {spice.junctions(2, 1)}",
            f"Nclock2n {net} clock_mid 0 0 nmos_lvt l=20n nfin=5 nf=1 {spice.junctions(5, 1)}",
            f"Nclock2p {net} clock_mid vdd vdd pmos_lvt l=20n nfin=5 nf=1 {spice.junctions(5, 1)}",
            "Cwclock_mid clock_mid 0 {cwire}", f"Cw{net} {net} 0 {{cwire}}"]


def latch_load(phase):
    """The demux's first flip-flop on the latch output, clocked with the slicer as in the lane."""
    return [f"xload {phase['bit']} {phase['clock']} load_q vdd 0 dff", "Cwload_q load_q 0 {cwire}"]


def code_levels(code, vdd):
    """Sign and magnitude, the sign pin high for a negative code."""
    magnitude = abs(code)
    return {"sign": vdd if code < 0 else 0.0} | {f"d{bit}": vdd * ((magnitude >> bit) & 1) for bit in range(BITS)}


def probe_sources(phase):
    """Half an ampere of AC into one LA output and out of the other, with no DC, for the impedance of each side."""
    return [f"Iprobep 0 {phase['outp']} DC 0 AC 0.5", f"Iproben {phase['outn']} 0 DC 0 AC 0.5"]


def phase_top(found, vdd, code=0, clocked=True):
    """Top-level lines of the whole phase at one code.

    Unclocked, the slicer is held in precharge and its latch and the latch's load are left out, which
    changes no operating point and saves about a tenth of each one's cost.
    """
    lines, phase = phase_lines(found)
    top = ["Vvdd vdd 0 {vdd}", "Vpd pd 0 0"]
    top += [f"V{name} {name} 0 {level:g}" for name, level in code_levels(code, vdd).items()]
    used = lines if clocked else lines[:4]
    top += used
    top += [f"Nspare{index} {net} {net} 0 0 nmos_lvt l=20n nfin=2 nf=1 {spice.junctions(2, 1)}" for index, net in enumerate(phase["spare"])]
    top += [f"Cw{net} {net} 0 {{cwire}}" for net in phase["wired"] if any(net in line.split()[1:-1] for line in used)]
    if clocked:
        top += clock_driver(phase["clock"], 20e-12) + latch_load(phase)
    else:
        top += [f"Vprecharge {phase['clock']} 0 0"] + probe_sources(phase)
    return top, phase


def slicer_top(found, common, resistance, capacitance):
    """Top-level lines of the slicer and its latch alone, fed from two sources through the LA's output impedance."""
    lines, phase = phase_lines(found)
    top = ["Vvdd vdd 0 {vdd}", f"Vinp input_p 0 {common:.6f}", f"Vinn input_n 0 {common:.6f}",
           f"Rinp input_p {phase['outp']} {resistance:.6g}", f"Rinn input_n {phase['outn']} {resistance:.6g}",
           f"Cinp {phase['outp']} 0 {capacitance:.6g}", f"Cinn {phase['outn']} 0 {capacitance:.6g}"]
    top += lines[3:]
    top += [f"Cw{net} {net} 0 {{cwire}}" for net in phase["wired"] if net not in ("input_p", "input_n")
            and any(net in line.split()[1:-1] for line in lines[3:])]
    top += clock_driver(phase["clock"], 20e-12) + latch_load(phase)
    return top, phase




# decks

OPERATING_POINT = "optran 0 1 1 2p 20n 0"  # straight to gmin stepping: Newton from zero never converges here
# Newton first, for decks that start from the nodesets of a solved operating point
WARM_START = "optran 1 1 1 2p 20n 0"
# Newton alone, so that a code ramp that loses it stops at once and is run again in finer steps
NEWTON_ONLY = "optran 1 0 0 0 1n 0"


def deck(title, header, top, found, seed, control, initial=(), solution=None):
    """A flat deck of the top-level lines with every cell expanded, and the draws that it carries.

    solution holds the node voltages of a solved operating point, which become nodesets on every net that
    the deck shares with it and that no source drives.
    """
    records = flatten(top, found)
    flat, draws = write_flat(records, seed)
    lines = [f"* {title}", f".include {header}"] + flat + list(initial) + nodesets(solution or {}, records)
    lines += [spice.OPTIONS, ".control", *control, f"echo {spice.FINISHED}", ".endc", ".end"]
    return "\n".join(lines) + "\n", draws


def nodesets(solution, records):
    """.nodeset lines that start Newton from a solution, on the nets of records that no source drives."""
    nets = {net_name(node) for _, _, nodes, _, _ in records for node in nodes}
    driven = {net_name(node) for kind, _, nodes, _, _ in records if kind == "v" for node in nodes}
    return [f".nodeset v({net})={solution[net]:.9e}" for net in sorted(nets - driven - {"0"}) if net in solution]


def ramp_levels(start, code, vdd):
    """Each code pin's level at the start of the ramp from start to code.

    The sign pin takes the code's level at once from code 0, where it steers no current, and must
    otherwise agree with it. The magnitude's pins may only rise.
    """
    begin, end = code_levels(start, vdd), code_levels(code, vdd)
    if start == 0:
        begin["sign"] = end["sign"]
    if any(begin[name] > end[name] for name in begin) or begin["sign"] != end["sign"]:
        raise MeasureError(f"code {code} can't be reached from code {start} by rising pins alone")
    return begin


def ramp_sources(start, code, vdd):
    """Code pins at their starting levels, and those that rise to the code on the swept source Vramp."""
    begin, end = ramp_levels(start, code, vdd), code_levels(code, vdd)
    return [f"V{name} {name} ramp 0" if end[name] > level else f"V{name} {name} 0 {level:g}"
            for name, level in begin.items()] + ["Vramp ramp 0 0"]


def rising_start(code, solved, vdd):
    """The solved code with the fewest pins to raise on the way to code, code 0 at worst."""
    end = code_levels(code, vdd)

    def rising(start):
        try:
            begin = ramp_levels(start, code, vdd)
        except MeasureError:
            return None
        return sum(level != end[name] for name, level in begin.items())
    reachable = {start: rising(start) for start in solved}
    return min((start for start, count in reachable.items() if count is not None),
               key=lambda start: (reachable[start], abs(code - start)))


def solution_control(name):
    """Every node voltage of the plot at hand into name.raw, for the nodesets of a later deck."""
    return ["set filetype=ascii", f"write {name}.raw"]


def point_echo(phase, code, at=""):
    """The 'point' line of one code: the LA's differential output and its common mode, at index at of a sweep."""
    outp, outn = f"v({phase['outp']}){at}", f"v({phase['outn']}){at}"
    return [f"let diff = {outp} - {outn}", f"let common = ({outp} + {outn}) / 2", f"echo point {code} $&diff $&common"]


def zero_control(phase, method):
    """The operating point at code 0 and the LA's output impedance there.

    The impedance comes from the differential probe current, as the R and C of each side that will drive
    the slicer alone.
    """
    return [method, "op", *point_echo(phase, 0), *solution_control("code+00"), f"ac lin 1 {IMPEDANCE_FREQUENCY:g} {IMPEDANCE_FREQUENCY:g}",
            f"let side = 1 / (v({phase['outp']}) - v({phase['outn']}))",
            "let conductance = real(side)", f"let capacitance = imag(side) / {2 * np.pi * IMPEDANCE_FREQUENCY:.6e}",
            "echo impedance $&conductance $&capacitance"]


def point_control(phase, code):
    """One operating point from zero, for a code whose ramps all lost Newton."""
    return [OPERATING_POINT, "op", *point_echo(phase, code), *solution_control(f"code{code:+03d}")]


def ramp_control(phase, code, vdd, steps):
    """A DC sweep of the rising pins from a solved code to code, whose last point is code's operating point.

    Newton fails on a whole bit flip from a solved point, as it does from zero, because BSIM-CMG has no
    voltage limiting. In steps of a few tens of millivolts it takes about three iterations a step.
    """
    # ngspice drops a sweep's last point that passes the stop by any rounding, so the step is a billionth short.
    last = f"[length(v({phase['outp']})) - 1]"
    return [NEWTON_ONLY, f"dc {element_name('v', 'vramp')} 0 {vdd:g} {vdd / steps * (1 - 1e-9):.12g}",
            *point_echo(phase, code, last), *solution_control(f"code{code:+03d}")]


def trip_control(phase, vdd, common, method=OPERATING_POINT):
    """Bisection of the slicer's trip point, one evaluation a level, read on the latch before the next edge."""
    stop = 20e-12 + 0.8 * CLOCK_PERIOD
    source_p, source_n = element_name("v", "vinp"), element_name("v", "vinn")
    return [method, f"set low = {-TRIP_BRACKET}", f"set high = {TRIP_BRACKET}", f"repeat {TRIP_STEPS}",
            "let middle = ($low + $high) / 2", f"let level_p = {common:.6f} + middle / 2",
            f"let level_n = {common:.6f} - middle / 2", f"alter {source_p} dc = $&level_p", f"alter {source_n} dc = $&level_n",
            f"tran 1p {stop:.4e}", "let middle = ($low + $high) / 2",
            f"let decision = v({phase['bit']})[length(v({phase['bit']})) - 1]", "echo level $&middle $&decision",
            f"if decision > {vdd / 2:g}", "set high = \"$&middle\"", "else", "set low = \"$&middle\"", "end",
            "destroy all", "end", "echo trip $low $high"]


def staircase_sources(vdd):
    """PWL sources on the DAC's pins stepping through every code from -63 to +63, one code a DWELL."""
    codes = list(range(-FULL, FULL + 1))
    levels = {name: [level] for name, level in code_levels(codes[0], vdd).items()}
    times = {name: [0.0] for name in levels}
    for index, code in enumerate(codes[1:], start=1):
        for name, level in code_levels(code, vdd).items():
            if level != levels[name][-1]:
                start = index * DWELL - PIN_EDGE
                times[name] += [start, start + PIN_EDGE]
                levels[name] += [levels[name][-1], level]
    lines = [f"V{name} {name} 0 PWL(" + " ".join(f"{time:.6e} {level:g}" for time, level in zip(times[name], levels[name]))
             + ")" for name in levels]
    return lines, codes


def transfer_control(phase, stop, largest_step):
    return [OPERATING_POINT, f"tran 1p {stop:.6e} 0 {largest_step:.4e}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata transfer.dat v({phase['outp']}) v({phase['outn']})"]


def read_waves(path, what, rows):
    """A wrdata table of time and two vectors, with at least rows finite rows."""
    try:
        with open(path) as handle:
            handle.readline()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{what} {path} can't be read: {error}") from None
    if table.shape[1] != 3 or len(table) < rows or not np.all(np.isfinite(table)):
        raise MeasureError(f"{what} {path} has the shape {table.shape} or holds a value that is not finite")
    return table


def read_transfer(path, codes):
    """The differential output at the end of each code's dwell."""
    table = read_waves(path, "the transfer table", 2)
    if table[-1, 0] < len(codes) * DWELL - 2e-12:
        raise MeasureError(f"the transfer table {path} is short (shape {table.shape})")
    instants = (np.arange(len(codes)) + 1) * DWELL - PIN_EDGE - 2e-12
    return dict(zip(codes, np.interp(instants, table[:, 0], table[:, 1] - table[:, 2])))


def settling_error(transfer, points, lsb):
    """The largest difference between staircase and operating points in the change from one measured code
    to the next, in LSB for each code between them."""
    codes = sorted(points)
    if len(codes) < 2:
        raise MeasureError("the staircase needs two codes with operating points to be checked")
    return max(abs((transfer[high] - transfer[low]) - (points[high] - points[low])) / (high - low) / lsb
               for low, high in zip(codes, codes[1:]))


def steps(transfer, lsb):
    """Each step of the transfer from -63 to +63 in LSB."""
    values = np.array([transfer[code] for code in sorted(transfer)])
    return np.diff(values) / lsb


def latch_start(phase, vdd):
    """The latch holding a low decision at the operating point.

    Left free, the operating point finds the SR latch balanced between its states, and a slicer that
    evaluates into a balanced latch trips up to 3.5 mV away from one that drives a latch holding its last
    decision. The lane's latch always holds one.
    """
    return [f".ic v({phase['bit']})=0 v({phase['bit_b']})={vdd:g}"]


def confirm_control(phase, method=OPERATING_POINT):
    stop = 20e-12 + 0.8 * CLOCK_PERIOD
    return [method, f"tran 1p {stop:.4e}", "linearize", "set wr_singlescale", "set wr_vecnames",
            f"wrdata confirm.dat v({phase['clock']}) v({phase['bit']})"]


# reading the logs

class MeasureError(ValueError):
    """A log or table can't give the figure."""


def read_points(log, codes):
    """{code: (differential, common mode)} from the 'point' lines of a log, one for each code asked."""
    found = {}
    for line in log.split("\n"):
        if not line.startswith("point"):
            continue
        match = re.fullmatch(r"point (-?\d+) (\S+) (\S+)\s*", line)
        if not match:
            raise MeasureError(f"an operating-point line can't be read: {line!r}")
        try:
            values = float(match[2]), float(match[3])
        except ValueError:
            raise MeasureError(f"an operating-point line can't be read: {line!r}") from None
        code = int(match[1])
        if code in found or not all(np.isfinite(values)):
            raise MeasureError(f"code {code} is repeated or not finite in the operating points")
        found[code] = values
    if sorted(found) != sorted(codes):
        raise MeasureError(f"the operating points hold codes {sorted(found)}, not {sorted(codes)}")
    return found


def read_solution(path, point=-1):
    """{net: voltage} at one point of an ASCII raw file (the last by default), device nodes and currents left out."""
    try:
        lines = Path(path).read_text().split("\n")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"the solution {path} can't be read: {error}") from None
    if len(names) != count or not values or len(values) % (count + 1):
        raise MeasureError(f"the solution {path} holds {len(values)} words for {count} variables")
    points = len(values) // (count + 1)
    index = point % points
    found = {}
    for name, value in zip(names, values[index * (count + 1) + 1:(index + 1) * (count + 1)]):
        match = re.fullmatch(r"v\(([a-z0-9_]+)\)", name.lower())
        if match:
            found[match[1]] = float(value)
    if not all(np.isfinite(list(found.values()))):
        raise MeasureError(f"the solution {path} holds a voltage that is not finite")
    return found


def read_impedance(log):
    """(R, C) of each side of the LA's output, from the 'impedance' line: both must be positive."""
    matches = re.findall(r"(?m)^impedance (\S+) (\S+)\s*$", log)
    if len(matches) != 1:
        raise MeasureError(f"the operating points printed {len(matches)} output impedances, not one")
    try:
        conductance, capacitance = float(matches[0][0]), float(matches[0][1])
    except ValueError:
        raise MeasureError(f"the LA's output impedance can't be read: {matches[0]}") from None
    if not (conductance > 0 and capacitance > 0 and np.isfinite(conductance) and np.isfinite(capacitance)):
        raise MeasureError(f"the LA's output impedance is not a positive R and C: {matches[0]}")
    return 1 / conductance, capacitance


def read_trip(log):
    """The slicer's trip point from the bisection's last bracket, which must lie inside the searched span."""
    matches = re.findall(r"(?m)^trip (\S+) (\S+)\s*$", log)
    levels = re.findall(r"(?m)^level (\S+) (\S+)\s*$", log)
    if len(matches) != 1 or len(levels) != TRIP_STEPS:
        raise MeasureError(f"the trip search printed {len(matches)} results and {len(levels)} levels")
    try:
        low, high = float(matches[0][0]), float(matches[0][1])
    except ValueError:
        raise MeasureError(f"the trip search's result can't be read: {matches[0]}") from None
    if not (-TRIP_BRACKET < low < high < TRIP_BRACKET) or high - low > 2 * TRIP_BRACKET / 2 ** (TRIP_STEPS - 1):
        raise MeasureError(f"the slicer's trip point was not found within +-{TRIP_BRACKET * 1e3:g} mV ({low}, {high})")
    return (low + high) / 2


def read_decision(path, vdd):
    """The latch output at the end of the confirming run, after one evaluation: 1 or 0."""
    _, clock, bit = read_waves(path, "the confirming run's table", 10).T
    above = clock > vdd / 2
    if np.count_nonzero(~above[:-1] & above[1:]) != 1:
        raise MeasureError("the confirming run does not hold exactly one rising clock edge")
    if abs(bit[-1] - vdd / 2) < 0.3 * vdd:
        raise MeasureError(f"the latch sits at {bit[-1]:.3f} V at the end of the confirming run")
    return int(bit[-1] > vdd / 2)


# trim search and figures

def search(total):
    """The sequencer's binary search: the sign from code 0, then the magnitude's bits MSB first.

    total(code) is the offset at the slicer input as the decision sees it. A positive offset needs a
    negative code, and a trial bit stays set while the offset keeps its first sign. Returns the code and
    the codes tried, in order.
    """
    positive = total(0) > 0
    sign = -1 if positive else 1
    magnitude, tried = 0, [0]
    for bit in reversed(range(BITS)):
        trial = magnitude | (1 << bit)
        tried.append(sign * trial)
        if (total(sign * trial) > 0) == positive:
            magnitude = trial
    return sign * magnitude, tried


def worst(values, key=abs):
    """(index, value) of the entry with the largest key."""
    if not len(values):
        raise MeasureError("no value to take the worst of")
    index = max(range(len(values)), key=lambda position: key(values[position]))
    return index, values[index]


def dac_figures(points):
    """LSB and one-sided range at the slicer input from the operating points at -63, 0 and +63."""
    low, zero, high = (points[code][0] for code in (-FULL, 0, FULL))
    return (high - low) / (2 * FULL), min(high - zero, zero - low)


# runs

def threshold_check(header, folder):
    """One nmos_lvt and one pmos_lvt, diode-connected at 10 uA, with and without delvtrand of one sigma.

    Returns the shift of each one's |VGS| in volts. The model takes delvtrand with the sign that lowers
    |VTH| for both types, and the draws are symmetric, so only the size is checked.
    """
    lines = ["* delvtrand check on one device", f".include {header}", "Vvdd vdd 0 {vdd}",
             "Inref 0 nref 10u", f"Nnref nref nref 0 0 nmos_lvt l=20n nfin=2 nf=1 {spice.junctions(2, 1)}",
             "Inshift 0 nshift 10u", f"Nnshift nshift nshift 0 0 nmos_lvt l=20n nfin=2 nf=1 {spice.junctions(2, 1)} delvtrand={SIGMA_VT}",
             "Ipref pref 0 10u", f"Npref pref pref vdd vdd pmos_lvt l=20n nfin=2 nf=1 {spice.junctions(2, 1)}",
             "Ipshift pshift 0 10u", f"Npshift pshift pshift vdd vdd pmos_lvt l=20n nfin=2 nf=1 {spice.junctions(2, 1)} delvtrand={SIGMA_VT}",
             spice.OPTIONS, ".control", OPERATING_POINT, "op", "let nshift = v(nref) - v(nshift)",
             "let pshift = v(pshift) - v(pref)", "echo shift $&nshift $&pshift", f"echo {spice.FINISHED}", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "threshold")
    match = re.findall(r"(?m)^shift (\S+) (\S+)\s*$", log)
    if len(match) != 1:
        raise MeasureError("the delvtrand check printed no shift")
    return float(match[0][0]), float(match[0][1])


def nominal_solution(found, header, vdd, folder):
    """Node voltages of the clocked phase at code 0 without mismatch, from zero, as every seed's starting point.

    They are taken from the transient's operating point, with the latch holding a low decision as in the
    trip search and the confirming run.
    """
    top, phase = phase_top(found, vdd)
    text, _ = deck("offset bench, nominal phase at code 0", header, top, found, None,
                   [OPERATING_POINT, "tran 1p 2p", *solution_control("nominal")], latch_start(phase, vdd))
    spice.run(text, folder, "nominal")
    return read_solution(Path(folder) / "nominal.raw", point=0)


class Seed:
    """One mismatch draw of the phase: its operating points, the slicer's trip point, the search and the check.

    Every operating point starts from a solved one: code 0 from the nominal phase, and every other code
    from the nearest solved code by a DC sweep of its rising pins.
    """

    def __init__(self, seed, found, header, vdd, folder, nominal):
        self.seed, self.found, self.header, self.vdd, self.nominal = seed, found, header, vdd, nominal
        self.folder = Path(folder) / f"seed{seed:02d}"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.top, self.phase = phase_top(found, vdd, clocked=False)
        self.points, self.draws, self.solutions = {}, {}, {}
        self.refined = 0

    def run_zero(self):
        text, draws = deck(f"offset bench, seed {self.seed}, code 0", self.header, self.top, self.found, self.seed,
                           zero_control(self.phase, WARM_START), solution=self.nominal)
        log = spice.run(text, self.folder, "points")
        self.points |= read_points(log, [0])
        self.impedance = read_impedance(log)
        self.solutions[0] = read_solution(self.folder / "code+00.raw")
        self.draws |= draws

    def run_code(self, code):
        start = rising_start(code, self.solutions, self.vdd)
        pins = {f"v{name}" for name in code_levels(code, self.vdd)}
        top = [line for line in self.top if line.split()[0].lower() not in pins] + ramp_sources(start, code, self.vdd)
        name = f"code{code:+03d}"
        for steps in RAMP_STEPS:
            text, draws = deck(f"offset bench, seed {self.seed}, code {start} to {code} in {steps} steps", self.header,
                               top, self.found, self.seed, ramp_control(self.phase, code, self.vdd, steps),
                               solution=self.solutions[start])
            try:
                log = spice.run(text, self.folder, name)
                break
            except spice.SimulationError:
                self.refined += 1
        else:
            top, _ = phase_top(self.found, self.vdd, code, clocked=False)
            text, draws = deck(f"offset bench, seed {self.seed}, code {code}", self.header, top, self.found, self.seed,
                               point_control(self.phase, code))
            log = spice.run(text, self.folder, name)
        self.points |= read_points(log, [code])
        self.solutions[code] = read_solution(self.folder / f"{name}.raw")
        # A step rounded up drops the sweep's last point, short of the code.
        if abs(self.solutions[code].get("ramp", self.vdd) - self.vdd) > 1e-6:
            raise MeasureError(f"seed {self.seed}: the ramp to code {code} ended at {self.solutions[code]['ramp']:.6f} V")
        self.draws |= draws

    def total(self, code):
        if code not in self.points:
            self.run_code(code)
        return self.points[code][0] - self.trip

    def run(self):
        self.run_zero()
        for code in (FULL, -FULL):
            self.run_code(code)
        common = self.points[0][1]
        if common > self.vdd - 0.02:
            raise MeasureError(f"seed {self.seed}: the LA's output rests at {common:.3f} V, so its bias did not start")

        top, _ = slicer_top(self.found, common, *self.impedance)
        text, draws = deck(f"offset bench, slicer alone, seed {self.seed}", self.header, top, self.found, self.seed,
                           trip_control(self.phase, self.vdd, common, WARM_START), latch_start(self.phase, self.vdd),
                           solution=self.nominal | self.solutions[0])
        if any(self.draws.get(path, value) != value for path, value in draws.items()):
            raise MeasureError(f"seed {self.seed}: the slicer alone does not carry the phase's draws")
        self.trip = read_trip(spice.run(text, self.folder, "trip"))

        self.code, self.tried = search(self.total)
        top, _ = phase_top(self.found, self.vdd, self.code)
        text, draws = deck(f"offset bench, whole phase at code {self.code}, seed {self.seed}", self.header, top, self.found,
                           self.seed, confirm_control(self.phase, WARM_START), latch_start(self.phase, self.vdd),
                           solution=self.nominal | self.solutions[self.code])
        spice.run(text, self.folder, "confirm")
        self.draws |= draws
        (self.folder / "draws.json").write_text(json.dumps(self.draws, indent=0))
        self.decision = read_decision(self.folder / "confirm.dat", self.vdd)
        self.before, self.after = self.total(0), self.total(self.code)
        self.lsb, self.range = dac_figures(self.points)
        self.predicted = int(self.after > 0)
        self.confirmed = self.decision == self.predicted
        return self

    def run_transfer(self):
        """Every code in one transient staircase, checked against the operating points that the search took."""
        sources, codes = staircase_sources(self.vdd)
        pins = {line.split()[0] for line in sources}
        top = [line for line in self.top if line.split()[0] not in pins] + sources
        # With 30 ps steps the bias core's gate line stalled the time step on carries at most corners.
        text, _ = deck(f"offset bench, DAC transfer, seed {self.seed}", self.header, top, self.found, self.seed,
                       transfer_control(self.phase, len(codes) * DWELL, DWELL / 30))
        spice.run(text, self.folder, "transfer")
        self.transfer = read_transfer(self.folder / "transfer.dat", codes)
        drift = settling_error(self.transfer, {code: value[0] for code, value in self.points.items()}, self.lsb)
        if drift > SETTLED:
            raise MeasureError(f"seed {self.seed}: between two codes the staircase differs from the operating points "
                               f"by {drift:.3f} LSB a code, so it had not settled")
        self.steps = steps(self.transfer, self.lsb)
        return self

    def summary(self):
        return {"seed": self.seed, "before_mv": self.before * 1e3, "after_mv": self.after * 1e3, "code": self.code,
                "tried": self.tried, "la_dac_mv": self.points[0][0] * 1e3, "slicer_trip_mv": self.trip * 1e3,
                "lsb_mv": self.lsb * 1e3, "range_mv": self.range * 1e3,
                "la_output_ohms": self.impedance[0], "la_output_ff": self.impedance[1] * 1e15, "decision": self.decision,
                "predicted": self.predicted, "confirmed": self.confirmed, "transistors": len(self.draws),
                "ramps_refined": self.refined,
                **({"steps_lsb": [round(float(step), 4) for step in self.steps]} if hasattr(self, "steps") else {})}


def figures(results):
    """The bench's figures over the seeds, worst first."""
    before = [result.before for result in results]
    _, worst_before = worst(before)
    _, worst_after = worst([result.after for result in results])
    _, largest_lsb = worst([result.lsb for result in results], key=lambda value: value)
    _, smallest_range = worst([result.range for result in results], key=lambda value: -value)
    sigma = float(np.sqrt(np.mean(np.square(before))))
    return {"before_mv": abs(worst_before) * 1e3, "after_mv": abs(worst_after) * 1e3, "lsb_mv": largest_lsb * 1e3,
            "range_mv": smallest_range * 1e3, "sigma_mv": sigma * 1e3, "range_sigma": smallest_range / sigma,
            "seeds": len(results), "confirmed": sum(result.confirmed for result in results)}


def transfer_figures(draws):
    """The worst DNL over the draws, the largest step of any draw, and 1 if every draw is monotonic."""
    _, worst_dnl = worst([float(np.max(np.abs(found - 1))) for found in draws])
    _, largest = worst([float(np.max(found)) for found in draws], key=lambda value: value)
    return {"dnl_max_lsb": worst_dnl, "step_max_lsb": largest,
            "monotonic": int(all(np.all(found > 0) for found in draws))}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(corner, results, shifts, folder):
    found_figures = figures(results)
    print(f"offset bench at {corner}: {len(results)} fixed seeds, delvtrand of {SIGMA_VT * 1e3:g} mV sigma drawn "
          f"for each of the {results[0].summary()['transistors']} transistors by its own instance path")
    print(f"delvtrand check: +{SIGMA_VT * 1e3:g} mV moves |VGS| by {-shifts[0] * 1e3:.2f} mV (nmos_lvt) and "
          f"{-shifts[1] * 1e3:.2f} mV (pmos_lvt) at 10 uA")
    print("seed  untrimmed  la+dac  slicer  code  trimmed  lsb    range   latch  predicted")
    for result in results:
        row = result.summary()
        print(f"{row['seed']:4d}  {row['before_mv']:8.2f}  {row['la_dac_mv']:7.2f}  {row['slicer_trip_mv']:6.2f}  "
              f"{row['code']:+4d}  {row['after_mv']:7.2f}  {row['lsb_mv']:5.2f}  {row['range_mv']:6.1f}  "
              f"{row['decision']:5d}  {row['predicted']}")
    for name, value in found_figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_trim_s = {cpu_seconds():.1f}")
    (folder / "offset.json").write_text(json.dumps({"corner": corner, "figures": found_figures,
                                                    "seeds": [result.summary() for result in results]}, indent=1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.setting("CORNER", "tt"))
    parser.add_argument("--out", type=Path, help="run folder")
    parser.add_argument("--netlist", type=Path, help="the cells (default: $SIGNOFF_NETLIST, else build/cells)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--transfer", action="store_true",
                        help="also step every code in a transient for each seed's DNL and monotonicity (about 8 CPU minutes)")
    args = parser.parse_args(argv)
    started = time.time()

    folder = args.out or spice.setting("DIR", ROOT / "build" / "runs" / "offset" / args.corner)
    try:
        folder, header, netlist, vdd = spice.prepare(folder, args.corner, args.netlist)
        found = subcircuits(netlist.read_text() + "".join((ROOT / "lane" / name).read_text()
                                                          for name in ("la_dac.spice", "lane.spice")))
        shifts = threshold_check(header, folder)
        if not all(0.8 * SIGMA_VT < abs(shift) < 1.2 * SIGMA_VT for shift in shifts):
            raise MeasureError(f"delvtrand of {SIGMA_VT * 1e3:g} mV moved |VGS| by {shifts[0] * 1e3:.2f} mV (nmos) "
                               f"and {shifts[1] * 1e3:.2f} mV (pmos)")
        nominal = nominal_solution(found, header, vdd, folder)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda seed: Seed(seed, found, header, vdd, folder, nominal).run(), SEEDS))
            report(args.corner, results, shifts, folder)
            if args.transfer:
                list(pool.map(Seed.run_transfer, results))
    except (spice.SimulationError, MeasureError, NetlistError) as error:
        raise SystemExit(f"offset bench failed: {error}") from None

    if args.transfer:
        print("seed  largest step (LSB)  smallest step (LSB)")
        for result in results:
            print(f"{result.seed:4d}  {result.steps.max():18.3f}  {result.steps.min():19.3f}")
        for name, value in transfer_figures([result.steps for result in results]).items():
            print(f"{name} = {value:.6g}")
        (folder / "transfer.json").write_text(json.dumps({str(result.seed): result.summary()["steps_lsb"]
                                                          for result in results}))
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")

    # A decision may follow either sign only within the slicer's resolution of the predicted offset.
    wrong = [result.seed for result in results if not result.confirmed and abs(result.after) >= SLICER_RESOLUTION]
    if wrong:
        raise SystemExit(f"the whole phase decided against the operating points at seeds {wrong}")


if __name__ == "__main__":
    main()

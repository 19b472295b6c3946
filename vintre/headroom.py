"""Tail VDS, load drops and DAC sources of the whole lane at full DAC code in both signs."""

import argparse
import dataclasses
import math
import re
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
LIMIT = 0.1
LIMIT_CORNERS = ("ss_hot", "ss_cold")
DEPTH = 3


class NetlistError(ValueError):
    """A netlist that the structure rules can't read."""


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    kind: str
    nodes: tuple
    model: str = ""


# Netlist

def subcircuits(text):
    """{name: (ports, [element words])} of every subcircuit in a netlist. A line that isn't understood fails."""
    found, current = {}, None
    for number, line in enumerate(text.replace("\n+", " ").split("\n"), 1):
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"line {number}: .subckt inside {current} or without a name")
            current = words[1].lower()
            found[current] = (words[2:], [])
        elif head.startswith(".ends"):
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            continue
        else:
            shortest = {"n": 6, "r": 4, "c": 4, "x": 2}.get(head[0])
            if shortest is None or len(words) < shortest:
                raise NetlistError(f"line {number}: unparsed element in {current}: {line.strip()}")
            found[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def flatten(found, cell, prefix, nets):
    """Every N, R and C under cell as a Device with nets named as ngspice names them under prefix.

    nets maps the cell's ports to the nets that they connect to.
    """
    if cell not in found:
        raise NetlistError(f"no subcircuit {cell}")
    ports, elements = found[cell]
    if len(ports) != len(nets):
        raise NetlistError(f"{prefix} connects {len(nets)} nets to the {len(ports)} ports of {cell}")
    local = dict(zip(ports, nets))

    def net(name):
        return "0" if name == "0" else local.get(name, f"{prefix}.{name}")

    devices = []
    for words in elements:
        name = f"{prefix}.{words[0].lower()}"
        if words[0][0] in "Xx":
            devices += flatten(found, words[-1].lower(), name, [net(word) for word in words[1:-1]])
        elif words[0][0] in "Nn":
            devices.append(Device(name, "mos", tuple(net(word) for word in words[1:5]), words[5].lower()))
        else:
            devices.append(Device(name, words[0][0].lower(), (net(words[1]), net(words[2]))))
    return devices


# Structure rules

@dataclasses.dataclass
class Structure:
    references: set
    bias_lines: set
    tails: list
    dac_sources: list
    loads: list
    stages: list
    next_stages: dict


def structure(devices, ground, supplies, codes):
    """Find references, bias lines, tails, DAC sources, loads and stages in a flat netlist.

    We go by structure, not by instance names, so that a redrawn cell needs no list:

    * a source is on ground when its net is ground or a resistor joins it to ground (a degenerated mirror);
    * a reference is an nmos_lvt whose drain is its gate, or whose drain drives its gate through a pmos
      source follower, with its source on ground;
    * a bias line is a reference, or a net that the channel of one switch joins to a reference;
    * a current source is any other nmos_lvt with its gate on a bias line and its source on ground;
    * a load is a resistor from a supply to the drain of an nmos_lvt;
    * a current source is a tail when its current reaches a load through a device whose gate carries a
      signal, and a DAC source when it reaches one only through switches held by codes (a code port, a
      supply or a CMOS gate's output);
    * tails joined through a resistor (a split, degenerated tail) and the loads that they reach are one
      stage, and the next stage of a stage is the one whose signal gates sit on its loads.
    """
    nmos = [device for device in devices if device.kind == "mos" and device.model.startswith("nmos")]
    resistors = [device for device in devices if device.kind == "r"]
    fixed = {ground} | set(supplies)

    degenerated = {a for a, b in (device.nodes for device in resistors) if b == ground}
    degenerated |= {b for a, b in (device.nodes for device in resistors) if a == ground}

    def on_ground(net):
        return net == ground or net in degenerated

    references = {device.nodes[0] for device in nmos if device.nodes[0] == device.nodes[1] and on_ground(device.nodes[2])}
    followers = {(device.nodes[1], device.nodes[2]) for device in devices
                 if device.kind == "mos" and device.model.startswith("pmos")}
    references |= {device.nodes[1] for device in nmos
                   if (device.nodes[0], device.nodes[1]) in followers and on_ground(device.nodes[2])}
    bias_lines = set(references)
    for device in devices:
        if device.kind == "mos":
            drain, _, source, _ = device.nodes
            for one, other in ((drain, source), (source, drain)):
                if one in references and other not in fixed:
                    bias_lines.add(other)

    sources = [device for device in nmos if device.nodes[0] != device.nodes[1] and device.nodes[1] in bias_lines
               and on_ground(device.nodes[2]) and device.nodes[0] not in fixed]
    drains = {device.nodes[0] for device in nmos}
    loads = [device for device in resistors
             if (device.nodes[0] in supplies) != (device.nodes[1] in supplies)
             and ({device.nodes[0], device.nodes[1]} - set(supplies)) <= drains]
    load_nodes = {node for device in loads for node in device.nodes if node not in supplies}

    # logic outputs: nets that both an nmos and a pmos drive from their drains
    pmos_drains = {device.nodes[0] for device in devices if device.kind == "mos" and device.model.startswith("pmos")}
    held = fixed | set(codes) | (drains & pmos_drains)

    by_source = {}
    for device in nmos:
        by_source.setdefault(device.nodes[2], []).append(device)

    def reached(node, depth=0, gates=()):
        """(load node, signal gates passed) for every path up from node through nmos channels."""
        found = []
        for device in by_source.get(node, []):
            drain, gate, _, _ = device.nodes
            if drain == node:
                continue
            passed = gates + ((gate,) if gate not in held else ())
            if drain in load_nodes:
                found.append((drain, passed))
            elif depth + 1 < DEPTH and drain not in fixed:
                found += reached(drain, depth + 1, passed)
        return found

    tails, dac_sources, paths = [], [], {}
    for device in sources:
        found = reached(device.nodes[0])
        if any(gates for _, gates in found):
            tails.append(device)
            paths[device.path] = found
        elif found:
            dac_sources.append(device)

    # stages: tails joined by a resistor between their drains, with the loads they reach
    group = {tail.path: index for index, tail in enumerate(tails)}

    def join(one, other):
        old, new = group[one], group[other]
        for key, value in group.items():
            if value == old:
                group[key] = new

    by_drain = {}
    for tail in tails:
        by_drain.setdefault(tail.nodes[0], []).append(tail.path)
    for resistor in resistors:
        one, other = resistor.nodes
        for first in by_drain.get(one, []):
            for second in by_drain.get(other, []):
                join(first, second)
    reaches = {tail.path: {node for node, gates in paths[tail.path] if gates} for tail in tails}
    for first in tails:
        for second in tails:
            if reaches[first.path] & reaches[second.path]:
                join(first.path, second.path)

    stages = []
    for key in sorted(set(group.values())):
        members = [tail for tail in tails if group[tail.path] == key]
        nodes = set().union(*(reaches[tail.path] for tail in members))
        stages.append((members, [load for load in loads if set(load.nodes) & nodes]))

    next_stages = {}
    for index, (_, stage_loads) in enumerate(stages):
        nodes = {node for load in stage_loads for node in load.nodes if node not in supplies}
        next_stages[index] = [other for other, (members, _) in enumerate(stages) if other != index
                              and any(set(gates) & nodes for tail in members for _, gates in paths[tail.path])]
    return Structure(references, bias_lines, tails, dac_sources, loads, stages, next_stages)


# Deck and figures

def nets_to_probe(found):
    staged = [load for _, stage_loads in found.stages for load in stage_loads]
    return sorted(({node for device in found.tails + found.dac_sources for node in device.nodes[:3]}
                   | {node for device in staged for node in device.nodes}) - {"0"})


def held_at_a_rail(port):
    """The deck holds every lane port at 0 or vdd except the supplies, the pads, the clocks and the outputs."""
    return not (port in ("inp", "inn", "vss") or port.startswith(("rx_", "vdd", "clk_")))


def deck(header, netlist, vdd, lane, nets):
    lines = ["* vintre lane operating point at full DAC code in both signs", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'lane' / name}" for name in ("la_dac.spice", "demux.spice", "lane.spice")]
    levels = {f"eq{bit}": vdd for bit in range(4)} | {f"dac_e{bit}": vdd for bit in range(6)} | {f"dac_o{bit}": vdd for bit in range(6)}
    for name in lane:
        if name.startswith("vdd"):
            lines.append(f"V{name} {name} 0 {{vdd}}")
        elif name.startswith("clk_"):
            lines.append(f"V{name} {name} 0 {{vdd-0.2}}")
        elif held_at_a_rail(name):
            lines.append(f"V{name} {name} 0 {levels.get(name, 0)}")
    lines += ["Xlane " + " ".join("0" if name == "vss" else name for name in lane) + " lane",
              spice.OPTIONS, ".control", spice.OPERATING_POINT]
    for sign in (0, 1):
        lines += [f"alter vdac_e6 dc = {sign * vdd:g}", f"alter vdac_o6 dc = {sign * vdd:g}", "op"]
        for index, net in enumerate(nets):
            lines += [f"let node{sign}_{index} = v({net})", f"echo node {sign} {net} = $&node{sign}_{index}"]
    lines += [f"echo {spice.FINISHED}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def voltages(log, nets):
    """{net: (voltage at sign 0, voltage at sign 1)} from the log; every net in both signs, or it fails."""
    found = {}
    for sign, net, value in re.findall(r"(?m)^node ([01]) (\S+) = (\S*)\s*$", log):
        try:
            number = float(value)
        except ValueError:
            raise NetlistError(f"node {net} has no voltage ({value!r})") from None
        if not math.isfinite(number):
            raise NetlistError(f"node {net} has no voltage ({value!r})")
        found.setdefault(net, [None, None])[int(sign)] = number
    missing = [net for net in nets if net not in found or None in found[net]]
    if missing:
        raise NetlistError(f"the operating point did not report {len(missing)} nets in both signs, {missing[0]} first")
    found["0"] = [0.0, 0.0]
    return {net: tuple(both) for net, both in found.items()}


def vds(device, volts):
    drain, _, source, _ = device.nodes
    return tuple(volts[drain][sign] - volts[source][sign] for sign in (0, 1))


def drop(load, volts, supplies):
    supply, node = load.nodes if load.nodes[0] in supplies else load.nodes[::-1]
    return tuple(volts[supply][sign] - volts[node][sign] for sign in (0, 1))


def lowest(devices, volts):
    """The device with the lowest VDS in either sign, and the printed pair of its figures."""
    device = min(devices, key=lambda device: min(vds(device, volts)))
    return device, f"{vds(device, volts)[0]:.3f}  {vds(device, volts)[1]:.3f}"


def report(found, volts, supplies, corner):
    """Printed lines and the tails below LIMIT."""
    lines = [f"headroom at {corner}, DAC codes +63 and -63 (V)"]
    for index, (members, stage_loads) in enumerate(found.stages):
        lines.append(f"stage {index}: {len(members)} tails, {len(stage_loads)} loads")
        if len(members) <= 4:
            lines += [f"  tail VDS    {tail.path:44s} {vds(tail, volts)[0]:.3f}  {vds(tail, volts)[1]:.3f}" for tail in members]
        else:
            tail, pair = lowest(members, volts)
            lines.append(f"  tail VDS    {tail.path:44s} {pair}  (lowest of {len(members)})")
        lines += [f"  load drop   {load.path:44s} {drop(load, volts, supplies)[0]:.3f}  {drop(load, volts, supplies)[1]:.3f}"
                  for load in stage_loads]
        for other in found.next_stages[index]:
            tail, pair = lowest(found.stages[other][0], volts)
            lines.append(f"  next tail   {tail.path:44s} {pair}  (stage {other})")
    groups = {}
    for device in found.dac_sources:
        groups.setdefault(device.path.rsplit(".", 1)[0], []).append(device)
    for parent, devices in groups.items():
        device, pair = lowest(devices, volts)
        lines.append(f"DAC sources {parent}: {len(devices)}, lowest VDS {device.path} {pair}")
    tail_low = min(min(vds(tail, volts)) for tail in found.tails)
    lines.append(f"tail_vds_min = {tail_low:.4f}")
    staged = [load for _, stage_loads in found.stages for load in stage_loads]
    lines.append(f"load_drop_max = {max(max(drop(load, volts, supplies)) for load in staged):.4f}")
    if found.dac_sources:
        lines.append(f"dac_source_vds_min = {min(min(vds(device, volts)) for device in found.dac_sources):.4f}")
    low = [tail.path for tail in found.tails if min(vds(tail, volts)) < LIMIT]
    return lines, low


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=spice.setting("CORNER", "tt"))
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    folder = args.out or spice.setting("DIR", ROOT / "build" / "runs" / "headroom" / args.corner)
    folder, header, netlist, vdd = spice.prepare(folder, args.corner)

    found = subcircuits(netlist.read_text() + "".join((ROOT / "lane" / name).read_text()
                                                      for name in ("la_dac.spice", "demux.spice", "lane.spice")))
    lane = found["lane"][0]
    supplies = [name for name in lane if name.startswith("vdd")]
    codes = [name for name in lane if held_at_a_rail(name)]
    devices = flatten(found, "lane", "xlane", ["0" if name == "vss" else name for name in lane])
    shape = structure(devices, "0", supplies, codes)
    if not shape.tails or not shape.loads:
        raise SystemExit("no CML tail or load was found in the lane")
    if not shape.dac_sources:
        raise SystemExit("no DAC current source was found in the lane")

    nets = nets_to_probe(shape)
    log = spice.run(deck(header, netlist, vdd, lane, nets), folder, "headroom")
    volts = voltages(log, nets)
    lines, low = report(shape, volts, supplies, args.corner)
    print("\n".join(lines))

    # A tail with no VDS at all carries no current: the bias never started, so the run measured nothing.
    if min(min(vds(tail, volts)) for tail in shape.tails) < 0.01:
        raise SystemExit("a tail sits at 0 V, so the bias did not start in the operating point")
    if args.corner in LIMIT_CORNERS and low:
        raise SystemExit(f"tail VDS below {LIMIT} V at {args.corner}: {', '.join(low)}")


if __name__ == "__main__":
    main()

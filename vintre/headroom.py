"""Operating point of the whole lane: the VDS of every CML tail, with the offset DACs at full code in both signs.

A tail is an nmos_lvt whose source is on vss and whose gate is a diode-connected reference of its cell.
"""

import argparse
import re
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent


def subcircuits(text):
    """{name: (ports, [element words])} of every subcircuit in a netlist."""
    found, current = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current:
            found[current][1].append([w for w in words if "=" not in w])
    return found


def tails(found, cell, path):
    """(device path, drain node path) of the tail devices under cell, walking into its subcircuits.

    Sources sit on vss, which is ground at the lane's level, so a tail's VDS is its drain voltage.
    """
    ports, elements = found[cell]
    devices = [words for words in elements if words[0][0] in "Nn"]
    references = {words[1] for words in devices if words[1] == words[2] and words[3] == "vss"}
    paths = [(f"{path}.{words[0].lower()}", f"{path}.{words[1]}") for words in devices
             if words[3] == "vss" and words[2] in references and words[1] != words[2] and words[1] not in ports]
    for words in elements:
        if words[0][0] in "Xx" and words[-1].lower() in found:
            paths += tails(found, words[-1].lower(), f"{path}.{words[0].lower()}")
    return paths


def deck(header, netlist, vdd, found):
    lane = found["lane"]
    paths = []
    for words in lane[1]:
        if words[0][0] in "Xx" and words[-1].lower() in found:
            paths += tails(found, words[-1].lower(), f"xlane.{words[0].lower()}")
    pins = " ".join(lane[0])
    levels = {f"eq{bit}": vdd for bit in range(4)} | {f"dac_e{bit}": vdd for bit in range(6)} | {f"dac_o{bit}": vdd for bit in range(6)}
    lines = ["* vintre lane operating point: tail VDS at full DAC code", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'lane' / name}" for name in ("la_dac.spice", "demux.spice", "lane.spice")]
    lines += [f"V{name} {name} 0 {{vdd}}" for name in lane[0] if name.startswith("vdd_")]
    for name in lane[0]:
        if name in ("inp", "inn", "vss") or name.startswith(("vdd_", "rx_")):
            continue
        if name.startswith("clk_"):
            lines.append(f"V{name} {name} 0 {{vdd-0.2}}")
        else:
            lines.append(f"V{name} {name} 0 {levels.get(name, 0)}")
    lines += ["Xlane " + pins.replace(" vss", " 0") + " lane", spice.OPTIONS, ".control", spice.OPERATING_POINT]
    for sign in (0, 1):
        lines += [f"alter vdac_e6 dc = {sign * vdd:g}", f"alter vdac_o6 dc = {sign * vdd:g}", "op"]
        for index, (path, drain) in enumerate(paths):
            lines.append(f"let vds{sign}_{index} = v({drain})")
            lines.append(f"echo tail {sign} {path} = $&vds{sign}_{index}")
    lines += [f"echo {spice.FINISHED}", ".endc", ".end"]
    return "\n".join(lines) + "\n", paths


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=spice.setting("CORNER", "tt"))
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    folder = args.out or ROOT / "build" / "runs" / "headroom" / args.corner
    folder, header, netlist, vdd = spice.prepare(folder, args.corner)
    found = subcircuits(netlist.read_text() + "".join((ROOT / "lane" / name).read_text()
                                                      for name in ("la_dac.spice", "demux.spice", "lane.spice")))
    text, paths = deck(header, netlist, vdd, found)
    if not paths:
        raise SystemExit("no CML tail was found in the lane")
    log = spice.run(text, folder, "headroom")
    values = {}
    for sign, path, value in re.findall(r"(?m)^tail (\d) (\S+) = (\S+)$", log):
        values.setdefault(path, []).append(float(value))
    if len(values) != len(paths) or any(len(both) != 2 for both in values.values()):
        raise SystemExit("the operating point did not report every tail in both signs")
    print(f"tail VDS at {args.corner}, DAC codes +63 and -63:")
    for path, both in sorted(values.items(), key=lambda item: min(item[1])):
        print(f"  {path:48s} {both[0]:.3f} V  {both[1]:.3f} V")
    lowest = min(min(both) for both in values.values())
    print(f"tail_vds_min = {lowest:.4f}")
    # A tail with no VDS at all carries no current: the bias never started, so the run measured nothing.
    if lowest < 0.01:
        raise SystemExit("a tail sits at 0 V, so the bias did not start in the operating point")


if __name__ == "__main__":
    main()

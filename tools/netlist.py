#!/usr/bin/env python3
"""Netlist one xschem cell and give each of its local nets the estimated wire load."""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RCFILE = ROOT / "cells" / "xschemrc"


def xschem(schematic, folder):
    """Run xschem in batch mode. It exits 0 on some failures, so the netlist itself is checked."""
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    name = schematic.stem + ".xschem.spice"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "--tcl", "set undo_type memory",
               "-o", str(folder), "-N", name, str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    netlist = folder / name
    if done.returncode != 0 or not netlist.is_file():
        sys.exit(f"xschem failed on {schematic}:\n{done.stdout}{done.stderr}")
    return netlist.read_text()


def restore_top(text, name):
    """xschem comments out the top cell's .subckt and .ends lines."""
    head = re.search(rf"(?m)^\*\*\.subckt {re.escape(name)}\b(.*(?:\n\*\+.*)*)", text)
    if not head:
        sys.exit(f"no .subckt {name} in the netlist of {name}")
    ports = head[1].replace("\n*+", " ")
    text = text.replace(head[0], f".subckt {name}{ports}", 1)
    return re.sub(r"(?m)^\*\*\.ends\s*$", ".ends", text, count=1)


def add_wire_loads(text):
    """Put {cwire} from every internal net of each subcircuit to its vss, or to ground where it has none."""
    lines, out, inside = text.replace("\n+", " ").split("\n"), [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = {"ports": [w for w in words[2:] if "=" not in w], "nets": []}
        elif words and words[0].lower().startswith(".ends") and inside is not None:
            ground = "vss" if "vss" in inside["ports"] else "0"
            for index, net in enumerate(dict.fromkeys(inside["nets"])):
                if net not in inside["ports"] and net.lower() not in ("0", "gnd", ground):
                    out.append(f"Cwire{index} {net} {ground} {{cwire}}")
            inside = None
        elif words and inside is not None and words[0][0].upper() in "NRCXMVIEGBL":
            inside["nets"] += _nodes(words)
        out.append(line)
    return "\n".join(out)


def _nodes(words):
    """The nodes of one element line. Subcircuit calls end in the cell name, devices in a model or value."""
    plain = [w for w in words[1:] if "=" not in w]
    letter = words[0][0].upper()
    if letter in "RC":
        return plain[:2]
    if letter == "N":
        return plain[:4]
    if letter == "X":
        return plain[:-1]
    return plain[:2]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder:
        text = xschem(args.schematic.resolve(), Path(folder))
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    text = add_wire_loads(restore_top(text, args.schematic.stem))
    if not re.search(r"(?m)^[NRCX]\w* ", text):
        sys.exit(f"{args.schematic} holds no device")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* {args.schematic.stem}: netlisted from cells/{args.schematic.name} by tools/netlist.py\n" + text + "\n")


if __name__ == "__main__":
    main()

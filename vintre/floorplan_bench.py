"""The floorplan command bench: the stock flow to its floorplan, then its utilisation and pins."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .flow_bench import DESIGN, FLOW, PLATFORM, ROOT, FlowError, flow_variable, read, run_flow

CHECK = FLOW / "floorplan_check.tcl"


@dataclass
class Floorplan:
    dbu: int
    die: tuple
    pitches: dict
    pins: list = field(default_factory=list)
    supplies: list = field(default_factory=list)
    unplaced: list = field(default_factory=list)


# utilisation

def utilisation(text):
    """The utilisation in % from the power grid step's log, whose 'Design area' line comes after the tap cells."""
    found = re.findall(r"^Design area\s+(\S+)\s+um\^2\s+(\S+)%\s+utilization\.\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the power grid log gives {len(found)} design area lines, not one")
    try:
        value = float(found[0][1])
    except ValueError:
        raise FlowError(f"the utilisation '{found[0][1]}' is not a number") from None
    if not 0 < value < 1000:
        raise FlowError(f"the utilisation {found[0][1]}% is not a floorplan's")
    return value


# pin script

def pin_script(text):
    """Layer and location in um of every pin that the pin script places."""
    pins = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name = re.search(r"-pin_name\s+(\{[^}]*\}|\S+)", line)
        layer = re.search(r"-layer\s+(\S+)", line)
        location = re.search(r"-location\s+\{\s*(\S+)\s+(\S+)\s*\}", line)
        if not (line.startswith("place_pin ") and name and layer and location):
            raise FlowError(f"line {number} of the pin script can't be read: {line}")
        try:
            point = (float(location.group(1)), float(location.group(2)))
        except ValueError:
            raise FlowError(f"line {number} of the pin script gives no numeric location: {line}") from None
        pins[name.group(1).strip("{}").strip()] = (layer.group(1), point)
    if not pins:
        raise FlowError("the pin script places no pin")
    return pins


# report

def box(fields):
    x0, y0, x1, y1 = (int(value) for value in fields)
    if x0 > x1 or y0 > y1:
        raise ValueError("inverted box")
    return x0, y0, x1, y1


def floorplan_report(text):
    """The die, pitches, pin shapes and supply shapes written by floorplan_check.tcl."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != "floorplan_check 1":
        raise FlowError("the floorplan report has no header line")
    dbu = die = end = None
    pitches, pins, supplies, unplaced = {}, [], [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if end is not None:
                raise ValueError("a line after the end")
            if words[0] == "dbu" and len(words) == 2:
                dbu = int(words[1])
            elif words[0] == "die" and len(words) == 5:
                die = box(words[1:])
            elif words[0] == "layer" and len(words) == 3:
                pitches[words[1]] = int(words[2])
            elif words[0] in ("pin", "supply") and len(words) == 7:
                (pins if words[0] == "pin" else supplies).append((words[1], words[2], box(words[3:])))
            elif words[0] == "unplaced" and len(words) == 2:
                unplaced.append(words[1])
            elif words[:1] == ["end"] and words[1::2] == ["pins", "unplaced", "supplies"] and len(words) == 7:
                end = [int(value) for value in words[2::2]]
            else:
                raise ValueError("unknown line")
        except (ValueError, IndexError):
            raise FlowError(f"line {number} of the floorplan report can't be read: {line}") from None

    if end is None:
        raise FlowError("the floorplan report has no end line")
    if end != [len(pins), len(unplaced), len(supplies)]:
        raise FlowError(f"the floorplan report's end line counts {end}, its lines "
                        f"{[len(pins), len(unplaced), len(supplies)]}")
    if not dbu or dbu <= 0:
        raise FlowError("the floorplan report gives no database unit")
    if die is None or die[0] == die[2] or die[1] == die[3]:
        raise FlowError("the floorplan report gives no die")
    if not pitches:
        raise FlowError("the floorplan report gives no routing layer")
    if not supplies:
        raise FlowError("the floorplan report holds no supply shape, so the power grid is missing")
    for _, layer, _ in pins + supplies:
        if layer not in pitches:
            raise FlowError(f"the floorplan report has a shape on {layer}, which is no routing layer")
    return Floorplan(dbu, die, pitches, pins, supplies, unplaced)


# pin checks

def touches(outer, inner):
    return inner[0] == outer[0] or inner[1] == outer[1] or inner[2] == outer[2] or inner[3] == outer[3]


def overlaps(first, second):
    # Shapes that only abut are joined too, so the edges count.
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def off_boundary(plan):
    """Pins with no shape on the die's edge."""
    shapes = {}
    for name, _, shape in plan.pins:
        shapes.setdefault(name, []).append(shape)
    return sorted(name for name, boxes in shapes.items() if not any(touches(plan.die, shape) for shape in boxes))


def on_supply(plan):
    """Pins with a shape that overlaps or abuts a supply shape on its own layer."""
    return sorted({name for name, layer, shape in plan.pins
                   for _, supply_layer, supply in plan.supplies if layer == supply_layer and overlaps(shape, supply)})


def distance(point, shape):
    """Distance along x and along y from a point to a box, 0 inside it."""
    return (max(shape[0] - point[0], 0, point[0] - shape[2]), max(shape[1] - point[1], 0, point[1] - shape[3]))


def misplaced(plan, script):
    """Pins of the pin script with no shape on their layer within one track of their location."""
    wrong = []
    for name, (layer, location) in script.items():
        if layer not in plan.pitches:
            raise FlowError(f"the pin script places {name} on {layer}, which is no routing layer")
        point = (round(location[0] * plan.dbu), round(location[1] * plan.dbu))
        pitch = plan.pitches[layer]
        near = [shape for pin, pin_layer, shape in plan.pins
                if pin == name and pin_layer == layer and max(distance(point, shape)) <= pitch]
        if not near:
            wrong.append(name)
    return sorted(wrong)


# bench

def read_floorplan(work):
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb = results / "2_floorplan.odb"
    read(odb)
    figures = {"floorplan_utilisation_pct": utilisation(read(logs / "2_4_floorplan_pdn.log"))}

    report = work / "floorplan_check.txt"
    report.unlink(missing_ok=True)
    log = work / "floorplan_check.log"
    environment = dict(os.environ, FLOOR_ODB=str(odb), FLOOR_REPORT=str(report))
    with open(log, "w") as stream:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(CHECK)],
                              stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        raise FlowError(f"the floorplan check stopped with exit code {done.returncode}; see {log}")
    plan = floorplan_report(read(report))

    script = pin_script(read(Path(flow_variable(work, "IO_CONSTRAINTS")[0])))
    figures["floorplan_pins_off_boundary"] = len(off_boundary(plan))
    figures["floorplan_pins_on_supply"] = len(on_supply(plan))
    figures["floorplan_pins_misplaced"] = len(misplaced(plan, script))
    figures["floorplan_pins_unplaced"] = len(plan.unplaced)
    return figures, plan, script


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder")
    parser.add_argument("--judge-only", action="store_true", help="read a finished floorplan in the run folder again")
    args = parser.parse_args(argv)
    work = Path(args.out or spice.setting("DIR", ROOT / "build" / "floorplan")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        if not args.judge_only:
            run_flow(work, "floorplan")
        figures, plan, script = read_floorplan(work)
    except FlowError as error:
        print(f"floorplan bench failed: {error}")
        return 1

    for label, names in (("off the die boundary", off_boundary(plan)), ("on a supply shape", on_supply(plan)),
                         ("not where the pin script puts them", misplaced(plan, script))):
        if names:
            print(f"pins {label}: {' '.join(names)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

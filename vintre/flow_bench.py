"""The flow command bench: the logic through the stock ORFS asap7 flow, then its routed slack at each corner."""

import argparse
import gzip
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "vintre_logic"
PLATFORM = "asap7"
# the flow's own library lists for each corner we judge
CORNERS = {"wc": "SLOW_LIB_FILES", "bc": "FAST_LIB_FILES"}


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or can't be read."""


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no ORFS Makefile")
    return Path(home)


def make_command(work, *targets):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", *targets]


def run_flow(work, target="finish"):
    """The stock flow from RTL to target (the final layout by default), into work."""
    # ORFS only remakes what is older than its inputs, and our settings are not among them.
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)

    log = work / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run(make_command(work, target), stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        errors = [line.strip() for line in read(log).splitlines() if line.lstrip().startswith("[ERROR")]
        reason = f" at {errors[0]}" if errors else ""
        raise FlowError(f"the flow stopped with exit code {done.returncode}{reason}; see {log}")


def flow_variable(work, name):
    done = subprocess.run(make_command(work, "-s", f"print-{name}"), capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if line.startswith(name + ":"):
            value = line.split(":", 1)[1].split()
            if value:
                return value
    raise FlowError(f"the flow gives no {name}")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# synthesis

def liberty_cells(paths):
    names = set()
    for path in paths:
        opener = gzip.open if str(path).endswith(".gz") else open
        with opener(path, "rt", errors="replace") as stream:
            names.update(re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', stream.read(), re.MULTILINE))
    return names


def netlist_cells(text):
    """Count of each cell type instantiated in a flat Verilog netlist."""
    body = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", "", text, flags=re.DOTALL)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\bendmodule\b", body, flags=re.DOTALL)
    if not modules:
        raise FlowError("the synthesised netlist holds no module")
    keywords = {"input", "output", "inout", "wire", "reg", "assign", "module", "endmodule", "supply0", "supply1"}
    counts = {}
    for _, module_body in modules:
        for statement in module_body.split(";"):
            match = re.match(r"\s*(\\\S+|[\w$]+)\s+(\\\S+|[\w$\[\]]+)\s*\(", statement)
            if match and match.group(1) not in keywords:
                cell = match.group(1).lstrip("\\")
                counts[cell] = counts.get(cell, 0) + 1
    return counts


def unmapped_cells(counts, library):
    return sorted(name for name in counts if name not in library)


# routing

def drc_report_violations(text):
    """Violations in the detailed router's DRC report, one 'violation type:' each."""
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def router_log_violations(text):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    return int(counts[-1])


def antenna_violations(text):
    """Nets that break the antenna rule at the router's last check."""
    counts = re.findall(r"Found\s+(\d+)\s+net violations", text)
    if not counts:
        raise FlowError("the antenna check gives no count of net violations")
    return int(counts[-1])


# timing

def corner_slack(text):
    """Worst setup and hold slack in ps from one corner's STA log."""
    unit = re.search(r"^\s*time\s+1(\S*)s\b", text, flags=re.MULTILINE)
    if not unit or unit.group(1) != "p":
        raise FlowError("the timing log does not give its time unit as 1ps")
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the timing log gives {len(found)} worst {kind} slacks, not one")
        try:
            slack[kind] = float(found[0])
        except ValueError:
            raise FlowError(f"the worst {kind} slack '{found[0]}' is not a number") from None
        if slack[kind] != slack[kind] or abs(slack[kind]) > 1e6:
            raise FlowError(f"the worst {kind} slack '{found[0]}' is not a timed path's")
    return slack["max"], slack["min"]


CHECKS = ("unlinked", "unannotated", "unconstrained")
PI_BITS = 6


def corner_checks(text):
    """Counts of cells without a Liberty cell, loaded drivers without parasitics and unconstrained endpoints.

    Each must appear once in the timing log, and the unconstrained count must agree with STA's own warning.
    """
    counts = {}
    for name in CHECKS:
        found = re.findall(rf"^check {name}\s+(\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1 or not found[0].isdigit():
            raise FlowError(f"the timing log gives no single count of {name} items")
        counts[name] = int(found[0])
    listed = {"unlinked": len(re.findall(r"^unlinked \S+ \S+\s*$", text, flags=re.MULTILINE)),
              "unannotated": len(re.findall(r"^unannotated \S+ loads [1-9]\d*\s*$", text, flags=re.MULTILINE))}
    for name, count in listed.items():
        if count != counts[name]:
            raise FlowError(f"the timing log lists {count} {name} items and counts {counts[name]}")
    warning = re.findall(r"There (?:are|is) (\d+) unconstrained endpoints?", text)
    if [int(value) for value in warning] != ([counts["unconstrained"]] if counts["unconstrained"] else []):
        raise FlowError(f"STA warns of {warning or 'no'} unconstrained endpoints and the log counts "
                        f"{counts['unconstrained']}")
    return counts


def partial_timing(counts):
    """A message naming each kind of gap in a corner's timing, or None when it has none."""
    gaps = [f"{counts[name]} {name}" for name in CHECKS if counts[name]]
    return ", ".join(gaps) if gaps else None


def pi_arrivals(text):
    """The late and early routed arrival of each pi_code bit in ps, as two lists in bit order."""
    arrivals = {}
    for bit, kind, value in re.findall(r"^pi_code (\d+) (max|min) arrival (\S+)\s*$", text, flags=re.MULTILINE):
        key = (int(bit), kind)
        if key in arrivals:
            raise FlowError(f"the timing log gives pi_code[{bit}]'s {kind} arrival twice")
        try:
            arrivals[key] = float(value)
        except ValueError:
            raise FlowError(f"pi_code[{bit}]'s {kind} arrival '{value}' is not a number") from None
    missing = [f"pi_code[{bit}] {kind}" for bit in range(PI_BITS) for kind in ("max", "min") if (bit, kind) not in arrivals]
    if missing or len(arrivals) != 2 * PI_BITS:
        raise FlowError("the timing log lacks the arrival of " + (", ".join(missing) or "no bit, but has extra bits"))
    return [arrivals[bit, "max"] for bit in range(PI_BITS)], [arrivals[bit, "min"] for bit in range(PI_BITS)]


def pi_spread(late, early):
    """The latest less the earliest late arrival, and the latest late less the earliest early arrival."""
    return max(late) - min(late), max(late) - min(early)


def worst(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    return min(slacks)


def time_corner(work, results, corner):
    libraries = flow_variable(work, CORNERS[corner])
    environment = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_SDC=str(FLOW / "constraint.sdc"), FLOW_LIBS=" ".join(libraries), FLOW_CORNER=corner)
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        read(Path(environment[name]))
    log = work / f"sta_{corner}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "corner_sta.tcl")],
                              stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        raise FlowError(f"STA at {corner} stopped with exit code {done.returncode}; see {log}")
    text = read(log)
    gaps = partial_timing(corner_checks(text))
    if gaps:
        raise FlowError(f"the timing at {corner} is partial ({gaps}); see {log}")
    return corner_slack(text), pi_spread(*pi_arrivals(text))


def judge(work):
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    figures = {}

    counts = netlist_cells(read(results / "1_2_yosys.v"))
    missing = unmapped_cells(counts, liberty_cells(flow_variable(work, "SLOW_LIB_FILES")))
    if missing:
        raise FlowError("synthesis left unmapped cells: " + ", ".join(missing))
    figures["synth_cells"] = sum(counts.values())

    route_log = read(logs / "5_2_route.log")
    drc = drc_report_violations(read(reports / "5_route_drc.rpt"))
    logged = router_log_violations(route_log)
    if drc != logged:
        raise FlowError(f"the router's DRC report lists {drc} violations and its log {logged}")

    # The antenna report lists offending nets only, so the count comes from the log.
    read(reports / "drt_antennas.log")
    antennas = antenna_violations(route_log)
    figures["route_drc"] = drc
    figures["antennas"] = antennas
    figures["violations"] = drc + antennas

    setups, holds = [], []
    for corner in CORNERS:
        (setup, hold), (spread, window) = time_corner(work, results, corner)
        figures[f"pi_code_spread_{corner}_ps"] = spread
        figures[f"pi_code_window_{corner}_ps"] = window
        figures[f"setup_slack_{corner}_ps"] = setup
        figures[f"hold_slack_{corner}_ps"] = hold
        setups.append(setup)
        holds.append(hold)
    figures["setup_slack_ps"] = worst(setups)
    figures["hold_slack_ps"] = worst(holds)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder")
    parser.add_argument("--judge-only", action="store_true", help="read a finished flow in the run folder again")
    args = parser.parse_args(argv)
    work = Path(args.out or spice.setting("DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        if not args.judge_only:
            run_flow(work)
        figures = judge(work)
    except FlowError as error:
        print(f"flow bench failed: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

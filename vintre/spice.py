"""Running the project's own ngspice decks: model headers, cell netlists and a checked batch run."""

import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FINISHED = "vintre deck finished"
INCLUDE = re.compile(r"(?i)^\s*\.(?:include|inc|lib)\s+(\S+)")
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open input file|^too (few|many) parameters|could not find")

sys.path.insert(0, str(ROOT / "tools"))
import corners  # noqa: E402


# The flip-flops' dynamic nodes float at the operating point while their clock is high, and the lane's
# operating point fails at ss_cold without a path to ground. A 10 Gohm shunt on every node is far below
# the transistors' own leakage.
OPTIONS = ".options method=gear reltol=1e-3 rshunt=1e10"

# Newton's method finds no operating point for the whole lane at ff_hot, where every part alone has one.
# Its fallback is a transient with the sources held at their starting values, here in 2 ps steps for 20 ns
# so that the bias's start-up (11 ns at most) has ended.
OPERATING_POINT = "optran 1 1 1 2p 20n 0"

# The lane, with the clock path's flip-flops and dividers, reached no operating point by Newton's method, gmin
# stepping or source stepping at ss_cold or ff_cold, and those three tries cost it about 45 CPU s before its
# transient start, which in 2 ps steps for 20 ns cost another 309 CPU s at ss_cold. Such a
# deck goes straight to the transient start in 5 ps steps for 12 ns, and again with OPERATING_POINT if that
# stops. For the lane at ss_cold that took 75 CPU s, and its LA drew within 0.3% of its current after 20 ns;
# 5 ps steps for 10 ns took 59 to 84 CPU s at ss_cold, ff_cold, ss_hot and ff_hot, where 10 ps steps had
# stopped with the time step too small at ss_cold and ff_cold.
CLOCKED_OPERATING_POINT = "optran 0 0 0 5p 12n 0"


def junctions(nfin, nf=1):
    """Junction areas and perimeters of a device written in SPICE, the same estimate as the device symbols'."""
    sources, drains = nf // 2 + 1, (nf + 1) // 2
    area, perimeter = nfin * 918, nfin * 54 + 68
    return (f"asej={sources * area}e-18 adej={drains * area}e-18 "
            f"psej={sources * perimeter}e-9 pdej={drains * perimeter}e-9")


class SimulationError(RuntimeError):
    """ngspice failed, stopped early or printed an error."""


def library_cells():
    """The leaf cells that sign-off lists, so that a sub-cell netlisted inside its parent is read once."""
    return tomllib.loads((ROOT / "signoff" / "vintre.toml").read_text())["library"]["cells"]


def setting(name, fallback=None):
    return os.environ.get(f"SIGNOFF_{name}", fallback)


def cpu_seconds():
    """User and system CPU seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def prepare(folder, corner_name, netlist=None):
    """The model header and the cells' netlist for a run: sign-off's where it gave them, else the project's."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = corners.corners()[corner_name]
    header = setting("HEADER")
    if header is None:
        header = folder / "header.spice"
        header.write_text(corners.header(corner))
    netlist = netlist or setting("NETLIST")
    if netlist is None:
        netlist = write_cells(folder / "cells.spice")
    vdd = float(setting("VDD", corner["vdd"]))
    return folder, Path(header), Path(netlist), vdd


def write_cells(path):
    """Every leaf cell that sign-off lists, netlisted from build/cells into one file."""
    missing = [name for name in library_cells() if not (ROOT / "build" / "cells" / f"{name}.spice").is_file()]
    if missing:
        raise SimulationError(f"no netlist of {', '.join(missing)}: run make netlist first")
    path = Path(path)
    path.write_text("".join((ROOT / "build" / "cells" / f"{name}.spice").read_text() for name in library_cells()))
    return path


def run(text, folder, name):
    """Run a deck whose .control section echoes FINISHED at its end. Returns the log's text."""
    return simulate(text, folder, name)[0]


def simulate(text, folder, name):
    """As run, and also the CPU seconds (user and system) that ngspice itself took."""
    missing = [tool for tool in ("stdbuf", "ngspice") if shutil.which(tool) is None]
    if missing:
        raise SimulationError(f"{' and '.join(missing)} not on the PATH, so {name}.sp can't run")
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(corners.spiceinit())
    # Notes on stderr would land inside printed lines, so the two streams go to files of their own.
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=err,
                                   env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        # wait4 gives this child's own CPU time, whatever else the caller runs
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / f"{name}.log").read_text(errors="replace")
    errors = (folder / f"{name}.err").read_text(errors="replace")
    bad = [line.strip() for line in (output + "\n" + errors).split("\n") if ERRORS.search(line)]
    if process.returncode != 0 or bad or FINISHED not in output:
        raise SimulationError(f"ngspice did not finish {name}.sp (exit code {process.returncode}"
                              + (f", {bad[0]}" if bad else "") + f"); see {folder / (name + '.log')}")
    return output, usage.ru_utime + usage.ru_stime


def simulate_clocked(make, folder, name, first=CLOCKED_OPERATING_POINT):
    """Run the deck that make(operating_point) gives with first, and again with OPERATING_POINT if its
    transient start stopped or Newton's method found no solution from its end."""
    try:
        return simulate(make(first), folder, name)
    except SimulationError:
        errors = (Path(folder) / f"{name}.err").read_text(errors="replace")
        if "Transient op failed" not in errors and "Too many iterations without convergence" not in errors:
            raise
        return simulate(make(OPERATING_POINT), folder, name)

"""Every transistor row of the specification rerun with the wire load on each local net doubled, or with the
outer gate fringe that the kit's cards leave out."""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

from . import fringe, headroom, spice
from .spice import corners

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "wires"
VALUES = ROOT / "build" / "signoff" / "vintre" / "spec" / "values.csv"
CHECKS = ROOT / "build" / "checks"
WIRE_SCALE = 2
CONFIG = ROOT / "signoff" / "vintre.toml"
TRANSISTOR_BENCHES = ("lane", "term", "ctle", "offset")
OWN_BENCHES = ("step",)  # benches whose rows are the project's own, in the sign-off configuration
BENCHES = ("lane", "offset", "step", "headroom", "ctle", "term")  # longest first, so that the short jobs fill in behind


@dataclasses.dataclass(frozen=True)
class Mode:
    label: str
    description: str
    folder: Path
    table: Path
    wire_scale: float = 1
    fringe: bool = False


DOUBLED = Mode("Doubled", f"cwire x{WIRE_SCALE:g}", OUT, OUT / "table.md", wire_scale=WIRE_SCALE)
FRINGE = Mode("Fringe", f"gate fringe {fringe.PER_FIN * 1e18:g} aF a fin", OUT / "fringe", OUT / "fringe_table.md",
              fringe=True)


class WiresError(RuntimeError):
    """The rerun can't be judged: a nominal figure or a selection is missing or unreadable."""


class FigureError(ValueError):
    """A log that holds no readable figure of the name asked for."""


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    corners: tuple
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False

    def limit(self):
        if self.minimum is not None:
            text = f"at least {number(self.minimum)}"
        elif self.maximum is not None:
            text = f"at most {number(self.maximum)}"
        else:
            text = "none"
        return text + ", stretch" * self.stretch

    def margin(self, value):
        """Distance to the limit in the row's unit, positive when the value meets it."""
        if self.minimum is not None:
            return value - self.minimum
        if self.maximum is not None:
            return self.maximum - value
        return None


@dataclasses.dataclass(frozen=True)
class Result:
    row: Row
    corner: str
    nominal: float
    rerun: float | None
    reason: str = ""

    def verdict(self):
        if self.rerun is None:
            return f"failed: {self.reason}"
        margin = self.row.margin(self.rerun)
        if margin is None:
            return "no limit"
        return "met" if margin >= 0 else "missed"


@dataclasses.dataclass
class Job:
    bench: str
    corner: str
    folder: Path
    command: list
    environment: dict
    returncode: int | None = None
    cpu: float = 0.0
    log: str = ""
    failure: str = ""
    decks: str = ""

    @property
    def reason(self):
        return self.failure or self.decks


def number(value):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    if 1e-3 <= abs(value) < 1e5:
        return f"{value:.5g}"
    return f"{value:.3e}"


# Rows and nominal figures

def rows(limits=corners.LIMITS, config=CONFIG):
    """The transistor rows of the locked limits, the own rows of the clock path's step bench, then the tail
    headroom of the review checks."""
    table = tomllib.loads(Path(limits).read_text())
    own = tomllib.loads(Path(config).read_text()).get("spec", [])
    locked = tuple(corner["name"] for corner in table["corner"])
    found = []
    for specs, benches in ((table["spec"], TRANSISTOR_BENCHES), (own, OWN_BENCHES)):
        for spec in specs:
            bench, _, figure = spec["figure"].partition(".")
            if bench in benches:
                found.append(Row(spec["name"], bench, figure, tuple(spec.get("corners", locked)), spec.get("unit", ""),
                                 spec.get("min"), spec.get("max"), spec.get("stretch", False)))
    found.append(Row("headroom", "headroom", "tail_vds_min", headroom.LIMIT_CORNERS, "V", minimum=headroom.LIMIT))
    return found


def figure(log, name):
    """The last NAME = VALUE line of a log, as a finite number."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", log)
    if not found:
        raise FigureError(f"no {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise FigureError(f"{name} is {found[-1]!r}, not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} is {found[-1]!r}, not a number")
    return value


def read_values(path=VALUES):
    """{(row, corner): (value, unit)} of a sign-off run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise WiresError(f"{path} is missing, so there are no nominal figures: run make signoff first")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    # signoff names the corner column "where"
    return {(record["row"], record.get("where") or record.get("corner")): (record["value"], record.get("unit") or "")
            for record in records}


def nominal(values, row, corner, path=VALUES, checks=CHECKS):
    """The row's figure at the corner in the last sign-off run, or the headroom log that .ci/run leaves beside it."""
    if row.bench == "headroom":
        log = Path(checks) / f"headroom_{corner}.log"
        if not log.is_file():
            raise WiresError(f"{log} is missing: .ci/run writes it beside the sign-off "
                             f"(make headroom CORNER={corner} > {log})")
        try:
            return figure(log.read_text(errors="replace"), row.figure)
        except FigureError as error:
            raise WiresError(f"{log}: {error}") from None
    if (row.name, corner) not in values:
        raise WiresError(f"{Path(path).name} holds no {row.name} at {corner}: rerun the sign-off")
    text, unit = values[(row.name, corner)]
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise WiresError(f"{row.name} at {corner} in {Path(path).name} is {text!r}, not a number")
    if unit != row.unit:
        raise WiresError(f"{row.name} at {corner} in {Path(path).name} is in {unit!r}, the limits in {row.unit!r}")
    return value


def measured(job_rows, corner, log, failure, nominals, decks=""):
    """Each row's Result from one job's log and the reasons why the job failed or its decks were wrong.

    A failed job fails every row, except headroom, which exits non-zero at a low tail after printing it.
    """
    results = []
    for row in job_rows:
        rerun, reason = None, failure or decks
        if not decks and (not failure or row.bench == "headroom"):
            try:
                rerun = figure(log, row.figure)
            except FigureError as error:
                reason = failure or str(error)
        results.append(Result(row, corner, nominals[(row.name, corner)], rerun, reason))
    return results


# Headers and decks

def write_headers(folder, scale=WIRE_SCALE):
    """A header for every locked corner with cwire scaled, as tools/corners.py writes them."""
    corners.main(folder, scale)
    return {name: Path(folder) / f"{name}.spice" for name in corners.corners(crossed=False)}


def wire_values(deck, inside, depth=0):
    """Every cwire value that a deck sets, itself or in the files it includes from inside the folder."""
    values = []
    for line in Path(deck).read_text(errors="replace").split("\n"):
        setting = re.match(r"(?i)\s*\.param\s+cwire\s*=\s*(\S+)", line)
        if setting:
            values.append(setting[1])
        included = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if included and depth < 3:
            path = Path(included[1].strip("'\""))
            path = path if path.is_absolute() else Path(deck).parent / path
            if path.is_file() and path.resolve().is_relative_to(inside):
                values += wire_values(path, inside, depth + 1)
    return values


def wire_problems(folder, expected, inside=OUT):
    """Decks under folder that run with no cwire or another one than expected."""
    decks = sorted(Path(folder).rglob("*.sp"))
    if not decks:
        return ["the job wrote no deck"]
    problems = []
    for deck in decks:
        values = wire_values(deck, Path(inside).resolve())
        try:
            wrong = [value for value in values if not math.isclose(float(value), expected, rel_tol=1e-9)]
        except ValueError:
            wrong = values
        if not values or wrong:
            problems.append(f"{deck.relative_to(folder)} runs with cwire {', '.join(values) or 'unset'}")
    return problems


# Jobs

def environment(corner_name, folder, header, netlist, scale=WIRE_SCALE):
    """The settings that signoff hands a bench, with cwire scaled."""
    corner = corners.corners(crossed=False)[corner_name]
    params = dict(corner.get("params", {}))
    params["cwire"] = params["cwire"] * scale
    base = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    # one ngspice process a job: the lane's block runs go one at a time
    return base | {"VINTRE_SPICE_JOBS": "1", "SIGNOFF_CORNER": corner_name, "SIGNOFF_PROCESS": corner["process"],
                   "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)} \
        | {f"SIGNOFF_{name.upper()}": str(value) for name, value in params.items()}


def command(bench, corner, folder, header):
    python = sys.executable
    if bench == "lane":
        return [python, "-m", "vintre.bench", "lane", "--channel", "long", "--corner", corner]
    if bench == "offset":
        return [python, "-m", "vintre.offset_bench", "--corner", corner, "--jobs", "1"]
    if bench == "headroom":
        return [python, "-m", "vintre.headroom", "--corner", corner]
    if bench == "step":
        return [python, "-m", "vintre.step_bench", "--corner", corner]
    return [python, str(ROOT / "tools" / "run_deck.py"), f"benches/{bench}.sp", "--corner", corner,
            "--out", str(folder), "--header", str(header)]


class Runner:
    """Runs jobs, each in a session of its own so that a stopped rerun can end its ngspice children."""

    def __init__(self, mode=DOUBLED):
        self.mode = mode
        self.running, self.stopped, self.lock = set(), False, threading.Lock()

    def run(self, job):
        if job.folder.exists():
            shutil.rmtree(job.folder)
        job.folder.mkdir(parents=True)
        with open(job.folder / "command.log", "w") as log, open(job.folder / "command.err", "w") as err:
            with self.lock:
                if self.stopped:
                    job.failure = "stopped before it started"
                    return job
                process = subprocess.Popen(job.command, cwd=ROOT, env=job.environment, stdout=log, stderr=err,
                                           start_new_session=True)
                self.running.add(process.pid)
            _, status, usage = os.wait4(process.pid, 0)
            with self.lock:
                self.running.discard(process.pid)
        job.returncode = os.waitstatus_to_exitcode(status)
        job.cpu = usage.ru_utime + usage.ru_stime
        job.log = (job.folder / "command.log").read_text(errors="replace")
        if job.returncode != 0:
            errors = (job.folder / "command.err").read_text(errors="replace")
            lines = [line.strip() for line in (job.log + "\n" + errors).split("\n") if line.strip()]
            job.failure = lines[-1] if lines else f"exit code {job.returncode}"
        cwire = corners.corners(crossed=False)[job.corner]["params"]["cwire"] * self.mode.wire_scale
        problems = wire_problems(job.folder, cwire)
        if self.mode.fringe:
            problems += fringe.problems(job.folder)
        job.decks = problems[0] + f" and {len(problems) - 1} more" * (len(problems) > 1) if problems else ""
        return job

    def stop(self):
        with self.lock:
            self.stopped = True
            for pid in self.running:
                try:
                    os.killpg(pid, signal.SIGTERM)
                except ProcessLookupError:
                    pass


# Table

def table(results, label=DOUBLED.label):
    lines = [f"| Row | Corner | Limit | Nominal | {label} | Nominal margin | {label} margin | {label} verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        row = result.row
        name = f"{row.name} ({row.unit})" if row.unit else row.name
        margin = row.margin(result.nominal)
        rerun = "" if result.rerun is None else number(result.rerun)
        rerun_margin = "" if result.rerun is None or margin is None else number(row.margin(result.rerun))
        verdict = result.verdict().replace("|", "/")
        lines.append(f"| {name} | {result.corner} | {row.limit()} | {number(result.nominal)} | {rerun} | "
                     f"{'' if margin is None else number(margin)} | {rerun_margin} | {verdict} |")
    return "\n".join(lines) + "\n"


def selected(found, benches, chosen):
    """(bench, corner, rows) of every job, in BENCHES order and the locked corners' order."""
    locked = list(corners.corners(crossed=False))
    unknown = [name for name in benches if name not in BENCHES] + [name for name in chosen if name not in locked]
    if unknown:
        raise WiresError(f"no bench or corner {', '.join(unknown)}; benches are {', '.join(BENCHES)}, "
                         f"corners {', '.join(locked)}")
    jobs = []
    for bench in BENCHES:
        if bench not in benches:
            continue
        for corner in locked:
            job_rows = [row for row in found if row.bench == bench and corner in row.corners]
            if corner in chosen and job_rows:
                jobs.append((bench, corner, job_rows))
    return jobs


def inverter_table(lines):
    """The inverter figures that fringe.calibrate printed, as a table."""
    found = {line.split(" = ")[0]: line.split(" = ")[1] for line in lines}
    return "\n".join(["| 3+3-fin inverter at tt | Input capacitance (fF) |", "|---|---|",
                      f"| Cards | {found['inverter_cards_ff']} |",
                      f"| Cards with the fringe ({found['fringe_per_fin_af']} aF a fin on each side) | "
                      f"{found['inverter_fringe_ff']} |",
                      f"| INVx1_ASAP7_75t_R pin A, ASAP7 INVBUF RVT TT Liberty view | {found['inverter_liberty_ff']} |"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="benches at once, one ngspice process each")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    parser.add_argument("--corners", nargs="+", default=list(corners.corners(crossed=False)))
    parser.add_argument("--values", type=Path, default=VALUES, help="the nominal sign-off run's values.csv")
    parser.add_argument("--fringe", action="store_true",
                        help="add the outer gate fringe to every device instead of doubling cwire")
    args = parser.parse_args(argv)
    mode = FRINGE if args.fringe else DOUBLED

    try:
        plan = selected(rows(), args.benches, args.corners)
        values = read_values(args.values)
        nominals = {(row.name, corner): nominal(values, row, corner, args.values)
                    for _, corner, job_rows in plan for row in job_rows}
    except WiresError as error:
        raise SystemExit(f"wires: {error}") from None

    mode.folder.mkdir(parents=True, exist_ok=True)
    calibration = []
    if mode.fringe:
        # the inverter goes first, so that a card copy that misses the Liberty view stops the rerun
        try:
            headers = fringe.write_headers(mode.folder / "headers")
            calibration = fringe.calibrate(mode.folder / "headers" / "models" / fringe.card_path("tt").name,
                                           mode.folder / "inverter")
        except (fringe.FringeError, spice.SimulationError) as error:
            raise SystemExit(f"wires: {error}") from None
        print("\n".join(calibration), flush=True)
    else:
        headers = write_headers(mode.folder / "headers")
    netlist = spice.write_cells(mode.folder / "cells.spice")
    jobs = []
    for bench, corner, _ in plan:
        folder = mode.folder / bench / corner
        jobs.append(Job(bench, corner, folder, command(bench, corner, folder, headers[corner]),
                        environment(corner, folder, headers[corner], netlist, mode.wire_scale)))

    print(f"wires: {len(jobs)} jobs, {max(1, args.jobs)} at once, {mode.description} in {mode.folder / 'headers'}",
          flush=True)
    runner = Runner(mode)
    signal.signal(signal.SIGTERM, lambda *_: sys.exit(143))
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs))
    try:
        for done in concurrent.futures.as_completed([pool.submit(runner.run, job) for job in jobs]):
            job = done.result()
            print(f"  {job.bench} at {job.corner}: {job.cpu:.0f} CPU s, "
                  + (f"failed: {job.reason}" if job.reason else "done"), flush=True)
    finally:
        # A stopped rerun ends its running benches, which would otherwise hold the pool open.
        pool.shutdown(wait=False, cancel_futures=True)
        runner.stop()
        pool.shutdown(wait=True)

    results = []
    for (_, corner, job_rows), job in zip(plan, jobs):
        results += measured(job_rows, corner, job.log, job.failure, nominals, job.decks)
    order = {row.name: index for index, row in enumerate(rows())}
    results.sort(key=lambda result: order[result.row.name])
    total = spice.cpu_seconds()
    text = table(results, mode.label)
    jobs_text = "\n".join(["| Bench | Corner | CPU s |", "|---|---|---|"]
                          + [f"| {job.bench} | {job.corner} | {job.cpu:.1f} |" for job in jobs])
    inverter = f"{inverter_table(calibration)}\n\n" if calibration else ""
    mode.table.write_text(f"{inverter}{text}\n{jobs_text}\n\nThe whole rerun took {total:.0f} CPU s.\n")
    print(text)
    print(jobs_text)
    print(f"\ncpu_s = {total:.1f}")
    failed = [result for result in results if result.rerun is None]
    if failed:
        raise SystemExit(f"wires: {len(failed)} rows could not be measured with the {mode.description}")


if __name__ == "__main__":
    main()

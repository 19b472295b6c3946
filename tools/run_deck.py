#!/usr/bin/env python3
"""Run a plain ngspice deck at one corner with the cells that it names, as signoff would, in a folder of its own."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corners  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vintre.spice import ERRORS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FINISHED = "vintre deck finished"
MEASURE_FAILED = re.compile(r"(?im)^\s*\.?meas\S*\s.*\bfailed!?\s*$|^\s*error: measure\b")
NOT_A_NUMBER = re.compile(r"(?im)(=|^|\s)\s*[-+]?(nan|inf)(\s|$)")


class DeckError(ValueError):
    """A deck whose end the runner can't mark."""


def with_end(text):
    """The deck with an echo of FINISHED and a quit as the last lines of its one .control section.

    ngspice can stop a control script early and still exit with 0, so a run counts as ended only when its log
    holds that line. The quit keeps batch mode from running the deck's dot analyses a second time after the
    script.
    """
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DeckError("a deck needs exactly one .control section, closed by .endc")
    script = [line.split() for line in lines[starts[0] + 1:ends[0]]]
    if not any(words[:1] in (["run"], ["tran"], ["ac"], ["op"], ["dc"], ["noise"]) for words in script):
        raise DeckError("the .control section runs no analysis")
    return "\n".join(lines[:ends[0]] + [f"echo {FINISHED}", "quit"] + lines[ends[0]:])


def problems(output):
    """Why a run's log can't be trusted, or an empty list."""
    found = []
    if not re.search(rf"(?m)^{FINISHED}\s*$", output):
        found.append("the run did not reach the end of its .control section")
    found += [line.strip() for line in output.split("\n") if ERRORS.search(line) or MEASURE_FAILED.search(line)]
    found += [f"not a number: {line.strip()}" for line in output.split("\n") if NOT_A_NUMBER.search(line)]
    return found


def cell_netlists(text):
    """Every netlisted cell whose name the deck uses as a word, in a stable order."""
    found = []
    for path in sorted((ROOT / "build" / "cells").glob("*.spice")):
        if re.search(rf"(?im)^x\S*\s.*\s{re.escape(path.stem)}(\s|$)", text):
            found.append(path)
    return found


def with_includes(text):
    """The deck with the project's own .include files read in, so that cells used only there are found too."""
    def read(match):
        path = Path(match[1].strip("'\""))
        return with_includes(path.read_text()) if path.is_file() else match[0]
    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", read, text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True, help="run folder")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, placed after the corner's")
    parser.add_argument("--header", type=Path, help="a model header to run in place of the corner's own")
    args = parser.parse_args()

    table = corners.corners()
    if args.corner not in table:
        sys.exit(f"no corner {args.corner}; there are {', '.join(table)}")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on the PATH")
    args.out.mkdir(parents=True, exist_ok=True)
    text = args.deck.read_text().replace("$ROOT", str(ROOT)).replace("${ROOT}", str(ROOT))
    title, _, body = text.partition("\n")
    try:
        body = with_end(body)
    except DeckError as error:
        sys.exit(f"{args.deck}: {error}")
    cells = cell_netlists(with_includes(body))
    header = args.header.read_text() if args.header else corners.header(table[args.corner])
    (args.out / "corner.spice").write_text(header)
    (args.out / "cells.spice").write_text("".join(path.read_text() for path in cells))
    (args.out / ".spiceinit").write_text(corners.spiceinit())
    params = "".join(f".param {pair}\n" for pair in args.param)
    (args.out / "run.sp").write_text(f"{title}\n.include corner.spice\n.include cells.spice\n{params}{body}")
    with open(args.out / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(args.out)})
    output = (args.out / "run.log").read_text(errors="replace")
    sys.stdout.write(output)
    bad = problems(output)
    if done.returncode != 0 or bad:
        sys.exit(f"ngspice failed on {args.deck} at {args.corner}: {bad[:3] or 'exit code ' + str(done.returncode)}")


if __name__ == "__main__":
    main()

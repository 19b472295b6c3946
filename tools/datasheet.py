"""The datasheet, written from the committed records of one clean-clone CI run."""

import argparse
import csv
import dataclasses
import datetime
import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
OUTPUT = ROOT / "doc" / "datasheet.md"
CONFIG = ROOT / "signoff" / "vintre.toml"
LOGIC_DOC = ROOT / "doc" / "logic.rst"
IMAGES = ROOT / "doc" / "img"

SPEC = Path("build") / "signoff" / "vintre" / "spec"
HEADROOM_CORNERS = ("ss_hot", "ss_cold")
HEADROOM_LIMIT = 0.1
CHANNELS = ("short", "long")
SEED_KEYS = ("seed", "before_mv", "after_mv", "code", "lsb_mv", "range_mv", "confirmed")
WIRES_HEADER = ("Row", "Corner", "Limit", "Nominal", "Doubled", "Nominal margin", "Doubled margin",
                "Doubled verdict")

SOURCES = {
    "lane": "schematic",
    "offset": "schematic",
    "step": "schematic",
    "term": "schematic",
    "ctle": "schematic",
    "model": "model",
    "logic": "RTL on the model",
    "flow": "routed logic",
    "floorplan": "logic floorplan",
}

LANE_KEYS = ("bits", "errors", "errors_even", "errors_odd", "eye_mv", "eye_ui", "eye_best_mv", "eye_best_phase_ps",
             "la_eye_mv", "la_eye_early_mv", "load_early_ps", "load_late_ps", "aperture_ps", "energy_pj",
             "sim_bits", "cpu_s", "pattern_even", "pattern_odd", "pattern_both")
LANE_CODES = ("eq", "pi", "dac_e", "dac_o")

ENERGY_BLOCKS = {
    "energy_ctle_pj": "CTLE, three stages",
    "energy_la_pj": "LA and offset DAC, both phases",
    "energy_clock_pj": "Interpolator, cml2cmos and clock buffers",
    "energy_demux_pj": "Demux and dividers",
    "energy_bias_pj": "Bias",
    "energy_slicer_pj": "StrongARM slicers and SR latches",
    "energy_term_pj": "Termination divider",
}

OFFSET_KEYS = ("before_mv", "after_mv", "lsb_mv", "range_mv", "sigma_mv", "range_sigma", "seeds", "confirmed")


class DatasheetError(RuntimeError):
    """A record, limit or image that the datasheet needs is missing or unreadable."""


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    corners: tuple
    about: str
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False

    def margin(self, value):
        """Distance to the limit in the row's unit, positive when the value meets it."""
        if self.minimum is not None:
            return value - self.minimum
        if self.maximum is not None:
            return self.maximum - value
        return None

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None:
            text = f"at least {number(self.minimum)}{unit}"
        elif self.maximum is not None:
            text = f"at most {number(self.maximum)}{unit}"
        else:
            text = "none"
        return text + ", stretch" * self.stretch

    def source(self):
        if self.figure.startswith("model_"):
            return "model against schematic"
        return SOURCES[self.bench]


def number(value, digits=4):
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    if 1e-3 <= abs(value) < 1e6:
        text = f"{value:.{digits}g}"
        if "e" not in text:
            return text
        return f"{value:.0f}"
    return f"{value:.{digits - 1}e}"


def signed(value, digits=4):
    text = number(value, digits)
    return text if text.startswith("-") or value == 0 else "+" + text


def fail(text):
    raise DatasheetError(text)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        fail(f"can't read {path}: {error.strerror}")


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON: {error}")


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def finite(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{path}: {key} is {value!r}, not a number")
    return float(value)


# Limits

def limits(config=CONFIG):
    """The locked corners and every row, those of the limits file first, as sign-off lists them."""
    config = Path(config)
    try:
        own = tomllib.loads(read_text(config))
        included = tomllib.loads(read_text(config.parent.parent / own["include"]))
        corners = included.get("corner") or fail(f"{config}: no corners")
        names = tuple(corner["name"] for corner in corners)
        rows = []
        for spec in included.get("spec", []) + own.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if bench not in SOURCES:
                fail(f"row {spec['name']}: no source is known for bench {bench}")
            rows.append(Row(spec["name"], bench, figure, tuple(spec.get("corners", names)), spec["about"],
                            spec.get("unit", ""), spec.get("min"), spec.get("max"), spec.get("stretch", False)))
    except (tomllib.TOMLDecodeError, KeyError) as error:
        fail(f"can't read the limits of {config}: {error!r}")
    return corners, rows


# Records

def git(run, *arguments):
    result = subprocess.run(["git", "-C", str(run), *arguments], capture_output=True, text=True)
    if result.returncode:
        fail(f"git {' '.join(arguments)} in {run}: {result.stderr.strip()}")
    return result.stdout.strip()


def clean_run(run):
    """The commit and verdict of a clone whose CI run finished, refused if the tree has changed."""
    run = Path(run)
    if not (run / ".git").is_dir():
        fail(f"{run} is not the root of a clone (a worktree or a plain folder has no .git folder)")
    changed = git(run, "status", "--porcelain")
    if changed:
        fail(f"{run} is not clean:\n{changed}")
    log = run / "build" / "signoff.log"
    lines = read_text(log).strip().splitlines() or [""]
    report = read_json(run / "build" / "signoff" / "vintre" / "report.json")
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN") or not lines[-1].startswith(f"SIGNOFF {verdict}"):
        fail(f"{run}: the CI run did not end in SIGNOFF PASS or OPEN (verdict {verdict}, last line {lines[-1]!r})")
    finished = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
    return {
        "written_by": "make record",
        "commit": git(run, "rev-parse", "HEAD"),
        "subject": git(run, "log", "-1", "--format=%s"),
        "run": "clean clone, .ci/run",
        "verdict": verdict,
        "signoff": lines[-1],
        "finished": finished.strftime("%Y-%m-%d %H:%M UTC"),
    }


def scalars(data):
    """The figures of a lane run without its waveforms or lists."""
    kept = {}
    for key, value in data.items():
        if isinstance(value, dict):
            kept[key] = scalars(value)
        elif not isinstance(value, list):
            kept[key] = value
    return kept


def record(run, records=RECORDS, wires_run=None, config=CONFIG):
    """Copy the datasheet's figures from a clean clone after its CI run into the records."""
    run = Path(run).resolve()
    corners, _ = limits(config)
    provenance = clean_run(run)
    spec = run / SPEC
    found = {
        "provenance.json": provenance | {"covers": "every record outside wires/"},
        "spec_table.md": read_text(spec / "table.md"),
        "values.csv": read_text(spec / "values.csv"),
        "pending": read_text(run / "signoff" / "pending"),
    }
    for corner in (corner["name"] for corner in corners):
        found[f"lane/{corner}.json"] = scalars(read_json(spec / "lane" / corner / "lane" / "lane.json"))
        path = spec / "offset" / corner / "offset.json"
        offset = read_json(path)
        try:
            seeds = [{key: seed[key] for key in SEED_KEYS} for seed in offset["seeds"]]
            found[f"offset/{corner}.json"] = {"corner": offset["corner"], "figures": offset["figures"], "seeds": seeds}
        except (KeyError, TypeError) as error:
            fail(f"{path}: no {error}")
    for corner in HEADROOM_CORNERS:
        found[f"headroom/{corner}.log"] = read_text(run / "build" / "checks" / f"headroom_{corner}.log")
    for channel in CHANNELS:
        found[f"channels/{channel}.json"] = read_json(run / "build" / "channels" / f"{channel}.json")

    # the doubled-wire rerun is kept from an earlier clone when this one has none
    wires_run = Path(wires_run).resolve() if wires_run else run
    table = wires_run / "build" / "wires" / "table.md"
    if table.exists():
        found["wires/table.md"] = read_text(table)
        found["wires/provenance.json"] = clean_run(wires_run) | {
            "run": "make wires in the clean clone after its CI run",
            "covers": "wires/table.md",
            "finished": datetime.datetime.fromtimestamp(table.stat().st_mtime, datetime.timezone.utc)
            .strftime("%Y-%m-%d %H:%M UTC"),
        }
    elif wires_run != run or not (records / "wires" / "table.md").exists():
        fail(f"{table} is missing, so the doubled-wire table has no record")
    else:
        print(f"no make wires in {run}: the doubled-wire record is kept")

    for path in sorted(records.glob("**/*")):
        if path.is_file() and not path.relative_to(records).as_posix().startswith("wires/"):
            path.unlink()
    for name, content in found.items():
        path = records / name
        if isinstance(content, str):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(content)
        else:
            write_json(path, content)

    # read back as the datasheet does
    datasheet(records, config, allow_missing=tuple(name for name, _, _ in image_list("")))
    print(f"records of {provenance['commit'][:7]} ({provenance['signoff']}) written to {records}")


def values(path, rows, corners):
    """Sign-off's figures by row and corner, every line checked."""
    known = {row.name: row for row in rows}
    lines = read_text(path).splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        fail(f"{path}: the first line is not sign-off's header row,where,value,unit,netlist")
    found = {}
    for index, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != 5:
            fail(f"{path} line {index}: {len(fields)} fields, not 5")
        name, corner, value, unit, _ = fields
        if name not in known:
            fail(f"{path} line {index}: no row {name!r} in the limits")
        if corner not in corners or corner not in known[name].corners:
            fail(f"{path} line {index}: row {name} is not judged at {corner!r}")
        if unit != known[name].unit:
            fail(f"{path} line {index}: unit {unit!r}, the row's is {known[name].unit!r}")
        try:
            figure = float(value)
        except ValueError:
            fail(f"{path} line {index}: {value!r} is not a number")
        if not math.isfinite(figure):
            fail(f"{path} line {index}: {value!r} is not a finite figure")
        if (name, corner) in found:
            fail(f"{path} line {index}: a second figure for {name} at {corner}")
        found[name, corner] = figure
    return found


def pending(path):
    """The open list of the recorded run: item and reason."""
    found = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            fail(f"{path} line {index}: {key} has no reason")
        found[key] = reason.strip()
    return found


def spec_table(path):
    """Worst figure of each row in sign-off's own table, by the row's description."""
    lines = read_text(path).splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst |"):
        fail(f"{path}: not sign-off's spec table")
    found = {}
    for index, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            fail(f"{path} line {index}: {len(cells)} columns, not 8")
        found[cells[0]] = cells[2]
    return found


def lane_runs(records, corners):
    found = {}
    for corner in corners:
        path = records / "lane" / f"{corner}.json"
        data = read_json(path)
        figures = {key: finite(path, key, data.get(key)) for key in LANE_KEYS}
        figures.update({key: finite(path, key, data[key]) for key in data if key.startswith("energy_")})
        codes = data.get("codes") or fail(f"{path}: no codes")
        figures.update({f"code_{key}": finite(path, f"codes.{key}", codes.get(key)) for key in LANE_CODES})
        unknown = [key for key in figures if key.startswith("energy_") and key != "energy_pj"
                   and key not in ENERGY_BLOCKS]
        if unknown:
            fail(f"{path}: no block is known for {', '.join(unknown)}")
        missing = [key for key in ENERGY_BLOCKS if key not in figures]
        if missing:
            fail(f"{path}: no {', '.join(missing)}")
        total = sum(figures[key] for key in ENERGY_BLOCKS)
        if abs(total - figures["energy_pj"]) > 0.005 * figures["energy_pj"]:
            fail(f"{path}: the blocks sum to {total:.4f} pJ, the total is {figures['energy_pj']:.4f} pJ")
        found[corner] = figures
    return found


def offset_runs(records, corners):
    found = {}
    for corner in corners:
        path = records / "offset" / f"{corner}.json"
        data = read_json(path)
        figures = data.get("figures") or fail(f"{path}: no figures")
        figures = {key: finite(path, key, figures.get(key)) for key in OFFSET_KEYS}
        seeds = data.get("seeds") or fail(f"{path}: no seeds")
        if len(seeds) != figures["seeds"]:
            fail(f"{path}: {len(seeds)} seeds listed, {number(figures['seeds'])} in the figures")
        worst = max(abs(finite(path, "after_mv", seed.get("after_mv"))) for seed in seeds)
        if abs(worst - figures["after_mv"]) > 1e-6 * max(1, worst):
            fail(f"{path}: the worst seed trims to {worst:.4f} mV, the figures say {figures['after_mv']:.4f} mV")
        found[corner] = figures
    return found


def headroom(records):
    found = {}
    for corner in HEADROOM_CORNERS:
        path = records / "headroom" / f"{corner}.log"
        text = read_text(path)
        figures = {}
        for key in ("tail_vds_min", "load_drop_max", "dac_source_vds_min"):
            match = re.search(rf"^{key} = ([-+0-9.eE]+)$", text, re.M)
            if not match:
                fail(f"{path}: no line {key} = ...")
            figures[key] = float(match.group(1))
        found[corner] = figures
    return found


def channels(records):
    found = {}
    for channel in CHANNELS:
        path = records / "channels" / f"{channel}.json"
        data = read_json(path)
        found[channel] = {key: finite(path, key, data.get(key)) for key in ("loss_db_8ghz", "loss_target_db", "delay_s")}
    return found


def provenance(path):
    data = read_json(path)
    for key in ("written_by", "commit", "run", "verdict", "finished"):
        if not isinstance(data.get(key), str) or not data[key]:
            fail(f"{path}: no {key}")
    if data["written_by"] != "make record" or not re.fullmatch(r"[0-9a-f]{40}", data["commit"]):
        fail(f"{path}: not a provenance that make record wrote")
    return data


def wires(records):
    path = records / "wires" / "table.md"
    lines = read_text(path).splitlines()
    header = tuple(cell.strip() for cell in lines[0].strip().strip("|").split("|")) if lines else ()
    if header != WIRES_HEADER:
        fail(f"{path}: the first line is not make wires' header")
    found = []
    for index, line in enumerate(lines[2:], 3):
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(WIRES_HEADER):
            fail(f"{path} line {index}: {len(cells)} columns, not {len(WIRES_HEADER)}")
        found.append(cells)
    if not found:
        fail(f"{path}: no rows")
    match = re.search(r"^The whole rerun took ([0-9.]+) CPU s\.$", "\n".join(lines), re.M)
    if not match:
        fail(f"{path}: no line with the rerun's CPU time")
    return found, float(match.group(1))


# Register map from the logic's document

def list_table(text, heading):
    """The first list-table under a section heading of a reStructuredText document, as rows of cells."""
    match = re.search(rf"^{re.escape(heading)}\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text, re.M | re.S)
    if not match:
        fail(f"no section {heading!r} in the logic's document")
    section = match.group(1)
    start = section.find(".. list-table::")
    if start < 0:
        fail(f"no list-table in the section {heading!r}")
    rows = []
    for line in section[start:].splitlines()[1:]:
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
        elif line.startswith("       ") and rows:
            rows[-1][-1] += " " + line.strip()
        elif line.strip() and not line.startswith("   :") and not line.startswith("   "):
            break
    if len(rows) < 2 or len({len(row) for row in rows}) != 1:
        fail(f"the list-table of {heading!r} is not a table of equal rows")
    return rows


# Writing

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def short_about(row):
    return re.sub(r"\s*\((schematic|model)\)$", "", row.about)


def commit_name(data):
    return f"the clean-clone CI run of {data['commit'][:7]}"


def kind(key):
    """What an open item is, from its key: a locked row, a planted fault or the project's own item."""
    return " (row)" if ":spec:" in key else " (fault)" if ":faults:" in key else ""


def image_list(run):
    """Every plot with its caption, the run that drew it and where its figures come from."""
    return [
        ("channel_loss.png", "Loss of the short and long channels",
         "Drawn by `tools/make_channels.py --plot` from the project's RLGC channel models, no circuit"),
        ("eye_tt_long.png", "Slicer input at tt on the long channel at the trained codes",
         f"From the lane bench of {run} (schematic)"),
        ("eye_ss_cold_long.png", "Slicer input at ss_cold on the long channel at the trained codes",
         f"From the lane bench of {run} (schematic)"),
        ("la_eye_tt_long.png", "Linear eye at the LA input at tt on the long channel",
         f"From the lane bench of {run} (schematic)"),
        ("stateye_tt_long.png", "Statistical eye and bathtub at tt on the long channel",
         f"From `make stateye` after {run}, in the same clone (model)"),
        ("offset_trim_tt.png", "Offset at the slicer input of each seed before and after trim at tt",
         f"From the offset bench of {run} (schematic)"),
        ("training_trace.png", "Cold training and wake at tt on the long channel",
         f"From `make train` after {run}, in the same clone (RTL around the model)"),
        ("routed_logic.png", "The logic after routing in the stock OpenROAD flow",
         f"The flow's own picture of its final routing, from the flow bench of {run} (routed layout)"),
    ]


def check_images(images, folder=IMAGES, allow_missing=()):
    missing = [name for name, _, _ in images if not (folder / name).is_file() and name not in allow_missing]
    if missing:
        fail(f"missing images in {folder}: {', '.join(missing)}")


def results(rows, corners, figures, open_items, worst_table):
    """The row table: every figure, its worst margin and status, checked against sign-off's own table."""
    body = []
    for row in rows:
        cells = []
        judged = [(corner, figures[row.name, corner]) for corner in row.corners if (row.name, corner) in figures]
        is_open = f"vintre:spec:{row.name}" in open_items
        if not judged and not is_open and row.about not in worst_table:
            # a row of the configuration that the recorded run did not have yet
            body.append([f"`{row.name}`", short_about(row), row.limit(), *([""] * len(corners)), "",
                         "not in the recorded run", row.source()])
            continue
        if len(judged) != len(row.corners) and not is_open:
            absent = [corner for corner in row.corners if (row.name, corner) not in figures]
            fail(f"row {row.name} has no figure at {', '.join(absent)} and is not on the open list")
        for corner in corners:
            if (row.name, corner) in figures:
                cells.append(number(figures[row.name, corner]))
            else:
                cells.append("open" if corner in row.corners else "")
        margins = [(row.margin(value), corner, value) for corner, value in judged]
        if is_open:
            worst, status = "", "open"
        elif margins[0][0] is None:
            worst, status = "", "printed"
        else:
            margin, corner, value = min(margins, key=lambda item: item[0])
            worst = f"{signed(margin)} ({corner})"
            status = "met" if all(item[0] >= 0 for item in margins) else "missed"
            status += ", stretch" * row.stretch
            listed = worst_table.get(row.about)
            if listed is None:
                fail(f"row {row.name} is not in sign-off's spec table")
            if not listed or abs(float(listed) - value) > 5e-4 * max(abs(value), 1e-3):
                fail(f"row {row.name}: sign-off's table gives a worst of {listed!r}, the figures {number(value)}")
        body.append([f"`{row.name}`", short_about(row), row.limit(), *cells, worst, status, row.source()])
    return table(["Row", "Figure", "Limit", *corners, "Worst margin", "Status", "Source"], body)


def datasheet(records=RECORDS, config=CONFIG, logic_doc=LOGIC_DOC, images=IMAGES, allow_missing=()):
    """The datasheet's text, from the records and the committed limits alone."""
    records = Path(records)
    corner_list, rows = limits(config)
    corners = tuple(corner["name"] for corner in corner_list)
    run_data = provenance(records / "provenance.json")
    run = commit_name(run_data)
    figures = values(records / "values.csv", rows, corners)
    open_items = pending(records / "pending")
    worst_table = spec_table(records / "spec_table.md")
    lanes = lane_runs(records, corners)
    offsets = offset_runs(records, corners)
    rooms = headroom(records)
    cables = channels(records)
    wires_data = provenance(records / "wires" / "provenance.json")
    wires_rows, wires_cpu = wires(records)
    logic_text = read_text(logic_doc)
    registers = list_table(logic_text, "Registers")
    ports = list_table(logic_text, "Ports")
    plots = image_list(run)
    check_images(plots, Path(images), allow_missing)
    cwire = {corner["params"]["cwire"] for corner in corner_list}
    if len(cwire) != 1:
        fail(f"{config}: cwire differs between corners")
    cwire_ff = number(cwire.pop() * 1e15)
    out = []

    def add(*blocks):
        out.extend(blocks)

    add("# Vintre receive lane datasheet",
        f"_This datasheet is generated by `make datasheet` from the records in `doc/records/`, which `make record` "
        f"took from {run} (SIGNOFF {run_data['verdict']}, finished {run_data['finished']}). "
        f"Do not edit it by hand._")

    add("Vintre receives 16 Gb/s NRZ from its pads, after a short or a long run of flex and twinax, and delivers "
        "16-bit words at 1 GHz. It is a pre-layout design on the ASAP7 predictive FinFET models (nmos_lvt and "
        "pmos_lvt), for 0.7 V ±5% and -20 to 100 °C. No block is drawn, so every transistor figure comes from the "
        "xschem schematics with junction areas on every device and an estimated "
        f"{cwire_ff} fF of wire on every local net.",
        "A CTLE of three source-degenerated CML stages undoes the cable loss in two bands. ctle_low places its zero "
        "and pole on the shallow tail of the loss below about 2 GHz and the two ctle_high stages place theirs on "
        "the steep band up to 8 GHz, all three switched by one 4-bit code. After an AC coupling, each phase has a "
        "limiting amplifier with its own offset DAC and a StrongARM slicer with an SR latch, clocked at 8 GHz on "
        "opposite edges. A transistor 1:4 demux per phase hands 8 bits at 2 GHz to the synthesised logic, which "
        "builds the 16-bit word, checks PRBS7 or PRBS31 and trains every code. The sampling clock comes from a CML "
        "phase interpolator fed by quadrature 8 GHz clocks.",
        "```\n"
        " inp/inn ── term ── ctle_low ── ctle_high ── ctle_high ── couple ──┬── la + dac, even ── strongarm ── sr ──┐\n"
        " pads, 100 ohm                                                     └── la + dac, odd ─── strongarm ── sr ──┤\n"
        "                                                                                                          │\n"
        "   word[15:0] at 1 GHz ── logic ── rx_data[7:0] at 2 GHz ── demux, 2 x 1:4 ───────────────────────────────┘\n"
        "\n"
        " clk_i, clk_q at 8 GHz ── pi ── cml2cmos ── clkbuf ── clk0, clk180 to the slicers, dclk0, dclk180 to the demux\n"
        " bias: constant-gm core to the CTLE and LA tails, V/R reference to the DAC units and the interpolator\n"
        "```",
        "The logic sets the EQ, phase and DAC codes in a cold training. It trims both DACs by binary search with "
        "the last CTLE stage off, then sweeps every EQ and phase code for the widest error-free window and locks at "
        "its centre. Sleep keeps every code and turns off the LA and DAC tails and the slicer clocks, and wake only "
        "re-centres the phase.")

    add("## Operating conditions",
        "Every row is judged at the five locked corners below, or at those of them that its limit names. R and C "
        "scale every resistor and capacitor of the lane, and every local net carries the wire load.",
        table(["Corner", "Process", "VDD (V)", "Temperature (°C)", "R", "C", "Wire load (fF)"],
              [[corner["name"], corner["process"], f"{corner['vdd']:.3f}", number(corner["temp"]),
                f"{corner['params']['rspread']:.2f}", f"{corner['params']['cspread']:.2f}",
                number(corner["params"]["cwire"] * 1e15)] for corner in corner_list]),
        "The far end is a 100 ohm source of 400 mVppd with 20 ps edges. The pads are DC-coupled to the "
        "termination, which sets their common mode to 0.72 VDD through about 4.7 kohm, so the far end is "
        "AC-coupled or drives that common mode. The channels are the project's own RLGC "
        "models with skin and dielectric loss, fitted in scikit-rf, and no compliance with any standard is "
        "claimed for them.",
        table(["Channel", "Cable", "Loss at 8 GHz (dB)", "Aim (dB)", "Delay (ns)"],
              [["short", "10 cm of flex and 1 m of twinax", f"{cables['short']['loss_db_8ghz']:.2f}",
                number(cables["short"]["loss_target_db"]), f"{cables['short']['delay_s'] * 1e9:.3f}"],
               ["long", "50 cm of flex and 3 m of twinax", f"{cables['long']['loss_db_8ghz']:.2f}",
                number(cables["long"]["loss_target_db"]), f"{cables['long']['delay_s'] * 1e9:.3f}"]]))

    add("## Results",
        f"Every figure below comes from {run}, which ran `signoff run signoff/vintre.toml` whole. A margin is the "
        "distance from the figure to its limit in the row's unit, positive when the limit is met, and the worst "
        "margin names its corner. A corner left blank is not judged for that row. Schematic figures are "
        "ngspice runs of the transistor netlists, model figures come from the NumPy statistical model whose every "
        "parameter comes from block runs at the same corner, and the logic's figures from the RTL in Icarus around "
        "that model. A stretch row is printed and gates nothing.",
        results(rows, corners, figures, open_items, worst_table),
        "A transistor run of 144 bits proves no low error rate, and ngspice's devices are silent in transient, so "
        "the lane's errors are a count of bits compared, not a rate. The timing margin is an estimate from the "
        "model's bathtub at a bit error rate of 1e-12, with the noise and jitter that its row names.")

    add("## Open items",
        f"These items stand on the open list (`signoff/pending`) of {run}. Rows on it are printed as open above. "
        "A row or part on this list blocks a release, except a target that three recorded attempts show out of "
        "reach, which stays printed as unmet with its best figure.",
        table(["Item", "Reason"], [[f"`{key.split(':')[-1]}`" + kind(key), reason] for key, reason in open_items.items()]))

    def lane_row(label, render):
        return [label, *(render(lanes[corner]) for corner in corners)]

    add("## Transistor lane",
        "The lane bench runs the whole lane as transistors on the long channel, at the codes that the RTL trained "
        "around the model at the same corner. It compares every received bit with the PRBS7 that was sent. The "
        "eye is read at each slicer's effective sampling instant (the clock's crossing at the StrongARM moved by "
        "its aperture offset), and the best eye is the largest opening of the worse slicer over the phase.",
        table(["Lane run (schematic)", *corners], [
            lane_row("Bits compared, errors (even, odd)",
                     lambda lane: f"{number(lane['bits'])}, {number(lane['errors'])} "
                                  f"({number(lane['errors_even'])}, {number(lane['errors_odd'])})"),
            lane_row("PRBS7 positions compared, even / odd / both",
                     lambda lane: f"{number(lane['pattern_even'])} / {number(lane['pattern_odd'])} / "
                                  f"{number(lane['pattern_both'])}"),
            lane_row("EQ, phase, DAC even, DAC odd codes",
                     lambda lane: ", ".join(number(lane[f"code_{key}"]) for key in LANE_CODES)),
            lane_row("Eye height at the slicer input (mV)", lambda lane: f"{lane['eye_mv']:.1f}"),
            lane_row("Eye width at the slicer input (UI)", lambda lane: f"{lane['eye_ui']:.3f}"),
            lane_row("Best eye (mV) and its phase (ps)",
                     lambda lane: f"{lane['eye_best_mv']:.1f}, {lane['eye_best_phase_ps']:+.1f}"),
            lane_row("Linear eye at the LA input (mV)", lambda lane: f"{lane['la_eye_mv']:.1f}"),
            lane_row("LA-input eye one LA delay earlier (mV)", lambda lane: f"{lane['la_eye_early_mv']:.1f}"),
            lane_row("StrongARM aperture offset (ps)", lambda lane: f"{lane['aperture_ps']:.2f}"),
            lane_row("Demux load window, early / late (ps)",
                     lambda lane: f"{lane['load_early_ps']:.1f} / {lane['load_late_ps']:.1f}"),
            lane_row("Simulated bit times, ngspice CPU (s)",
                     lambda lane: f"{lane['sim_bits']:.0f}, {lane['cpu_s']:.0f}"),
            lane_row("ngspice CPU a bit time (s)", lambda lane: f"{lane['cpu_s'] / lane['sim_bits']:.2f}"),
        ]))

    add("### Energy by block",
        "Every block has its own supply in the lane bench, and its energy a bit is its mean current after "
        "start-up times VDD, over 16 Gb/s. The specification's limit of 1.8 pJ a bit applies at tt.",
        table(["Block (pJ a bit, schematic)", *corners],
              [[label, *(f"{lanes[corner][key]:.4f}" for corner in corners)] for key, label in ENERGY_BLOCKS.items()]
              + [["Total", *(f"**{lanes[corner]['energy_pj']:.4f}**" for corner in corners)]]))

    add("## Offset trim",
        "The offset bench trims one phase over 16 fixed seeds, with a threshold draw of 10 mV sigma on every "
        "transistor of the LA, the DAC and the slicer, and confirms each trimmed code in a transient. Every figure "
        "is referred to the slicer input, and the before and after rows are the worst seed. The figures were "
        "taken with no data at the LA input. The plan asks for a "
        "DAC step of at most 3 mV and a range of at least 3.5 sigma of the untrimmed offset.",
        table(["Offset bench (schematic)", *corners], [
            ["Offset before trim (mV)", *(f"{offsets[corner]['before_mv']:.1f}" for corner in corners)],
            ["Offset after trim (mV)", *(f"{offsets[corner]['after_mv']:.2f}" for corner in corners)],
            ["Largest DAC step (mV)", *(f"{offsets[corner]['lsb_mv']:.2f}" for corner in corners)],
            ["Least DAC range (mV)", *(f"{offsets[corner]['range_mv']:.1f}" for corner in corners)],
            ["Sigma of the untrimmed offset (mV)", *(f"{offsets[corner]['sigma_mv']:.1f}" for corner in corners)],
            ["Range over sigma", *(f"{offsets[corner]['range_sigma']:.2f}" for corner in corners)],
            ["Seeds whose transient confirms the trim",
             *(f"{number(offsets[corner]['confirmed'])} of {number(offsets[corner]['seeds'])}" for corner in corners)],
        ]))

    add("## Headroom",
        f"`make headroom` sets both DACs to full code in each sign and reads every CML tail's VDS and load drop. "
        f"It runs beside the sign-off in {run} at the two slow corners, and it fails when a tail keeps less than "
        f"{HEADROOM_LIMIT} V. The largest load drops are the LA's, which stand on the open list as `la_load_drop`.",
        table(["Corner", "Least tail VDS (V)", "Largest load drop (V)", "Least DAC source VDS (V)"],
              [[corner, f"{rooms[corner]['tail_vds_min']:.3f}", f"{rooms[corner]['load_drop_max']:.3f}",
                f"{rooms[corner]['dac_source_vds_min']:.3f}"] for corner in HEADROOM_CORNERS]))

    wires_name = f"the clean clone of {wires_data['commit'][:7]}"
    add("## Doubled wire loads",
        f"`make wires` reruns every transistor row with the wire load of every local net doubled. It ran in "
        f"{wires_name} after that clone's CI run ({wires_data['finished']}), whose own figures are the nominal "
        f"column, and took {wires_cpu:.0f} CPU s.",
        table(["Row (schematic)", "Corner", "Limit", "Nominal", "Doubled", "Doubled margin", "Verdict"],
              [[cells[0], cells[1], cells[2], cells[3], cells[4], cells[6], cells[7]] for cells in wires_rows]))

    add("## Logic interface",
        "The logic runs on rx_clk1g. Its ports and registers are those of the logic's own document (Lane logic, "
        "sections Ports and Registers), and every register resets to 0.",
        table(ports[0], ports[1:]),
        table(registers[0], registers[1:]))

    add("## Plots")
    for name, caption, origin in plots:
        add(f"![{caption}](img/{name})", f"{caption}. {origin}.")

    return "\n\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the datasheet from the records")
    write.add_argument("output", type=Path, nargs="?", default=OUTPUT)
    write.add_argument("--allow-missing", action="append", default=[], metavar="IMAGE",
                       help="an image under doc/img that may be missing, by file name")
    take = commands.add_parser("record", help="copy the records from a clean clone after its CI run")
    take.add_argument("run", type=Path)
    take.add_argument("--wires", type=Path, help="the clean clone whose make wires table is taken (RUN by default)")
    args = parser.parse_args(argv)
    try:
        if args.command == "record":
            record(args.run, wires_run=args.wires)
        else:
            args.output.write_text(datasheet(allow_missing=tuple(args.allow_missing)))
            print(f"wrote {args.output}")
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")


if __name__ == "__main__":
    main()

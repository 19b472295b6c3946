"""The outer gate fringe that the kit's cards leave to extraction, put back on copies of the cards."""

import math
import os
import re
from pathlib import Path

from . import spice
from .spice import corners

# INVx1_ASAP7_75t_R, pin A, in the ASAP7 INVBUF RVT TT Liberty view (0.7 V, 25 C). It includes the
# cell's extracted wiring.
LIBERTY_INVERTER = 0.619928e-15

# The 3+3-fin inverter reads 0.3488 fF on the cards at tt with its junctions. Over a full input swing each
# fin's fringe counts once on the source side and twice on the drain side, where the output moves the other
# way, so the six fins see 18 times the fringe: (0.6199 - 0.3488) fF / 18.
PER_FIN = 15.06e-18

MODELS = ("nmos_lvt", "pmos_lvt")
TOLERANCE = 0.01


class FringeError(ValueError):
    """A model card or deck that can't carry the fringe as asked."""


# Model cards

def statements(text):
    """Each statement of a SPICE text with its continuation lines joined, and comments dropped."""
    joined = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def cards(text):
    """{model name: {parameter: value text}} of every .model statement."""
    found = {}
    for statement in statements(text):
        words = statement.split(None, 3)
        if words[0].lower() != ".model":
            continue
        if len(words) < 3:
            raise FringeError(f"a .model statement without a name or type: {statement[:60]}")
        rest = words[3] if len(words) > 3 else ""
        found[words[1].lower()] = {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", rest)}
    return found


def value(card, name, model):
    if name not in card:
        raise FringeError(f"{model} sets no {name}")
    try:
        number = float(card[name])
    except ValueError:
        raise FringeError(f"{model} sets {name} to {card[name]!r}, not a number") from None
    if not math.isfinite(number):
        raise FringeError(f"{model} sets {name} to {card[name]!r}, not a number")
    return number


def fin_width(card, model):
    """The gate's width on one fin for its capacitance, which BSIM-CMG multiplies by nfin and nf."""
    if value(card, "geomod", model) != 1 or any(value(card, name, model) != 0
                                                   for name in ("tfin_top", "tfin_base") if name in card):
        raise FringeError(f"{model} is not a plain triple-gate fin (geomod 1 without tfin_top)")
    return 2 * value(card, "hfin", model) + value(card, "tfin", model) - value(card, "deltawcv", model)


def with_fringe(text, per_fin=PER_FIN, models=MODELS):
    """The card text with cfs and cfd of each named model set to per_fin farads on every fin.

    With cgeomod = 0 BSIM-CMG adds cfs x fin width x nfin x nf between the gate and the source, and the
    same with cfd on the drain side, so the value is written in F/m.
    """
    found = cards(text)
    missing = [model for model in models if model not in found]
    if missing:
        raise FringeError(f"no card for {', '.join(missing)}")
    lines = text.split("\n")
    for model in models:
        card = found[model]
        if value(card, "cgeomod", model) != 0:
            raise FringeError(f"{model} has cgeomod {card['cgeomod']}, where cfs and cfd are not used")
        per_metre = f"{per_fin / fin_width(card, model):.6e}"
        start = next(index for index, line in enumerate(lines)
                     if re.match(rf"(?i)\s*\.model\s+{model}\s", line))
        end = start + 1
        while end < len(lines) and (lines[end].lstrip().startswith("+") or lines[end].lstrip().startswith("*")
                                    or not lines[end].strip()):
            end += 1
        for name in ("cfs", "cfd"):
            pattern = re.compile(rf"(?i)(?<!\w)({name}\s*=\s*)\S+")
            hits = [index for index in range(start, end) if not lines[index].lstrip().startswith("*")
                    for _ in pattern.finditer(lines[index])]
            if len(hits) != 1:
                raise FringeError(f"{model} sets {name} {len(hits)} times, not once")
            lines[hits[0]] = pattern.sub(lambda match: match[1] + per_metre, lines[hits[0]])
    return "\n".join(lines)


def card_path(process):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk) / "asap7" / "models" / "ngspice" / f"7nm_{process.upper()}.pm"


def write_headers(folder, per_fin=PER_FIN):
    """A header for every locked corner, each including a copy of its card with the fringe set."""
    folder = Path(folder)
    (folder / "models").mkdir(parents=True, exist_ok=True)
    headers = {}
    for name, corner in corners.corners(crossed=False).items():
        source = card_path(corner["process"])
        copy = folder / "models" / source.name
        copy.write_text(with_fringe(source.read_text(), per_fin))
        text = corners.header(corner)
        if text.count(f".include {source}\n") != 1:
            raise FringeError(f"the {name} header does not include {source} once")
        headers[name] = folder / f"{name}.spice"
        headers[name].write_text(f"* corner {name}, outer gate fringe {per_fin * 1e18:g} aF a fin\n"
                                 + text.replace(f".include {source}\n", f".include {copy.resolve()}\n"))
    (folder / ".spiceinit").write_text(corners.spiceinit())
    return headers


# Deck check

def deck_text(path, depth=0, seen=None):
    """A deck's text with every file that it includes read in, to a depth of four."""
    seen = set() if seen is None else seen
    parts = []
    for line in Path(path).read_text(errors="replace").split("\n"):
        included = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if not included:
            parts.append(line)
            continue
        target = Path(included[1].strip("'\""))
        target = target if target.is_absolute() else Path(path).parent / target
        if not target.is_file():
            raise FringeError(f"{Path(path).name} includes {target}, which is missing")
        if depth >= 4:
            raise FringeError(f"{Path(path).name} nests its includes too deep")
        if target.resolve() not in seen:
            seen.add(target.resolve())
            parts.append(deck_text(target, depth + 1, seen))
    return "\n".join(parts)


def devices(text):
    """(name, model, has nfin) of every N device outside a .control section."""
    found, control = [], False
    for statement in statements(text):
        head = statement.split()[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif not control and head[0] == "n":
            words = [word for word in statement.split() if "=" not in word]
            if len(words) < 6:
                raise FringeError(f"a device line without four nodes and a model: {statement[:80]}")
            found.append((words[0], words[5].lower(), bool(re.search(r"(?i)(?<!\w)nfin\s*=", statement))))
    return found


def deck_problems(text, per_fin=PER_FIN):
    """Why a deck's devices don't run with the fringe, or an empty list."""
    try:
        found, models = cards(text), devices(text)
    except FringeError as error:
        return [str(error)]
    problems = []
    for model in sorted({model for _, model, _ in models}):
        if model not in found:
            problems.append(f"no card for {model}")
            continue
        try:
            expected = per_fin / fin_width(found[model], model)
            actual = [value(found[model], name, model) for name in ("cfs", "cfd")]
        except FringeError as error:
            problems.append(str(error))
            continue
        if not all(math.isclose(number, expected, rel_tol=1e-5) for number in actual):
            problems.append(f"{model} runs with cfs {actual[0]:g} and cfd {actual[1]:g}, not {expected:.6e}")
    bare = [name for name, _, has_nfin in models if not has_nfin]
    if bare:
        problems.append(f"{len(bare)} devices without nfin, first {bare[0]}")
    return problems


def problems(folder, per_fin=PER_FIN):
    """Decks under folder whose devices don't all run with the fringe."""
    decks = sorted(Path(folder).rglob("*.sp"))
    if not decks:
        return ["the job wrote no deck"]
    found = []
    for deck in decks:
        try:
            reasons = deck_problems(deck_text(deck), per_fin)
        except FringeError as error:
            reasons = [str(error)]
        found += [f"{deck.relative_to(folder)}: {reason}" for reason in reasons]
    return found


# Inverter

def inverter_deck(card, corner_name="tt"):
    corner = corners.corners(crossed=False)[corner_name]
    vdd = corner["vdd"]
    junctions = spice.junctions(3)
    return "\n".join([
        "* 3+3-fin inverter, input charge over a full swing each way",
        f".include {card}", f".temp {corner['temp']}", f"vsup vdd 0 {vdd}",
        f"vin in 0 pwl(0 0 100p 0 120p {vdd} 600p {vdd} 620p 0)",
        f"Np out in vdd vdd pmos_lvt l=20n nfin=3 nf=1 {junctions}",
        f"Nn out in 0 0 nmos_lvt l=20n nfin=3 nf=1 {junctions}",
        ".control", "set num_threads=1", "tran 0.1p 1100p",
        "meas tran qrise integ i(vin) from=50p to=550p",
        "meas tran qfall integ i(vin) from=550p to=1050p",
        "meas tran outhigh find v(out) at=90p",
        "meas tran outlow find v(out) at=590p",
        "echo rise_charge = $&qrise $&outhigh", "echo fall_charge = $&qfall $&outlow",
        f"echo {spice.FINISHED}", ".endc", ".end", ""])


def inverter_charge(log, vdd):
    """Input capacitance (F) on the rising and the falling edge from the inverter run's log."""
    figures = []
    for edge, sign in (("rise", -1), ("fall", 1)):
        found = re.findall(rf"(?m)^{edge}_charge = (\S+) (\S+)\s*$", log)
        if len(found) != 1:
            raise FringeError(f"the inverter run printed no {edge} charge")
        try:
            charge, output = float(found[0][0]), float(found[0][1])
        except ValueError:
            raise FringeError(f"the inverter's {edge} charge is {found[0]!r}, not a number") from None
        # the output must have swung fully, or the charge misses the drain side's Miller part
        if not (math.isfinite(charge) and abs(output - (vdd if edge == "rise" else 0)) < 0.01 * vdd):
            raise FringeError(f"the inverter's output sits at {output:g} V before its {edge} edge")
        figures.append(sign * charge / vdd)
    if not all(0 < figure < 1e-14 for figure in figures):
        raise FringeError(f"the inverter's input capacitance {figures} is out of range")
    return tuple(figures)


def inverter(card, folder, name):
    """(rise, fall) input capacitance in farads and the CPU seconds of a 3+3-fin inverter on a card, at tt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log, cpu = spice.simulate(inverter_deck(card), folder, name)
    return inverter_charge(log, corners.corners()["tt"]["vdd"]), cpu


def calibrate(card, folder):
    """The inverter on the kit's tt card and on the fringed copy, against the Liberty view.

    Returns the lines to print, and fails when the fringed inverter is off the Liberty figure by more
    than TOLERANCE.
    """
    (bare_rise, bare_fall), bare_cpu = inverter(card_path("tt"), folder, "cards")
    (rise, fall), cpu = inverter(card, folder, "fringe")
    bare, fringed = (bare_rise + bare_fall) / 2, (rise + fall) / 2
    lines = [f"inverter_cards_ff = {bare * 1e15:.4f}", f"inverter_fringe_ff = {fringed * 1e15:.4f}",
             f"inverter_liberty_ff = {LIBERTY_INVERTER * 1e15:.4f}", f"fringe_per_fin_af = {PER_FIN * 1e18:g}",
             f"inverter_cpu_s = {bare_cpu + cpu:.1f}"]
    error = fringed / LIBERTY_INVERTER - 1
    if abs(error) > TOLERANCE:
        raise FringeError(f"the fringed inverter reads {fringed * 1e15:.4f} fF, {error:+.1%} off the "
                          f"Liberty view's {LIBERTY_INVERTER * 1e15:.4f} fF")
    return lines

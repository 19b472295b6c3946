import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "blocks"

# second-order section: 20 GHz, Q of 1.5 into 100 fF
F0 = 20e9
Q = 1.5
CAP = 100e-15
INDUCTANCE = 1 / ((2 * math.pi * F0) ** 2 * CAP)
RESISTANCE = math.sqrt(INDUCTANCE / CAP) / Q

# first-order section: 16 GHz on 1 kohm
POLE = 16e9
POLE_CAP = 1 / (2 * math.pi * POLE * 1e3)


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, and the LA decks' tests need it")


def control(deck):
    """A bench deck's analysis and option lines and its .control section, which holds all its measures."""
    text = (DECKS / deck).read_text()
    found = re.search(r"(?ms)^\.control\s*$.*?^\.endc\s*$", text)
    assert found, f"{deck} has no .control section"
    return "\n".join(re.findall(r"(?im)^\.(?:ac|tran|options)\s.*$", text) + [found[0]])


def stage(kind, plus, minus, out_plus, out_minus, gain):
    """A differential stand-in stage: flat, one pole, or the peaked second-order section."""
    if kind == "flat":
        return [f"E{out_plus} {out_plus} 0 {plus} {minus} {gain / 2}",
                f"E{out_minus} {out_minus} 0 {minus} {plus} {gain / 2}"]
    if kind == "pole":
        return [f"E{out_plus}drive {out_plus}drive 0 {plus} {minus} {gain / 2}",
                f"R{out_plus} {out_plus}drive {out_plus} 1k", f"C{out_plus} {out_plus} 0 {POLE_CAP:.6g}",
                f"E{out_minus} {out_minus} 0 0 {out_plus} 1"]
    return [f"E{out_plus}drive {out_plus}drive 0 {plus} {minus} {gain / 2}",
            f"R{out_plus} {out_plus}drive {out_plus}series {RESISTANCE:.6g}",
            f"L{out_plus} {out_plus}series {out_plus} {INDUCTANCE:.6g}", f"C{out_plus} {out_plus} 0 {CAP:.6g}",
            f"E{out_minus} {out_minus} 0 0 {out_plus} 1"]


def transfer(kind):
    """(numerator, denominator) of a stand-in stage's shape, 1 at DC."""
    if kind == "flat":
        return [1.0], [1.0]
    if kind == "pole":
        return [1.0], [1 / (2 * math.pi * POLE), 1.0]
    return [1.0], [INDUCTANCE * CAP, RESISTANCE * CAP, 1.0]


def stand_in(first, second, drive, midp="midp"):
    """The LA's nodes (inp, inn, its inner midp and midn, outp, outn) on two stand-in stages of gains 2 and 3."""
    lines = [".subckt core inp inn outp outn"]
    lines += stage(first, "inp", "inn", midp, "midn", 2.0)
    lines += stage(second, midp, "midn", "outp", "outn", 3.0)
    lines += [".ends", ".subckt wrapper inp inn outp outn", "xamp inp inn outp outn core", ".ends"]
    lines += ["vcm cm 0 0.5", drive, "einp inp cm diff 0 0.5", "einn inn cm diff 0 -0.5",
              "xlad inp inn outp outn wrapper"]
    return lines


def run(folder, title, lines, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "case.sp").write_text("\n".join([title] + lines + [control(deck), ".end", ""]))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "run_deck.py"), str(folder / "case.sp"),
                           "--corner", "tt", "--out", str(folder / "run")], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    return done


def figures(done):
    assert done.returncode == 0, done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout)}


def magnitude(kind, frequency):
    numerator, denominator = transfer(kind)
    return np.abs(np.polyval(numerator, 2j * np.pi * frequency) / np.polyval(denominator, 2j * np.pi * frequency))


# AC bench

@pytest.mark.parametrize("first, second", [("pole", "peak"), ("peak", "pole")])
def test_ac_ratios_and_peaks_of_known_stages(ngspice, tmp_path, first, second):
    found = figures(run(tmp_path, "stand-in LA, AC", stand_in(first, second, "vdiff diff 0 dc 0 ac 1"),
                        "la_ac.sp"))
    frequency = np.logspace(8, math.log10(200e9), 20001)
    whole = magnitude(first, frequency) * magnitude(second, frequency)

    assert found["la_gain1"] == pytest.approx(2.0, rel=1e-3)
    assert found["la_gain2"] == pytest.approx(3.0, rel=1e-3)
    assert found["la_gain"] == pytest.approx(6.0, rel=1e-3)

    # one pole at 16 GHz reads 1 / sqrt(1.25) at 8 GHz, the peaked section 1 / |1 - 0.16 + j 0.4 / Q|
    pole_8g = 1 / math.sqrt(1.25)
    peak_8g = 1 / abs(1 - 0.16 + 0.4j / Q)
    first_8g, second_8g = (pole_8g, peak_8g) if first == "pole" else (peak_8g, pole_8g)
    assert found["la1_8g_ratio"] == pytest.approx(first_8g, rel=2e-3)
    assert found["la2_8g_ratio"] == pytest.approx(second_8g, rel=2e-3)
    assert found["la_8g_ratio"] == pytest.approx(pole_8g * peak_8g, rel=2e-3)

    # the section's own peak is Q / sqrt(1 - 1 / 4 Q^2), and the pole alone never rises
    section_peak = Q / math.sqrt(1 - 1 / (4 * Q * Q))
    first_peak, second_peak = (1.0, section_peak) if first == "pole" else (section_peak, 1.0)
    assert found["la1_peak_ratio"] == pytest.approx(first_peak, rel=5e-3)
    assert found["la2_peak_ratio"] == pytest.approx(second_peak, rel=5e-3)
    assert found["la_peak_ratio"] == pytest.approx(whole.max(), rel=5e-3)
    assert found["la_peak_ratio"] > 1.05


def test_ac_bench_without_the_inner_node_fails(ngspice, tmp_path):
    done = run(tmp_path, "stand-in LA without midp", stand_in("pole", "peak", "vdiff diff 0 dc 0 ac 1",
                                                                 midp="middle"), "la_ac.sp")
    assert done.returncode != 0


# Step bench

def step_drive():
    found = re.search(r"(?m)^vdiff .*$", (DECKS / "la_step.sp").read_text())
    assert found, "la_step.sp has no vdiff source"
    return found[0]


def step_response(first, second):
    """The stand-in's output for the deck's own drive, from its transfer."""
    drive = step_drive()
    points = [float(word.rstrip("pm")) * (1e-12 if word.endswith("p") else 1e-3 if word.endswith("m") else 1)
              for word in re.search(r"pwl\(([^)]*)\)", drive)[1].split()]
    times, levels = points[0::2], points[1::2]
    time = np.arange(0, 700e-12, 0.05e-12)
    source = np.interp(time, times, levels)
    numerator, denominator = np.polymul(*[transfer(k)[0] for k in (first, second)]), \
        np.polymul(*[transfer(k)[1] for k in (first, second)])
    _, out, _ = signal.lsim((6 * np.array(numerator), denominator), source - levels[0], time)
    return time, out


@pytest.mark.parametrize("first, second", [("flat", "peak"), ("peak", "flat")])
def test_step_overshoot_and_rise_of_a_known_section(ngspice, tmp_path, first, second):
    found = figures(run(tmp_path, "stand-in LA, step", stand_in(first, second, step_drive()), "la_step.sp"))
    time, out = step_response(first, second)
    final = out[-1]
    rise = np.interp(0.9 * final, out[:np.argmax(out)], time[:np.argmax(out)]) - \
        np.interp(0.1 * final, out[:np.argmax(out)], time[:np.argmax(out)])

    # Q of 1.5: a damping of 1/3 overshoots an ideal step by exp(-pi / sqrt(8)), about 33%, and the
    # deck's 10 ps edge takes a little off that
    assert found["la_step_gain"] == pytest.approx(6.0, rel=2e-3)
    assert 0.85 < found["la_overshoot"] / math.exp(-math.pi / math.sqrt(8)) < 1.0
    assert found["la_overshoot"] == pytest.approx(out.max() / final - 1, rel=0.03)
    assert found["la_rise_ps"] == pytest.approx(rise * 1e12, rel=0.03)
    inner = found["la1_overshoot"]
    assert inner == pytest.approx(found["la_overshoot"], rel=0.03) if first == "peak" else abs(inner) < 1e-3


def test_step_bench_with_no_step_fails(ngspice, tmp_path):
    done = run(tmp_path, "stand-in LA, no step", stand_in("flat", "peak", "vdiff diff 0 dc 5m"), "la_step.sp")
    assert done.returncode != 0

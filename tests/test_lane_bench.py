import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vintre import lane_bench, measure

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "lane_standin.spice"

pytestmark = pytest.mark.skipif(not (ROOT / "build" / "channels" / "long.spice").is_file() or not shutil.which("ngspice"),
                                reason="needs make channels and ngspice")


def run(tmp_path, lane):
    done = subprocess.run([sys.executable, "-m", "vintre.lane_bench", "--corner", "tt", "--channel", "long", "--lane", str(lane),
                           "--netlist", "/dev/null", "--out", str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


def test_bench_passes_an_ideal_lane(tmp_path):
    done, figures = run(tmp_path, STANDIN)
    assert done.returncode == 0, done.stderr
    assert figures["errors"] == 0 and figures["bits"] >= 127
    assert 300 < figures["eye_mv"] < 600 and 0.5 < figures["eye_ui"] < 1


def test_bench_catches_swapped_bit_pairs(tmp_path):
    swap = {f"Aload{2 * bit} e{3 - bit} ": f"Aload{2 * bit} o{3 - bit} " for bit in range(4)}
    swap |= {f"Aload{2 * bit + 1} o{3 - bit} ": f"Aload{2 * bit + 1} e{3 - bit} " for bit in range(4)}
    text = re.sub("|".join(map(re.escape, swap)), lambda match: swap[match[0]], STANDIN.read_text())
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text)
    done, figures = run(tmp_path, swapped)
    assert done.returncode == 0, done.stderr
    assert figures["errors"] > 20
    assert max(figures["errors_even"], figures["errors_odd"]) > 20


def test_bench_fails_when_the_lane_does_not_simulate(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(STANDIN.read_text().replace(".ends lane", ""))
    done, _ = run(tmp_path, broken)
    assert done.returncode != 0


def test_garbled_table_is_refused(tmp_path):
    table = tmp_path / "lane.dat"
    table.write_text("time v(a)\n0 1\n1e-12 2 3\n")
    with pytest.raises(measure.MeasureError):
        lane_bench.read_table(table, 1)


def test_data_source_levels_and_edges():
    times, values = lane_bench.data_source(np.array([0, 1, 1, 0], np.uint8), 0.5, 0.4)
    assert values[0] == pytest.approx(0.5) and values[1] == pytest.approx(0.1) and max(values) == pytest.approx(0.9)
    assert times[2] == pytest.approx(lane_bench.UI - lane_bench.EDGE / 2)
    assert times[3] - times[2] == pytest.approx(lane_bench.EDGE)


def test_far_end_delivers_400_mvppd_into_a_matched_load():
    text, _, _ = lane_bench.deck(0.7, "header", "cells", "channel", "long", {"eq": 15, "pi": 0, "dac_e": 0, "dac_o": 0},
                                 3e-9)
    levels = {}
    for side in ("p", "n"):
        line = next(line for line in text.splitlines() if line.startswith(f"Vdata{side} "))
        levels[side] = np.array([float(word) for word in line.split("PWL(")[1].rstrip(")").split()])[1::2]
    open_circuit = levels["p"] - levels["n"]
    # 50 ohm per side into 100 ohm differential halves the open-circuit swing
    assert (open_circuit.max() - open_circuit.min()) / 2 == pytest.approx(0.4)
    assert (levels["p"] + levels["n"]).mean() / 2 == pytest.approx(0.72 * 0.7)

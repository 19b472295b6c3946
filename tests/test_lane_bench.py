import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vintre import lane_bench, measure, spice
from vintre.prbs import prbs

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "lane_standin.spice"
CODES = {"eq": 14, "pi": 20, "dac_e": 0, "dac_o": 0}
UI = lane_bench.UI

# the stand-in's supply currents, in the order of lane_bench.SUPPLIES
STANDIN_CURRENTS = {"term": 0.1e-3, "ctle": 0.2e-3, "la": 0.4e-3, "slicer": 0.8e-3, "demux": 1.6e-3, "clock": 3.2e-3,
                    "bias": 6.4e-3}


@pytest.fixture(scope="module")
def simulator():
    """The lane bench needs ngspice and the channels, and without them its tests fail rather than skip."""
    missing = [name for name in ("ngspice", "stdbuf") if shutil.which(name) is None]
    if not (ROOT / "build" / "channels" / "long.spice").is_file():
        missing.append("build/channels/long.spice (make channels)")
    if missing:
        pytest.fail(f"the lane bench can't be tested without {', '.join(missing)}", pytrace=False)


def run(tmp_path, lane):
    done = subprocess.run([sys.executable, "-m", "vintre.lane_bench", "--corner", "tt", "--channel", "long", "--lane", str(lane),
                           "--netlist", "/dev/null", "--out", str(tmp_path / "run"), "--eq", "7", "--pi", "60", "--dac-e", "0",
                           "--dac-o", "0"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def standin(simulator, tmp_path_factory):
    """One run of the stand-in lane through run_lane, shared by the tests that read its figures."""
    folder, header, netlist, vdd = spice.prepare(tmp_path_factory.mktemp("standin"), "tt", Path("/dev/null"))
    return vdd, lane_bench.run_lane(folder, "tt", "long", CODES, header, netlist, vdd, lane=STANDIN)


def test_bench_passes_an_ideal_lane(standin):
    _, figures = standin
    assert figures["errors"] == 0 and figures["bits"] >= 127
    assert 300 < figures["eye_mv"] < 600 and 0.5 < figures["eye_ui"] < 1
    assert figures["eye_best_mv"] >= figures["eye_mv"]
    assert figures["cpu_s"] > 0
    assert figures["sim_bits"] == pytest.approx((lane_bench.STARTUP + 173 * UI) / UI)


def test_energy_of_every_supply_from_the_stand_in(standin):
    vdd, figures = standin
    for name, current in STANDIN_CURRENTS.items():
        assert figures[f"energy_{name}_pj"] == pytest.approx(current * vdd / 16e9 * 1e12, rel=1e-3), name
    assert figures["energy_pj"] == pytest.approx(sum(STANDIN_CURRENTS.values()) * vdd / 16e9 * 1e12, rel=1e-3)


def test_bench_catches_swapped_bit_pairs(simulator, tmp_path):
    swap = {f"Aload{2 * bit} e{3 - bit} ": f"Aload{2 * bit} o{3 - bit} " for bit in range(4)}
    swap |= {f"Aload{2 * bit + 1} o{3 - bit} ": f"Aload{2 * bit + 1} e{3 - bit} " for bit in range(4)}
    text = re.sub("|".join(map(re.escape, swap)), lambda match: swap[match[0]], STANDIN.read_text())
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text)
    done, figures = run(tmp_path, swapped)
    assert done.returncode == 0, done.stderr
    assert figures["errors"] > 20
    assert max(figures["errors_even"], figures["errors_odd"]) > 20


def test_bench_fails_when_the_lane_does_not_simulate(simulator, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(STANDIN.read_text().replace(".ends lane", ""))
    done, _ = run(tmp_path, broken)
    assert done.returncode != 0
    assert "ngspice did not finish" in done.stderr


def test_missing_channel_is_an_error(tmp_path):
    with pytest.raises(lane_bench.LaneError, match="missing"):
        lane_bench.run_lane(tmp_path, "tt", "nowhere", CODES, "/dev/null", "/dev/null", 0.7, lane=STANDIN)


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice not on the PATH"):
        spice.simulate("* empty\n.end\n", tmp_path, "empty")


def test_given_codes_need_no_training(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    given = {"eq": 8, "pi": 61, "dac_e": -2, "dac_o": 3, "pd": None}
    assert lane_bench.codes_for("tt", "long", tmp_path, given=given) == {"eq": 8, "pi": 61, "dac_e": -2, "dac_o": 3}
    assert not (tmp_path / "model").exists()


def test_lane_needs_every_code():
    with pytest.raises(lane_bench.LaneError, match="eq"):
        lane_bench.checked_codes({"pi": 1, "dac_e": 0, "dac_o": 0})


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


def test_deck_gives_the_largest_step():
    text, _, _ = lane_bench.deck(0.7, "header", "cells", "channel", "long", CODES, 3e-9)
    words = next(line for line in text.splitlines() if line.startswith(".tran ")).split()
    assert len(words) == 5 and float(words[3]) == 0
    assert float(words[4]) == pytest.approx(lane_bench.SETTINGS.max_step) and float(words[4]) >= float(words[1])


def eye_of(height, width, openings):
    phases = np.arange(-2, 3) * 1e-12
    return measure.Eye(height, width, max(openings), 0.0, 0, phases, np.array(openings))


@pytest.mark.parametrize("order", [("even", "odd"), ("odd", "even")])
def test_worst_eye_of_the_two_phases_in_either_order(order):
    low, high = order
    eyes = {low: eye_of(0.040, 40e-12, [0.01, 0.03, 0.04, 0.02, 0.0]),
            high: eye_of(0.090, 30e-12, [0.05, 0.08, 0.09, 0.10, 0.06])}
    figures = lane_bench.eye_figures(eyes)
    assert figures["eye_mv"] == pytest.approx(40)
    assert figures["eye_ui"] == pytest.approx(30e-12 / UI)
    assert figures[f"eye_{low}_mv"] == pytest.approx(40) and figures[f"eye_{high}_mv"] == pytest.approx(90)
    # the worse of the two at each offset is 10, 30, 40, 20, 0 mV, largest at 0 ps
    assert figures["eye_best_mv"] == pytest.approx(40)
    assert figures["eye_best_phase_ps"] == pytest.approx(0)


def slicer_record(rise=40e-12, amplitude=0.05, vdd=0.7, step=0.25e-12):
    """Slicer inputs with linear 40 ps edges on the bit boundaries, and half-rate clocks rising mid-bit."""
    bits = prbs(7, 200)
    time = np.arange(0, len(bits) * UI, step)
    level = 2.0 * bits - 1
    value = np.full_like(time, level[0])
    for index in np.flatnonzero(np.diff(level)) + 1:
        ramp = np.clip((time - index * UI + rise / 2) / rise, 0, 1)
        value = np.where(time >= index * UI - rise / 2, level[index - 1] + (level[index] - level[index - 1]) * ramp, value)
    column = {}
    for phase, first in (("even", 0), ("odd", 1)):
        # rising through vdd/2 in the middle of every second bit
        column[lane_bench.SLICER_CLOCKS[phase]] = vdd / 2 * (1 + np.sin(np.pi * (time - (first + 0.5) * UI) / UI))
        column[f"xlane.slicer_{phase}_p"] = amplitude * value / 2
        column[f"xlane.slicer_{phase}_n"] = -amplitude * value / 2
    return time, column, bits, vdd


@pytest.mark.parametrize("aperture", [20e-12, -20e-12])
def test_aperture_moves_the_eye_by_a_known_amount(aperture):
    time, column, bits, vdd = slicer_record()
    centred = lane_bench.eye_figures(lane_bench.slicer_eyes(time, column, bits, vdd, 0.0))
    assert centred["eye_mv"] == pytest.approx(100, abs=0.2)
    assert centred["eye_best_phase_ps"] == pytest.approx(0, abs=1)

    # 20 ps off the middle is 8.75 ps into a 40 ps edge, which leaves 1 - 2 x 8.75 / 40 of the eye
    moved = lane_bench.eye_figures(lane_bench.slicer_eyes(time, column, bits, vdd, aperture))
    assert moved["eye_mv"] == pytest.approx(100 * (1 - 2 * 8.75 / 40), abs=0.5)
    assert moved["eye_best_mv"] == pytest.approx(100, abs=0.2)
    assert moved["eye_best_phase_ps"] == pytest.approx(-aperture * 1e12, abs=1)


@pytest.mark.parametrize("error, runs", [("Error: Transient op failed, timestep too small", 2),
                                         ("doAnalyses: Too many iterations without convergence", 2),
                                         ("Error: measure failed", 1)])
def test_a_clocked_deck_whose_transient_start_fails_runs_again_from_the_slow_one(tmp_path, monkeypatch, error, runs):
    asked = []

    def simulate(text, folder, name):
        asked.append(text)
        if len(asked) == 1:
            (tmp_path / f"{name}.err").write_text(error + "\n")
            raise spice.SimulationError("ngspice did not finish")
        return "log", 1.0

    monkeypatch.setattr(spice, "simulate", simulate)
    make = lambda point: point  # noqa: E731
    if runs == 1:
        with pytest.raises(spice.SimulationError):
            spice.simulate_clocked(make, tmp_path, "lane")
    else:
        assert spice.simulate_clocked(make, tmp_path, "lane") == ("log", 1.0)
    assert asked == [spice.CLOCKED_OPERATING_POINT, spice.OPERATING_POINT][:runs]


def test_a_lane_that_stops_on_its_time_step_runs_again_at_the_fine_step(tmp_path, monkeypatch):
    asked = []

    def simulate_clocked(make, folder, name):
        text = make(spice.CLOCKED_OPERATING_POINT)
        asked.append(re.search(r"^\.tran .*$", text, re.M).group(0))
        if len(asked) == 1:
            (tmp_path / "lane.err").write_text("doAnalyses: TRAN:  Timestep too small; trouble with node x\n")
            raise spice.SimulationError("ngspice did not finish")
        raise RuntimeError("stop after the second deck")

    monkeypatch.setattr(spice, "simulate_clocked", simulate_clocked)
    for path in ("header.spice", "cells.spice"):
        (tmp_path / path).write_text("* empty\n")
    channel = lane_bench.ROOT / "build" / "channels" / "long.spice"
    if not channel.exists():
        pytest.fail(f"{channel} is missing (make channels builds it)")
    codes = {"eq": 8, "pi": 62, "dac_e": 0, "dac_o": 0, "pd": 0}
    with pytest.raises(RuntimeError, match="second deck"):
        lane_bench.simulate(tmp_path, "long", codes, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7,
                            lane_bench.STOP)
    assert asked[0].endswith(f"{lane_bench.SETTINGS.max_step:.6e}")
    assert asked[1].endswith(f"{lane_bench.FINE_STEP:.6e}")

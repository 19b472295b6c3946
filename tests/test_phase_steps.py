from pathlib import Path

import numpy as np
import pytest

from vintre import lane_bench, phase_steps, spice

EDGE = lane_bench.CODE_EDGE
STANDIN = lane_bench.ROOT / "tests" / "cases" / "lane_standin.spice"


def test_schedule_gives_levels_and_edge_times():
    waveforms = lane_bench.schedule_waveforms([(0, 14), (1e-9, 15), (2e-9, 16), (3e-9, 15)])
    # 14 = 001110, 15 = 001111, 16 = 010000
    assert waveforms[0] == ([0, 1e-9, 1e-9 + EDGE, 2e-9, 2e-9 + EDGE, 3e-9, 3e-9 + EDGE], [0, 0, 1, 1, 0, 0, 1])
    for bit in (1, 2, 3):
        assert waveforms[bit] == ([0, 2e-9, 2e-9 + EDGE, 3e-9, 3e-9 + EDGE], [1, 1, 0, 0, 1])
    assert waveforms[4] == ([0, 2e-9, 2e-9 + EDGE, 3e-9, 3e-9 + EDGE], [0, 0, 1, 1, 0])
    assert waveforms[5] == ([0], [0])


def test_step_across_code_zero_moves_all_six_bits_together():
    waveforms = lane_bench.schedule_waveforms([(0, 63), (2e-9, 0)])
    assert all(times == [0, 2e-9, 2e-9 + EDGE] and levels == [1, 1, 0] for times, levels in waveforms)


def test_deck_drives_the_pi_pins_from_the_schedule():
    codes = {"eq": 7, "pi": [(0.0, 15), (1e-9, 16)], "dac_e": 0, "dac_o": 0}
    text, _, _ = lane_bench.deck(0.7, "header", "cells", "channel", "long", codes, 3e-9)
    line = next(line for line in text.splitlines() if line.startswith("Vpi4 "))
    assert line == f"Vpi4 pi4 0 PWL(0.000000e+00 {{0*vdd}} 1.000000e-09 {{0*vdd}} {1e-9 + EDGE:.6e} {{1*vdd}})"
    assert "Veq0 eq0 0 {1*vdd}" in text


@pytest.mark.parametrize("schedule", [
    [(0, 14), (1e-9, 16)],
    [(0, 62), (1e-9, 0)],
    [(0, 20), (1e-9, 20)],
])
def test_step_of_other_than_one_code_is_refused(schedule):
    with pytest.raises(lane_bench.LaneError, match="not one code"):
        lane_bench.schedule_waveforms(schedule)


@pytest.mark.parametrize("schedule", [
    [],
    [(1e-9, 3)],
    [(0, 3), (1e-9,)],
    [(0, 3), ("soon", 4)],
    [(0, 3), (1e-9, 4.5)],
    [(0, 64)],
    [(0, 3), (2e-9, 4), (1e-9, 5)],
    [(0, 3), (float("nan"), 4)],
    "0 3 1e-9 4",
])
def test_garbled_schedule_fails(schedule):
    with pytest.raises(lane_bench.LaneError):
        lane_bench.checked_codes({"eq": 7, "pi": schedule, "dac_e": 0, "dac_o": 0})


def test_walk_crosses_the_nearest_quadrant_and_returns():
    start = phase_steps.start_code(60)
    schedule = phase_steps.walk(start)
    codes = [code for _, code in schedule]
    assert codes == [60, 61, 62, 63, 0, 1, 2, 3, 4, 3, 2, 1, 0, 63, 62, 61, 60]
    lane_bench.checked_schedule(schedule)
    assert phase_steps.stop_time(schedule) / lane_bench.UI < 340


def test_short_cycle_rule():
    margin = phase_steps.SHORT_MARGIN
    high, low = 487e-12, 513e-12
    cycles = np.array([[1e-9, high, low, 1],
                       [1e-9, high - margin + 1e-13, low + margin - 1e-13, 1],
                       [1e-9, high - margin - 1e-13, low + margin + 1e-13, 1],
                       [1e-9, high + margin + 1e-13, low - margin - 1e-13, 1],
                       [1e-9, 0.2e-9, 0.3e-9, 3]])
    assert phase_steps.short_cycles(cycles, high, low) == 3
    # the same halves judged the other way round
    assert phase_steps.short_cycles(cycles[:, [0, 2, 1, 3]], low, high) == 3


def test_rest_halves_come_from_the_cycles_before_the_first_step():
    rises = np.array([0, 1, 2, 3, 4]) * 1e-9
    cycles = np.array([[1e-9, 490e-12, 510e-12, 1], [1e-9, 492e-12, 508e-12, 1],
                       [1e-9, 400e-12, 600e-12, 1], [1e-9, 400e-12, 600e-12, 1]])
    high, low = phase_steps.rest_halves(cycles, rises, 2.5e-9)
    assert high == pytest.approx(491e-12) and low == pytest.approx(509e-12)
    with pytest.raises(phase_steps.measure.MeasureError):
        phase_steps.rest_halves(cycles, rises, 0.5e-9)


def test_fall_clearance_is_the_closest_step_to_a_falling_edge():
    time = np.arange(0, 4e-9, 0.5e-12)
    clock = 0.7 * ((time % 1e-9) < 0.5e-9)
    middle = lane_bench.CODE_EDGE / 2
    schedule = [(0, 10), (1.2e-9 - middle, 11), (2.55e-9 - middle, 12)]
    assert phase_steps.fall_clearance(schedule, time, clock, 0.7) == pytest.approx(50e-12, abs=1e-12)
    schedule = [(0, 10), (2.55e-9 - middle, 11), (1.2e-9 - middle, 12)]
    assert phase_steps.fall_clearance(schedule, time, clock, 0.7) == pytest.approx(50e-12, abs=1e-12)


def test_skew_moves_each_bit_by_its_own_delay():
    skew = (0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12)
    waveforms = lane_bench.schedule_waveforms([(0, 63), (2e-9, 0)], skew=skew)
    for bit, (times, levels) in enumerate(waveforms):
        assert times == [0, 2e-9 + skew[bit], 2e-9 + skew[bit] + EDGE] and levels == [1, 1, 0]
    with pytest.raises(lane_bench.LaneError):
        lane_bench.schedule_waveforms([(0, 63), (2e-9, 0)], skew=skew[:5])
    with pytest.raises(lane_bench.LaneError):
        lane_bench.schedule_waveforms([(0, 63), (2e-9, 0)], skew=(0, 0, 0, 0, 0, EDGE))


def test_clock_cycles_find_a_quarter_period_glitch():
    time = np.arange(0, 6e-9, 0.5e-12)
    # rx_clk1g from an 8 GHz clock, one of its edges early by 16 codes
    edges = np.arange(1, 12) * 0.5e-9 + 0.1e-9
    edges[6] -= 16 * phase_steps.CODE_STEP
    clock = 0.7 * (np.searchsorted(edges, time) % 2)
    cycles, rises = phase_steps.clock_cycles(time, clock, 0.7, 0.5e-9)
    assert len(cycles) == 5 and len(rises) == 6
    assert phase_steps.short_cycles(cycles, 0.5e-9, 0.5e-9) == 1
    assert cycles[:, 0].min() == pytest.approx(1e-9 - 16 * phase_steps.CODE_STEP, abs=1e-12)


def test_stand_in_lane_walks_without_short_cycles_or_errors(tmp_path):
    if not (lane_bench.ROOT / "build" / "channels" / "long.spice").is_file():
        pytest.fail("the phase-step run can't be tested without build/channels/long.spice (make channels)", pytrace=False)
    folder, header, netlist, vdd = spice.prepare(tmp_path, "tt", Path("/dev/null"))
    codes = {"eq": 7, "pi": 60, "dac_e": 0, "dac_o": 0}
    figures = phase_steps.run(folder, "tt", "long", codes, header, netlist, vdd, phase_steps.walk(60), lane=STANDIN)
    assert figures["steps"] == 16 and figures["short_cycles"] == 0
    assert figures["bit_errors"] == 0 and figures["bits"] > 200
    assert figures["period_min_ps"] == pytest.approx(1000, abs=1)

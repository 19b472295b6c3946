import numpy as np
import pytest

from vintre import measure

PERIOD = 125e-12
STEP = 0.25e-12
EDGE = 10e-12
VDD = 0.7


def ramps(time, changes, first=0):
    """A rail-to-rail signal that toggles at each change time, with linear edges of EDGE centred on them."""
    value = np.full_like(time, float(first))
    level = first
    for change in changes:
        ramp = np.clip((time - change + EDGE / 2) / EDGE, 0, 1)
        value = np.where(time >= change - EDGE / 2, level + (1 - 2 * level) * ramp, value)
        level = 1 - level
    return VDD * value


def bank(load_offsets, delays=(15e-12, 15e-12, 15e-12, 15e-12), cycles=40):
    """Bank clock rising at 100 ps + k 125 ps, inputs toggling a delay after every edge, and a load edge
    every four cycles at its offset from the clock's falling edge, the offsets taken in turn."""
    time = np.arange(0, cycles * PERIOD, STEP)
    rises = 100e-12 + PERIOD * np.arange(cycles - 1)
    clock_changes = np.sort(np.concatenate([rises, rises + PERIOD / 2]))
    clock = ramps(time, clock_changes)
    inputs = [ramps(time, rises + delay) for delay in delays]
    loads = [rise + PERIOD / 2 + load_offsets[index % len(load_offsets)]
             for index, rise in enumerate(rises[2:-2:4])]
    load = ramps(time, np.sort(np.concatenate([loads, np.array(loads) + 40e-12])))
    return time, load, clock, inputs


def test_known_margins_of_a_load_on_the_falling_edge():
    # load 30 ps after the falling edge, data moves 15 ps after each rising edge
    time, load, clock, inputs = bank([30e-12])
    early, late = measure.load_window(time, load, clock, inputs, VDD / 2)
    assert early == pytest.approx(62.5e-12 + 30e-12 - 15e-12, abs=0.2e-12)
    assert late == pytest.approx(62.5e-12 - 30e-12 + 15e-12, abs=0.2e-12)


def test_early_takes_the_slowest_input_and_late_the_fastest():
    time, load, clock, inputs = bank([0.0], delays=(12e-12, 30e-12, 18e-12, 21e-12))
    early, late = measure.load_window(time, load, clock, inputs, VDD / 2)
    assert early == pytest.approx(62.5e-12 - 30e-12, abs=0.2e-12)
    assert late == pytest.approx(62.5e-12 + 12e-12, abs=0.2e-12)


@pytest.mark.parametrize("offsets", [(30e-12, -20e-12), (-20e-12, 30e-12)])
def test_worst_word_in_either_order(offsets):
    time, load, clock, inputs = bank(list(offsets))
    early, late = measure.load_window(time, load, clock, inputs, VDD / 2)
    # the early word gives the least setup and the late word the least hold
    assert early == pytest.approx(62.5e-12 - 20e-12 - 15e-12, abs=0.2e-12)
    assert late == pytest.approx(62.5e-12 - 30e-12 + 15e-12, abs=0.2e-12)


def test_load_inside_a_moving_shift_is_negative():
    # one input moves 2 ps after the edge and another 25 ps after, and the load comes between them
    time, load, clock, inputs = bank([10e-12 - 62.5e-12], delays=(2e-12, 25e-12, 25e-12, 25e-12))
    early, _ = measure.load_window(time, load, clock, inputs, VDD / 2)
    assert early == pytest.approx(10e-12 - 25e-12, abs=0.2e-12)


def test_load_just_after_an_edge_keeps_the_old_data():
    # 5 ps after a rising edge the inputs have not moved yet, so the load takes the shift before
    time, load, clock, inputs = bank([5e-12 - 62.5e-12])
    early, late = measure.load_window(time, load, clock, inputs, VDD / 2)
    assert early == pytest.approx(PERIOD + 5e-12 - 15e-12, abs=0.2e-12)
    assert late == pytest.approx(15e-12 - 5e-12, abs=0.2e-12)


def test_missing_or_garbled_input_fails():
    time, load, clock, inputs = bank([0.0])
    with pytest.raises(measure.MeasureError):
        measure.load_window(time, load, clock, [], VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.load_window(time, np.zeros_like(load), clock, inputs, VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.load_window(time, load, np.zeros_like(clock), inputs, VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.load_window(time, load, clock, inputs, VDD / 2, start=time[-1])
    garbled = inputs[0].copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.load_window(time, load, clock, [garbled] + inputs[1:], VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.load_window(time, load[:-1], clock, inputs, VDD / 2)


def test_inputs_that_never_move_fail():
    time, load, clock, inputs = bank([0.0])
    still = [np.zeros_like(signal) for signal in inputs]
    with pytest.raises(measure.MeasureError):
        measure.load_window(time, load, clock, still, VDD / 2)

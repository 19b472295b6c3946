import re

import numpy as np
import pytest

from vintre import clock_spacing, measure, offset_bench, spice

PERIOD = 125e-12
STEP = 0.1e-12


def clock(time, first, edge=10e-12, skip=()):
    """A rail-to-rail clock of 0 to 1 rising at first + k PERIOD, high for half a period, with linear edges."""
    value = np.zeros_like(time)
    for index, start in enumerate(np.arange(first, time[-1], PERIOD)):
        if index in skip:
            continue
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time - start - PERIOD / 2 + edge / 2) / edge, 0, 1)
        value = np.maximum(value, rise - fall)
    return value


def record(late_by, skip=()):
    time = np.arange(0, 1.2e-9, STEP)
    return time, clock(time, 20e-12), clock(time, 20e-12 + PERIOD / 2 + late_by, skip=skip)


def test_spacing_reads_a_late_clk180():
    time, clk0, clk180 = record(3e-12)
    errors = clock_spacing.spacing(time, clk0, clk180, 0.5, start=0)
    assert np.allclose(errors, 3e-12, atol=0.05e-12)


def test_spacing_reads_an_early_clk180_with_its_sign():
    time, clk0, clk180 = record(-4e-12)
    errors = clock_spacing.spacing(time, clk0, clk180, 0.5, start=0)
    assert np.allclose(errors, -4e-12, atol=0.05e-12)


def test_a_missing_clk180_edge_reads_a_whole_period_late():
    time, clk0, clk180 = record(0.0, skip=(3,))
    errors = clock_spacing.spacing(time, clk0, clk180, 0.5, start=0)
    assert clock_spacing.worst(errors) == pytest.approx(PERIOD, abs=0.1e-12)


def test_spacing_leaves_out_edges_before_start():
    time, clk0, clk180 = record(2e-12)
    clk180[time < 0.3e-9] = 0.0
    errors = clock_spacing.spacing(time, clk0, clk180, 0.5, start=0.3e-9)
    assert np.allclose(errors, 2e-12, atol=0.05e-12)


@pytest.mark.parametrize("errors, expected", [
    ([1e-12, -3e-12, 2e-12], -3e-12),
    ([-3e-12, 2e-12, 1e-12], -3e-12),
    ([3e-12, -1e-12], 3e-12),
    ([-1e-12, 3e-12], 3e-12),
])
def test_worst_keeps_the_farthest_in_either_order(errors, expected):
    assert clock_spacing.worst(errors) == pytest.approx(expected)


@pytest.mark.parametrize("errors", [[], [1e-12, np.nan]])
def test_worst_refuses_nothing_or_garbage(errors):
    with pytest.raises(measure.MeasureError):
        clock_spacing.worst(errors)


def test_a_stopped_clock_fails():
    time, clk0, clk180 = record(0.0)
    with pytest.raises(measure.MeasureError):
        clock_spacing.spacing(time, clk0, np.zeros_like(clk180), 0.5, start=0)
    with pytest.raises(measure.MeasureError):
        clock_spacing.spacing(time, np.zeros_like(clk0), clk180, 0.5, start=0)


def cells_text(folder):
    try:
        return spice.write_cells(folder / "cells.spice").read_text()
    except spice.SimulationError as error:
        pytest.fail(str(error))


def test_seeded_deck_draws_every_transistor(tmp_path):
    text, draws = clock_spacing.deck("header.spice", cells_text(tmp_path), 0.7, seed=3)
    devices = [line for line in text.splitlines() if line.startswith("N_")]
    assert devices and all(re.search(r"\bdelvtrand=", line) for line in devices)
    assert len(draws) == len(devices)
    assert any(path.startswith("xcml.") for path in draws) and any(path.startswith("xclkbuf.") for path in draws)
    assert 0.005 < np.std(list(draws.values())) < 0.02


def test_nominal_deck_draws_nothing_and_seeds_differ(tmp_path):
    cells = cells_text(tmp_path)
    nominal, draws = clock_spacing.deck("header.spice", cells, 0.7, seed=None)
    assert not draws and "delvtrand" not in nominal
    _, first = clock_spacing.deck("header.spice", cells, 0.7, seed=1)
    _, second = clock_spacing.deck("header.spice", cells, 0.7, seed=2)
    assert first.keys() == second.keys() and first != second


def test_deck_without_the_cells_fails():
    with pytest.raises(offset_bench.NetlistError):
        clock_spacing.deck("header.spice", "", 0.7, seed=1)

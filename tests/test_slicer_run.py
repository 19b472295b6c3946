import numpy as np
import pytest

from vintre import blocks, model

VDD = 0.7
STEP = 0.25e-12
CLOCK_DELAY = 35e-12
LA_DELAY = 10e-12


def synthetic_run(path, aperture, threshold, stuck=False):
    """A slicer table whose even slicer samples its input aperture after clk0's crossing, and whose odd
    slicer decides the held levels against threshold. A stuck even latch rests halfway between the rails."""
    _, _, _, stop = blocks.aperture_wave()
    time = np.arange(0.0, stop, STEP)
    period = model.CLOCK_PERIOD
    phase = (time - CLOCK_DELAY) % period
    clk0 = np.where(phase < period / 2, VDD, 0.0)
    clk180 = np.where((phase + period / 2) % period < period / 2, VDD, 0.0)

    data_times, data_values, _, _ = blocks.aperture_wave()
    differential = np.interp(time - LA_DELAY, data_times, data_values)
    level_times, level_values, _ = blocks.level_wave()
    level = np.interp(time, level_times, level_values)

    def latch(edges, decide):
        bit = np.zeros(len(time))
        for edge in edges:
            bit[time >= edge + 25e-12] = VDD if decide(edge) else 0.0
        return bit

    edges0 = np.arange(CLOCK_DELAY, stop, period)
    edges180 = edges0 + period / 2
    bit_even = latch(edges0, lambda edge: np.interp(edge + aperture, time, differential) > 0)
    if stuck:
        bit_even[:] = VDD / 2
    bit_odd = latch(edges180, lambda edge: np.interp(edge, time, level) > threshold)
    table = np.column_stack([time, clk0, clk180, VDD / 2 + differential / 2, VDD / 2 - differential / 2,
                             bit_even, bit_odd])
    with open(path, "w") as handle:
        handle.write("time v(clk0) v(clk180) v(slicer_p) v(slicer_n) v(bit_even) v(bit_odd)\n")
        np.savetxt(handle, table)
    return path


@pytest.mark.parametrize("aperture", [6e-12, -9e-12])
def test_aperture_is_read_from_the_clock_crossing_with_its_sign(tmp_path, aperture):
    _, _, found = blocks.read_slicer(synthetic_run(tmp_path / "slicer.dat", aperture, 0.0), VDD)
    assert found == pytest.approx(aperture, abs=1.5e-12)


def test_offset_and_dead_zone_of_a_known_threshold(tmp_path):
    offset, dead_zone, _ = blocks.read_slicer(synthetic_run(tmp_path / "slicer.dat", 0.0, 0.3e-3), VDD)
    # positive levels pass from 0.5 mV, negative ones from 0.02 mV
    assert offset == pytest.approx(0.24e-3, rel=1e-6)
    assert dead_zone == pytest.approx(0.52e-3, rel=1e-6)
    offset, _, _ = blocks.read_slicer(synthetic_run(tmp_path / "slicer.dat", 0.0, -0.3e-3), VDD)
    assert offset == pytest.approx(-0.24e-3, rel=1e-6)


def test_a_latch_that_does_not_settle_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="settle"):
        blocks.read_slicer(synthetic_run(tmp_path / "slicer.dat", 0.0, 0.0, stuck=True), VDD)


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_slicer(tmp_path / "none.dat", VDD)
    path = synthetic_run(tmp_path / "slicer.dat", 0.0, 0.0)
    lines = path.read_text().splitlines()
    path.write_text(lines[0].replace("v(bit_even)", "v(other)") + "\n" + "\n".join(lines[1:]) + "\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_slicer(path, VDD)


def test_an_aperture_outside_the_sweep_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="change once"):
        blocks.read_slicer(synthetic_run(tmp_path / "slicer.dat", 45e-12, 0.0), VDD)


def test_held_levels_change_half_a_period_off_the_period_start():
    times, values, levels = blocks.level_wave()
    period = model.CLOCK_PERIOD
    changes = [(times[index] + times[index + 1]) / 2 for index in range(1, len(times) - 1, 2)
               if values[index] != values[index + 1]]
    assert len(changes) == len(levels) - 1
    for change in changes:
        assert (change - blocks.SLICER_START) % period == pytest.approx(period / 2, abs=1e-15)

import numpy as np
import pytest

from vintre import measure
from vintre.prbs import prbs

UI = 62.5e-12


def nrz(bits, unit, rise, amplitude, step=0.25e-12, jitter=0.0, lead=2):
    """A differential NRZ record: linear edges of length rise centred on the bit boundaries."""
    time = np.arange(0, (len(bits) + lead) * unit, step)
    level = np.concatenate([np.full(lead, bits[0]), bits]).astype(float) * 2 - 1
    value = np.full_like(time, level[0])
    for index in range(1, len(level)):
        if level[index] == level[index - 1]:
            continue
        edge = index * unit + (jitter if index % 2 else -jitter)
        ramp = np.clip((time - edge + rise / 2) / rise, 0, 1)
        value = np.where(time >= edge - rise / 2, level[index - 1] + (level[index] - level[index - 1]) * ramp, value)
    return time, amplitude * value, lead


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 0.9e-9, 3601)
    signal = np.sin(2 * np.pi * 2e9 * time)
    rising = measure.crossings(time, signal, 0.0, rising=True)
    falling = measure.crossings(time, signal, 0.0, rising=False)
    assert np.allclose(rising, [0.5e-9], atol=1e-13)
    assert np.allclose(falling, [0.25e-9, 0.75e-9], atol=1e-13)


@pytest.mark.parametrize("time, signal", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_crossings_refuse_garbled_records(time, signal):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, signal, 0.5)


def bus(words, period=500e-12, step=1e-12, vdd=0.7):
    """rx_data changing on the rising edge of a 2 GHz clock, which is high for the first half of each word."""
    time = np.arange(0, len(words) * period, step)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    index = np.minimum((time // period).astype(int), len(words) - 1)
    data = np.array([[vdd * words[i][bit] for i in index] for bit in range(8)])
    return time, data, clock


def test_capture_words_reads_mid_word_bit_zero_first():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 1, 1, 0, 0, 0, 0, 1], [1, 1, 1, 1, 0, 0, 0, 0]]
    time, data, clock = bus(words)
    bits, reads = measure.capture_words(time, data, clock, 0.35)
    assert bits.tolist() == [bit for word in words for bit in word]
    assert np.allclose(reads % 500e-12, 250e-12, atol=2e-12)


def test_capture_words_refuses_a_short_bus():
    time, data, clock = bus([[0] * 8, [1] * 8])
    with pytest.raises(measure.MeasureError):
        measure.capture_words(time, data[:7], clock, 0.35)


def test_compare_finds_the_offset_and_counts_by_phase():
    pattern = prbs(7, 127)
    received = pattern[np.arange(5, 5 + 200) % 127].copy()
    assert measure.compare(received, pattern, 127) == measure.Comparison(5, 200, 0, 0, 0)
    received[10] ^= 1
    result = measure.compare(received, pattern, 127)
    assert (result.offset, result.errors, result.errors_even, result.errors_odd) == (5, 1, 1, 0)
    received[11] ^= 1
    received[13] ^= 1
    result = measure.compare(received, pattern, 127)
    assert (result.errors, result.errors_even, result.errors_odd) == (3, 1, 2)


def test_compare_catches_an_inverted_lane_and_swapped_pairs():
    pattern = prbs(7, 127)
    received = pattern[np.arange(200) % 127]
    assert measure.compare(1 - received, pattern, 127).errors > 50
    swapped = received.reshape(-1, 2)[:, ::-1].reshape(-1)
    assert measure.compare(swapped, pattern, 127).errors > 30


def test_compare_prefers_fewer_errors_in_either_order():
    pattern = np.array([0, 0, 1, 1, 0, 1, 1, 1], np.uint8)
    received = np.array([0, 1, 1, 0, 1, 1, 1, 0], np.uint8)
    assert measure.compare(received, pattern, 8).offset == 1
    assert measure.compare(received[::-1], pattern[::-1], 8).offset == 7


def test_compare_needs_enough_bits():
    with pytest.raises(measure.MeasureError):
        measure.compare(np.zeros(100, np.uint8), prbs(7, 127), 127)


def test_eye_height_and_width_of_a_known_signal():
    bits = prbs(7, 127)
    time, signal, lead = nrz(bits, UI, 20e-12, 0.05, jitter=5e-12)
    instants = (np.arange(lead, lead + 127) + 0.5) * UI
    result = measure.eye(time, signal, instants, bits, UI)
    assert result.height == pytest.approx(0.1, abs=1e-4)
    assert result.width == pytest.approx(UI - 2 * 5e-12 - 20e-12 + 20e-12, abs=1.5e-12)
    assert result.shift == 0


@pytest.mark.parametrize("late", [20e-12, -20e-12])
def test_eye_is_centred_on_the_instants_not_on_the_best_phase(late):
    bits = prbs(7, 127)
    time, signal, lead = nrz(bits, UI, 40e-12, 0.05)
    instants = (np.arange(lead, lead + 127) + 0.5) * UI + late
    result = measure.eye(time, signal, instants, bits, UI)
    assert result.best_height == pytest.approx(0.1, abs=1e-4)
    assert result.height == pytest.approx(0.1 * (1 - (20e-12 - 11.25e-12) / 20e-12), abs=2e-3)
    assert result.best_phase == pytest.approx(-late, abs=1e-12)


def test_eye_picks_the_worst_level_in_either_order():
    bits = np.tile([0, 1, 1, 0], 8).astype(np.uint8)
    time, signal, lead = nrz(bits, UI, 10e-12, 0.05)
    instants = (np.arange(lead, lead + len(bits)) + 0.5) * UI
    for worst in (0, len(bits) - 4):
        low = signal.copy()
        at = np.abs(time - instants[worst + 1]) < UI / 2
        low[at] = 0.02
        result = measure.eye(time, low, instants, bits, UI)
        assert result.height == pytest.approx(0.07, abs=1e-4)


def test_eye_refuses_too_few_instants():
    bits = prbs(7, 127)
    time, signal, lead = nrz(bits, UI, 20e-12, 0.05)
    with pytest.raises(measure.MeasureError):
        measure.eye(time, signal, (np.arange(lead, lead + 8) + 0.5) * UI, bits, UI)


def test_energy_per_bit_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    found = measure.energy_per_bit(time, {"ctle": np.full_like(time, 1e-3), "clock": np.full_like(time, 2e-3)},
                                   0.7, 2e-9, 8e-9, 16e9)
    assert found["ctle"] == pytest.approx(43.75e-15)
    assert found["clock"] == pytest.approx(87.5e-15)


def test_energy_refuses_a_garbled_current():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, {"ctle": np.full(10, 1e-3)}, 0.7, 2e-9, 8e-9, 16e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, {"ctle": np.full_like(time, 1e-3)}, 0.7, 8e-9, 2e-9, 16e9)


def test_half_rate_eye_labels_every_second_bit():
    bits = prbs(7, 254)
    time, signal, lead = nrz(bits, UI, 20e-12, 0.05)
    odd = (np.arange(lead + 1, lead + 250, 2) + 0.5) * UI
    result = measure.eye(time, signal, odd, bits, UI, stride=2)
    assert result.height == pytest.approx(0.1, abs=1e-4)
    assert result.shift == 1
    with pytest.raises(measure.MeasureError):
        measure.eye(time, signal, odd, bits[:100], UI, stride=2)


def test_common_best_takes_the_worse_eye_at_each_offset():
    phases = np.array([-1e-12, 0.0, 1e-12])
    early = measure.Eye(0.03, 0.0, 0.05, 0.0, 0, phases, np.array([0.05, 0.03, 0.01]))
    late = measure.Eye(0.03, 0.0, 0.06, 0.0, 0, phases, np.array([0.00, 0.03, 0.06]))
    for eyes in ([early, late], [late, early]):
        height, phase = measure.common_best(eyes)
        assert height == pytest.approx(0.03) and phase == pytest.approx(0.0)
    height, phase = measure.common_best([early])
    assert height == pytest.approx(0.05) and phase == pytest.approx(-1e-12)


def test_common_best_refuses_eyes_over_other_offsets():
    early = measure.Eye(0.03, 0.0, 0.05, 0.0, 0, np.array([-1e-12, 0.0]), np.array([0.05, 0.03]))
    late = measure.Eye(0.03, 0.0, 0.06, 0.0, 0, np.array([0.0, 1e-12]), np.array([0.03, 0.06]))
    with pytest.raises(measure.MeasureError):
        measure.common_best([early, late])
    with pytest.raises(measure.MeasureError):
        measure.common_best([])


# LA delay and pattern coverage

def shifted(time, signal, delay):
    return np.interp(time - delay, time, signal)


def test_delay_reads_a_known_lag_and_cancels_an_offset():
    bits = prbs(7, 127)
    time, signal, _ = nrz(bits, UI, 30e-12, 0.1)
    later = shifted(time, signal, 12e-12)
    assert measure.delay(time, signal, later, UI) == pytest.approx(12e-12, abs=0.1e-12)
    # 10 mV on a 30 ps edge of 200 mV moves rising and falling crossings 1.5 ps apart
    assert measure.delay(time, signal, later + 0.01, UI) == pytest.approx(12e-12, abs=0.1e-12)
    # the lag is only sought forward, and the next edge of the same sense is two bits away
    with pytest.raises(measure.MeasureError):
        measure.delay(time, later, signal, UI)


def test_delay_needs_crossings_that_follow_within_reach():
    bits = prbs(7, 127)
    time, signal, _ = nrz(bits, UI, 30e-12, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.delay(time, signal, shifted(time, signal, 12e-12), 5e-12)
    with pytest.raises(measure.MeasureError):
        measure.delay(time, signal, np.full_like(signal, 0.1), UI)
    with pytest.raises(measure.MeasureError):
        measure.delay(time, signal, signal[:-1], UI)


def test_pattern_coverage_of_an_odd_period():
    found = measure.pattern_coverage(measure.Comparison(5, 144, 0, 0, 0), 127)
    assert found == (72, 72, 17)
    # two periods reach every position on both slicers
    assert measure.pattern_coverage(measure.Comparison(0, 254, 0, 0, 0), 127) == (127, 127, 127)
    assert measure.pattern_coverage(measure.Comparison(0, 20, 0, 0, 0), 127) == (10, 10, 0)
    with pytest.raises(measure.MeasureError):
        measure.pattern_coverage(measure.Comparison(0, 0, 0, 0, 0), 127)


def la_record(delays, rise=40e-12, amplitude=0.05, vdd=0.7, step=0.25e-12):
    """A lane table whose LA input is NRZ and each LA's output the same, later by its delay and with gain 4.

    Each slicer's clock rises in the middle of its bits as seen at its LA's output.
    """
    from vintre import lane_bench

    bits = prbs(7, 200)
    time, value, lead = nrz(bits, UI, rise, amplitude / 2, step, lead=0)
    column = {"xlane.la_in_p": value / 2, "xlane.la_in_n": -value / 2}
    for phase, first in (("even", 0), ("odd", 1)):
        late = shifted(time, value, delays[phase])
        column[lane_bench.SLICER_CLOCKS[phase]] = vdd / 2 * (1 + np.sin(np.pi * (time - (first + 0.5) * UI - delays[phase]) / UI))
        column[f"xlane.slicer_{phase}_p"] = 2 * late
        column[f"xlane.slicer_{phase}_n"] = -2 * late
    probes = list(column)
    table = np.column_stack([time] + [column[name] for name in probes] + [np.zeros_like(time)] * len(lane_bench.SUPPLIES))
    return table, probes, bits, vdd


@pytest.mark.parametrize("order", [("even", "odd"), ("odd", "even")])
def test_la_input_eye_at_the_slicer_instants_and_earlier_by_the_la_delay(order):
    from vintre import lane_bench

    slow, fast = order
    table, probes, bits, vdd = la_record({slow: 15e-12, fast: 5e-12})
    figures = lane_bench.la_input_figures(table, probes, bits, vdd)
    assert figures[f"la_delay_{slow}_ps"] == pytest.approx(15, abs=0.2)
    assert figures[f"la_delay_{fast}_ps"] == pytest.approx(5, abs=0.2)
    # 15 ps past the middle is 3.75 ps into a 40 ps edge, and 5 ps is still on the flat top
    assert figures[f"la_eye_{slow}_mv"] == pytest.approx(50 * (1 - 2 * 3.75 / 40), abs=0.3)
    assert figures[f"la_eye_{fast}_mv"] == pytest.approx(50, abs=0.3)
    assert figures["la_eye_mv"] == pytest.approx(figures[f"la_eye_{slow}_mv"])
    assert figures["la_eye_early_mv"] == pytest.approx(50, abs=0.3)
    assert 0.3 < figures["la_eye_ui"] < 1


def test_la_input_figures_need_the_la_input():
    from vintre import lane_bench

    table, probes, bits, vdd = la_record({"even": 10e-12, "odd": 10e-12})
    index = probes.index("xlane.la_in_p")
    with pytest.raises(measure.MeasureError):
        lane_bench.la_input_figures(np.delete(table, index + 1, axis=1), probes[:index] + probes[index + 1:], bits, vdd)
    table[:, index + 1] = np.nan
    with pytest.raises(measure.MeasureError):
        lane_bench.la_input_figures(table, probes, bits, vdd)


def test_longer_pattern_lengthens_the_lane_by_its_bits():
    from vintre import lane_bench

    assert lane_bench.stop_time() == pytest.approx(lane_bench.STOP)
    assert lane_bench.stop_time(254) - lane_bench.stop_time() == pytest.approx(127 * UI)
    for bits in (126, 200.5):
        with pytest.raises(lane_bench.LaneError):
            lane_bench.stop_time(bits)

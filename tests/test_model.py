import dataclasses
import math

import numpy as np
import pytest
from scipy.special import ndtr

from vintre import model, prbs

GRID = np.linspace(0, 100e9, 10001)
FLAT = np.ones(len(GRID), complex)


def ideal_pulse(edge=model.EDGE, step=0.25e-12):
    return model.pulse(GRID, FLAT, FLAT, time_step=step, edge=edge)


def tap_pulse(cursor, isi, lag=1, more=()):
    """A pulse whose samples at the instants are exactly cursor and, lag bits later, isi."""
    time = np.arange(4000) * 0.5e-12
    values = np.zeros(len(time))
    values[400] = cursor
    values[400 + lag * 125] = isi
    for extra_lag, extra in more:
        values[400 + extra_lag * 125] = extra
    return model.Pulse(time, values, 0.0)


# Pulse response

def test_ideal_channel_gives_a_rectangular_pulse_of_the_swing():
    found = ideal_pulse()
    middle = found.at(model.UI / 2)
    assert middle == pytest.approx(model.SWING, rel=5e-3)
    assert found.at(-model.UI / 2) == pytest.approx(0, abs=2e-3 * model.SWING)
    assert found.at(1.5 * model.UI) == pytest.approx(0, abs=2e-3 * model.SWING)
    # half amplitude at the bit's own edges, 0 and one UI
    assert found.at(0) == pytest.approx(model.SWING / 2, rel=0.02)
    assert found.at(model.UI) == pytest.approx(model.SWING / 2, rel=0.02)
    assert found.dc == pytest.approx(model.SWING, rel=1e-3)


def test_channel_gain_and_delay_reach_the_pulse():
    delay = 20e-12
    delayed = model.pulse(GRID, 0.5 * np.exp(-2j * np.pi * GRID * delay), FLAT, time_step=0.25e-12)
    assert delayed.at(delay + model.UI / 2) == pytest.approx(0.5 * model.SWING, rel=5e-3)
    assert delayed.at(delay - model.EDGE / 2 - 2e-12) == pytest.approx(0, abs=0.01 * model.SWING)


def test_lane_delay_is_kept_modulo_the_clock():
    s21 = np.exp(-2j * np.pi * GRID * 15.5e-9)
    cut = model.channel_with_lane_delay(GRID, s21, 15.5e-9, 0.11e-9)
    assert np.allclose(cut, np.exp(-2j * np.pi * GRID * 0.11e-9))


def test_highpass_is_divided_out_of_the_pulse_and_kept_as_baseline():
    corner = 0.6e6
    grid = GRID
    with_highpass = model.first_order_highpass(grid, corner)
    found = model.pulse(grid, FLAT, with_highpass, highpass=corner, time_step=0.25e-12)
    assert found.at(model.UI / 2) == pytest.approx(model.SWING, rel=3e-3)
    # random data: dc times sqrt(w T / 2) in the limit of a slow pole
    expected = model.SWING * math.sqrt(2 * math.pi * corner * model.UI / 2)
    assert found.baseline_rms() == pytest.approx(expected, rel=1e-3)


def test_noise_is_scaled_by_the_front_end_gain_at_the_pads():
    front_end = make_front_end(gain=3.0)
    assert model.noise_rms(front_end, 0) == pytest.approx(2 * 3.0 * model.NOISE_RMS, rel=1e-6)


# Statistical eye

def test_ideal_channel_eye_is_the_full_swing():
    found = ideal_pulse()
    distribution = model.statistical(found, model.UI / 2, model.Conditions())
    assert model.eye_height(distribution, model.Conditions()) == pytest.approx(2 * model.SWING, rel=5e-3)


@pytest.mark.parametrize("isi", [0.02, -0.05])
def test_one_isi_term_closes_the_eye_by_twice_its_size(isi):
    found = tap_pulse(0.2, isi)
    distribution = model.statistical(found, 200e-12, model.Conditions())
    assert distribution.cursor == pytest.approx(0.2)
    assert model.eye_height(distribution, model.Conditions()) == pytest.approx(2 * (0.2 - abs(isi)), abs=2e-4)


def test_precursor_counts_like_a_postcursor():
    found = tap_pulse(0.2, 0.03, lag=-1)
    distribution = model.statistical(found, 200e-12, model.Conditions())
    assert model.eye_height(distribution, model.Conditions()) == pytest.approx(2 * 0.17, abs=2e-4)


@pytest.mark.parametrize("sigma", [0.02, 0.04])
def test_gaussian_noise_gives_the_ber_of_its_q(sigma):
    found = tap_pulse(0.2, 0.0)
    conditions = model.Conditions(noise=sigma)
    expected = 1 - ndtr(0.2 / sigma)
    assert model.instant_ber(found, 200e-12, conditions) == pytest.approx(expected, rel=1e-3)


def test_isi_and_noise_give_the_mean_of_two_q_values():
    found = tap_pulse(0.2, 0.05)
    conditions = model.Conditions(noise=0.03)
    expected = 0.5 * ((1 - ndtr(0.15 / 0.03)) + (1 - ndtr(0.25 / 0.03)))
    assert model.instant_ber(found, 200e-12, conditions) == pytest.approx(expected, rel=1e-3)


def test_offset_and_dead_zone_move_the_thresholds():
    found = tap_pulse(0.2, 0.0)
    sigma = 0.04
    shifted = model.Conditions(noise=sigma, offset=0.05)
    expected = 0.5 * ((1 - ndtr(0.15 / sigma)) + (1 - ndtr(0.25 / sigma)))
    assert model.instant_ber(found, 200e-12, shifted) == pytest.approx(expected, rel=1e-3)
    dead = model.Conditions(noise=sigma, sensitivity=0.1)
    assert model.instant_ber(found, 200e-12, dead) == pytest.approx(1 - ndtr(0.15 / sigma), rel=1e-3)


def test_jitter_acts_through_the_slope():
    slope = 0.2 / 50e-12
    time = np.arange(4000) * 0.5e-12
    values = np.interp(time, [150e-12, 200e-12, 210e-12], [0, 0.2, 0])
    ramp = model.Pulse(time, values, 0.0)
    instant = 175e-12  # on the rising side, where the slope is 0.2 V / 50 ps
    conditions = model.Conditions(jitter=2e-12)
    distribution = model.statistical(ramp, instant, conditions)
    assert math.sqrt(distribution.variance) == pytest.approx(slope * 2e-12, rel=0.02)


def test_eye_height_passes_through_the_limiting():
    found = tap_pulse(0.2, 0.05)
    conditions = model.Conditions(limit=0.1)
    distribution = model.statistical(found, 200e-12, conditions)
    assert model.eye_height(distribution, conditions) == pytest.approx(2 * 0.1 * math.tanh(1.5), rel=1e-3)


def test_ctle_stage_limits_act_in_order_ahead_of_the_la_limit():
    conditions = model.Conditions(limit=0.3, front_limits=(0.2, 0.25))
    inner = 0.25 * math.tanh(0.2 * math.tanh(1.25) / 0.25)
    assert conditions.limited(0.25) == pytest.approx(0.3 * math.tanh(inner / 0.3))
    assert conditions.limited(-0.25) == pytest.approx(-0.3 * math.tanh(inner / 0.3))
    assert conditions.linear(conditions.limited(0.1)) == pytest.approx(0.1)
    # the stages in the other order give another curve
    assert model.Conditions(limit=0.3, front_limits=(0.25, 0.2)).limited(0.25) != pytest.approx(conditions.limited(0.25), rel=1e-3)


def test_thresholds_go_back_through_every_limit():
    conditions = model.Conditions(offset=0.05, limit=0.3, front_limits=(0.2,))
    low, high = conditions.thresholds()
    expected = 0.2 * math.atanh(0.3 * math.atanh(0.05 / 0.3) / 0.2)
    assert low == pytest.approx(expected) and high == pytest.approx(expected)
    with pytest.raises(model.ModelError):
        model.Conditions(offset=0.29, limit=0.3, front_limits=(0.2,)).thresholds()


def test_bathtub_of_an_ideal_pulse_opens_a_whole_ui_less_the_jitter():
    found = ideal_pulse(edge=5e-12)
    conditions = model.Conditions(noise=1e-3, jitter=1e-12)
    offsets, rates = model.bathtub(found, model.UI / 2, conditions, step=0.5e-12)
    width, left, right = model.opening(offsets, rates)
    assert 0.85 * model.UI < width < 1.0 * model.UI
    assert left == pytest.approx(right, abs=1e-12)


def test_opening_is_zero_when_the_centre_is_closed_and_reads_both_sides():
    offsets = np.arange(-5, 6) * 1e-12
    rates = np.full(11, 1e-3)
    assert model.opening(offsets, rates) == (0.0, 0.0, 0.0)
    rates[3:9] = 1e-15
    # 1e-12 lies three quarters of the way from 1e-3 to 1e-15 in log BER, so a quarter ps outside the run
    width, left, right = model.opening(offsets, rates)
    assert (width, left, right) == pytest.approx((5.5e-12, 2.25e-12, 3.25e-12), abs=1e-16)
    width, left, right = model.opening(-offsets[::-1], rates[::-1])
    assert (left, right) == pytest.approx((3.25e-12, 2.25e-12), abs=1e-16)


def test_opening_reads_the_target_between_grid_points():
    offsets = np.arange(-16, 17, 2) * 1e-12
    # log BER rises 2 decades a ps before 0 and 1.2 decades a ps after it, from 1e-30 at 0
    rates = 10.0 ** np.where(offsets < 0, -30 - 2e12 * offsets, -30 + 1.2e12 * offsets)
    width, left, right = model.opening(offsets, rates)
    assert left == pytest.approx(9e-12, abs=1e-15) and right == pytest.approx(15e-12, abs=1e-15)
    assert width == pytest.approx(24e-12, abs=1e-15)
    # with no bad point the run ends at the last offset
    assert model.opening(offsets, np.full(len(offsets), 1e-20)) == pytest.approx((32e-12, 16e-12, 16e-12))


# Time domain

def test_prbs31_matches_the_reference_generator():
    assert np.array_equal(model.prbs31(3000), prbs.prbs(31, 3000))


def test_time_domain_reads_the_cursor_and_its_isi():
    found = tap_pulse(0.2, 0.05)
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0] * 4)
    symbols = 2.0 * bits - 1
    linear, _ = model.superpose(symbols, found, 200e-12, 10, 8, stride=2)
    expected = [0.2 * symbols[k] + 0.05 * symbols[k - 1] for k in range(10, 26, 2)]
    assert np.allclose(linear, expected)
    early = tap_pulse(0.2, 0.05, lag=-1)
    linear, _ = model.superpose(symbols, early, 200e-12, 10, 8, stride=2)
    expected = [0.2 * symbols[k] + 0.05 * symbols[k + 1] for k in range(10, 26, 2)]
    assert np.allclose(linear, expected)


def test_errors_are_counted_on_a_closed_eye_and_not_on_an_open_one():
    rng = np.random.default_rng(1)
    bits = model.prbs31(60000)
    instants = (200e-12 % model.CLOCK_PERIOD, (200e-12 + model.UI) % model.CLOCK_PERIOD)
    open_eye = tap_pulse(0.2, 0.05)
    assert model.count_errors(bits, open_eye, instants, model.Conditions(noise=0.01), rng, 50000, 2000) == [0, 0]
    # two terms of 0.15 against a cursor of 0.2: a quarter of the bits fail
    closed = tap_pulse(0.2, 0.15, more=[(2, 0.15)])
    even, odd = model.count_errors(bits, closed, instants, model.Conditions(), rng, 50000, 2000)
    assert 200 < even < 300 and 200 < odd < 300


def test_time_domain_error_rate_agrees_with_the_statistical_one():
    rng = np.random.default_rng(7)
    bits = model.prbs31(200_000)
    found = tap_pulse(0.2, 0.05)
    conditions = model.Conditions(noise=0.07)
    instants = (200e-12 % model.CLOCK_PERIOD, (200e-12 + model.UI) % model.CLOCK_PERIOD)
    errors = sum(model.count_errors(bits, found, instants, conditions, rng, 100, 199_000))
    expected = model.instant_ber(found, 200e-12, conditions)
    assert errors / 199_000 == pytest.approx(expected, rel=0.1)


def test_baseline_follows_a_long_run_of_ones():
    time = np.arange(4000) * 0.5e-12
    values = np.zeros(len(time))
    values[400] = 0.2
    found = model.Pulse(time, values, 10e6)
    symbols = np.ones(2000)
    linear, _ = model.superpose(symbols, found, 200e-12, 1000, 100, stride=2)
    keep = math.exp(-2 * math.pi * 10e6 * model.UI)
    expected = 0.2 - found.dc * (1 - keep ** 1001)
    assert linear[0] == pytest.approx(expected, rel=1e-3)


def test_dead_zone_holds_the_last_decision():
    conditions = model.Conditions(sensitivity=0.02)
    decisions = model.decide(np.array([0.1, 0.005, -0.1, -0.002, 0.003]), np.zeros(5), conditions,
                             np.random.default_rng(0))
    assert list(decisions) == [1, 1, 0, 0, 0]


# Training sweep

def test_widest_run_wraps_around_and_picks_the_longest():
    clean = np.array([True, True, False, True, True, True, False, True, True])
    assert model.widest_run(clean) == (4, 7, 1)
    assert model.widest_run(clean[::-1]) == (4, 7, 1)
    assert model.widest_run(np.zeros(5, bool)) == (0, -1, -1)


def make_front_end(gain=1.0, codes=1):
    frequency = np.linspace(0, 100e9, 1001)
    return model.FrontEnd(frequency=frequency, response=np.full((codes, len(frequency)), gain, complex), highpass=0.0,
                          limit=1.0, offset=0.0, sensitivity=0.0, aperture=0.0, dac_lsb=3e-3, dac_range=0.1,
                          clock_even=np.arange(64) * model.CLOCK_PERIOD / 64,
                          clock_odd=np.arange(64) * model.CLOCK_PERIOD / 64 + model.UI)


def test_front_end_refuses_a_garbled_block_run():
    with pytest.raises(model.ModelError):
        model.FrontEnd(frequency=[0, 1, 2], response=[[1, 1, 1]], highpass=0, limit=1, offset=0, sensitivity=0,
                       aperture=0, dac_lsb=1e-3, dac_range=0.1, clock_even=np.zeros(64), clock_odd=np.zeros(64))
    with pytest.raises(model.ModelError):
        make_front_end().__class__(**{**vars(make_front_end()), "clock_odd": np.zeros(10)})
    with pytest.raises(model.ModelError):
        make_front_end().__class__(**{**vars(make_front_end()), "limit": float("nan")})


def test_trim_takes_the_nearest_dac_code_against_the_offset():
    front_end = make_front_end()
    front_end.offset = 7.4e-3
    code, left = front_end.trim()
    assert code == 2 and left == pytest.approx(1.4e-3)
    front_end.offset = -7.4e-3
    assert front_end.trim() == (-2, pytest.approx(-1.4e-3))
    front_end.dac_lsb = -3e-3
    assert front_end.trim()[0] == 2
    front_end.offset = 1e-3
    assert front_end.trim() == (0, 1e-3)


# Block runs

from vintre import bench, blocks, spice  # noqa: E402


def test_highpass_corner_is_read_at_its_3_db_point():
    frequency = np.geomspace(1e4, 3.2e10, 80)
    for corner in (0.6e6, 1.2e6, 30e6):
        response = 0.3 * model.first_order_highpass(frequency, corner)
        assert blocks.fit_highpass(frequency, response) == pytest.approx(corner, rel=0.02)


def test_highpass_needs_a_flat_band():
    frequency = np.geomspace(1e4, 3.2e10, 80)
    with pytest.raises(blocks.BlockError):
        blocks.fit_highpass(frequency, model.first_order_highpass(frequency, 1e9))


def test_highpass_refuses_a_second_pole():
    frequency = np.geomspace(1e4, 3.2e10, 80)
    response = model.first_order_highpass(frequency, 1e6) ** 2
    with pytest.raises(blocks.BlockError):
        blocks.fit_highpass(frequency, response)


def test_limiting_fit_reads_the_limit_gain_and_offset():
    drive = np.arange(-0.3, 0.3001, 0.002)
    for limit, gain, offset in ((0.15, 3.0, 2e-3), (0.3, 6.0, -1e-3)):
        found = blocks.fit_limiting(drive, blocks.tanh_curve(drive, limit, gain, offset))
        assert found == pytest.approx((limit, gain, offset), rel=1e-3, abs=1e-5)


def test_limiting_fit_refuses_a_curve_that_is_not_a_tanh():
    drive = np.arange(-0.3, 0.3001, 0.002)
    with pytest.raises(blocks.BlockError):
        blocks.fit_limiting(drive, np.cos(40 * drive))


def write_stage_sweeps(folder, limits=(0.26, 0.25, 0.24)):
    """The stages' DC sweep at every code, each stage a tanh of the given limit whose gain falls with the
    code, driven as the front-end run drives it."""
    sweep = np.arange(0.8, -0.8001, -0.04)
    names = " ".join(f"{stage}_{end}" for stage in blocks.STAGES for end in ("in", "out"))
    for code in range(model.EQ_CODES):
        drive, columns = sweep / 2, []
        for index, limit in enumerate(limits):
            if index:
                drive = columns[-1] + sweep / 2
            columns += [drive, blocks.tanh_curve(drive, limit + 0.001 * code, 1.2 - 0.03 * code, 0.0)]
        rows = np.column_stack([sweep] + columns)
        (folder / f"code{code}_dc.dat").write_text(
            f"v-sweep {names}\n" + "".join(" ".join(f"{x:.6e}" for x in row) + "\n" for row in rows))


def test_stage_limits_from_each_stage_s_own_dc_sweep(tmp_path):
    write_stage_sweeps(tmp_path)
    limits = blocks.read_stage_limits(tmp_path)
    assert limits.shape == (model.EQ_CODES, 3)
    assert limits[0] == pytest.approx([0.26, 0.25, 0.24], rel=1e-3)
    assert limits[15] == pytest.approx([0.275, 0.265, 0.255], rel=1e-3)
    # stage 2 garbled
    path = tmp_path / "code7_dc.dat"
    rows = np.loadtxt(path, skiprows=1)
    rows[:, 4] = np.cos(40 * rows[:, 3])
    path.write_text(path.read_text().splitlines()[0] + "\n" + "".join(" ".join(f"{x:.6e}" for x in row) + "\n" for row in rows))
    with pytest.raises(blocks.BlockError, match="ctle2's DC sweep at code 7"):
        blocks.read_stage_limits(tmp_path)
    write_stage_sweeps(tmp_path)
    (tmp_path / "code3_dc.dat").unlink()
    with pytest.raises(blocks.BlockError):
        blocks.read_stage_limits(tmp_path)


def write_ac_tables(folder, columns):
    """Both bands' AC tables at every code, each named column a constant transfer."""
    for band, grid in (("low", np.geomspace(1e4, 4e7, 28)), ("high", np.linspace(2e8, 3.2e10, 160))):
        for code in range(model.EQ_CODES):
            names = ["frequency"] + [f"{name}_{part}" for name in columns for part in ("re", "im")]
            rows = [[f] + [value for name in columns for value in (columns[name].real, columns[name].imag)] for f in grid]
            (folder / f"code{code}_{band}.dat").write_text(
                " ".join(names) + "\n" + "".join(" ".join(f"{x:.6e}" for x in row) + "\n" for row in rows))


def test_front_end_reads_every_stage_s_transfer(tmp_path):
    columns = {"out": 4.0 + 0j, "la": 1.0 + 0j, "ctle1": 0.9 + 0.1j, "ctle2": 0.8j, "ctle3": 1.1 + 0j}
    write_ac_tables(tmp_path, columns)
    frequency, response, chain, stages = blocks.read_front_end(tmp_path)
    assert stages.shape == (model.EQ_CODES, 3, len(frequency))
    assert np.allclose(stages[5, 0], 0.9 + 0.1j) and np.allclose(stages[5, 1], 0.8j) and np.allclose(stages[5, 2], 1.1)
    assert np.allclose(response, 4.0) and np.allclose(chain, 1.0)
    del columns["ctle2"]
    write_ac_tables(tmp_path, columns)
    with pytest.raises(blocks.BlockError, match="ctle2"):
        blocks.read_front_end(tmp_path)


def test_front_end_deck_is_the_plain_chain_with_every_stage_written():
    text = blocks.front_end_deck("header", "cells", 0.7)
    assert "xctle2 ctle1_p ctle1_n ctle2_p ctle2_n" in text and "xctle3 ctle2_p ctle2_n ctle3_p ctle3_n" in text
    assert "push" not in text and not any(line.startswith("dc ") for line in text.split(".control")[1].splitlines())
    assert "wrdata code15_high.dat out_re out_im la_re la_im ctle1_re ctle1_im ctle2_re ctle2_im ctle3_re ctle3_im" in text


def test_stage_deck_sweeps_each_stage_from_its_own_input():
    text = blocks.stage_deck("header", "cells", 0.7)
    assert "xctle2 ctle2_in_p ctle2_in_n ctle2_p ctle2_n" in text
    assert "Ectle3_push_p ctle3_in_p ctle2_p sweep 0 0.25" in text
    assert "Ectle3_push_n ctle3_in_n ctle2_n sweep 0 -0.25" in text
    # the coupling blocks DC, so nothing behind it is in the deck
    assert "la_dac" not in text and "strongarm" not in text and "sr_latch" not in text
    assert ".options itl1=500" in text and spice.OPERATING_POINT in text.split(".control")[1]
    # out from rest, the recorded sweep, and back to rest before the next code
    control = text.split(".control")[1].splitlines()
    written = control.index("wrdata code15_dc.dat ctle1_in ctle1_out ctle2_in ctle2_out ctle3_in ctle3_out")
    sweeps = [line for line in control[:written + 2] if line.startswith("dc ")][-3:]
    assert sweeps == ["dc vsweep 0 0.8 0.08", "dc vsweep 0.8 -0.8 -0.04", "dc vsweep -0.8 0 0.08"]
    assert "let ctle3_in = v(ctle3_in_p) - v(ctle3_in_n)" in text


def code_clock_falls(text, stop):
    """The falling edges of the timing deck's register clock up to stop, from its pulse line."""
    line = next(line for line in text.splitlines() if line.startswith("Vcode_clk "))
    high, low, delay, rise, fall, width, period = (float(word) for word in
                                                   line.split("pulse(")[1].rstrip(")").split())
    assert high > low
    return np.arange(delay, stop, period) + fall / 2


def test_timing_deck_clocks_the_register_once_after_every_code_change():
    text = blocks.timing_deck("header", "cells", 0.7, 0.5)
    assert "xpi clk_ip clk_in clk_qp clk_qn pi0 pi1 pi2 pi3 pi4 pi5 code_clk pi_p pi_n ib_pi vdd 0 pi" in text
    stop = blocks.TIMING_SETTLE + len(blocks.TIMING_CODES) * blocks.TIMING_HOLD
    falls = code_clock_falls(text, stop)
    ends = blocks.TIMING_SETTLE + (np.arange(len(blocks.TIMING_CODES)) + 1) * blocks.TIMING_HOLD
    changes = np.concatenate(([0.0], ends[:-1]))
    # one edge a code, past the change and at least four clock periods before the code's last period is read
    assert len(falls) == len(blocks.TIMING_CODES)
    assert np.all(falls > changes + 50e-12)
    assert np.all(falls < ends - 5 * model.CLOCK_PERIOD)


def test_la_deck_runs_its_noise_at_dac_code_zero():
    text = blocks.la_deck("header", "cells", 0.7, 0.52)
    control = text.split(".control")[1].splitlines()
    noise = next(index for index, line in enumerate(control) if line.startswith("noise v(slicer_p, slicer_n) vdiff"))
    first_step = next(index for index, line in enumerate(control) if line.startswith("alter"))
    assert noise < first_step
    assert 'echo "la_noise = $&onoise_total"' in control
    assert "klu" not in text.lower()


@pytest.mark.parametrize("value", [0.0, -1e-3, math.nan])
def test_front_end_refuses_an_la_noise_that_is_not_positive(value):
    with pytest.raises(model.ModelError):
        model.FrontEnd(**(vars(flat_front_end()) | {"la_noise": value}))


def test_printed_figure_must_appear_once_as_a_number(tmp_path):
    assert blocks.printed("dac_plus63 = 0.1\nother = 2\n", "dac_plus63") == 0.1
    for log in ("nothing\n", "dac_plus63 = 0.1\ndac_plus63 = 0.2\n", "dac_plus63 = nan\n", "dac_plus63 = x\n"):
        with pytest.raises(blocks.BlockError):
            blocks.printed(log, "dac_plus63")


def test_missing_or_garbled_tables_are_refused(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "none.dat", ("time",))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-12 2 3\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(garbled, ("time", "v(a)"))
    short = tmp_path / "short.dat"
    short.write_text("time v(a)\n0 1\n1e-12 2\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(short, ("time", "v(b)"))
    with pytest.raises(blocks.BlockError):
        blocks.read_front_end(tmp_path)


def quadrant_curve(code, start=70e-12):
    """A clock that moves 20 ps over the first half of each quadrant and 11.25 ps over the second."""
    quadrant, weight = divmod(code, 16)
    return (start + quadrant * model.CLOCK_PERIOD / 4 + 3.046875e-12 * weight - 0.068359375e-12 * weight ** 2) \
        % model.CLOCK_PERIOD


def test_every_code_follows_each_quadrant_through_its_measured_codes():
    measured = np.array([quadrant_curve(code) for code in blocks.TIMING_CODES])
    found = blocks.every_code(measured)
    expected = np.array([quadrant_curve(code) for code in range(64)])
    assert np.allclose(found, expected, atol=1e-15)
    steps = np.diff(found) % model.CLOCK_PERIOD
    assert steps[0] > 2.5e-12 and steps[14] < 1.2e-12


def test_every_code_refuses_a_clock_that_does_not_follow_the_code():
    measured = np.array([quadrant_curve(code) for code in blocks.TIMING_CODES])
    for scrambled in (measured[::-1], np.roll(measured, 1)[[0, 2, 1, 3, 4, 5, 6, 7]], np.full(8, 50e-12)):
        with pytest.raises(blocks.BlockError):
            blocks.every_code(scrambled)


# Lane comparison with a stand-in transistor lane

def flat_front_end(gain=0.5, la_gain=4.0):
    frequency = np.concatenate((np.geomspace(1e4, 4e7, 40), np.linspace(1e8, 3.2e10, 320)))
    response = np.tile(gain * model.first_order_highpass(frequency, 0.6e6) * np.exp(-2j * np.pi * frequency * 20e-12),
                       (model.EQ_CODES, 1))
    phases = np.arange(64) * model.CLOCK_PERIOD / 64
    return model.FrontEnd(frequency=frequency, response=response, highpass=0.6e6, limit=0.3, offset=0.0,
                          sensitivity=0.1e-3, aperture=3e-12, dac_lsb=3e-3, dac_range=0.1, clock_even=phases,
                          clock_odd=(phases + model.UI) % model.CLOCK_PERIOD, chain=response / la_gain, la_noise=1e-3)


@pytest.mark.parametrize("bits", [None, 254])
def test_lane_bench_prints_every_lane_figure_and_the_model_error(tmp_path, monkeypatch, capsys, bits):
    front_end = flat_front_end()
    monkeypatch.setattr(bench, "block_runs", lambda folder, corner, owner, netlist=None: (front_end, "h", "n", 0.7))
    called = {}

    def stand_in(folder, corner, channel, codes, header, netlist, vdd, aperture=0.0, lane=None, pattern_bits=127):
        called.update(corner=corner, channel=channel, codes=codes, aperture=aperture, pattern_bits=pattern_bits)
        return {"bits": 176, "errors": 0, "errors_even": 0, "errors_odd": 0, "eye_mv": 50.0, "eye_ui": 0.8,
                "eye_best_mv": 55.0, "eye_best_phase_ps": -3.0, "energy_pj": 0.4, "energy_ctle_pj": 0.16,
                "eq_code": codes["eq"], "pi_code": codes["pi"], "cpu_s": 900.0, "sim_bits": 250,
                "la_eye_mv": 80.0, "la_eye_ui": 0.9}

    trained = {"long": {"codes": {"eq": 0, "pi": 27, "dac_even": 0, "dac_odd": 1}, "window": (14, 40, 0), "misses": []}}
    monkeypatch.setattr(bench, "rtl_training", lambda front_end, folder, channels, wake: trained)
    monkeypatch.setattr(bench.lane_bench, "run_lane", stand_in, raising=False)
    bench.main(["lane", "--channel", "long", "--corner", "tt", "--out", str(tmp_path)] + ["--bits", str(bits)] * bool(bits))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in ("bits", "errors", "errors_even", "errors_odd", "eye_mv", "eye_ui", "energy_pj", "energy_ctle_pj",
                 "eye_best_phase_ps", "cpu_s", "sim_bits", "model_eye_mv", "transistor_eye_mv", "model_best_phase_ps",
                 "transistor_best_phase_ps", "model_error_pct", "la_eye_mv", "model_la_eye_mv", "model_la_error_pct"):
        assert name in figures
    assert called["channel"] == "long" and called["aperture"] == 3e-12 and called["pattern_bits"] == (bits or 127)
    assert called["codes"] == {"eq": 0, "pi": 27, "dac_e": 0, "dac_o": 1, "pd": 0}
    assert int(figures["long_phase_code"]) == 27 and int(figures["long_window_codes"]) == 27
    model_eye = float(figures["model_eye_mv"])
    assert float(figures["model_error_pct"]) == pytest.approx(abs(model_eye - 50) / 50 * 100, rel=1e-4)
    la_eye = float(figures["model_la_eye_mv"])
    assert float(figures["model_la_error_pct"]) == pytest.approx(abs(la_eye - 80) / 80 * 100, rel=1e-4)
    pads, la = float(figures["long_pad_noise_mv"]), float(figures["long_la_noise_mv"])
    assert la == pytest.approx(1.0) and pads > 0
    assert float(figures["long_noise_mv"]) == pytest.approx(math.hypot(pads, la), rel=1e-5)


def test_model_bench_reports_a_failed_training_without_its_time(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "block_runs", lambda folder, corner, owner, netlist=None, reuse=False: (flat_front_end(), "h", "n", 0.7))
    codes = {"eq": 3, "pi": 40, "dac_even": 0, "dac_odd": 0}
    failed = {"status": 0x0d54, "trained": False, "cause": "no window", "codes": codes, "window": (0, 0, 0),
              "train_us": 80.1, "misses": []}
    found = {"long": failed, "short": dict(failed)}
    monkeypatch.setattr(bench, "rtl_training", lambda front_end, folder, required=True: found)
    monkeypatch.setattr(bench.Lane, "run_bits", lambda lane, count, seed: (400, 300))
    monkeypatch.setattr(bench, "print_bathtub", lambda lane: None)
    bench.main(["model", "--corner", "tt", "--out", str(tmp_path)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert "train_us" not in figures and "wake_us" not in figures
    assert figures["short_errors"] == "700" and figures["long_phase_code"] == "40"
    assert math.isfinite(float(figures["long_la_linear_eye_mv"])) and "long_la_eye_mv" in figures
    assert "cold training in FAIL: status 0x0d54 (no window)" in out


def test_lane_bench_fails_without_run_lane(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "block_runs", lambda folder, corner, owner, netlist=None: (flat_front_end(), "h", "n", 0.7))
    monkeypatch.delattr(bench.lane_bench, "run_lane", raising=False)
    with pytest.raises(SystemExit) as stopped:
        bench.main(["lane", "--channel", "long", "--out", str(tmp_path)])
    assert stopped.value.code != 0


def test_model_eye_of_an_ideal_channel_is_the_limited_swing():
    front_end = flat_front_end(gain=1.0)
    grid = np.linspace(0, 100e9, 10001)
    # the bit is centred at UI/2 plus the 20 ps delay: phase code 27 puts the instant at 52.7 + 3 ps
    eye = bench.model_eye(front_end, grid, np.ones(len(grid)), {"eq": 0, "pi": 27, "dac_e": 0})
    assert eye.height == pytest.approx(2 * 0.3 * math.tanh(model.SWING / 0.3), rel=0.02)


def staged_front_end(limits=(0.3, 0.5, 0.25)):
    """The flat front end with CTLE stages of gains 0.5, 2 and 0.5 from the source, a coupling of 0.5 and an
    LA of 4, so that the source's 0.4 V reaches the LA input as 0.1 V and the slicer as 0.4 V."""
    front_end = flat_front_end(gain=1.0, la_gain=4.0)
    delay = np.exp(-2j * np.pi * front_end.frequency * 20e-12)
    stages = np.stack([0.5 * delay, 1.0 * delay, 0.5 * delay])
    return model.FrontEnd(**(vars(front_end) | {"stages": np.tile(stages, (model.EQ_CODES, 1, 1)),
                                                "stage_limits": np.tile(limits, (model.EQ_CODES, 1))}))


def cascade_level(amplitude, limits, gains=(0.5, 2.0, 0.5), coupling=0.5):
    level = amplitude
    for gain, limit in zip(gains, limits):
        level = limit * math.tanh(gain * level / limit)
    return coupling * level


# The ideal channel's 20 ps edges pass each tanh with harmonics above the transfers' top at 32 GHz, whose
# ringing takes about 2% off the eye here. The long channel's slower edges leave 0.4% (a taper from 24 GHz
# moved the tt eye at the LA input by 0.8 mV), so the tolerance below is 3%.

def test_model_la_eye_of_an_ideal_channel_goes_through_each_stage_s_limit():
    grid = np.linspace(0, 100e9, 10001)
    codes = {"eq": 0, "pi": 27, "dac_e": 0}
    limited, linear = bench.model_la_eyes(staged_front_end(), grid, np.ones(len(grid)), codes)
    assert linear.height == pytest.approx(2 * model.SWING / 4, rel=0.02)
    assert limited.height == pytest.approx(2 * cascade_level(model.SWING, (0.3, 0.5, 0.25)), rel=0.03)
    # the first two stages swapped: the lower limit now sees twice the level
    swapped, _ = bench.model_la_eyes(staged_front_end((0.5, 0.3, 0.25)), grid, np.ones(len(grid)), codes)
    assert swapped.height == pytest.approx(2 * cascade_level(model.SWING, (0.5, 0.3, 0.25)), rel=0.04)
    assert swapped.height < 0.9 * limited.height
    longer, _ = bench.model_la_eyes(staged_front_end(), grid, np.ones(len(grid)), codes, pattern_bits=254)
    assert longer.height == pytest.approx(limited.height, rel=1e-3)


def test_model_eye_takes_the_la_after_the_stages():
    grid = np.linspace(0, 100e9, 10001)
    eye = bench.model_eye(staged_front_end(), grid, np.ones(len(grid)), {"eq": 0, "pi": 27, "dac_e": 0})
    la_input = cascade_level(model.SWING, (0.3, 0.5, 0.25))
    assert eye.height == pytest.approx(2 * 0.3 * math.tanh(4 * la_input / 0.3), rel=0.03)


def test_front_limits_carry_each_stage_s_limit_to_the_slicer():
    front_end = staged_front_end()
    assert front_end.la_gain == pytest.approx(4.0)
    assert front_end.front_limits(3) == pytest.approx((0.6, 0.5, 0.5), rel=1e-3)
    assert flat_front_end().front_limits(3) == ()
    conditions = bench.conditions_for(front_end, 3)
    assert conditions.front_limits == pytest.approx((0.6, 0.5, 0.5), rel=1e-3)


def test_front_end_refuses_stages_that_do_not_fit():
    fields = vars(staged_front_end())
    for damage in ({"stage_limits": None}, {"stages": None}, {"stages": fields["stages"][:, :, :10]},
                   {"stage_limits": np.zeros((model.EQ_CODES, 3))}, {"stage_limits": np.ones((model.EQ_CODES, 2))},
                   {"chain": None}):
        with pytest.raises(model.ModelError):
            model.FrontEnd(**(fields | damage))


# CTLE stages in the time domain

def step_record(level=1.0, start=100e-12, count=4000):
    time = np.arange(count) * model.TIME_STEP
    return time, np.where(time >= start, level, 0.0)


def test_transfer_of_a_first_order_lowpass_and_a_delay():
    frequency = np.linspace(0, 200e9, 20001)
    time, step = step_record()
    corner = 2e9
    found = model.apply_transfer(step, frequency, 1 / (1 + 1j * frequency / corner))
    for after in (50e-12, 150e-12, 400e-12):
        index = int(round((100e-12 + after) / model.TIME_STEP))
        assert found[index] == pytest.approx(1 - math.exp(-2 * math.pi * corner * after), abs=0.01)
    assert abs(found[150]) < 0.01
    delayed = model.apply_transfer(step, frequency, np.exp(-2j * np.pi * frequency * 30e-12))
    assert np.interp(0.5, delayed[:600], time[:600]) == pytest.approx(130e-12, abs=1e-12)


def test_lowpass_of_the_coupling_reaches_one_minus_one_over_e_in_one_time_constant():
    corner = 1e9
    ones = np.ones(2000)
    found = model.first_order_lowpass(ones, corner)
    index = int(round(1 / (2 * math.pi * corner) / model.TIME_STEP))
    assert found[index] == pytest.approx(1 - math.exp(-1), rel=0.01)
    assert not np.any(model.first_order_lowpass(ones, 0.0))


def test_cascade_of_a_known_tanh_and_a_known_first_order_stage():
    frequency = np.linspace(0, 200e9, 20001)
    time, step = step_record(level=0.5)
    corner = 2e9
    first, second = model.stage_cascade(step, frequency, [2 / (1 + 1j * frequency / corner)], (0.2, 0.3))
    held = 0.2 * math.tanh(0.5 / 0.2)
    assert first[-1] == pytest.approx(held, rel=1e-6)
    assert second[-1] == pytest.approx(0.3 * math.tanh(2 * held / 0.3), rel=2e-3)
    tau = 1 / (2 * math.pi * corner)
    index = int(round((100e-12 + tau) / model.TIME_STEP))
    assert second[index] == pytest.approx(0.3 * math.tanh(2 * held * (1 - math.exp(-1)) / 0.3), rel=0.02)
    # a falling step gives the same levels with the sign turned
    _, falling = model.stage_cascade(-step, frequency, [2 / (1 + 1j * frequency / corner)], (0.2, 0.3))
    assert falling[-1] == pytest.approx(-second[-1], rel=1e-6)
    with pytest.raises(model.ModelError):
        model.stage_cascade(step, frequency, [], (0.2, 0.3))


def test_la_input_pulse_needs_the_chain():
    front_end = flat_front_end()
    front_end.chain = None
    with pytest.raises(model.ModelError):
        model.la_input_pulse(front_end, 0, GRID, FLAT)
    with pytest.raises(model.ModelError):
        model.FrontEnd(**(vars(flat_front_end()) | {"chain": np.ones((3, 5))}))


def test_ber_resolves_far_below_1e_16():
    found = tap_pulse(0.2, 0.0)
    conditions = model.Conditions(noise=0.02)
    assert model.instant_ber(found, 200e-12, conditions) == pytest.approx(ndtr(-10.0), rel=1e-3)


def test_load_refuses_block_runs_that_are_missing_or_unfinished(tmp_path):
    for name in blocks.BLOCK_RUNS:
        (tmp_path / name).mkdir()
        (tmp_path / name / f"{name}.log").write_text(f"{spice.FINISHED}\n")
    (tmp_path / blocks.OWNER).write_text("vintre.bench model\n")
    (tmp_path / "stages" / "stages.log").write_text("stopped early\n")
    with pytest.raises(blocks.BlockError, match="did not finish: stages"):
        blocks.load(tmp_path, 0.7, "vintre.bench model")
    (tmp_path / "timing" / "timing.log").unlink()
    with pytest.raises(blocks.BlockError, match="no earlier block runs"):
        blocks.load(tmp_path, 0.7, "vintre.bench model")


# Bathtub on the stage-by-stage waveform

def test_prbs_bits_match_the_reference_generators_and_fill_one_period():
    assert np.array_equal(model.prbs_bits(7, 3000), prbs.prbs(7, 3000))
    assert np.array_equal(model.prbs_bits(31, 3000), model.prbs31(3000))
    period = (1 << 15) - 1
    bits = model.prbs_bits(15, 2 * period)
    assert np.array_equal(bits[:period], bits[period:])
    assert int(bits[:period].sum()) == 1 << 14
    # a maximal sequence has 2^(n-1) runs in its period, so as many changes of level
    assert int(np.sum(bits[:period] != np.roll(bits[:period], 1))) == 1 << 14
    with pytest.raises(model.ModelError):
        model.prbs_bits(13, 100)


def test_sample_error_rate_is_the_gaussian_tail_of_each_level():
    symbols = np.array([1, 1, -1, -1, -1])
    samples = np.array([0.2, 0.3, -0.1, -0.15, -0.2])
    sigma = 0.05
    ones = ndtr(-(0.2 - 0.01) / sigma) + ndtr(-(0.3 - 0.01) / sigma)
    zeros = ndtr(-(0.1 + 0.01) / sigma) + ndtr(-(0.15 + 0.01) / sigma) + ndtr(-(0.2 + 0.01) / sigma)
    expected = 0.5 * (ones / 2 + zeros / 3)
    found = model.sample_error_rate(samples, np.zeros(5), symbols, 0.01, 0.01, sigma, 1e-12)
    assert found == pytest.approx([expected], rel=1e-9)
    # the same levels with the data turned over: the offset now helps the ones and hurts the zeros
    turned = model.sample_error_rate(-samples, np.zeros(5), -symbols, 0.01, 0.01, sigma, 1e-12)
    ones = ndtr(-(0.1 - 0.01) / sigma) + ndtr(-(0.15 - 0.01) / sigma) + ndtr(-(0.2 - 0.01) / sigma)
    zeros = ndtr(-(0.2 + 0.01) / sigma) + ndtr(-(0.3 + 0.01) / sigma)
    assert turned == pytest.approx([0.5 * (ones / 3 + zeros / 2)], rel=1e-9)
    assert turned[0] > 2 * found[0]
    # a dead zone of 40 mV moves each level's threshold away from it
    dead = model.sample_error_rate(samples[[0, 2]], np.zeros(2), symbols[[0, 2]], -0.02, 0.02, sigma, 0.0)
    assert dead == pytest.approx([0.5 * (ndtr(-0.18 / sigma) + ndtr(-0.08 / sigma))], rel=1e-9)


def test_jitter_acts_through_each_sample_s_own_slope():
    # 0.1 V on a slope of 40 mV/ps: 1 ps of jitter gives 40 mV, and 30 mV of noise makes 50 mV in power
    found = model.sample_error_rate([0.1, 0.1, -0.1, -0.1], [4e10, 0.0, -4e10, 0.0], [1, 1, -1, -1],
                                    0.0, 0.0, 0.03, 1e-12)
    expected = 0.5 * (ndtr(-0.1 / 0.05) + ndtr(-0.1 / 0.03))
    assert found == pytest.approx([expected], rel=1e-9)
    doubled = model.sample_error_rate([0.1, -0.1], [4e10, -4e10], [1, -1], 0.0, 0.0, 0.03, 2e-12)
    assert doubled == pytest.approx([ndtr(-0.1 / math.hypot(0.03, 0.08))], rel=1e-9)
    # no noise and no jitter: a sample on the wrong side is an error, one on the threshold half of one
    assert model.sample_error_rate([0.1, 0.0, -0.1, 0.05], np.zeros(4), [1, 1, -1, -1], 0.0, 0.0, 0.0, 0.0) == \
        pytest.approx([0.5 * (0.25 + 0.5)])


@pytest.mark.parametrize("damage", ["nan sample", "short slopes", "symbol of 0", "negative noise", "one level",
                                    "swapped edges", "nan jitter"])
def test_sample_error_rate_refuses_garbled_input(damage):
    samples, slopes, symbols = [0.1, -0.1, 0.2], [0.0, 0.0, 0.0], [1, -1, 1]
    low, high, noise, jitter = -0.01, 0.01, 0.01, 1e-12
    if damage == "nan sample":
        samples[1] = math.nan
    elif damage == "short slopes":
        slopes = slopes[:2]
    elif damage == "symbol of 0":
        symbols[2] = 0
    elif damage == "negative noise":
        noise = -0.01
    elif damage == "one level":
        symbols = [1, 1, 1]
    elif damage == "swapped edges":
        low, high = high, low
    else:
        jitter = math.nan
    with pytest.raises(model.ModelError):
        model.sample_error_rate(samples, slopes, symbols, low, high, noise, jitter)


def square_front_end(limit=1.0, stage_limits=(100.0, 100.0, 100.0)):
    """CTLE stages of gains 0.5, 2 and 0.5, a coupling of 0.5 with no high-pass and an LA of 4, flat to 200 GHz,
    so that the far end's 0.4 V reaches the LA's linear output as 0.4 V."""
    frequency = np.linspace(0, 200e9, 2001)
    flat = np.ones((model.EQ_CODES, len(frequency)), complex)
    stages = np.stack([0.5 * flat, 1.0 * flat, 0.5 * flat], axis=1)
    phases = np.arange(64) * model.CLOCK_PERIOD / 64
    return model.FrontEnd(frequency=frequency, response=flat, highpass=0.0, limit=limit, offset=0.0,
                          sensitivity=0.0, aperture=0.0, dac_lsb=3e-3, dac_range=0.1, clock_even=phases,
                          clock_odd=(phases + model.UI) % model.CLOCK_PERIOD, chain=0.25 * flat, stages=stages,
                          stage_limits=np.tile(stage_limits, (model.EQ_CODES, 1)), la_noise=1e-3)


SQUARE = np.tile([0, 0, 1, 1], 512)


def test_square_wave_with_noise_gives_the_gaussian_ber_at_the_bit_centre():
    wave = model.stage_waveform(square_front_end(), 0, GRID, FLAT, SQUARE)
    centres = wave.at(model.UI / 2 + np.arange(len(SQUARE)) * model.UI)
    assert np.allclose(centres, model.SWING * (2.0 * SQUARE - 1), atol=2e-3 * model.SWING)
    conditions = model.Conditions(noise=0.1, jitter=1e-12, offset=0.05, limit=1.0)
    offsets, rates = model.waveform_bathtub(wave, model.UI / 2, conditions, step=0.25e-12)
    threshold = math.atanh(0.05)  # the offset at the slicer input, back through the LA's tanh of 1 V
    expected = 0.5 * (ndtr(-(0.4 - threshold) / 0.1) + ndtr(-(0.4 + threshold) / 0.1))
    assert rates[np.argmin(np.abs(offsets))] == pytest.approx(expected, rel=0.01)


def test_square_wave_edge_gives_the_jitter_through_its_slope():
    wave = model.stage_waveform(square_front_end(), 0, GRID, FLAT, SQUARE)
    conditions = model.Conditions(noise=0.03, jitter=1e-12, limit=1.0)
    offsets, rates = model.waveform_bathtub(wave, model.UI / 2, conditions, step=0.25e-12)
    # 4 ps after a change of level the ramp of 0.8 V over model.EDGE has reached 0.4 V x 8 ps / EDGE, and
    # half the bits of 0011 change level. The channel's top at 100 GHz leaves about 1% of ripple on the ramp.
    level, slope = model.SWING * 8e-12 / model.EDGE, 2 * model.SWING / model.EDGE
    expected = 0.5 * ndtr(-level / math.hypot(0.03, slope * 1e-12))
    early = rates[np.argmin(np.abs(offsets + model.UI / 2 - 4e-12))]
    late = rates[np.argmin(np.abs(offsets - model.UI / 2 + 4e-12))]
    assert early == pytest.approx(expected, rel=0.1) and late == pytest.approx(expected, rel=0.1)
    doubled = model.waveform_bathtub(wave, model.UI / 2, dataclasses.replace(conditions, jitter=2e-12), step=0.25e-12)[1]
    assert doubled[np.argmin(np.abs(offsets + model.UI / 2 - 4e-12))] > 5 * early


def test_stage_limits_inside_the_cascade_narrow_the_bathtub():
    # The channel's pole at 3 GHz is cancelled by the second stage's zero. A first stage that limits
    # compresses the low frequencies that the zero then boosts, so the crossings move; the memoryless
    # stand-in puts the same limits after the linear chain, where they move no crossing.
    channel = 1 / (1 + 1j * GRID / 3e9)
    bits = model.prbs_bits(11, 2047)
    conditions = model.Conditions(noise=2e-3, jitter=1e-12, limit=1.0)
    widths, stand_in = [], []
    for limits in ((0.1, 100.0, 100.0), (100.0, 100.0, 100.0)):
        front_end = square_front_end(stage_limits=limits)
        zero = (1 + 1j * front_end.frequency / 3e9) / (1 + 1j * front_end.frequency / 40e9)
        front_end.stages[:, 1:] *= zero
        front_end.chain *= zero
        front_end.response *= zero
        wave = model.stage_waveform(front_end, 0, GRID, channel, bits)
        instant = max(np.arange(0, model.UI, 1e-12),
                      key=lambda at: model.opening(*model.waveform_bathtub(wave, at, conditions))[0])
        widths.append(model.opening(*model.waveform_bathtub(wave, instant, conditions))[0])
        pulse = model.front_end_pulse(front_end, 0, GRID, channel)
        memoryless = dataclasses.replace(conditions, front_limits=front_end.front_limits(0))
        stand_in.append(model.opening(*model.bathtub(pulse, instant, memoryless))[0])
    assert widths[0] < widths[1] - 0.1 * model.UI
    assert stand_in[0] == pytest.approx(stand_in[1], abs=0.01 * model.UI)


def test_cursor_lag_follows_the_larger_tap_in_either_order():
    bits = model.prbs_bits(9, 511)
    symbols = 2.0 * bits - 1
    for cursor, before in ((0.2, 0.1), (0.1, 0.2)):
        # each bit's level holds for its UI one bit late, plus a smaller or larger share of the bit before
        levels = cursor * np.roll(symbols, 1) + before * np.roll(symbols, 2)
        wave = model.Waveform(np.repeat(levels, 8), bits, 8)
        assert wave.cursor_lag(model.UI / 2) == (1 if cursor > before else 2)


def test_print_bathtub_takes_the_worse_slicer_in_either_order(capsys):
    offsets = np.arange(-30, 31, 1) * 1e-12
    wide = 10.0 ** (-30 + 0.1e24 * offsets ** 2)
    narrow = 10.0 ** (-30 + 0.2e24 * offsets ** 2)
    for tubs, slicer in (((wide, narrow), "odd"), ((narrow, wide), "even")):
        lane = type("Stand-in", (), {})()
        lane.name, lane.front_end = "long", flat_front_end()
        lane.training = model.Training(3, 20, 10, 15, 24)
        lane.bathtub_order = model.BATHTUB_ORDER
        lane.condition = bench.conditions_for(lane.front_end, 3)
        lane.bathtubs = lambda tubs=tubs: [(offsets, rates, model.opening(offsets, rates)) for rates in tubs]
        bench.print_bathtub(lane)
        out = capsys.readouterr().out
        figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
        # 18 decades at 0.2 decades a ps squared is 9.487 ps each side
        assert float(figures["margin_ui"]) == pytest.approx(2 * math.sqrt(18 / 0.2) * 1e-12 / model.UI, rel=0.01)
        assert f"{slicer} slicer" in out


@pytest.mark.parametrize("damage", ["nan level", "short", "bit of 2", "no stages", "short pattern"])
def test_stage_waveform_refuses_garbled_input(damage):
    if damage == "nan level":
        with pytest.raises(model.ModelError):
            model.Waveform(np.r_[np.zeros(15), math.nan], np.array([0, 1]), 8)
    elif damage == "short":
        with pytest.raises(model.ModelError):
            model.Waveform(np.zeros(15), np.array([0, 1]), 8)
    elif damage == "bit of 2":
        with pytest.raises(model.ModelError):
            model.Waveform(np.zeros(16), np.array([0, 2]), 8)
    elif damage == "no stages":
        with pytest.raises(model.ModelError):
            model.stage_waveform(flat_front_end(), 0, GRID, FLAT, SQUARE)
    else:
        with pytest.raises(model.ModelError):
            model.stage_waveform(square_front_end(), 0, GRID, FLAT, SQUARE[:1000])


def test_conditions_add_the_la_noise_to_the_pads_in_power():
    front_end = staged_front_end()
    pads = model.noise_rms(front_end, 3)
    for la_noise in (1e-3, 5e-3):
        front_end.la_noise = la_noise
        assert bench.conditions_for(front_end, 3).noise == pytest.approx(math.hypot(pads, la_noise), rel=1e-9)
    front_end.la_noise = None
    with pytest.raises(model.ModelError):
        bench.conditions_for(front_end, 3)


def test_bathtub_waveform_follows_the_stage_by_stage_waveform_of_the_lane_comparison():
    # the tt snapshot on the long channel: PRBS7 repeated through the periodic path against the lane record
    from vintre import lane_model, measure
    if not (bench.ROOT / "build" / "channels" / "long.npz").exists():
        pytest.fail("the long channel is needed (make channels)", pytrace=False)
    front_end = lane_model.load_front_end()
    frequency, s21 = bench.load_channel("long")
    codes = {"eq": 8, "pi": 2, "dac_e": 0}
    lane = bench.model_eye(front_end, frequency, s21, codes)
    bits = np.tile(model.prbs_bits(7, 127), 16)
    wave = model.stage_waveform(front_end, 8, frequency, s21, bits)
    time = np.arange(2 * len(wave.values)) * wave.step
    limited = front_end.limit * np.tanh(np.tile(wave.values, 2) / front_end.limit) + front_end.la_offset
    eyes = []
    for instant in front_end.instants(2):
        instants = instant + np.arange(len(bits) // 2, len(bits) + len(bits) // 2) * model.CLOCK_PERIOD
        eyes.append(measure.eye(time, limited, instants, np.tile(bits, 3), model.UI, stride=2))
    found = min(eyes, key=lambda eye: eye.height)
    assert found.height == pytest.approx(lane.height, rel=0.01)
    assert found.width == pytest.approx(lane.width, abs=0.01 * model.UI)

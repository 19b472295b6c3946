import json
import math

import numpy as np
import pytest
from scipy.special import ndtr

from vintre import lane_model, model
from vintre.lane_model import Codes, LaneModel, Link

GRID = np.arange(4001) * 10e6
FLAT = np.ones(len(GRID), complex)


def flat_front_end(offset=0.0, sensitivity=0.0, highpass=0.0, lsb=2e-3):
    """A front end of gain 1 at every code, no limiting to speak of, and the clock stepping 1/64 of a period."""
    frequency = np.linspace(1e6, 40e9, 400)
    even = np.arange(model.PHASE_CODES) * model.CLOCK_PERIOD / model.PHASE_CODES
    return model.FrontEnd(frequency=frequency, response=np.ones((model.EQ_CODES, len(frequency))),
                          highpass=highpass, limit=100.0, offset=offset, sensitivity=sensitivity, aperture=0.0,
                          dac_lsb=lsb, dac_range=63 * lsb, clock_even=even,
                          clock_odd=(even + model.UI) % model.CLOCK_PERIOD)


def flat_link(**options):
    return Link(flat_front_end(**options), GRID, FLAT, "flat")


# Trim decisions

def test_trim_decision_follows_the_dac_against_the_offset_and_the_la_noise():
    lane = LaneModel(flat_link(), offsets=(23e-3, -31e-3))
    # 12 codes of 2 mV put the even slicer 1 mV above its threshold, one sigma of the LA's noise
    one, zero = lane.noise_ones(0, Codes(pd_ctle3=1, dac_even=12))
    assert one == pytest.approx(ndtr(1.0), abs=1e-6)
    assert zero == pytest.approx(ndtr(-1.0), abs=1e-6)
    one, _ = lane.noise_ones(0, Codes(pd_ctle3=1, dac_even=11))
    assert one == pytest.approx(ndtr(-1.0), abs=1e-6)
    # the odd slicer's threshold is below zero, so it needs negative codes
    one, _ = lane.noise_ones(1, Codes(pd_ctle3=1, dac_odd=-15))
    assert one == pytest.approx(ndtr(1.0), abs=1e-6)


def test_dead_zone_holds_the_last_decision_in_the_trim():
    lane = LaneModel(flat_link(sensitivity=20e-3), offsets=(0.0, 0.0), la_noise=1e-3)
    one, zero = lane.noise_ones(0, Codes(pd_ctle3=1))
    assert one < 1e-12 and zero < 1e-12
    packed = 1 << 25
    lane.last_word = 0xFFFF
    assert {lane.step(packed) for _ in range(40)} == {0xFFFF}


def test_sleep_holds_every_decision():
    lane = LaneModel(flat_link(), offsets=(0.0, 0.0))
    lane.last_word = 0b01 << 14
    assert {lane.step(1 << 24) for _ in range(20)} == {0x5555}


def test_trim_decisions_reach_the_word_on_their_own_phase():
    lane = LaneModel(flat_link(), offsets=(23e-3, -31e-3), seed=3)
    # even well above its threshold, odd well below
    words = [lane.step(1 << 25 | 40 << 10 | (0x40 | 40) << 17) for _ in range(200)]
    assert all(word & 0x5555 == 0x5555 for word in words)
    assert all(word & 0xAAAA == 0 for word in words)


# Data

def test_error_rate_against_the_phase_of_a_flat_channel():
    link = flat_link()
    middle = link.error_rate(0, 16, 0, 0.0)
    edge = link.error_rate(0, 0, 0, 0.0)
    assert middle < 1e-12
    # at the bit's edge the cursor is half the swing and one neighbour as large: wrong half the time
    # when the neighbour differs, one quarter in all
    assert edge == pytest.approx(0.25, abs=0.02)
    # the odd slicer samples one UI later, so 32 codes away
    assert link.error_rate(0, 48, 1, 0.0) == pytest.approx(middle, abs=1e-12)


def test_error_rate_agrees_with_the_statistical_eye():
    link = flat_link()
    for phase in (1, 2, 62, 63):
        conditions = model.Conditions(noise=link.noise(0), jitter=model.JITTER_RMS, limit=100.0)
        expected = model.instant_ber(link.pulse(0), link.instant(phase, 0), conditions)
        found = link.error_rate(0, phase, 0, 0.0)
        assert found == pytest.approx(expected, rel=0.05, abs=1e-15)


def test_threshold_moves_with_the_dac_code():
    link = flat_link()
    swing = link.pulse(0).at(model.UI / 2)
    one, zero = link.ones(0, 16, 0, swing)
    assert one == pytest.approx(0.5, abs=0.01)
    assert zero < 1e-12
    lane = LaneModel(link, offsets=(0.0, 0.0))
    assert lane.thresholds(Codes(dac_even=-40, dac_odd=5)) == pytest.approx((80e-3, -10e-3))


def test_errors_are_drawn_at_the_rate_of_the_eye():
    lane = LaneModel(flat_link(), offsets=(0.0, 0.0), seed=5)
    for _ in range(4000):
        lane.step(0)
    # phase 0 puts both slicers on an edge: a quarter of 64,000 bits
    assert lane.errors == pytest.approx(16000, rel=0.03)


# Coupling

def test_stored_level_decays_with_the_coupling_and_faster_with_settle():
    tau = 200e-9
    link = flat_link(highpass=1 / (2 * math.pi * tau))
    level = link.pulse(0).dc
    for settle, cycles, expected in ((0, 200, math.exp(-1)), (1, 20, math.exp(-20e-9 / (tau * 10 / 210)))):
        lane = LaneModel(link, offsets=(0.0, 0.0))
        lane.set_far_end("high")
        lane.charge()
        assert lane.stored == pytest.approx(level)
        lane.set_far_end("data")
        for _ in range(cycles):
            lane.step(settle << 26)
        assert lane.stored == pytest.approx(expected * level, rel=0.02)


def test_idle_level_charges_the_coupling_with_its_own_sign():
    link = flat_link(highpass=1 / (2 * math.pi * 50e-9))
    lane = LaneModel(link, offsets=(0.0, 0.0))
    lane.set_far_end("low")
    for _ in range(1000):
        lane.step(1 << 24)
    assert lane.stored == pytest.approx(-link.pulse(0).dc, rel=1e-3)


# Phase steps

def test_short_cycles_are_recorded_for_jumps_and_close_steps():
    lane = LaneModel(flat_link())
    lane.watch_phase(0, 62)
    for cycle, phase in ((4, 63), (8, 0), (12, 1)):
        assert not lane.watch_phase(cycle, phase)
    assert lane.short_cycles == []
    assert lane.watch_phase(15, 2)
    assert lane.watch_phase(30, 4)
    assert [(jump.old, jump.new, jump.gap) for jump in lane.short_cycles] == [(1, 2, 3), (2, 4, 15)]


def test_codes_unpack_sign_and_magnitude():
    packed = 9 | 33 << 4 | (0x40 | 15) << 10 | 11 << 17 | 1 << 25
    assert Codes.unpack(packed) == Codes(eq=9, pi=33, dac_even=-15, dac_odd=11, pd_ctle3=1)


# Snapshot

def split_front_end(limits=(0.1, 0.3, 0.15)):
    """The flat front end split at the LA input, with an LA of gain 4 and CTLE stages of gains 0.5, 2 and
    0.5 from the source, each with the same limits at every code."""
    front_end = flat_front_end(offset=1e-3)
    front_end.chain = front_end.response / 4
    stages = np.stack([0.5 * front_end.response[0], front_end.response[0], 0.5 * front_end.response[0]])
    front_end.stages = np.tile(stages, (model.EQ_CODES, 1, 1))
    front_end.stage_limits = np.tile(limits, (model.EQ_CODES, 1))
    front_end.la_noise = 3.3e-3
    front_end.__post_init__()
    return front_end


def test_snapshot_round_trip(tmp_path):
    front_end = split_front_end()
    lane_model.save_front_end(front_end, tmp_path / "snapshot.json", "a test")
    found = lane_model.load_front_end(tmp_path / "snapshot.json")
    assert found.offset == pytest.approx(1e-3)
    assert np.allclose(found.response, front_end.response)
    assert np.allclose(found.chain, front_end.chain) and np.allclose(found.stages, front_end.stages)
    assert np.allclose(found.stage_limits[3], (0.1, 0.3, 0.15))
    assert found.front_limits(3) == pytest.approx((0.2, 0.3, 0.3))
    assert found.la_noise == pytest.approx(3.3e-3)
    assert LaneModel(Link(found, GRID, FLAT, "flat")).la_noise == pytest.approx(3.3e-3)
    assert LaneModel(Link(flat_front_end(), GRID, FLAT, "flat")).la_noise == lane_model.LA_NOISE
    assert "Generated from a test" in json.loads((tmp_path / "snapshot.json").read_text())["generated"]


def test_committed_snapshot_loads():
    front_end = lane_model.load_front_end()
    assert front_end.response.shape[0] == model.EQ_CODES
    assert front_end.dac_lsb > 0


def test_linear_level_goes_back_through_every_stage_s_limit():
    link = Link(split_front_end(), GRID, FLAT, "flat")
    # the LA's limit of 100 V leaves the stages' 0.1, 0.3 and 0.15 V, which are 0.2, 0.3 and 0.3 V at the slicer
    expected = 0.2 * math.atanh(0.3 * math.atanh(0.3 * math.atanh(0.5) / 0.3) / 0.2)
    assert link.linear(0.15, 5) == pytest.approx(expected, rel=1e-4)
    assert link.linear(-0.15, 5) == pytest.approx(-expected, rel=1e-4)


@pytest.mark.parametrize("damage", ["missing", "truncated", "no offset", "short clock", "stages without chain",
                                    "limits without stages", "one chain limit"])
def test_missing_or_garbled_snapshot_fails(tmp_path, damage):
    path = tmp_path / "snapshot.json"
    lane_model.save_front_end(split_front_end(), path, "a test")
    data = json.loads(path.read_text())
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        path.write_text(path.read_text()[:500])
    elif damage == "no offset":
        del data["offset"]
        path.write_text(json.dumps(data))
    elif damage == "stages without chain":
        del data["chain_re"]
        path.write_text(json.dumps(data))
    elif damage == "limits without stages":
        del data["stages_im"]
        path.write_text(json.dumps(data))
    elif damage == "one chain limit":
        data["ctle_limit"] = [0.19] * model.EQ_CODES
        path.write_text(json.dumps(data))
    else:
        data["clock_even"] = data["clock_even"][:10]
        path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        lane_model.load_front_end(path)


def test_eye_adds_the_la_noise_to_the_pads_in_power():
    front_end = flat_front_end()
    pads = model.noise_rms(front_end, 4)
    sigmas = []
    for la_noise in (2e-3, 6e-3):
        front_end.la_noise = la_noise
        sigmas.append(Link(front_end, GRID, FLAT, "flat").eye(4, 0)[2])
    # everything else in the Gaussian is the same, so the squares differ by the LA's alone
    assert sigmas[1] ** 2 - sigmas[0] ** 2 == pytest.approx(np.full(model.PHASE_CODES, 6e-3 ** 2 - 2e-3 ** 2), rel=1e-6)
    assert np.all(sigmas[0] > math.hypot(pads, 2e-3) * (1 - 1e-9))
    assert Link(flat_front_end(), GRID, FLAT, "flat").la_noise == lane_model.LA_NOISE

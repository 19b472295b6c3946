import numpy as np
import pytest

from vintre import eq_search
from vintre.lane_bench import UI

STEP = 20e6
TOP = 1e12
AMPLITUDE = 0.2


def delayed_taps(taps, first=-1):
    """S21 twice a sum of delayed copies, so the pulse response has exactly these taps on its flat top."""
    frequency = np.arange(0, TOP + STEP / 2, STEP)
    delays = (np.arange(len(taps)) + first + 4) * UI
    response = 2 * sum(tap * np.exp(-2j * np.pi * frequency * delay) for tap, delay in zip(taps, delays))
    return frequency, response


# Neighbouring taps never change sign, so a sampling phase on a pulse edge can't open the eye by
# cancelling ISI and the best phase is on the flat top.
@pytest.mark.parametrize("taps", [[0.04, 0.5, 0.1, 0, -0.04, -0.02], [-0.02, -0.04, 0, 0.1, 0.5, 0.04]],
                         ids=["post-cursor heavy", "pre-cursor heavy"])
def test_eye_is_twice_cursor_less_isi(taps):
    first = -taps.index(0.5)
    eye, cursor = eq_search.pulse_eye(*delayed_taps(taps, first), AMPLITUDE)

    # 2 x (0.5 - 0.2) x 0.2 V
    assert cursor == pytest.approx(0.5 * AMPLITUDE, rel=2e-3)
    assert eye == pytest.approx(0.12, rel=2e-3)


def test_isi_counts_by_its_magnitude():
    same_signs, _ = eq_search.pulse_eye(*delayed_taps([0.04, 0.5, 0.1, 0, 0.04, 0.02]), AMPLITUDE)
    mixed_signs, _ = eq_search.pulse_eye(*delayed_taps([0.04, 0.5, 0.1, 0, -0.04, -0.02]), AMPLITUDE)
    assert same_signs == pytest.approx(0.12, rel=2e-3)
    assert mixed_signs == pytest.approx(same_signs, rel=2e-3)


def test_a_larger_tap_wins_the_cursor_in_either_order():
    early, cursor_early = eq_search.pulse_eye(*delayed_taps([0.3, 0.5]), AMPLITUDE)
    late, cursor_late = eq_search.pulse_eye(*delayed_taps([0.5, 0.3]), AMPLITUDE)
    assert cursor_early == pytest.approx(0.1, rel=2e-3) and cursor_late == pytest.approx(0.1, rel=2e-3)
    assert early == pytest.approx(2 * 0.2 * AMPLITUDE, rel=5e-3) and late == pytest.approx(early, rel=5e-3)


def test_uneven_grid_fails():
    frequency, response = delayed_taps([0.5])
    frequency[3] += STEP / 3
    with pytest.raises(ValueError):
        eq_search.pulse_eye(frequency, response, AMPLITUDE)


def test_garbled_or_missing_response_fails(tmp_path):
    garbled = tmp_path / "code0.dat"
    garbled.write_text("frequency real imag\n1e6 0.5\n2e6 0.5\n")
    with pytest.raises(ValueError):
        eq_search.read_response(garbled)
    with pytest.raises(OSError):
        eq_search.read_response(tmp_path / "code1.dat")

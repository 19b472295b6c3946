import numpy as np
import pytest

from vintre import ctle_ac

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
dc_gain_db = -7.19706
gain_8g_db = 11.2501
boost_8g_db = 18.4472
"""


def test_figures_read_from_the_log():
    found = ctle_ac.figures(LOG)
    assert found["boost_8g_db"] == pytest.approx(18.4472)
    assert found["dc_gain_db"] == pytest.approx(-7.19706)


def test_a_missing_figure_fails():
    with pytest.raises(ValueError, match="boost_8g_db"):
        ctle_ac.figures(LOG.replace("boost_8g_db = 18.4472\n", ""))


def test_a_repeated_figure_fails():
    with pytest.raises(ValueError, match="gain_8g_db"):
        ctle_ac.figures(LOG + "gain_8g_db = 3\n")


def test_response_reads_two_columns(tmp_path):
    frequency = np.logspace(6, 10, 200)
    path = tmp_path / "ctle_ac.dat"
    np.savetxt(path, np.column_stack([frequency, 20 * np.log10(frequency / 1e6)]))
    read_frequency, gain = ctle_ac.response(path)
    assert read_frequency[-1] == pytest.approx(1e10)
    assert gain[-1] == pytest.approx(80)


def test_a_garbled_sweep_fails(tmp_path):
    path = tmp_path / "ctle_ac.dat"
    path.write_text("1e6 -7.1 0.3\n" * 150)
    with pytest.raises(ValueError):
        ctle_ac.response(path)

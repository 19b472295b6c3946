import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import lane_timing  # noqa: E402
from vintre.measure import MeasureError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "lane_timing.dat"

# The written case: rx_clk1g at 1 GHz, high for 510 ps, even bits changing 220 ps after a rising
# edge and 210 ps after a falling one, odd bits 290 and 280 ps.
KNOWN = {"high": 510, "low": 490, "even_rise": 220, "even_fall": 210, "odd_rise": 290, "odd_fall": 280}


def columns():
    return lane_timing.read_named_table(CASE)


def test_the_written_case_gives_each_delay_and_half():
    spans = lane_timing.spans(lane_timing.lane_timing(columns(), 0.7))
    assert set(spans) == set(KNOWN)
    for name, value in KNOWN.items():
        assert spans[name] == pytest.approx((value, value), abs=0.01), name


def test_an_inverted_clock_swaps_the_edges_and_halves():
    table = columns()
    table["v(rx_clk1g)"] = 0.7 - table["v(rx_clk1g)"]
    spans = lane_timing.spans(lane_timing.lane_timing(table, 0.7))
    assert spans["high"][0] == pytest.approx(490, abs=0.01)
    assert spans["low"][0] == pytest.approx(510, abs=0.01)
    assert spans["even_rise"][0] == pytest.approx(210, abs=0.01)
    assert spans["odd_fall"][0] == pytest.approx(290, abs=0.01)


def test_changes_before_start_up_do_not_count():
    table = columns()
    early = table["time"] < 1.2e-9
    table["v(rx_data0)"] = np.where(early, 0.7 - table["v(rx_data0)"], table["v(rx_data0)"])
    spans = lane_timing.spans(lane_timing.lane_timing(table, 0.7))
    assert spans["even_rise"] == pytest.approx((220, 220), abs=0.01)


def test_corners_merge_to_the_earliest_and_latest_in_either_order():
    first = {"even_rise": (212.6, 221.9), "high": (511.5, 512.7)}
    second = {"even_rise": (226.4, 231.5), "high": (505.8, 506.7)}
    expected = {"even_rise": (212.6, 231.5), "high": (505.8, 512.7)}
    assert lane_timing.merged({"ss_hot": first, "ff_cold": second}) == expected
    assert lane_timing.merged({"ff_cold": second, "ss_hot": first}) == expected
    with pytest.raises(MeasureError):
        lane_timing.merged({})


def test_a_missing_column_or_a_bank_that_never_changes_fails():
    table = columns()
    del table["v(rx_data5)"]
    with pytest.raises(MeasureError, match="rx_data5"):
        lane_timing.lane_timing(table, 0.7)
    table = columns()
    for bit in (1, 3):
        table[f"v(rx_data{bit})"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="odd"):
        lane_timing.lane_timing(table, 0.7)


def test_a_clock_that_stops_fails():
    table = columns()
    table["v(rx_clk1g)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="edges"):
        lane_timing.lane_timing(table, 0.7)


def test_a_wrong_supply_moves_the_threshold_and_the_figures():
    spans = lane_timing.spans(lane_timing.lane_timing(columns(), 0.735))
    assert spans["even_rise"][0] != pytest.approx(220, abs=0.01)


@pytest.mark.parametrize("edit", [lambda text: text.replace("4.9500000000e-10", "4.95x0000000e-10", 1),
                                  lambda text: text.replace("v(rx_clk1g)", "", 1),
                                  lambda text: "\n".join(text.splitlines()[:-1] + [text.splitlines()[-1][:40]]),
                                  lambda text: text.splitlines()[0] + "\n"])
def test_a_garbled_table_fails(tmp_path, edit):
    broken = tmp_path / "lane.dat"
    broken.write_text(edit(CASE.read_text()))
    with pytest.raises(MeasureError):
        lane_timing.read_named_table(broken)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        lane_timing.read_named_table(tmp_path / "lane.dat")


def test_the_tool_prints_each_corner_and_fails_on_a_missing_one(tmp_path, capsys):
    for corner in ("tt", "ss_hot"):
        folder = tmp_path / corner / "lane"
        folder.mkdir(parents=True)
        (folder / "lane.dat").write_text(CASE.read_text())
    assert lane_timing.main([str(tmp_path), "--corners", "tt", "ss_hot"]) == 0
    printed = capsys.readouterr().out
    assert "all" in printed and "510.0" in printed
    assert lane_timing.main([str(tmp_path), "--corners", "tt", "ff_hot"]) == 1

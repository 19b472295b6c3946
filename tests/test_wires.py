import pytest

from vintre import wires
from vintre.spice import corners

HEAD = "row,where,value,unit,netlist\n"
OFFSET = wires.Row("offset", "offset", "after_mv", ("tt",), "mV", maximum=8)
RETURN_LOSS = wires.Row("return_loss", "term", "rl_db", ("tt",), "dB", minimum=10)


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "".join(line + "\n" for line in lines))
    return path


# margins and verdicts

@pytest.mark.parametrize("nominal, doubled, margin, verdict", [
    (2.1, 3.5, 4.5, "met"),
    (3.5, 2.1, 5.9, "met"),
    (7.0, 8.5, -0.5, "missed"),
    (8.5, 7.0, 1.0, "met"),
])
def test_max_row(nominal, doubled, margin, verdict):
    result = wires.Result(OFFSET, "tt", nominal, doubled)
    assert OFFSET.margin(result.doubled) == pytest.approx(margin)
    assert result.verdict() == verdict


@pytest.mark.parametrize("nominal, doubled, margin, verdict", [
    (13.6, 12.1, 2.1, "met"),
    (12.1, 13.6, 3.6, "met"),
    (10.4, 9.7, -0.3, "missed"),
    (9.7, 10.4, 0.4, "met"),
])
def test_min_row(nominal, doubled, margin, verdict):
    result = wires.Result(RETURN_LOSS, "tt", nominal, doubled)
    assert RETURN_LOSS.margin(result.doubled) == pytest.approx(margin)
    assert result.verdict() == verdict


def test_table_gives_both_margins():
    text = wires.table([wires.Result(RETURN_LOSS, "tt", 13.6, 9.5)])
    assert "| return_loss (dB) | tt | at least 10 | 13.6 | 9.5 | 3.6 | -0.5 | missed |" in text


# nominal figures

def test_nominal_value_is_read(tmp_path):
    path = values_file(tmp_path, ["return_loss,tt,13.597138284,dB,schematic"])
    assert wires.nominal(wires.read_values(path), RETURN_LOSS, "tt", path) == pytest.approx(13.597138284)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(wires.WiresError, match="missing"):
        wires.read_values(tmp_path / "values.csv")


def test_absent_row_fails(tmp_path):
    path = values_file(tmp_path, ["return_loss,ss_hot,11.8,dB,schematic"])
    with pytest.raises(wires.WiresError, match="no return_loss at tt"):
        wires.nominal(wires.read_values(path), RETURN_LOSS, "tt", path)


@pytest.mark.parametrize("value", ["", "nan", "13.6.1", "dB"])
def test_garbled_nominal_fails(tmp_path, value):
    path = values_file(tmp_path, [f"return_loss,tt,{value},dB,schematic"])
    with pytest.raises(wires.WiresError, match="not a number"):
        wires.nominal(wires.read_values(path), RETURN_LOSS, "tt", path)


def test_missing_headroom_log_fails(tmp_path):
    row = wires.Row("headroom", "headroom", "tail_vds_min", ("ss_hot",), "V", minimum=0.1)
    with pytest.raises(wires.WiresError, match="headroom_ss_hot.log is missing"):
        wires.nominal({}, row, "ss_hot", checks=tmp_path)


# doubled figures

def test_garbled_doubled_figure_fails_its_row():
    nominals = {("return_loss", "tt"): 13.6}
    result, = wires.measured([RETURN_LOSS], "tt", "rl_db = 1.2e+01x\n", "", nominals)
    assert result.doubled is None
    assert result.verdict().startswith("failed") and "not a number" in result.verdict()
    result, = wires.measured([RETURN_LOSS], "tt", "rl_db = nan\n", "", nominals)
    assert result.doubled is None


def test_failed_job_fails_every_row_with_its_reason():
    nominals = {("offset", "tt"): 2.1, ("offset_untrimmed", "tt"): 65.9}
    untrimmed = wires.Row("offset_untrimmed", "offset", "before_mv", ("tt",), "mV", stretch=True)
    found = wires.measured([OFFSET, untrimmed], "tt", "before_mv = 60\nafter_mv = 2\n",
                           "offset bench failed: ngspice did not finish", nominals)
    assert [result.verdict() for result in found] == ["failed: offset bench failed: ngspice did not finish"] * 2


def test_headroom_figure_stands_when_the_bench_exits_at_a_low_tail():
    row = wires.Row("headroom", "headroom", "tail_vds_min", ("ss_hot",), "V", minimum=0.1)
    result, = wires.measured([row], "ss_hot", "tail_vds_min = 0.0950\n", "tail VDS below 0.1 V at ss_hot",
                             {("headroom", "ss_hot"): 0.12})
    assert result.verdict() == "missed"


# headers and decks

def test_doubled_header_differs_only_in_cwire():
    corner = corners.corners()["tt"]
    nominal, doubled = corners.header(corner), corners.header(corner, 2)
    assert ".param cwire=1.5e-16" in nominal.split("\n")
    assert ".param cwire=3e-16" in doubled.split("\n")
    assert nominal.replace("1.5e-16", "3e-16") == doubled


def test_wire_check_follows_the_header(tmp_path):
    (tmp_path / "corner.spice").write_text(".param cwire=3e-16\n")
    (tmp_path / "run.sp").write_text("* deck\n.include corner.spice\n")
    assert wires.wire_problems(tmp_path, 3e-16, tmp_path) == []
    assert wires.wire_problems(tmp_path, 1.5e-16, tmp_path)
    (tmp_path / "other.sp").write_text("* deck with no header\n")
    assert wires.wire_problems(tmp_path, 3e-16, tmp_path) == ["other.sp runs with cwire unset"]


def test_wrong_wires_fail_the_row_even_when_headroom_printed_it():
    row = wires.Row("headroom", "headroom", "tail_vds_min", ("ss_hot",), "V", minimum=0.1)
    result, = wires.measured([row], "ss_hot", "tail_vds_min = 0.15\n", "", {("headroom", "ss_hot"): 0.15},
                             "headroom.sp runs with cwire 1.5e-16")
    assert result.verdict() == "failed: headroom.sp runs with cwire 1.5e-16"

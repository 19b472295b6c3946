import re

import pytest

from vintre import fringe, spice, wires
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
    assert OFFSET.margin(result.rerun) == pytest.approx(margin)
    assert result.verdict() == verdict


@pytest.mark.parametrize("nominal, doubled, margin, verdict", [
    (13.6, 12.1, 2.1, "met"),
    (12.1, 13.6, 3.6, "met"),
    (10.4, 9.7, -0.3, "missed"),
    (9.7, 10.4, 0.4, "met"),
])
def test_min_row(nominal, doubled, margin, verdict):
    result = wires.Result(RETURN_LOSS, "tt", nominal, doubled)
    assert RETURN_LOSS.margin(result.rerun) == pytest.approx(margin)
    assert result.verdict() == verdict


def test_table_gives_both_margins():
    text = wires.table([wires.Result(RETURN_LOSS, "tt", 13.6, 9.5)])
    assert "| return_loss (dB) | tt | at least 10 | 13.6 | 9.5 | 3.6 | -0.5 | missed |" in text


def test_fringe_table_names_its_columns():
    text = wires.table([wires.Result(RETURN_LOSS, "ss_hot", 11.86, 11.28)], wires.FRINGE.label)
    assert text.startswith("| Row | Corner | Limit | Nominal | Fringe | Nominal margin | Fringe margin | Fringe verdict |")
    assert "| return_loss (dB) | ss_hot | at least 10 | 11.86 | 11.28 | 1.86 | 1.28 | met |" in text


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
    assert result.rerun is None
    assert result.verdict().startswith("failed") and "not a number" in result.verdict()
    result, = wires.measured([RETURN_LOSS], "tt", "rl_db = nan\n", "", nominals)
    assert result.rerun is None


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


# gate fringe: card copies

CARD = """* two cards in the kit's layout
.model nmos_lvt bsimcmg_va type = 1
+geomod  = 1               cgeomod = 0               tfin    = 6.5e-009
+hfin    = 3.2e-008        deltawcv= 0
* capacitance, cfs = 0 here is a comment
+cfs     = 0               cfd     = 0               cgso    = 1.6e-010
.model pmos_lvt bsimcmg_va type = -1
+geomod  = 1               cgeomod = 0               tfin    = 6e-009
+hfin    = 3e-008          deltawcv= 0
+cfs     = 0               cfd     = 0               cgso    = 1.6e-010
.model nmos_rvt bsimcmg_va type = 1
+geomod  = 1               cgeomod = 0               tfin    = 6.5e-009
+hfin    = 3.2e-008        deltawcv= 0
+cfs     = 0               cfd     = 0               cgso    = 1.6e-010
"""


def test_each_lvt_card_gets_exactly_its_two_fringe_values():
    text = fringe.with_fringe(CARD)
    found = fringe.cards(text)
    # 15.06 aF over 2 x 32 + 6.5 nm of gate on the nmos fin and 2 x 30 + 6 nm on the pmos fin
    assert float(found["nmos_lvt"]["cfs"]) == pytest.approx(2.13617e-10, rel=1e-5)
    assert float(found["pmos_lvt"]["cfs"]) == pytest.approx(2.28182e-10, rel=1e-5)
    for model in fringe.MODELS:
        assert found[model]["cfd"] == found[model]["cfs"]
        assert found[model]["cgso"] == "1.6e-010"
    assert found["nmos_rvt"]["cfs"] == found["nmos_rvt"]["cfd"] == "0"
    changed = [(old, new) for old, new in zip(CARD.split("\n"), text.split("\n")) if old != new]
    assert len(changed) == 2 and all(old.startswith("+cfs") for old, _ in changed)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("cfd     = 0 ", "", 1), "sets cfd 0 times"),
    (lambda text: text.replace("cgso    = 1.6e-010\n.model pmos", "cfs = 0\n.model pmos", 1), "sets cfs 2 times"),
    (lambda text: text.replace("hfin    = 3.2e-008", "hfin    = 3.2e-00x", 1), "not a number"),
    (lambda text: text.replace("cgeomod = 0 ", "cgeomod = 1 ", 1), "cgeomod 1"),
    (lambda text: text.replace(".model pmos_lvt", ".model pmos_hvt", 1), "no card for pmos_lvt"),
])
def test_garbled_card_fails(edit, message):
    with pytest.raises(fringe.FringeError, match=message):
        fringe.with_fringe(edit(CARD))


def test_fringe_headers_include_the_copies_and_keep_cwire(tmp_path):
    headers = fringe.write_headers(tmp_path)
    assert set(headers) == set(corners.corners(crossed=False))
    for name, header in headers.items():
        corner = corners.corners()[name]
        copy = (tmp_path / "models" / f"7nm_{corner['process'].upper()}.pm").resolve()
        text = header.read_text()
        assert f".include {copy}\n" in text and ".param cwire=1.5e-16\n" in text
        assert text.split("\n", 2)[2] == corners.header(corner).split("\n", 1)[1]
        assert fringe.deck_problems(fringe.deck_text(header) + "\nN1 d g s b nmos_lvt l=20n nfin=2\n") == []


# gate fringe: decks

def deck(tmp_path, card_text, device="N1 d g 0 0 nmos_lvt l=20n nfin=3 nf=2"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "card.pm").write_text(card_text)
    (tmp_path / "cells.spice").write_text(f".subckt cell d g\n{device}\n.ends\n")
    (tmp_path / "run.sp").write_text("* deck\n.include card.pm\n.include cells.spice\nxcell d g cell\n"
                                     ".control\nnoise v(d) vin dec 10 1 1e9\n.endc\n.end\n")
    return tmp_path


def test_fringed_deck_passes(tmp_path):
    assert fringe.problems(deck(tmp_path, fringe.with_fringe(CARD))) == []


def test_deck_on_the_kit_card_fails(tmp_path):
    found = fringe.problems(deck(tmp_path, CARD))
    assert found == ["run.sp: nmos_lvt runs with cfs 0 and cfd 0, not 2.136170e-10"]


def test_fringe_of_another_size_fails(tmp_path):
    assert fringe.problems(deck(tmp_path, fringe.with_fringe(CARD, 2 * fringe.PER_FIN)))


@pytest.mark.parametrize("device, message", [
    ("N1 d g 0 0 nmos_lvt l=20n nf=2", "1 devices without nfin, first N1"),
    ("N1 d g 0 l=20n nfin=3", "without four nodes and a model"),
    ("N1 d g 0 0 nmos_slvt l=20n nfin=3", "no card for nmos_slvt"),
])
def test_bad_device_line_fails(tmp_path, device, message):
    found = fringe.problems(deck(tmp_path, fringe.with_fringe(CARD), device))
    assert len(found) == 1 and message in found[0]


def test_missing_include_or_deck_fails(tmp_path):
    folder = deck(tmp_path, fringe.with_fringe(CARD))
    (folder / "card.pm").unlink()
    assert "card.pm, which is missing" in fringe.problems(folder)[0]
    assert fringe.problems(tmp_path / "empty") == ["the job wrote no deck"]


def test_fringe_mode_fails_a_job_whose_deck_lacks_it(tmp_path):
    source = deck(tmp_path / "source", CARD)
    (source / "run.sp").write_text("* deck\n.param cwire=1.5e-16\n" + (source / "run.sp").read_text())
    job = wires.Job("term", "tt", tmp_path / "job", ["cp", "-r", f"{source}/.", str(tmp_path / "job")], {})
    wires.Runner(wires.FRINGE).run(job)
    assert job.returncode == 0 and job.reason.startswith("run.sp: nmos_lvt runs with cfs 0")


# gate fringe: in ngspice

def gate_capacitance(card, folder, shapes):
    """Each device's gate capacitance (F) from its charge over a 0.7 V step, drain and source held."""
    lines = ["* gate charge against nfin and nf", f".include {card}", ".temp 25", "vds d 0 0.35"]
    for index, (nfin, nf) in enumerate(shapes):
        lines += [f"vg{index} g{index} 0 pwl(0 0 100p 0 120p 0.7)",
                  f"N{index} d g{index} 0 0 nmos_lvt l=20n nfin={nfin} nf={nf} {spice.junctions(nfin, nf)}"]
    lines += [".control", "tran 0.1p 400p"]
    lines += [f"meas tran q{index} integ i(vg{index}) from=50p to=350p" for index in range(len(shapes))]
    lines += [f"echo gate{index} = $&q{index}" for index in range(len(shapes))]
    lines += [f"echo {spice.FINISHED}", ".endc", ".end", ""]
    log = spice.run("\n".join(lines), folder, card.stem)
    return [-float(re.search(rf"(?m)^gate{index} = (\S+)", log)[1]) / 0.7 for index in range(len(shapes))]


def test_fringe_follows_nfin_and_nf(tmp_path):
    shapes = [(1, 1), (3, 1), (3, 2), (2, 3)]
    kit = fringe.card_path("tt")
    copy = tmp_path / "fringe.pm"
    copy.write_text(fringe.with_fringe(kit.read_text()))
    bare = gate_capacitance(kit, tmp_path, shapes)
    added = gate_capacitance(copy, tmp_path, shapes)
    for (nfin, nf), before, after in zip(shapes, bare, added):
        assert after - before == pytest.approx(2 * fringe.PER_FIN * nfin * nf, rel=0.01)


def test_fringed_inverter_matches_the_liberty_view(tmp_path):
    card = tmp_path / "fringe.pm"
    card.write_text(fringe.with_fringe(fringe.card_path("tt").read_text()))
    found = dict(line.split(" = ") for line in fringe.calibrate(card, tmp_path))
    assert float(found["inverter_cards_ff"]) == pytest.approx(0.349, abs=0.005)
    assert float(found["inverter_fringe_ff"]) == pytest.approx(0.6199, abs=0.002)


def test_inverter_off_the_liberty_view_fails(tmp_path):
    card = tmp_path / "fringe.pm"
    card.write_text(fringe.with_fringe(fringe.card_path("tt").read_text(), fringe.PER_FIN / 2))
    with pytest.raises(fringe.FringeError, match="off the Liberty view"):
        fringe.calibrate(card, tmp_path)


@pytest.mark.parametrize("log, message", [
    ("rise_charge = -2.44e-16 0.7\n", "no fall charge"),
    ("rise_charge = -2.44e-16 0.7\nfall_charge = 2.44e-16x 0\n", "not a number"),
    ("rise_charge = -2.44e-16 0.7\nfall_charge = 2.44e-16 0.35\n", "output sits at 0.35 V"),
    ("rise_charge = 2.44e-16 0.7\nfall_charge = 2.44e-16 0\n", "out of range"),
])
def test_garbled_inverter_log_fails(log, message):
    with pytest.raises(fringe.FringeError, match=message):
        fringe.inverter_charge(log, 0.7)


def test_inverter_charge_reads_both_edges():
    rise, fall = fringe.inverter_charge("rise_charge = -2.8e-16 0.7\nfall_charge = 1.4e-16 0\n", 0.7)
    assert (rise, fall) == (pytest.approx(0.4e-15), pytest.approx(0.2e-15))


def test_own_rows_of_the_step_bench_are_rerun_and_others_are_not(tmp_path):
    config = tmp_path / "vintre.toml"
    config.write_text('[[spec]]\nname = "step_lost_edges"\nfigure = "step.step_lost_edges"\nmax = 0\n\n'
                      '[[spec]]\nname = "load_early"\nfigure = "lane.load_early_ps"\nmin = 10\nunit = "ps"\n')
    found = {row.name: row for row in wires.rows(config=config)}
    assert found["step_lost_edges"].bench == "step" and found["step_lost_edges"].maximum == 0
    assert found["step_lost_edges"].corners == tuple(corners.corners(crossed=False))
    assert "load_early" not in found and "prbs" in found
    assert wires.command("step", "ss_hot", tmp_path, tmp_path / "h.spice")[-2:] == ["--corner", "ss_hot"]

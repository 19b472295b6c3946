from dataclasses import replace
from pathlib import Path

import pytest

from vintre import floorplan_bench
from vintre.flow_bench import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def plan(name):
    return floorplan_bench.floorplan_report(case(name))


def script():
    return floorplan_bench.pin_script(case("floorplan_pins.tcl"))


def counts(floorplan):
    return (floorplan_bench.off_boundary(floorplan), floorplan_bench.on_supply(floorplan),
            floorplan_bench.misplaced(floorplan, script()))


def reversed_plan(floorplan):
    return replace(floorplan, pins=floorplan.pins[::-1], supplies=floorplan.supplies[::-1])


# report

def test_a_clean_report_reads_whole():
    floorplan = plan("floorplan_check.txt")
    assert floorplan.dbu == 1000
    assert floorplan.die == (0, 0, 20000, 20000)
    assert floorplan.pitches == {"M4": 48, "M5": 48, "M6": 64}
    assert [pin[0] for pin in floorplan.pins] == ["data[0]", "data[1]", "clk"]
    assert len(floorplan.supplies) == 4
    assert floorplan.unplaced == ["reset_n"]
    assert counts(floorplan) == ([], [], [])


@pytest.mark.parametrize("name", ["floorplan_no_supply.txt", "floorplan_garbled.txt"])
def test_a_report_without_supplies_or_with_a_garbled_line_fails(name):
    with pytest.raises(FlowError):
        plan(name)


@pytest.mark.parametrize("drop", ["floorplan_check 1", "dbu 1000", "die 0 0 20000 20000", "end pins"])
def test_a_report_missing_its_header_unit_die_or_end_fails(drop):
    text = "".join(line for line in case("floorplan_check.txt").splitlines(True) if not line.startswith(drop))
    with pytest.raises(FlowError):
        floorplan_bench.floorplan_report(text)


def test_a_report_without_layers_fails():
    text = "".join(line for line in case("floorplan_check.txt").splitlines(True) if not line.startswith("layer"))
    with pytest.raises(FlowError):
        floorplan_bench.floorplan_report(text)


def test_a_cut_report_fails_on_its_count():
    lines = case("floorplan_check.txt").splitlines(True)
    cut = [line for line in lines if not line.startswith("supply VSS")]
    with pytest.raises(FlowError):
        floorplan_bench.floorplan_report("".join(cut))
    with pytest.raises(FlowError):
        floorplan_bench.floorplan_report("".join(lines) + "pin late M5 0 0 24 84\n")


@pytest.mark.parametrize("old, new", [("6480 0 6504 84", "6504 0 6480 84"), ("pin clk M4", "pin clk M12"),
                                      ("dbu 1000", "dbu 0"), ("die 0 0 20000 20000", "die 0 0 0 20000")])
def test_an_inverted_box_an_unknown_layer_or_an_empty_die_fails(old, new):
    with pytest.raises(FlowError):
        floorplan_bench.floorplan_report(case("floorplan_check.txt").replace(old, new))


def test_an_empty_report_fails():
    with pytest.raises(FlowError):
        floorplan_bench.floorplan_report("")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(FlowError):
        floorplan_bench.read_floorplan(tmp_path)


# pins

def test_a_pin_inside_the_die_is_off_the_boundary_in_either_order():
    floorplan = plan("floorplan_off_boundary.txt")
    assert counts(floorplan) == (["clk"], [], ["clk"])
    assert counts(reversed_plan(floorplan)) == (["clk"], [], ["clk"])


def test_a_pin_on_a_vdd_stripe_is_on_a_supply_in_either_order():
    floorplan = plan("floorplan_on_vdd.txt")
    assert counts(floorplan) == (["data[1]"], ["data[1]"], ["data[1]"])
    assert counts(reversed_plan(floorplan)) == (["data[1]"], ["data[1]"], ["data[1]"])


def test_a_pin_that_abuts_a_supply_is_on_it_and_one_a_unit_away_is_not():
    floorplan = plan("floorplan_check.txt")
    text = case("floorplan_check.txt")
    touching = floorplan_bench.floorplan_report(text.replace("M4 2000 9900 18000 9940", "M4 84 9900 18000 9940")
                                                .replace("9900 18000 9940", "9900 18000 9960"))
    clear = floorplan_bench.floorplan_report(text.replace("M4 2000 9900 18000 9940", "M4 85 9900 18000 9960"))
    assert floorplan_bench.on_supply(touching) == ["clk"]
    assert floorplan_bench.on_supply(clear) == []
    assert floorplan_bench.on_supply(floorplan) == []


def test_a_supply_on_another_layer_is_no_short():
    text = case("floorplan_on_vdd.txt").replace("supply VDD M5 6444", "supply VDD M6 6444")
    assert floorplan_bench.on_supply(floorplan_bench.floorplan_report(text)) == []


def test_a_pin_two_tracks_away_is_misplaced_in_either_order():
    floorplan = plan("floorplan_misplaced.txt")
    assert counts(floorplan) == ([], [], ["data[1]"])
    assert counts(reversed_plan(floorplan)) == ([], [], ["data[1]"])


def test_a_pin_within_one_track_is_in_place():
    text = case("floorplan_check.txt").replace("6480 0 6504 84", "6528 0 6552 84")
    assert floorplan_bench.misplaced(floorplan_bench.floorplan_report(text), script()) == []


def test_a_pin_on_another_layer_or_not_placed_is_misplaced():
    text = case("floorplan_check.txt")
    other_layer = floorplan_bench.floorplan_report(text.replace("pin data[0] M5", "pin data[0] M6"))
    assert floorplan_bench.misplaced(other_layer, script()) == ["data[0]"]
    dropped = floorplan_bench.floorplan_report(
        text.replace("pin clk M4 0 9960 84 9984\n", "").replace("end pins 3", "end pins 2"))
    assert floorplan_bench.misplaced(dropped, script()) == ["clk"]


def test_the_pin_script_gives_each_layer_and_location_in_um():
    assert script() == {"data[0]": ("M5", (6.012, 0.0)), "data[1]": ("M5", (6.492, 0.0)),
                        "clk": ("M4", (0.0, 9.972))}


@pytest.mark.parametrize("line", ["set_io_pin_constraint -region bottom:*",
                                  "place_pin -pin_name rst -layer M5 -location {1.x 0}",
                                  "place_pin -pin_name rst -location {1 0}"])
def test_a_pin_script_line_that_cant_be_read_fails(line):
    with pytest.raises(FlowError):
        floorplan_bench.pin_script(case("floorplan_pins.tcl") + line + "\n")


def test_an_empty_pin_script_fails():
    with pytest.raises(FlowError):
        floorplan_bench.pin_script("# no pins\n")


def test_a_pin_script_layer_with_no_pitch_fails():
    wrong = floorplan_bench.pin_script(case("floorplan_pins.tcl").replace("-layer M4", "-layer M3"))
    with pytest.raises(FlowError):
        floorplan_bench.misplaced(plan("floorplan_check.txt"), wrong)


# utilisation

def test_the_utilisation_comes_from_the_power_grid_log():
    assert floorplan_bench.utilisation(case("floorplan_pdn.log")) == 32.0


@pytest.mark.parametrize("old, new", [("32%", "3x%"), ("32%", "0%"), ("Design area", "Design size")])
def test_a_garbled_or_missing_utilisation_fails(old, new):
    with pytest.raises(FlowError):
        floorplan_bench.utilisation(case("floorplan_pdn.log").replace(old, new))


def test_two_utilisation_lines_fail_in_either_order():
    line = "Design area 900 um^2 64% utilization.\n"
    text = case("floorplan_pdn.log")
    with pytest.raises(FlowError):
        floorplan_bench.utilisation(line + text)
    with pytest.raises(FlowError):
        floorplan_bench.utilisation(text + line)

import math
import re
from pathlib import Path

import numpy as np
import pytest

from vintre import offset_bench as bench
from vintre import spice

ROOT = Path(__file__).resolve().parent.parent
ARRAY = ROOT / "tests" / "cases" / "offset_array.spice"
TOP = ["Vvdd vdd 0 0.7", "Vgate gate 0 0.4", "xleft left gate vdd 0 bank", "xright right gate vdd 0 bank"]


def line(offset, lsb, code):
    return offset + lsb * code


# binary search

def test_search_steps_msb_first_with_the_sign_first():
    code, tried = bench.search(lambda code: line(0.050, 0.003, code))
    assert tried == [0, -32, -16, -24, -20, -18, -17]
    assert code == -16


@pytest.mark.parametrize("offset", [0.0913, 0.0371, 0.0012, -0.0004, -0.0288, -0.1402])
def test_search_lands_within_one_lsb_with_the_offset_sign_kept(offset):
    lsb = 0.0031
    code, tried = bench.search(lambda code: line(offset, lsb, code))
    residual = line(offset, lsb, code)
    assert abs(residual) < lsb
    assert (residual > 0) == (offset > 0)
    assert len(tried) == 7 and abs(tried[1]) == 32
    assert all(trial * offset <= 0 for trial in tried)


def test_search_on_a_bent_monotonic_curve():
    curve = lambda code: -0.0637 + 0.003 * code + 2e-7 * code ** 3  # noqa: E731
    code, _ = bench.search(curve)
    assert curve(code) < 0 < curve(code + 1)


def test_a_search_that_steps_the_wrong_way_misses():
    """A DAC wired the other way round runs the search to the end of the range, far from one LSB."""
    code, _ = bench.search(lambda code: line(0.050, -0.003, code))
    assert abs(line(0.050, -0.003, code)) > 0.1


# worst over seeds

def test_worst_takes_the_largest_magnitude_in_both_orders():
    values = [0.004, -0.0071, 0.0065]
    assert bench.worst(values) == (1, -0.0071)
    assert bench.worst(values[::-1]) == (1, -0.0071)
    assert bench.worst(values, key=lambda value: -value) == (1, -0.0071)
    with pytest.raises(bench.MeasureError):
        bench.worst([])


class Result:
    def __init__(self, before, after, lsb, range_, confirmed=True):
        self.before, self.after, self.lsb, self.range, self.confirmed = before, after, lsb, range_, confirmed


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_each_worst_in_both_orders(order):
    results = [Result(0.030, -0.0021, 0.0031, 0.180), Result(-0.061, 0.0009, 0.0029, 0.150),
               Result(0.012, 0.0035, 0.0033, 0.170)][::order]
    found = bench.figures(results)
    assert found["before_mv"] == pytest.approx(61)
    assert found["after_mv"] == pytest.approx(3.5)
    assert found["lsb_mv"] == pytest.approx(3.3)
    assert found["range_mv"] == pytest.approx(150)
    sigma = math.sqrt((0.030 ** 2 + 0.061 ** 2 + 0.012 ** 2) / 3)
    assert found["range_sigma"] == pytest.approx(0.150 / sigma)


def test_dac_figures_take_the_shorter_side():
    points = {-63: (-0.150, 0.5), 0: (0.040, 0.5), 63: (0.250, 0.5)}
    lsb, range_ = bench.dac_figures(points)
    assert lsb == pytest.approx(0.4 / 126)
    assert range_ == pytest.approx(0.190)


# logs

GOOD = "point -63 -0.181 0.562\npoint 0 0.041 0.563\npoint 63 0.226 0.562\n"


def test_points_are_read():
    assert bench.read_points(GOOD, [-63, 0, 63])[0] == (0.041, 0.563)


@pytest.mark.parametrize("log", [GOOD.replace("0.041", "0.04l"), GOOD.replace("point 0 ", "point 0"),
                                 GOOD.replace("point 63", "point 62"), GOOD + "point 0 0.041 0.563\n",
                                 GOOD.replace("0.041", "nan"), GOOD.split("\n", 1)[1], ""])
def test_a_garbled_operating_point_log_fails(log):
    with pytest.raises(bench.MeasureError):
        bench.read_points(log, [-63, 0, 63])


def trip_log(low, high, levels=bench.TRIP_STEPS):
    return "level 0 0.7\n" * levels + f"trip {low} {high}\n"


def test_trip_is_the_middle_of_the_last_bracket():
    assert bench.read_trip(trip_log(-0.0201, -0.0199)) == pytest.approx(-0.020)


@pytest.mark.parametrize("log", [trip_log(-0.15, -0.1497), trip_log(0.01, 0.02), trip_log(-0.02, "x"),
                                 trip_log(-0.0201, -0.0199, levels=3), "trip -0.0201 -0.0199\n"])
def test_a_trip_at_the_edge_or_garbled_fails(log):
    with pytest.raises(bench.MeasureError):
        bench.read_trip(log)


def decision_table(path, bit_level, edges=1):
    time = np.arange(0, 120e-12, 1e-12)
    clock = np.where(time > 35e-12, 0.7, 0.0)
    if edges == 2:
        clock[(time > 60e-12) & (time < 80e-12)] = 0.0
    bit = np.where(time > 80e-12, bit_level, 0.35)
    with open(path, "w") as handle:
        handle.write(" time v(clk0) v(bit_even)\n")
        np.savetxt(handle, np.column_stack([time, clock, bit]))


def test_the_decision_is_read_after_the_evaluation(tmp_path):
    decision_table(tmp_path / "high.dat", 0.7)
    decision_table(tmp_path / "low.dat", 0.0)
    assert bench.read_decision(tmp_path / "high.dat", 0.7) == 1
    assert bench.read_decision(tmp_path / "low.dat", 0.7) == 0


def test_an_unsettled_missing_or_twice_clocked_latch_fails(tmp_path):
    decision_table(tmp_path / "mid.dat", 0.3)
    decision_table(tmp_path / "twice.dat", 0.7, edges=2)
    for name in ("mid.dat", "twice.dat", "missing.dat"):
        with pytest.raises(bench.MeasureError):
            bench.read_decision(tmp_path / name, 0.7)


# flattening and draws

def test_every_arrayed_unit_gets_its_own_draw():
    found = bench.subcircuits(ARRAY.read_text())
    records = bench.flatten(TOP, found)
    lines, draws = bench.write_flat(records, seed=3)
    transistors = [line for line in lines if line.startswith("N_")]
    assert len(transistors) == 8 and len(draws) == 8
    assert len(set(draws.values())) == 8
    assert "xleft.x1[1].n1" in draws and "xright.x1[1].n1" in draws
    assert len({line.split()[0] for line in lines}) == len(lines)
    # each unit keeps its own inner net, and the bank's output is shared by its four units only
    assert len({line.split()[3] for line in transistors}) == 8
    assert {line.split()[1] for line in transistors} == {"left", "right"}
    assert sum("nfin={(4)}" in line for line in transistors) == 2


def test_draws_follow_the_seed_and_the_path_only():
    found = bench.subcircuits(ARRAY.read_text())
    _, first = bench.write_flat(bench.flatten(TOP, found), seed=3)
    _, again = bench.write_flat(bench.flatten(TOP[::-1], found), seed=3)
    _, other = bench.write_flat(bench.flatten(TOP, found), seed=4)
    assert first == again
    assert all(first[path] != other[path] for path in first)


def test_draws_have_the_stated_sigma():
    draws = np.array([bench.threshold_draw(7, f"x{index}.n1") for index in range(4000)])
    assert abs(draws.mean()) < 0.001
    assert draws.std() == pytest.approx(bench.SIGMA_VT, rel=0.05)


def test_a_deck_without_a_seed_draws_nothing():
    found = bench.subcircuits(ARRAY.read_text())
    lines, draws = bench.write_flat(bench.flatten(TOP, found), seed=None)
    assert draws == {} and not any("delvtrand" in line for line in lines)


def test_the_flattener_refuses_what_it_can_not_place():
    with pytest.raises(bench.NetlistError):
        bench.flatten(["xone a b missing"], {})
    with pytest.raises(bench.NetlistError):
        bench.subcircuits(".subckt cell a b\n.param k=2\n.ends\n")
    found = bench.subcircuits(".subckt cell a b\nE1 a 0 b 0 2\n.ends\n")
    with pytest.raises(bench.NetlistError):
        bench.flatten(["xone p q cell"], found)


def test_the_flat_deck_solves_as_the_hierarchical_one(tmp_path):
    folder, header, _, _ = spice.prepare(tmp_path, "tt", netlist=tmp_path / "unused.spice")
    found = bench.subcircuits(ARRAY.read_text())
    lines, _ = bench.write_flat(bench.flatten(TOP, found), seed=3)
    flat = [re.sub(r" delvtrand=\S+", "", line) for line in lines]
    control = [".control", "op", "echo levels $&v(left) $&v(right)", f"echo {spice.FINISHED}", ".endc", ".end"]
    levels = []
    for name, body in (("flat", flat), ("nested", [f".include {ARRAY}", *TOP])):
        log = spice.run("\n".join(["* flattener check", f".include {header}", *body, spice.OPTIONS, *control]) + "\n",
                        folder, name)
        levels.append([float(value) for value in re.search(r"(?m)^levels (\S+) (\S+)", log).groups()])
    assert 0.05 < levels[0][0] < 0.65
    assert levels[0] == pytest.approx(levels[1], abs=1e-6)


CELLS = [ROOT / "build" / "cells" / f"{name}.spice" for name in bench.LEAF_CELLS]


@pytest.fixture
def lane():
    missing = [path.name for path in CELLS if not path.is_file()]
    assert not missing, f"run make netlist first: {missing}"
    text = "".join(path.read_text() for path in CELLS)
    return bench.subcircuits(text + (ROOT / "lane" / "la_dac.spice").read_text() + (ROOT / "lane" / "lane.spice").read_text())


def test_the_phase_is_connected_as_in_the_lane(lane):
    top, phase = bench.phase_top(lane, 0.7)
    words = {line.split()[-1]: line.split() for line in top if line[0] in "xX"}
    assert words["couple"][1:3] == ["vdd", "vdd"]
    assert words["la_dac"][1:3] == words["couple"][3:5]
    assert words["la_dac"][5:12] == ["sign", "d0", "d1", "d2", "d3", "d4", "d5"]
    assert words["strongarm"][1:3] == words["la_dac"][3:5] == [phase["outp"], phase["outn"]]
    assert words["sr_latch"][1:3] == words["strongarm"][5:3:-1]
    assert words["dff"][1] == phase["bit"] == words["sr_latch"][3]
    assert set(words["la_dac"][13:15]) <= set(words["bias"][1:-1])


def device_count(cell, lane):
    """Transistors under one instance of a cell, counted down its hierarchy."""
    lines = lane[cell][2]
    count = sum(1 for line in lines if line[0] in "Nn")
    return count + sum(device_count(line.split()[-1], lane) for line in lines if line[0] in "xX")


def test_every_transistor_of_the_phase_gets_its_own_draw(lane):
    top, _ = bench.phase_top(lane, 0.7)
    lines, draws = bench.write_flat(bench.flatten(top, lane), seed=1)
    transistors = [line for line in lines if line.startswith("N")]
    own = sum(1 for line in top if line[0] in "Nn")
    assert len(transistors) == len(draws) == own + sum(device_count(line.split()[-1], lane) for line in top if line[0] in "xX")
    assert len(set(draws.values())) == len(draws)
    assert all(line.split()[-1].startswith("delvtrand=") for line in transistors)


def test_delvtrand_moves_the_threshold_by_its_value(tmp_path):
    folder, header, _, _ = spice.prepare(tmp_path, "tt", netlist=tmp_path / "unused.spice")
    shift_n, shift_p = bench.threshold_check(header, folder)
    assert 0.008 < shift_n < 0.011 and 0.008 < shift_p < 0.011


# DAC transfer

def pwl_level(line, instant):
    words = line.split("PWL(")[1].rstrip(")").split()
    times, levels = np.array(words[0::2], float), np.array(words[1::2], float)
    return np.interp(instant, times, levels)


def test_the_staircase_holds_each_code_at_the_end_of_its_dwell():
    sources, codes = bench.staircase_sources(0.7)
    assert codes == list(range(-63, 64))
    by_pin = {line.split()[1]: line for line in sources}
    for index in (0, 30, 62, 63, 64, 95, 126):
        instant = (index + 1) * bench.DWELL - bench.PIN_EDGE - 2e-12
        levels = bench.code_levels(codes[index], 0.7)
        assert all(pwl_level(by_pin[name], instant) == pytest.approx(level) for name, level in levels.items())


def transfer_table(path, values, span=None):
    time = np.arange(0, span or len(values) * bench.DWELL + 1e-12, 1e-12)
    index = np.minimum((time // bench.DWELL).astype(int), len(values) - 1)
    outp = 0.5 + np.asarray(values)[index] / 2
    with open(path, "w") as handle:
        handle.write(" time v(p) v(n)\n")
        np.savetxt(handle, np.column_stack([time, outp, 1.0 - outp]))


def test_the_transfer_is_read_at_each_code(tmp_path):
    values = 0.003 * np.arange(-3, 4) + 0.01
    transfer_table(tmp_path / "t.dat", values)
    found = bench.read_transfer(tmp_path / "t.dat", list(range(-3, 4)))
    assert [found[code] for code in range(-3, 4)] == pytest.approx(list(values))
    assert list(bench.steps(found, 0.003)) == pytest.approx([1.0] * 6)


def test_a_short_or_garbled_transfer_fails(tmp_path):
    transfer_table(tmp_path / "short.dat", [0.0, 0.003, 0.006], span=2 * bench.DWELL)
    with pytest.raises(bench.MeasureError):
        bench.read_transfer(tmp_path / "short.dat", [-1, 0, 1])
    (tmp_path / "garbled.dat").write_text(" time v(p) v(n)\n0 0.5 0.5\n1e-12 0.5 x\n")
    with pytest.raises(bench.MeasureError):
        bench.read_transfer(tmp_path / "garbled.dat", [-1, 0, 1])


@pytest.mark.parametrize("order", [1, -1])
def test_transfer_figures_in_both_orders(order):
    draws = [np.array([1.0, 1.3, 0.9]), np.array([1.0, 0.4, 1.1]), np.array([1.6, 1.0, 1.0])][::order]
    found = bench.transfer_figures(draws)
    assert found["dnl_max_lsb"] == pytest.approx(0.6)
    assert found["step_max_lsb"] == pytest.approx(1.6)
    assert found["monotonic"] == 1
    assert bench.transfer_figures(draws + [np.array([1.0, -0.1, 2.1])])["monotonic"] == 0


def test_the_la_output_impedance_is_read():
    resistance, capacitance = bench.read_impedance("point 0 0.01 0.5\nimpedance 0.00346 3.6E-15\n")
    assert resistance == pytest.approx(289.0, rel=1e-3) and capacitance == pytest.approx(3.6e-15)


@pytest.mark.parametrize("log", ["", "impedance -0.00346 3.6E-15\n", "impedance 0.00346 x\n",
                                 "impedance 0.00346 3.6E-15\nimpedance 0.00346 3.6E-15\n"])
def test_a_missing_or_negative_impedance_fails(log):
    with pytest.raises(bench.MeasureError):
        bench.read_impedance(log)


def test_the_settling_check_reads_the_change_between_codes():
    points = {-63: -0.18, -17: -0.023, -16: -0.019, 0: 0.041}
    drifted = {code: value - 0.0004 * (code + 63) / 63 for code, value in points.items()}
    assert bench.settling_error(drifted, points, 0.0033) < 0.01
    unsettled = drifted | {-16: drifted[-16] - 0.0007}
    assert bench.settling_error(unsettled, points, 0.0033) > 0.2
    with pytest.raises(bench.MeasureError):
        bench.settling_error(points, {0: 0.041}, 0.0033)


def test_a_la_dac_with_other_ports_is_refused(lane):
    ports, params, body = lane["la_dac"]
    changed = dict(lane, la_dac=([port.replace("d5", "d6") for port in ports], params, body))
    with pytest.raises(bench.NetlistError):
        bench.phase_lines(changed)


def test_the_latch_starts_holding_a_low_decision(lane):
    _, phase = bench.phase_top(lane, 0.7)
    assert bench.latch_start(phase, 0.7) == [f".ic v({phase['bit']})=0 v({phase['bit_b']})=0.7"]
    assert phase["bit"] != phase["bit_b"]


# starting points

def test_a_ramp_raises_only_the_pins_that_change():
    sources = {line.split()[0]: line.split()[1:] for line in bench.ramp_sources(0, -5, 0.7)}
    assert sources["Vsign"] == ["sign", "0", "0.7"]
    assert sources["Vd0"] == ["d0", "ramp", "0"] and sources["Vd2"] == ["d2", "ramp", "0"]
    assert [name for name, words in sources.items() if words[1] == "ramp"] == ["Vd0", "Vd2"]
    assert sources["Vd1"] == ["d1", "0", "0"] and sources["Vramp"] == ["ramp", "0", "0"]
    held = {line.split()[0]: line.split()[1:] for line in bench.ramp_sources(32, 48, 0.7)}
    assert held["Vd5"] == ["d5", "0", "0.7"] and held["Vd4"] == ["d4", "ramp", "0"]


@pytest.mark.parametrize("start, code", [(63, -63), (-1, 1), (16, 8), (3, 2)])
def test_a_ramp_that_would_lower_a_pin_or_turn_the_sign_is_refused(start, code):
    with pytest.raises(bench.MeasureError):
        bench.ramp_levels(start, code, 0.7)


def test_the_nearest_solved_code_starts_the_ramp():
    solved = {0: {}, 63: {}, -63: {}, 32: {}, 8: {}}
    assert bench.rising_start(48, solved, 0.7) == 32
    assert bench.rising_start(40, solved, 0.7) == 32
    assert bench.rising_start(-16, solved, 0.7) == 0
    assert bench.rising_start(-63, {0: {}, 63: {}}, 0.7) == 0
    assert bench.rising_start(9, solved, 0.7) == 8


def test_nodesets_leave_out_driven_and_foreign_nets():
    records = bench.flatten(TOP, bench.subcircuits(ARRAY.read_text()))
    solution = {"left": 0.31, "right": 0.32, "gate": 0.4, "vdd": 0.7, "elsewhere": 0.1, "xleft_x1_1__mid": 0.02}
    lines = bench.nodesets(solution, records)
    assert lines == [".nodeset v(left)=3.100000000e-01", ".nodeset v(right)=3.200000000e-01",
                     ".nodeset v(xleft_x1_1__mid)=2.000000000e-02"]


RAW = """Title: * check
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\tv(out)\tvoltage
\t2\tv(n1#di)\tvoltage
\t3\ti(v_vvdd)\tcurrent
Values:
 0\t0.000000000000000e+00
\t5.000000000000000e-01
\t1.000000000000000e-08
\t-1.000000000000000e-05
 1\t7.000000000000000e-01
\t6.000000000000000e-01
\t2.000000000000000e-08
\t-2.000000000000000e-05
"""


def test_a_solution_is_read_at_its_last_or_first_point(tmp_path):
    (tmp_path / "good.raw").write_text(RAW)
    assert bench.read_solution(tmp_path / "good.raw") == {"out": 0.6}
    assert bench.read_solution(tmp_path / "good.raw", point=0) == {"out": 0.5}


@pytest.mark.parametrize("text", [RAW.rsplit("\n", 2)[0] + "\n", RAW.replace("6.000000000000000e-01", "nan"),
                                  RAW.replace("Values:", "Numbers:"), ""])
def test_a_short_or_garbled_solution_fails(tmp_path, text):
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(bench.MeasureError):
        bench.read_solution(tmp_path / "bad.raw")


@pytest.mark.parametrize("vdd", [0.665, 0.7, 0.735])
def test_every_ramp_ends_on_its_code(vdd):
    """ngspice leaves out a sweep's last point once the summed steps pass the stop at all."""
    for steps in bench.RAMP_STEPS:
        sweep = next(line for line in bench.ramp_control({"outp": "p", "outn": "n"}, 5, vdd, steps) if line.startswith("dc"))
        stop, step = float(sweep.split()[3]), float(sweep.split()[4])
        level, count = 0.0, 0
        while level + step <= stop:
            level, count = level + step, count + 1
        assert count == steps and level == pytest.approx(vdd, abs=1e-6)

from pathlib import Path

import numpy as np
import pytest

from vintre import measure, spice
from vintre import step_bench as bench

VDD = 0.7
PERIOD = 125e-12
STEP = 0.25e-12


def clock(edges, stop, edge=15e-12, period=PERIOD):
    """A rail-to-rail clock rising at each of edges and falling half a period later, evenly sampled."""
    time = np.arange(0.0, stop, STEP)
    wave = np.zeros_like(time)
    for rise in edges:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - period / 2) / edge + 0.5, 0, 1)
        wave += VDD * (up - down)
    return time, wave


def regular(start, stop, period=PERIOD, shift_at=None, shift=0.0):
    edges = np.arange(start, stop, period)
    if shift_at is not None:
        edges = np.where(edges > shift_at, edges + shift, edges)
    return edges


WINDOWS = [(0.5e-9, 1.5e-9), (3.0e-9, 4.0e-9)]


# edges and periods

def test_a_clock_at_rest_loses_nothing_and_keeps_its_period():
    found = regular(0.1e-9, 4.0e-9)
    assert bench.phase_moves(found, WINDOWS, PERIOD) == [pytest.approx(0.0, abs=1e-15)]
    lost, worst = bench.step_edges(found, WINDOWS, PERIOD, [0.0])
    assert lost == 0
    assert worst == pytest.approx(0.0, abs=1e-15)


def test_a_dropped_edge_counts_one():
    found = regular(0.1e-9, 4.0e-9)
    found = np.delete(found, np.argmin(np.abs(found - 2.1e-9)))
    lost, worst = bench.step_edges(found, WINDOWS, PERIOD, bench.phase_moves(found, WINDOWS, PERIOD))
    assert lost == 1
    assert worst == pytest.approx(PERIOD, rel=1e-6)


def test_a_doubled_edge_counts_one():
    found = np.sort(np.append(regular(0.1e-9, 4.0e-9), 2.16e-9))
    lost, _ = bench.step_edges(found, WINDOWS, PERIOD, bench.phase_moves(found, WINDOWS, PERIOD))
    assert lost == 1


def test_a_doubled_edge_in_a_real_waveform_is_seen():
    rises = list(regular(0.1e-9, 4.0e-9))
    time, wave = clock(rises, 4.2e-9)
    glitch = (time > 2.12e-9) & (time < 2.135e-9)
    wave[glitch] = VDD - wave[glitch]
    found = bench.edges(time, wave, VDD)
    assert len(found) == len(rises) + 1
    lost, _ = bench.step_edges(found, WINDOWS, PERIOD, bench.phase_moves(found, WINDOWS, PERIOD))
    assert lost == 1


def test_a_period_two_ps_long_reads_two_ps():
    found = regular(0.1e-9, 4.0e-9, shift_at=2.0e-9, shift=2e-12)
    found = np.append(found[found < 2.3e-9], found[found >= 2.3e-9] - 2e-12)
    lost, worst = bench.step_edges(found, WINDOWS, PERIOD, bench.phase_moves(found, WINDOWS, PERIOD))
    assert lost == 0
    assert worst == pytest.approx(2e-12, rel=1e-6)


@pytest.mark.parametrize("shift", [1.95e-12, -1.95e-12])
def test_a_legal_step_costs_nothing_in_either_direction(shift):
    found = regular(0.1e-9, 4.0e-9, shift_at=2.0e-9, shift=shift)
    moves = bench.phase_moves(found, WINDOWS, PERIOD)
    assert moves[0] == pytest.approx(shift, rel=1e-6)
    lost, worst = bench.step_edges(found, WINDOWS, PERIOD, moves)
    assert lost == 0
    assert worst == pytest.approx(0.0, abs=1e-16)


def test_a_move_spread_over_periods_costs_nothing():
    found = regular(0.1e-9, 4.0e-9)
    found = np.where(found > 2.0e-9, found + 1e-12, found)
    found = np.where(found > 2.2e-9, found + 1e-12, found)
    moves = bench.phase_moves(found, WINDOWS, PERIOD)
    assert moves[0] == pytest.approx(2e-12, rel=1e-6)
    assert bench.step_edges(found, WINDOWS, PERIOD, moves)[1] == pytest.approx(0.0, abs=1e-16)


@pytest.mark.parametrize("shift", [4e-12, -4e-12])
def test_a_step_against_its_own_move_reads_the_excess(shift):
    """A +2 ps move that first swings 4 ps past its end reads 4 ps, and one that first swings 4 ps back reads 2 ps
    beyond the span from nominal to the move."""
    found = regular(0.1e-9, 4.0e-9)
    found = np.where(found > 2.0e-9, found + 2e-12 + shift, found)
    found = np.where(found > 2.2e-9, found - shift, found)
    lost, worst = bench.step_edges(found, WINDOWS, PERIOD, bench.phase_moves(found, WINDOWS, PERIOD))
    assert lost == 0
    assert worst == pytest.approx(4e-12 if shift > 0 else 2e-12, rel=1e-6)


def test_a_whole_lost_period_is_not_taken_for_a_move():
    found = regular(0.1e-9, 4.0e-9, shift_at=2.0e-9, shift=PERIOD)
    moves = bench.phase_moves(found, WINDOWS, PERIOD)
    assert moves[0] == pytest.approx(0.0, abs=1e-15)
    assert bench.step_edges(found, WINDOWS, PERIOD, moves)[0] == 1


def test_a_clock_still_moving_in_its_window_fails():
    found = regular(0.1e-9, 4.0e-9)
    found = found + np.where(found > 3.2e-9, 30e-12, 0.0)
    with pytest.raises(bench.StepError):
        bench.phase_moves(found, WINDOWS, PERIOD)


def test_a_clock_drifting_within_its_window_fails():
    found = regular(0.1e-9, 4.0e-9)
    found = found + np.where(found > 3.5e-9, 1e-12, 0.0)
    with pytest.raises(bench.StepError):
        bench.phase_moves(found, WINDOWS, PERIOD)


def test_an_empty_window_fails():
    with pytest.raises(bench.StepError):
        bench.step_edges(regular(0.1e-9, 2.0e-9), WINDOWS, PERIOD, [0.0])
    with pytest.raises(bench.StepError):
        bench.step_edges(regular(0.1e-9, 4.0e-9), WINDOWS, PERIOD, [])


# tail, common mode, spacing

def table(columns, stop=4e-9):
    time = np.arange(0.0, stop, STEP)
    return {"time": time} | {f"v({name})": function(time) for name, function in columns.items()}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_lowest_tail_is_found_in_either_order(order):
    found = table({order[0]: lambda t: 0.3 - 0.2 * ((t > 2e-9) & (t < 2.01e-9)),
                   order[1]: lambda t: 0.25 + 0 * t})
    low, unit = bench.tail_minimum(found, ["a", "b"], 0.5e-9)
    assert low == pytest.approx(0.1)
    assert unit == order[0]


def test_a_dip_before_the_settling_time_is_left_out():
    found = table({"a": lambda t: 0.3 - 0.25 * (t < 0.2e-9)})
    assert bench.tail_minimum(found, ["a"], 0.5e-9)[0] == pytest.approx(0.3)


def test_a_missing_tail_fails():
    with pytest.raises(KeyError):
        bench.tail_minimum(table({"a": lambda t: 0 * t}), ["a", "b"], 0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_common_mode_bump_reads_its_height_either_way(sign):
    time = np.arange(0.0, 4e-9, STEP)
    ripple = 0.05 * np.sin(2 * np.pi * time / PERIOD)
    bump = sign * 0.011 * ((time > 2.0e-9) & (time < 2.5e-9))
    found = bench.common_mode_step(time, 0.6 + ripple + bump, 0.6 - ripple + bump, WINDOWS, PERIOD)
    assert found == pytest.approx(0.011, rel=0.02)


def test_a_common_mode_on_an_uneven_record_fails():
    time = np.sort(np.random.default_rng(3).uniform(0, 4e-9, 4000))
    with pytest.raises(bench.StepError):
        bench.common_mode_step(time, 0 * time, 0 * time, WINDOWS, PERIOD)


@pytest.mark.parametrize("offset", [3e-12, -3e-12])
def test_spacing_reads_the_offset_with_its_sign_kept_apart(offset):
    rises = regular(0.1e-9, 3e-9)
    time, early = clock(rises, 3.1e-9)
    _, late = clock(rises + PERIOD / 2 + offset, 3.1e-9)
    assert bench.spacing_error(time, early, late, VDD, 1e-9) == pytest.approx(3e-12, rel=1e-3)


def test_spacing_takes_the_worst_edge():
    rises = regular(0.1e-9, 3e-9)
    late_rises = rises + PERIOD / 2 + np.where(rises > 2e-9, 4.5e-12, 1e-12)
    time, early = clock(rises, 3.1e-9)
    _, late = clock(late_rises, 3.1e-9)
    assert bench.spacing_error(time, early, late, VDD, 1e-9) == pytest.approx(4.5e-12, rel=1e-3)


def test_spacing_with_no_edge_fails():
    time = np.arange(0.0, 3e-9, STEP)
    with pytest.raises(bench.StepError):
        bench.spacing_error(time, 0 * time, 0 * time, VDD, 1e-9)


@pytest.mark.parametrize("values", [[1e-12, 4e-12, 2e-12], [4e-12, 2e-12, 1e-12]])
def test_the_worst_seed_is_taken_in_either_order(values):
    assert bench.worst_of(values) == 4e-12


def test_no_seed_fails():
    with pytest.raises(bench.StepError):
        bench.worst_of([])


# records and netlists

def test_a_missing_record_fails(tmp_path):
    with pytest.raises(bench.StepError):
        bench.read_table(tmp_path / "step.dat", ["clk0"])


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text("time v(clk0) v(clk180)\n0 0.1 0.2\n1e-12 0.1\n")
    with pytest.raises(bench.StepError):
        bench.read_table(path, ["clk0", "clk180"])
    path.write_text("time v(clk0)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(bench.StepError):
        bench.read_table(path, ["clk0", "clk180"])


UNIT = """.subckt pi_unit x y z xb yb zb bias qtail itail vss
NQX qtail x s vss nmos_lvt l=20n nfin=3 nf=4
NQY qtail y q_mid vss nmos_lvt l=20n nfin=3 nf=4
.ends pi_unit
"""
NETLIST = """.subckt pi_unit x y z xb yb zb bias qtail itail vss
.ends
.subckt pi ip in qp qn c0 c1 c2 c3 c4 c5 code_clk outp outn ib vdd vss
xu_1_ h1 vss l1 h1b vdd l1b ib qtail itail vss pi_unit
xu_0_ c4 vss vss c4b vdd vdd ib qtail itail vss pi_unit
Nisa i_ta sign_ib i_tail vss nmos_lvt l=20n nfin=3 nf=12
Nisb i_tb sign_i i_tail vss nmos_lvt l=20n nfin=3 nf=12
Nlone a sign_x b vss nmos_lvt l=20n nfin=3 nf=12
.ends pi
.subckt cml2cmos inp inn outp outn
+ vdd vss
.ends
"""


def test_unit_lines_are_read_from_the_array():
    assert bench.unit_lines(NETLIST) == (["c4", "h1", "l1", "sign_i"], ["c4b", "h1b", "l1b", "sign_ib"])


def test_ports_follow_continuation_lines():
    assert bench.subckt_ports(NETLIST, "cml2cmos") == ["inp", "inn", "outp", "outn", "vdd", "vss"]
    with pytest.raises(bench.StepError):
        bench.subckt_ports(NETLIST, "clkbuf")


def test_an_unwired_pin_fails():
    with pytest.raises(bench.StepError, match="ib"):
        bench.instance("xcml", "cml2cmos", ["inp", "ib"], {"inp": "a"})


def test_gate_fins_count_the_units_and_the_cell():
    assert bench.gate_fins(NETLIST + UNIT, ["h1", "c4", "sign_i"]) == {"h1": 12, "c4": 12, "sign_i": 36}
    with pytest.raises(bench.StepError):
        bench.gate_fins(NETLIST + UNIT, ["l3"])


def test_skew_capacitors_land_inside_pi():
    copy = bench.skewed_netlist(NETLIST, {"h1": 1e-15, "l1": 2e-15})
    body = copy.split(".subckt pi ")[1].split(".ends pi")[0]
    assert "Cskew_h1 h1 vss" in body and "Cskew_l1 l1 vss" in body
    assert copy.count("Cskew_") == 2


def test_every_walk_steps_one_code_at_a_time_across_its_boundary():
    found = bench.walks()
    crossed, within = set(), set()
    for walk in found:
        for before, after in zip(walk.codes[:-1], walk.codes[1:]):
            assert (after - before) % 64 in (1, 63)
            if {before, after} in ({15, 16}, {31, 32}, {47, 48}, {63, 0}):
                crossed.add((before, after, walk.skew))
            else:
                within.add((after - before) % 64)
    assert {(before, after) for before, after, _ in crossed} == {(15, 16), (16, 15), (31, 32), (32, 31), (47, 48),
                                                                 (48, 47), (63, 0), (0, 63)}
    assert {skew for *_, skew in crossed} == {"true", "complement"}
    assert within == {1, 63}
    delays = sorted(walk.delay for walk in found)
    assert len(set(delays)) == bench.DELAY_POINTS
    assert delays[-1] - delays[0] == pytest.approx(PERIOD / 2 * (1 - 1 / bench.DELAY_POINTS))
    assert all(spacing == pytest.approx(bench.SPACING_WORDS * bench.WORD_PERIOD) for walk in found
               for spacing in np.diff(walk.step_times()))
    assert bench.SPACING_WORDS >= 2
    # each walk rests a whole word before its first step, which comes at most a word and the logic's delay
    # after its time, and a spacing after its last
    assert all(walk.step_times()[0] - bench.WORD_PERIOD >= 1e-9 for walk in found)
    assert all(walk.stop() - walk.step_times()[-1] >= bench.WORD_PERIOD + bench.LOGIC_DELAY + walk.spacing
               for walk in found)


def test_walks_step_as_the_sequencer_would_when_asked():
    found = bench.walks(4)
    assert all(spacing == pytest.approx(4 * bench.WORD_PERIOD) for walk in found
               for spacing in np.diff(walk.step_times()))
    assert sum(walk.steps for walk in found) == sum(walk.steps for walk in bench.walks()) == 10


def code_run(tmp_path, times, clock_delay):
    """The bench's code flip-flops alone, clocked by an ideal 1 GHz rx_clk1g rising at clock_delay past each ns."""
    lines = ["* code flops", f"Vclock rx_clk1g 0 PULSE(0 {VDD} {clock_delay:.4e} 20p 20p 480p 1n)"]
    lines += bench.code_sources((15, 16, 15), times, VDD)
    lines += [".tran 1p 6n", ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata bits.dat " + " ".join(f"v(pi{bit})" for bit in range(6)), f"echo {spice.FINISHED}", ".endc",
              ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path, "bits")
    table = bench.read_table(tmp_path / "bits.dat", [f"pi{bit}" for bit in range(6)])
    return {bit: bench.edges(table["time"], table[f"v(pi{bit})"], VDD) for bit in range(6)}, table


@pytest.mark.parametrize("clock_delay", [0.3e-9, 0.0])
def test_code_bits_leave_on_one_rising_edge_with_their_own_lag(tmp_path, clock_delay):
    # the second case changes the inputs exactly on a clock edge, which must still move all six bits on one edge
    rises, table = code_run(tmp_path, [1e-9, 3e-9], clock_delay)
    falls = {bit: measure.crossings(table["time"], table[f"v(pi{bit})"], VDD / 2, rising=False) for bit in range(6)}
    # 15 = 001111 to 16 = 010000: bits 0 to 3 fall and bit 4 rises on one edge, then back 2 ns later
    for bit in range(4):
        assert len(falls[bit]) == 1 and len(rises[bit]) == 1
        assert falls[bit][0] - falls[0][0] == pytest.approx(bench.BIT_SKEW[bit] - bench.BIT_SKEW[0], abs=1e-12)
        assert rises[bit][0] - falls[bit][0] == pytest.approx(2e-9, abs=1e-12)
    assert rises[4][0] - falls[0][0] == pytest.approx(bench.BIT_SKEW[4] - bench.BIT_SKEW[0], abs=1e-12)
    assert len(rises[5]) == 0 and len(falls[5]) == 0
    # the clock crosses vdd/2 10 ps into its edge, and the bits cross vdd/2 the logic's delay after it
    edge = falls[0][0] - bench.LOGIC_DELAY - bench.BIT_SKEW[0] - 10e-12
    assert 0 <= edge - clock_delay - np.round(edge - clock_delay, 9) + 1e-13 < bench.CODE_EDGE
    assert 1e-9 <= edge < 2.1e-9


def test_step_instants_are_the_first_bit_to_move():
    time = np.arange(0, 8e-9, 1e-12)
    walk = bench.Walk((15, 16, 15), 10e-12, "true", "test")
    at = [walk.step_times()[0] + 0.4e-9, walk.step_times()[1] + 0.4e-9]
    table = {"time": time}
    for bit in range(6):
        level = lambda code: VDD * ((code >> bit) & 1)  # noqa: E731
        lag = bench.BIT_SKEW[bit]
        wave = np.full_like(time, level(15))
        wave[time > at[0] + lag] = level(16)
        wave[time > at[1] + lag] = level(15)
        table[f"v(pi{bit})"] = wave
    found = bench.step_instants(time, table, walk, VDD)
    assert found == pytest.approx([value - bench.CODE_EDGE / 2 + min(bench.BIT_SKEW[:5]) for value in at], abs=2e-12)
    table["v(pi4)"] = np.full_like(time, 0.0)
    for bit in range(4):
        table[f"v(pi{bit})"] = np.full_like(time, VDD)
    with pytest.raises(bench.StepError, match="moved no code bit"):
        bench.step_instants(time, table, walk, VDD)


def ramp(time, at, rising, edge=15e-12):
    share = np.clip((time - at) / edge + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


def overlap_table(time, shift=0.0):
    return {"time": time, "v(xpi.h1)": ramp(time, 1e-9, True), "v(xpi.h1b)": ramp(time, 1e-9 - 3e-12 + shift, False),
            "v(xpi.l1)": ramp(time, 1.5e-9, False), "v(xpi.l1b)": ramp(time, 1.5e-9 - 2e-12 + shift, True),
            "v(pi4)": 0 * time, "v(xpi.c4b)": VDD + 0 * time,
            "v(xpi.sign_i)": ramp(time, 0.5e-9, True), "v(xpi.sign_ib)": ramp(time, 0.5e-9 + 4e-12 + shift, False)}


def test_overlap_reads_each_pair_with_its_sign():
    time = np.arange(0.0, 2e-9, STEP)
    found = bench.overlaps(time, overlap_table(time), NETLIST, VDD)
    assert set(found) == {("h1", "rising"), ("l1", "falling"), ("sign_i", "rising")}
    assert found["h1", "rising"] == pytest.approx([-3e-12], abs=0.01e-12)
    assert found["l1", "falling"] == pytest.approx([2e-12], abs=0.01e-12)
    assert found["sign_i", "rising"] == pytest.approx([4e-12], abs=0.01e-12)
    later = bench.overlaps(time, overlap_table(time), NETLIST, VDD, start=0.8e-9)
    assert set(later) == {("h1", "rising"), ("l1", "falling")}


def test_overlap_with_no_switching_pair_is_empty():
    time = np.arange(0.0, 2e-9, STEP)
    found = {"time": time} | {f"v({name})": 0 * time for name in ("xpi.h1", "xpi.h1b", "xpi.l1", "xpi.l1b", "pi4",
                                                                  "xpi.c4b", "xpi.sign_i", "xpi.sign_ib")}
    assert bench.overlaps(time, found, NETLIST, VDD) == {}


@pytest.mark.parametrize("shift", [4.5e-12, -2e-12])
def test_added_skew_reads_the_shift_between_the_runs_in_either_direction(shift):
    """The complements' load lengthens a rising true line's overlap and shortens a falling one's."""
    time = np.arange(0.0, 2e-9, STEP)
    true_runs = bench.overlaps(time, overlap_table(time), NETLIST, VDD)
    complement_runs = bench.overlaps(time, overlap_table(time, 2 * shift), NETLIST, VDD)
    assert bench.added_skew(true_runs, complement_runs) == pytest.approx(shift, abs=0.01e-12)
    assert bench.added_skew(true_runs, {}) is None


def launch_table(change, falls):
    time = np.arange(0.0, 3e-9, STEP)
    found = {"time": time, "v(pi0)": ramp(time, change, True)}
    found |= {f"v(pi{bit})": 0 * time for bit in range(1, 6)}
    code_clock = VDD + 0 * time
    for fall in falls:
        code_clock = np.minimum(code_clock, ramp(time, fall, False) + ramp(time, fall + 0.5e-9, True))
    found["v(code_clk)"] = code_clock
    return time, found


@pytest.mark.parametrize("falls", [(0.6e-9, 1.6e-9), (1.6e-9, 0.6e-9)])
def test_launch_distance_is_the_nearest_sampling_edge(falls):
    walk = bench.Walk((14, 15), 10e-12, "true", "test")
    time, found = launch_table(1.3e-9, sorted(falls))
    assert bench.launch_distance(time, found, walk, VDD, True) == pytest.approx(0.3e-9, abs=0.1e-12)
    assert bench.launch_distance(time, found, walk, VDD, False) is None


def test_launch_distance_fails_on_a_missing_or_extra_change():
    time, found = launch_table(1.3e-9, (0.6e-9, 1.6e-9))
    with pytest.raises(bench.StepError):
        bench.launch_distance(time, found, bench.Walk((14, 16), 10e-12, "true", "test"), VDD, True)
    found["v(code_clk)"] = VDD + 0 * time
    with pytest.raises(bench.StepError):
        bench.launch_distance(time, found, bench.Walk((14, 15), 10e-12, "true", "test"), VDD, True)


def test_each_corner_takes_its_own_boundary_and_delay_and_the_fifth_flips_the_skew():
    locked = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    chosen = [bench.corner_walk(name) for name in locked]
    assert [walk.codes for walk in chosen[:4]] == [(14, 15, 16, 15, 14), (30, 31, 32, 31, 30),
                                                   (46, 47, 48, 47, 46), (62, 63, 0, 63, 62)]
    assert len({walk.delay for walk in chosen[:4]}) == 4
    assert [walk.skew for walk in chosen] == ["true", "complement", "true", "complement", "complement"]
    assert chosen[4].codes == chosen[0].codes and chosen[4].delay == chosen[0].delay
    with pytest.raises(bench.StepError):
        bench.corner_walk("no_such_corner")



@pytest.mark.parametrize("current, running", [(-11.0e-6, True), (2e-9, False)])
def test_the_seeds_reference_must_come_from_a_running_bias(tmp_path, monkeypatch, current, running):
    def simulate(text, folder, name):
        assert "Vsense ib_pi ib_pi_diode 0" in text and bench.REFERENCE_OPERATING_POINT in text
        (Path(folder) / f"{name}.dat").write_text(f"time i(vsense)\n0 {current:.6e}\n2e-12 {current:.6e}\n")
        return "log", 1.0

    monkeypatch.setattr(spice, "simulate", simulate)
    if running:
        assert bench.reference_current(tmp_path, "header.spice", "cells.spice", VDD) == pytest.approx(abs(current))
    else:
        with pytest.raises(bench.StepError, match="not a running bias"):
            bench.reference_current(tmp_path, "header.spice", "cells.spice", VDD)

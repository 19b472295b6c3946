import gzip
import subprocess
from pathlib import Path

import pytest

from vintre import flow_bench

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# timing

def test_each_corner_gives_its_setup_and_hold_slack():
    assert flow_bench.corner_slack(case("flow_sta_wc.log")) == (21.375, 48.12)
    assert flow_bench.corner_slack(case("flow_sta_bc.log")) == (402.9, -6.25)


def test_the_worst_corner_is_taken_with_its_sign():
    wc = flow_bench.corner_slack(case("flow_sta_wc.log"))
    bc = flow_bench.corner_slack(case("flow_sta_bc.log"))
    assert flow_bench.worst([wc[0], bc[0]]) == 21.375
    assert flow_bench.worst([bc[0], wc[0]]) == 21.375
    assert flow_bench.worst([wc[1], bc[1]]) == -6.25
    assert flow_bench.worst([bc[1], wc[1]]) == -6.25


def test_no_corner_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst([])


@pytest.mark.parametrize("name", ["flow_sta_ns.log", "flow_sta_no_hold.log", "flow_sta_unconstrained.log"])
def test_a_log_in_ns_a_missing_slack_or_no_timed_path_fails(name):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slack(case(name))


def test_a_slack_that_is_not_a_number_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slack(case("flow_sta_wc.log").replace("48.120", "4x.120"))


# routing

def test_router_report_and_log_count_the_same_violations():
    assert flow_bench.drc_report_violations(case("flow_route_drc.rpt")) == 3
    assert flow_bench.router_log_violations(case("flow_route.log")) == 3
    assert flow_bench.antenna_violations(case("flow_route.log")) == 2


def test_an_empty_router_report_counts_none():
    assert flow_bench.drc_report_violations("") == 0


def test_a_router_log_without_counts_fails():
    text = "".join(line for line in case("flow_route.log").splitlines(True) if "violations" not in line)
    with pytest.raises(flow_bench.FlowError):
        flow_bench.router_log_violations(text)
    with pytest.raises(flow_bench.FlowError):
        flow_bench.antenna_violations(text)


# synthesis

def test_a_mapped_netlist_counts_its_cells_and_has_none_unmapped():
    counts = flow_bench.netlist_cells(case("flow_synth.v"))
    assert counts == {"DFFLQx4_ASAP7_75t_R": 1, "DFFASRHQNx1_ASAP7_75t_R": 2, "INVx1_ASAP7_75t_R": 1,
                      "TIEHIx1_ASAP7_75t_R": 1}
    library = flow_bench.liberty_cells([CASES / "flow_cells.lib"])
    assert flow_bench.unmapped_cells(counts, library) == []


def test_an_internal_flop_left_by_synthesis_is_unmapped(tmp_path):
    packed = tmp_path / "cells.lib.gz"
    with gzip.open(packed, "wt") as stream:
        stream.write(case("flow_cells.lib"))
    library = flow_bench.liberty_cells([packed])
    counts = flow_bench.netlist_cells(case("flow_synth_unmapped.v"))
    assert flow_bench.unmapped_cells(counts, library) == ["$_DFFSR_NNN_"]


def test_a_netlist_without_a_module_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.netlist_cells(case("flow_synth.v").replace("endmodule", ""))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read(tmp_path / "5_route_drc.rpt")


def test_a_failed_flow_names_its_first_error(tmp_path, monkeypatch):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(home))

    def stopped(command, stdout, stderr):
        stdout.write("[INFO GPL-0001] placing\n[ERROR GPL-0301] Utilization 104.2% exceeds 100%.\n[ERROR STA-0001] later\n")
        return subprocess.CompletedProcess(command, 2)

    monkeypatch.setattr(flow_bench.subprocess, "run", stopped)
    with pytest.raises(flow_bench.FlowError, match=r"exit code 2 at \[ERROR GPL-0301\] Utilization"):
        flow_bench.run_flow(tmp_path)



# partial timing

def test_a_fully_checked_corner_has_no_gap_and_its_dangling_drivers_do_not_count():
    counts = flow_bench.corner_checks(case("flow_sta_checked.log"))
    assert counts == {"unlinked": 0, "unannotated": 0, "unconstrained": 0}
    assert flow_bench.partial_timing(counts) is None


@pytest.mark.parametrize("name, gap", [("flow_sta_unlinked.log", "1 unlinked"),
                                       ("flow_sta_unannotated.log", "1 unannotated"),
                                       ("flow_sta_unconstrained_endpoints.log", "6 unconstrained")])
def test_each_kind_of_partial_timing_is_named(name, gap):
    assert flow_bench.partial_timing(flow_bench.corner_checks(case(name))) == gap


@pytest.mark.parametrize("name", ["flow_sta_unlinked.log", "flow_sta_unannotated.log",
                                  "flow_sta_unconstrained_endpoints.log"])
def test_a_partial_corner_stops_the_bench(tmp_path, monkeypatch, name):
    (tmp_path / "6_final.odb").write_text("")
    (tmp_path / "6_final.spef").write_text("")
    monkeypatch.setattr(flow_bench, "flow_variable", lambda work, variable: ["cells.lib"])

    def timed(command, stdout, stderr, env):
        stdout.write(case(name))
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(flow_bench.subprocess, "run", timed)
    with pytest.raises(flow_bench.FlowError, match="partial"):
        flow_bench.time_corner(tmp_path, tmp_path, "wc")


def test_a_count_that_disagrees_with_its_list_or_warning_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_checks(case("flow_sta_unlinked.log").replace("check unlinked 1", "check unlinked 0"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_checks(case("flow_sta_unannotated.log").replace("check unannotated 1", "check unannotated 0"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_checks(case("flow_sta_unconstrained_endpoints.log").replace("check unconstrained 6",
                                                                                      "check unconstrained 0"))


@pytest.mark.parametrize("line", ["check unlinked 0", "check unannotated 0", "check unconstrained 0"])
def test_a_missing_or_garbled_count_fails(line):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_checks(case("flow_sta_checked.log").replace(line + "\n", ""))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_checks(case("flow_sta_checked.log").replace(line, line[:-1] + "x"))


# pi_code arrival

def test_pi_code_spread_takes_the_latest_less_the_earliest_bit():
    late, early = flow_bench.pi_arrivals(case("flow_sta_checked.log"))
    assert late[4] == 353.645 and early[5] == 277.683
    spread, window = flow_bench.pi_spread(late, early)
    assert spread == pytest.approx(353.645 - 345.514)
    assert window == pytest.approx(353.645 - 277.683)
    assert flow_bench.pi_spread(late[::-1], early[::-1]) == (spread, window)


def test_a_missing_repeated_or_garbled_pi_code_arrival_fails():
    text = case("flow_sta_checked.log")
    for broken in (text.replace("pi_code 3 min arrival 281.197\n", ""),
                   text.replace("pi_code 3 min arrival 281.197\n", "pi_code 3 min arrival 281.197\n" * 2),
                   text.replace("281.197", "28x.197"),
                   text + "pi_code 6 max arrival 300.000\n"):
        with pytest.raises(flow_bench.FlowError):
            flow_bench.pi_arrivals(broken)

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import flow  # noqa: E402


def text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Slack

def test_slack_in_ps_reads_as_ns():
    setup, hold = flow.corner_slacks(text("flow_timing_slow.txt"))
    assert setup == pytest.approx(0.111673, abs=1e-6)
    assert hold == pytest.approx(0.055908, abs=1e-6)


def test_slack_in_ns_is_not_scaled():
    setup, hold = flow.corner_slacks(text("flow_timing_ns.txt"))
    assert setup == pytest.approx(111.673, abs=1e-3)
    assert hold == pytest.approx(55.908, abs=1e-3)


def test_violated_slack_keeps_its_sign():
    setup, hold = flow.corner_slacks(text("flow_timing_fast.txt"))
    assert setup == pytest.approx(1.50221, abs=1e-6)
    assert hold == pytest.approx(-0.0124, abs=1e-6)


def test_worst_of_two_corners_in_both_orders():
    slow = flow.corner_slacks(text("flow_timing_slow.txt"))
    fast = flow.corner_slacks(text("flow_timing_fast.txt"))
    for slacks in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup, hold = flow.worst_over_corners(slacks)
        assert setup == pytest.approx(0.111673, abs=1e-6)
        assert hold == pytest.approx(-0.0124, abs=1e-6)


def test_no_corner_fails():
    with pytest.raises(flow.BenchError):
        flow.worst_over_corners({})


def test_report_without_paths_fails():
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(text("flow_timing_no_paths.txt"))


def test_cut_report_fails():
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(text("flow_timing_cut.txt"))


def test_report_without_units_fails():
    report = "\n".join(line for line in text("flow_timing_slow.txt").splitlines() if "time 1ps" not in line)
    with pytest.raises(flow.BenchError):
        flow.corner_slacks(report)


def test_unparsed_or_unbounded_slack_fails():
    report = text("flow_timing_slow.txt")
    for bad in ("worst slack max --", "worst slack max INF", "worst slack max 1e+30"):
        with pytest.raises(flow.BenchError):
            flow.worst_slack_ns(report.replace("worst slack max 111.673", bad), "max")
    with pytest.raises(flow.BenchError):
        flow.worst_slack_ns(report.replace("worst slack min 55.908\n", ""), "min")


# Cells

def test_cell_count_and_area():
    assert flow.cell_figures(text("flow_timing_slow.txt")) == (4040, pytest.approx(500.838))
    with pytest.raises(flow.BenchError):
        flow.cell_figures(text("flow_timing_no_paths.txt"))
    with pytest.raises(flow.BenchError):
        flow.cell_figures(text("flow_timing_cut.txt"))


# Router

def test_violations_come_from_the_last_iteration():
    assert flow.route_violations(text("flow_route.txt")) == 0
    assert flow.route_violations(text("flow_route_left.txt")) == 3


def test_unfinished_or_silent_router_fails():
    with pytest.raises(flow.BenchError):
        flow.route_violations(text("flow_route_unfinished.txt"))
    with pytest.raises(flow.BenchError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# Power

def test_power_in_watts_reads_as_microwatts():
    assert flow.total_power_uw(text("flow_power_typical.txt")) == pytest.approx(353.094, abs=1e-3)


def test_cut_or_unitless_power_report_fails():
    with pytest.raises(flow.BenchError):
        flow.total_power_uw(text("flow_power_cut.txt"))
    with pytest.raises(flow.BenchError):
        flow.total_power_uw(text("flow_power_typical.txt").replace(" (Watts)", ""))


# Constraint check

CHECK_CLEAN = """ time 1ps
logic_check_setup begin
Warning: There is 1 input port missing set_input_delay.
  rst_n
logic_check_setup end
Startpoint: reset_sync.rst_sync_n$_DFF_PN0_
"""

CHECK_ONE = """logic_check_setup begin
Warning: There is 1 input port missing set_input_delay.
  rst_n
Warning: There is 1 unconstrained endpoint.
  input_sync.first[0]$_DFF_PN0_/D
logic_check_setup end
"""

CHECK_TWO = """logic_check_setup begin
Warning: There are 2 unconstrained endpoints.
  gear
  icode[4]
Warning: There are 3 unclocked register/latch pins.
  a/CLK
  b/CLK
  c/CLK
logic_check_setup end
"""


def test_clean_check_lists_no_endpoint():
    assert flow.unconstrained_endpoints(CHECK_CLEAN) == []
    assert flow.unconstrained_endpoints("logic_check_setup begin\nlogic_check_setup end\n") == []


def test_unconstrained_endpoints_are_listed():
    assert flow.unconstrained_endpoints(CHECK_ONE) == ["input_sync.first[0]$_DFF_PN0_/D"]
    assert flow.unconstrained_endpoints(CHECK_TWO) == ["gear", "icode[4]"]


def test_missing_or_doubled_check_section_fails():
    with pytest.raises(flow.BenchError):
        flow.unconstrained_endpoints(text("flow_timing_slow.txt"))
    with pytest.raises(flow.BenchError):
        flow.unconstrained_endpoints(CHECK_CLEAN.replace("logic_check_setup end\n", ""))
    with pytest.raises(flow.BenchError):
        flow.unconstrained_endpoints(CHECK_CLEAN + CHECK_CLEAN)


def test_endpoint_count_against_its_list():
    with pytest.raises(flow.BenchError):
        flow.unconstrained_endpoints(CHECK_TWO.replace("  icode[4]\n", ""))


def test_one_unconstrained_endpoint_fails_the_bench(monkeypatch, tmp_path, capsys):
    report = CHECK_ONE + text("flow_timing_slow.txt")
    calls = []

    def fake_openroad(folder, name, results, libraries, kind):
        calls.append(name)
        return text("flow_power_typical.txt") if kind == "power" else report

    def fake_flow(work):
        logs = tmp_path / "logs"
        logs.mkdir(exist_ok=True)
        (logs / "5_2_route.log").write_text(text("flow_route.txt"))
        return str(tmp_path), str(logs)

    monkeypatch.setattr(flow, "run_flow", fake_flow)
    monkeypatch.setattr(flow, "openroad", fake_openroad)
    monkeypatch.setattr(flow, "make_variable", lambda name, work: ["lib"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(flow.BenchError):
        flow.main()
    assert "unconstrained_endpoints = 1" in capsys.readouterr().out

    report = CHECK_CLEAN + text("flow_timing_slow.txt")
    flow.main()
    out = capsys.readouterr().out
    assert "unconstrained_endpoints = 0" in out and "setup_slack_ns = 0.111673" in out
    assert calls.count("power_typical") == 2


# Flow threads

def test_flow_threads_follow_the_affinity(monkeypatch, tmp_path):
    seen = []

    def fake_run(command, stdout, stderr, env):
        seen.append(env["NUM_CORES"])
        base = os.path.join(command[1], "{}", flow.PLATFORM, flow.DESIGN, "base")
        for kind, name in (("results", "6_final.odb"), ("results", "6_final.spef"), ("logs", "5_2_route.log"),
                           ("reports", "5_route_drc.rpt")):
            os.makedirs(base.format(kind), exist_ok=True)
            open(os.path.join(base.format(kind), name), "w").close()
        return flow.subprocess.CompletedProcess(command, 0)

    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setattr(flow.subprocess, "run", fake_run)
    for cores, threads in ((range(2), "2"), (range(8), "4"), (range(1), "1")):
        monkeypatch.setattr(flow.spicerun.os, "sched_getaffinity", lambda pid, cores=cores: set(cores))
        flow.run_flow(str(tmp_path / "work"))
        assert seen[-1] == threads


def test_flow_without_its_results_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setattr(flow.subprocess, "run", lambda command, **kwargs: flow.subprocess.CompletedProcess(command, 0))
    with pytest.raises(flow.BenchError):
        flow.run_flow(str(tmp_path / "work"))


# Flow stopped after CTS

def test_stop_file_reads_seconds_as_ns():
    assert flow.unreachable_setup_ns("worst_setup_slack_s -1.397396e-09\n") == pytest.approx(-1.397396, abs=1e-6)
    assert flow.unreachable_setup_ns("worst_setup_slack_s -2.5e-12") == pytest.approx(-0.0025, abs=1e-9)


def test_garbled_or_non_negative_stop_file_fails():
    for bad in ("", "worst_setup_slack_s", "worst_setup_slack_s --", "worst_setup_slack_ps -1397.4",
                "worst_setup_slack_s 4.6e-11", "worst_setup_slack_s 0"):
        with pytest.raises(flow.BenchError):
            flow.unreachable_setup_ns(bad)


def fake_stopped_flow(monkeypatch, tmp_path, stop_text):
    def fake_run(command, stdout, stderr, env):
        results = os.path.join(command[1], "results", flow.PLATFORM, flow.DESIGN, "base")
        os.makedirs(results, exist_ok=True)
        if stop_text is not None:
            with open(os.path.join(results, "4_setup_unreachable.txt"), "w") as handle:
                handle.write(stop_text)
        return flow.subprocess.CompletedProcess(command, 1)

    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setattr(flow.subprocess, "run", fake_run)


def test_stopped_flow_reports_its_setup_slack_and_fails(monkeypatch, tmp_path, capsys):
    fake_stopped_flow(monkeypatch, tmp_path, "worst_setup_slack_s -1.397396e-09\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    flow.main()
    out = capsys.readouterr().out
    assert "setup_slack_ns = -1.3974" in out
    for name in ("hold_slack_ns", "route_violations", "cells", "power_uw", "unconstrained_endpoints"):
        assert name not in out


def test_stop_file_with_a_met_slack_fails_the_bench(monkeypatch, tmp_path, capsys):
    fake_stopped_flow(monkeypatch, tmp_path, "worst_setup_slack_s 4.676726e-11\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(flow.BenchError):
        flow.main()
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_failed_flow_without_stop_file_reports_nothing(monkeypatch, tmp_path, capsys):
    fake_stopped_flow(monkeypatch, tmp_path, None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(flow.BenchError) as failure:
        flow.main()
    assert not isinstance(failure.value, flow.SetupUnreachable)
    assert "setup_slack_ns" not in capsys.readouterr().out

import os
import subprocess
import sys

import numpy as np
import pytest

import spicerun
from spicerun import SimulationError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

CLEAN_LOG = """
Note: No compatibility mode selected!


Circuit: lock_error_bench

Warning: Model issue on line 99 :
  .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping

No. of Data Rows : 2056
ngspice-45 done
"""

RC_BODY = """vin a 0 pulse(0 {vdd} 0.1n 10p 10p 0.4n 1n)
r1 a b 1k
c1 b 0 0.1p
.tran 1p 2n
"""


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture
def bench_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text("* corner\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv("QUADCLOCK_RUN_CACHE", raising=False)
    return tmp_path


# numbers

@pytest.mark.parametrize(
    "text, value",
    [
        ("3", 3.0),
        ("-2.5e-3", -2.5e-3),
        (".5", 0.5),
        ("20n", 20e-9),
        ("20ns", 20e-9),
        ("1.5meg", 1.5e6),
        ("10MEG", 10e6),
        ("1M", 1e-3),
        ("2k", 2e3),
        ("1g", 1e9),
        ("4u", 4e-6),
        ("5p", 5e-12),
        ("100f", 100e-15),
        ("1e-9s", 1e-9),
        ("0.7", 0.7),
    ],
)
def test_parse_spice_number(text, value):
    assert spicerun.parse_spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "{tstop}", "1..2", "nan", "inf", "n20", "1e"])
def test_parse_spice_number_rejects_garbage(text):
    with pytest.raises(SimulationError):
        spicerun.parse_spice_number(text)


# wrdata files

def test_read_wrdata():
    waves = spicerun.read_wrdata(case("wrdata_good.dat"))
    assert waves.names == ["v(xdut.p0)", "V(Y)", "i(vsup)"]
    assert np.array_equal(waves.time, [0.0, 1e-12, 2.5e-12, 4e-12])
    assert np.array_equal(waves["v(xdut.p0)"], [0.0, 0.35, 0.7, 0.7])
    assert np.array_equal(waves["v(y)"], [0.7, 0.65, 0.1, 0.0])
    assert np.array_equal(waves["I(VSUP)"], [-1e-3, -2e-3, -1.5e-3, -1e-3])
    assert "v(Y)" in waves and "v(z)" not in waves


def test_missing_probe_fails():
    waves = spicerun.read_wrdata(case("wrdata_good.dat"))
    with pytest.raises(SimulationError, match="v\\(nosuch\\)"):
        waves["v(nosuch)"]


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_short_line.dat", ":4: 3 columns"),
        ("wrdata_not_number.dat", ":3: not a number"),
        ("wrdata_nan.dat", ":3: not a finite"),
        ("wrdata_no_header.dat", ":1: expected a header"),
        ("wrdata_header_only.dat", "no data rows"),
        ("wrdata_empty.dat", "empty file"),
        ("wrdata_missing.dat", "cannot read"),
    ],
)
def test_garbled_wrdata_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        spicerun.read_wrdata(case(name))


# log and deck checks

def test_clean_log_passes():
    spicerun.check_log(CLEAN_LOG)


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector nosuch",
        "Error: Transient op failed, timestep too small",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
        "tran simulation(s) aborted",
        "stdin:12: error: unknown subckt",
        "Fatal error: out of memory",
        "Unable to open file cells.spice",
        "Too few parameters for subcircuit type \"invx1\"",
        "Too many parameters for subcircuit type \"invx1\"",
        "  in term: no such vector v(q)",
    ],
)
def test_log_failures_are_caught(line):
    text = CLEAN_LOG.replace("No. of Data Rows", line + "\nNo. of Data Rows")
    with pytest.raises(SimulationError, match="run.log:\\d+: "):
        spicerun.check_log(text, "run.log")


@pytest.mark.parametrize(
    "body, control, stop",
    [
        (".tran 1p 20n\n", "", 20e-9),
        ("* .tran 1p 5n\n.TRAN 1p 20ns 0 1p uic\n", "", 20e-9),
        (".tran 1p 20n $ long run\n", "", 20e-9),
        (".tran 1p 20n\n", "tran 1p 5n\n", 5e-9),
        ("r1 a 0 1k\n", "", None),
    ],
)
def test_transient_stop(body, control, stop):
    assert spicerun.transient_stop(body, control) == stop


@pytest.mark.parametrize("body", [".tran 1p {tstop}\n", ".tran 1p\n", ".tran 1p 2n\n.tran 1p 4n\n"])
def test_transient_stop_unreadable_fails(body):
    with pytest.raises(SimulationError):
        spicerun.transient_stop(body)


# environment

def test_run_without_header_fails(bench_environment, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        spicerun.run("rc", RC_BODY, ["v(b)"])


def test_run_without_folder_fails(bench_environment, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SimulationError, match="SIGNOFF_DIR"):
        spicerun.run("rc", RC_BODY, ["v(b)"])


def test_run_without_stop_time_fails(bench_environment):
    with pytest.raises(SimulationError, match="stop"):
        spicerun.run("rc", RC_BODY.replace(".tran 1p 2n", ""), ["v(b)"])


def test_run_without_ngspice_fails(bench_environment, monkeypatch):
    monkeypatch.setenv("PATH", str(bench_environment))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        spicerun.run("rc", RC_BODY, ["v(b)"])


def test_corner(monkeypatch):
    values = {"CORNER": "ss", "VDD": "0.63", "TEMP": "-40", "RES_FACTOR": "1.1", "CAP_FACTOR": "0.9", "WIRE_CAP": "1.5e-16"}
    for key, value in values.items():
        monkeypatch.setenv("SIGNOFF_" + key, value)
    assert spicerun.corner() == {
        "name": "ss",
        "vdd": 0.63,
        "temp": -40.0,
        "res_factor": 1.1,
        "cap_factor": 0.9,
        "wire_cap": 1.5e-16,
    }
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(SimulationError, match="SIGNOFF_TEMP"):
        spicerun.corner()
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.delenv("SIGNOFF_WIRE_CAP")
    with pytest.raises(SimulationError, match="SIGNOFF_WIRE_CAP"):
        spicerun.corner()


def test_process_is_read_and_must_be_set(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    assert spicerun.process() == "ff"
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(SimulationError, match="SIGNOFF_PROCESS"):
        spicerun.process()


def test_project_file():
    assert spicerun.project_file("benches/spicerun.py") == os.path.abspath(spicerun.__file__)
    with pytest.raises(SimulationError):
        spicerun.project_file("benches/no_such_file.py")


# small ngspice runs

def test_run_rc_step(bench_environment):
    waves = spicerun.run("rc", RC_BODY, ["v(a)", "V(B)"])
    folder = bench_environment / "run"
    deck = (folder / "rc.sp").read_text().splitlines()
    assert deck[1] == f'.include "{bench_environment / "header.sp"}"'
    assert deck[-7:] == ["set wr_singlescale", "set wr_vecnames", "run", "wrdata rc.dat v(a) V(B)", "quit", ".endc", ".end"]
    assert waves.time[-1] == pytest.approx(2e-9)

    # The step reaches 1 - 1/e of vdd one time constant (100 ps) after it.
    b = np.interp(0.1e-9 + 5e-12 + 100e-12, waves.time, waves["v(b)"])
    assert b == pytest.approx(0.7 * (1 - np.exp(-1)), rel=0.03)


def test_run_short_of_its_stop_time_fails(bench_environment):
    with pytest.raises(SimulationError, match="before its stop time"):
        spicerun.run("rc", RC_BODY, ["v(b)"], stop=3e-9)


def test_run_with_unknown_probe_fails(bench_environment):
    with pytest.raises(SimulationError, match="no such vector"):
        spicerun.run("rc", RC_BODY, ["v(nosuch)"])


def test_run_many_keeps_order_and_folders(bench_environment):
    jobs = [
        {"name": "long", "body": RC_BODY.replace("2n", "3n"), "probes": ["v(b)"]},
        {"name": "short", "body": RC_BODY, "probes": ["v(b)"]},
    ]
    long_run, short_run = spicerun.run_many(jobs)
    assert long_run.time[-1] == pytest.approx(3e-9)
    assert short_run.time[-1] == pytest.approx(2e-9)
    assert (bench_environment / "run" / "long" / "long.dat").is_file()
    assert (bench_environment / "run" / "short" / "short.dat").is_file()


def test_run_many_fails_after_all_finish(bench_environment):
    jobs = [
        {"name": "broken", "body": RC_BODY, "probes": ["v(nosuch)"]},
        {"name": "fine", "body": RC_BODY, "probes": ["v(b)"]},
    ]
    with pytest.raises(SimulationError, match="1 of 2 runs failed"):
        spicerun.run_many(jobs)
    assert (bench_environment / "run" / "fine" / "fine.dat").is_file()
    with pytest.raises(SimulationError, match="unique"):
        spicerun.run_many([jobs[1], jobs[1]])


def test_run_rejects_bad_names_and_probes(bench_environment):
    with pytest.raises(SimulationError, match="plain file name"):
        spicerun.run("../rc", RC_BODY, ["v(b)"])
    with pytest.raises(SimulationError, match="one word"):
        spicerun.run("rc", RC_BODY, ["v(a) - v(b)"])
    with pytest.raises(SimulationError, match="no probes"):
        spicerun.run("rc", RC_BODY, [])
    with pytest.raises(SimulationError, match="plain file name"):
        spicerun.run_many([{"body": RC_BODY, "probes": ["v(b)"]}])


def test_repeated_times_keep_the_first_row(tmp_path):
    path = tmp_path / "repeat.dat"
    path.write_text("time v(a)\n0 0.1\n1e-9 0.2\n1e-9 0.3\n2e-9 0.4\n")
    waves = spicerun.read_wrdata(str(path))
    assert list(waves.time) == [0, 1e-9, 2e-9]
    assert list(waves["v(a)"]) == [0.1, 0.2, 0.4]


def test_time_going_backwards_fails(tmp_path):
    path = tmp_path / "backwards.dat"
    path.write_text("time v(a)\n0 0.1\n2e-9 0.2\n1e-9 0.3\n")
    with pytest.raises(spicerun.SimulationError, match=":4: time goes backwards"):
        spicerun.read_wrdata(str(path))


def test_upper_case_fatal_error_fails():
    with pytest.raises(spicerun.SimulationError, match="ERROR: fatal error"):
        spicerun.check_log("Circuit: deck\nERROR: fatal error in ngspice, exit(1)\n")


def test_worker_count_follows_affinity(monkeypatch):
    monkeypatch.setattr(spicerun.os, "sched_getaffinity", lambda pid: {0, 1})
    assert spicerun.worker_count(5) == 2
    assert spicerun.worker_count(1) == 1
    with pytest.raises(spicerun.SimulationError):
        spicerun.worker_count(0)


def test_cpu_minutes_counts_a_child():
    before = spicerun.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert spicerun.cpu_minutes() > before


def test_batch_runs_start_niced(monkeypatch):
    monkeypatch.setattr(spicerun.shutil, "which", lambda name: "/usr/bin/nice" if name == "nice" else None)
    assert spicerun.nice_prefix() == ["/usr/bin/nice", "-n", "5"]
    monkeypatch.setattr(spicerun.shutil, "which", lambda name: None)
    assert spicerun.nice_prefix() == []

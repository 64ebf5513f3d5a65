import json
import os

import pytest

import cpu_usage
from cpu_usage import UsageError

ROOT = "/work/project/build/signoff/quadclock"


def stat_line(pid, utime, stime, start):
    fields = ["S", "1", "1", "1", "0", "-1", "0", "0", "0", "0", "0", str(utime), str(stime),
              "0", "0", "20", "0", "1", "0", str(start), "1000", "10"]
    return f"{pid} (ngspice run) " + " ".join(fields)


def test_stat_sums_user_and_system_and_reads_start():
    assert cpu_usage.read_stat(stat_line(7, 150, 50, 12345)) == (12345, 200)
    assert cpu_usage.read_stat(stat_line(7, 50, 150, 999)) == (999, 200)


def test_stat_garbled_fails():
    with pytest.raises(UsageError):
        cpu_usage.read_stat("7 (ngspice) S 1")
    with pytest.raises(UsageError):
        cpu_usage.read_stat("no parenthesis here")


def test_run_key_of_clean_and_fault_runs():
    assert cpu_usage.run_key(f"{ROOT}/spec/loop/ff/settling", ROOT) == ("spec", "loop", "ff")
    assert cpu_usage.run_key(f"{ROOT}/faults/filter_resistor/run/spec/model/ss", ROOT) == (
        "fault filter_resistor", "model", "ss")
    assert cpu_usage.run_key("/work/project", ROOT) is None
    assert cpu_usage.run_key(f"{ROOT}/spec", ROOT) is None
    assert cpu_usage.run_key(f"{ROOT}/faults/x/patch.log", ROOT) is None


def fake_process(proc, pid, utime, stime, start, folder=None, cwd=None):
    os.makedirs(proc / str(pid))
    (proc / str(pid) / "stat").write_text(stat_line(pid, utime, stime, start))
    environ = [b"PATH=/usr/bin"] + ([b"SIGNOFF_DIR=" + folder.encode()] if folder else [])
    (proc / str(pid) / "environ").write_bytes(b"\0".join(environ) + b"\0")
    os.symlink(cwd or "/", proc / str(pid) / "cwd")


def test_sampler_sums_processes_by_run(tmp_path):
    proc = tmp_path / "proc"
    fake_process(proc, 10, 600, 0, 1, folder=f"{ROOT}/spec/tuning/tt")
    fake_process(proc, 11, 1200, 600, 2, cwd=f"{ROOT}/spec/tuning/tt/band_3")
    fake_process(proc, 12, 6000, 0, 3, cwd=f"{ROOT}/spec/bias/ss")
    fake_process(proc, 13, 9999, 0, 4, cwd="/work/project")
    sampler = cpu_usage.Sampler(ROOT, proc=str(proc))
    sampler.tick = 100
    sampler.poll(now=1000.0)

    # CPU only grows: a later poll with more ticks replaces, and wall spans the polls
    (proc / "12" / "stat").write_text(stat_line(12, 12000, 0, 3))
    sampler.poll(now=1120.0)
    rows = {(row["bench"], row["corner"]): row for row in sampler.summary()}
    assert set(rows) == {("tuning", "tt"), ("bias", "ss")}
    assert rows["tuning", "tt"]["cpu_min"] == pytest.approx((600 + 1800) / 100 / 60)
    assert rows["bias", "ss"]["cpu_min"] == pytest.approx(2.0)
    assert rows["bias", "ss"]["wall_min"] == pytest.approx(2.0)


def test_report_of_missing_empty_or_garbled_file_fails(tmp_path):
    with pytest.raises(UsageError):
        cpu_usage.read_rows(str(tmp_path / "none.json"))
    empty = tmp_path / "empty.json"
    empty.write_text("[]")
    with pytest.raises(UsageError):
        cpu_usage.read_rows(str(empty))
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps([{"bench": "loop"}]))
    with pytest.raises(UsageError):
        cpu_usage.read_rows(str(garbled))
    assert cpu_usage.main(["report", str(garbled)]) == 1


def test_report_table_totals_each_part(tmp_path):
    rows = [{"part": "spec", "bench": "loop", "corner": "tt", "cpu_min": 12.0, "wall_min": 9.0},
            {"part": "fault filter_resistor", "bench": "model", "corner": "tt", "cpu_min": 3.5, "wall_min": 4.0}]
    text = cpu_usage.table(rows)
    assert "| spec | loop | tt | 12.0 | 9.0 |" in text
    assert "spec: 12.0 CPU minutes" in text
    assert "all bench runs: 15.5 CPU minutes" in text

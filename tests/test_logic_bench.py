import json
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tb"))

import logic  # noqa: E402
import run  # noqa: E402


def case_file(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case_file(name)) as handle:
        return handle.read()


# yosys log

def test_cell_counts_read_the_last_table():
    counts = logic.cell_counts(text("logic_yosys_stat.txt"))
    assert counts["$_DFFE_PN0P_"] == 329 and counts["$_DLATCH_P_"] == 2 and counts["$_DLATCH_N_"] == 1
    assert "wires" not in counts


def test_latches_and_multiple_drivers():
    log = text("logic_yosys_stat.txt")
    assert logic.latches(log) == 3
    assert logic.multi_driven(log) == 2


def test_clean_log_counts_nothing():
    log = "4. Printing statistics.\n\n=== quadclock_logic ===\n\n      329   $_DFFE_PN0P_\n       17   $_DFF_NN0_\n"
    assert logic.latches(log) == 0
    assert logic.multi_driven(log) == 0


def test_log_without_statistics_fails():
    with pytest.raises(logic.BenchError):
        logic.cell_counts("Executing CHECK pass\nFound and reported 0 problems.\n")
    with pytest.raises(logic.BenchError):
        logic.cell_counts("4. Printing statistics.\n\n=== quadclock_logic ===\n")


# Case results

def entry(name, *passed):
    return {"case": name, "checks": [{"check": f"c{index}", "passed": value, "detail": ""}
                                     for index, value in enumerate(passed)], "figures": {}}


def test_tally_counts_failed_checks_and_missing_cases():
    entries = [entry("a", True, False, False), entry("b", True)]
    assert logic.tally(entries, ["a", "b"]) == (2, 4, [])
    assert logic.tally(list(reversed(entries)), ["b", "a"]) == (2, 4, [])
    assert logic.tally(entries, ["a", "b", "c"]) == (2, 4, ["c"])
    assert logic.tally([entry("a"), entry("b", True)], ["a", "b"]) == (0, 1, ["a"])


def test_tally_refuses_a_garbled_entry():
    with pytest.raises(logic.BenchError):
        logic.tally([{"checks": []}], ["a"])
    with pytest.raises(logic.BenchError):
        logic.tally([{"case": "a", "checks": "none"}], ["a"])


def test_read_results_fails_on_a_line_that_is_not_json(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(case_file("logic_results_garbled.jsonl"))
    path = tmp_path / "good.jsonl"
    path.write_text(json.dumps(entry("a", True)) + "\n\n")
    assert logic.read_results(str(path)) == [entry("a", True)]
    assert logic.read_results(str(tmp_path / "absent.jsonl")) == []


def test_reset_unknown():
    count, _ = logic.reset_unknown([entry("a", True), {"reset_unknown": ["band", "fail"]}])
    assert count == 2
    assert logic.reset_unknown([{"reset_unknown": []}])[0] == 0
    with pytest.raises(logic.BenchError):
        logic.reset_unknown([entry("a", True)])
    with pytest.raises(logic.BenchError):
        logic.reset_unknown([{"reset_unknown": []}, {"reset_unknown": []}])


def test_every_case_is_in_one_group():
    assert len(logic.CASES) == len(set(logic.CASES))
    assert len(logic.GROUPS) <= 3


def test_groups_hold_every_test_of_the_bench():
    with open(os.path.join(ROOT, "tb", "test_logic.py")) as handle:
        tests = re.findall(r"^@cocotb\.test\(\)\nasync def (\w+)\(", handle.read(), flags=re.MULTILINE)
    assert sorted(tests) == sorted(logic.CASES)
    assert {"trim_retry", "trim_restart", "duty_sensor_offset", "duty_saturated", "ready_timing"} <= set(tests)


# cocotb results

def test_outcomes_split_passed_and_failed():
    passed, failed = run.outcomes(case_file("logic_results_failed.xml"))
    assert passed == ["cold_lock_n12"]
    assert failed == ["cycle_slip"]


def test_outcomes_fail_without_a_result():
    with pytest.raises(run.RunError):
        run.outcomes(case_file("logic_results_absent.xml"))
    with pytest.raises(run.RunError):
        run.outcomes(case_file("logic_results_empty.xml"))
    with pytest.raises(run.RunError):
        run.outcomes(case_file("logic_results_garbled.jsonl"))


# Workers

def test_workers_never_exceed_the_cores(monkeypatch):
    monkeypatch.setattr(run.os, "sched_getaffinity", lambda pid: {0, 1})
    assert run.worker_count(3) == 2
    assert run.worker_count(1) == 1
    monkeypatch.setattr(run.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert run.worker_count(3) == 3
    with pytest.raises(run.RunError):
        run.worker_count(0)


def test_parallel_refuses_an_empty_job_list():
    with pytest.raises(run.RunError):
        run.parallel("build", [])


# Entry point for the model bench

def test_coldlock_results_need_every_n(tmp_path):
    import coldlock

    path = tmp_path / "results.jsonl"
    path.write_text(json.dumps({"n": 12, "coldlock": 1.5e-6}) + "\n" + json.dumps({"n": 14, "coldlock": None}) + "\n")
    entries = coldlock._results(str(path), [12, 14])
    assert entries[12][0]["coldlock"] == 1.5e-6 and entries[14][0]["coldlock"] is None
    with pytest.raises(coldlock.LockError):
        coldlock._results(str(path), [12, 13])
    with pytest.raises(coldlock.LockError):
        coldlock._results(str(tmp_path / "absent.jsonl"), [12])

"""Cold lock and relock times of the logic around the model, for the model bench."""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run as runner  # noqa: E402

RELEASE_SHIFT = 0.5e-9


class LockError(RuntimeError):
    pass


def _results(path, ns):
    entries = {}
    if os.path.exists(path):
        with open(path) as handle:
            for line in handle:
                entry = json.loads(line)
                entries.setdefault(entry["n"], []).append(entry)
    missing = [n for n in ns if n not in entries]
    if missing:
        raise LockError(f"no result for N = {missing} in {path}")
    return entries


def _jobs(folder, params_path, ns, test, shifts, standby=0):
    build_dir = runner.build(folder)
    jobs = []
    for index, shift in enumerate(shifts):
        path = os.path.join(folder, f"{test}{index}")
        os.makedirs(path, exist_ok=True)
        results = os.path.join(path, "results.jsonl")
        if os.path.exists(results):
            os.remove(results)
        env = {"COLDLOCK_PARAMS": os.path.abspath(params_path), "COLDLOCK_NS": ",".join(str(n) for n in ns),
               "COLDLOCK_RESULTS": results, "COLDLOCK_SHIFT": repr(shift), "COLDLOCK_STANDBY": str(standby)}
        jobs.append((path, "test_coldlock", [test], env))
    outcomes = runner.parallel(build_dir, jobs)
    crashed = [name for _, failed in outcomes for name in failed]
    if crashed:
        raise LockError(f"{test} crashed; see {folder}")
    return [_results(os.path.join(path, "results.jsonl"), ns) for path, *_ in jobs]


def run(params_path, ns, folder):
    """{n: seconds from enable to phase-valid}; None where the logic never declared lock."""
    ns = [int(n) for n in ns]
    (entries,) = _jobs(folder, params_path, ns, "cold_lock", [0.0])
    return {n: entries[n][0]["coldlock"] for n in ns}


def relock(params_path, ns, folder, standby_cycles):
    """{n: worst time over a release 0.5 ns early and late, from the exit write to the reference edge of the
    first of 10 fb errors in a row under 5 ps}; None where it never settled.

    Standby lasts standby_cycles reference cycles with no refresh (the model bench passes its refresh period).
    """
    ns = [int(n) for n in ns]
    standby_cycles = int(standby_cycles)
    if standby_cycles < 1:
        raise ValueError(f"standby of {standby_cycles} cycles")
    sides = _jobs(folder, params_path, ns, "relock", [-RELEASE_SHIFT, RELEASE_SHIFT], standby_cycles)
    times = {}
    for n in ns:
        found = [side[n][0]["relock"] for side in sides]
        times[n] = None if None in found else max(found)
    return times


def details(folder, test):
    """Every entry that the last run of test wrote under folder, for reports."""
    entries = []
    index = 0
    while os.path.exists(os.path.join(folder, f"{test}{index}", "results.jsonl")):
        with open(os.path.join(folder, f"{test}{index}", "results.jsonl")) as handle:
            entries += [json.loads(line) for line in handle if line.strip()]
        index += 1
    return entries


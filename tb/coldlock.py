"""Cold lock and relock times of the logic around the model, for the model bench."""

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run as runner  # noqa: E402

RELEASE_SHIFT = 0.5e-9

# Cold lock starts with vcentre where a disable or failure can leave it: at
# ground after power-up, at the monitor's upper threshold and at the supply
VCENTRE_STARTS = {"ground": 0.0, "threshold": 7 / 8, "supply": 1.0}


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


def _jobs(folder, params_path, ns, test, settings):
    """One Icarus run a setting, each a dict of COLDLOCK_ variables beyond the parameters, N and results."""
    build_dir = runner.build(folder)
    jobs = []
    for index, setting in enumerate(settings):
        path = os.path.join(folder, f"{test}{index}")
        os.makedirs(path, exist_ok=True)
        results = os.path.join(path, "results.jsonl")
        if os.path.exists(results):
            os.remove(results)
        env = {"COLDLOCK_PARAMS": os.path.abspath(params_path), "COLDLOCK_NS": ",".join(str(n) for n in ns),
               "COLDLOCK_RESULTS": results} | {f"COLDLOCK_{name.upper()}": str(value) for name, value in setting.items()}
        jobs.append((path, "test_coldlock", [test], env))
    outcomes = runner.parallel(build_dir, jobs)
    crashed = [name for _, failed in outcomes for name in failed]
    if crashed:
        raise LockError(f"{test} crashed; see {folder}")
    return [_results(os.path.join(path, "results.jsonl"), ns) for path, *_ in jobs]


def run(params_path, ns, folder, starts=VCENTRE_STARTS):
    """{(start, n): entry} for each named start of vcentre (a fraction of vdd). An entry holds coldlock, the
    seconds from enable to phase-valid (None where the logic never declared lock within run_length seconds),
    and preset_error, vcentre's largest distance from its preset level over the first band-search count (V)."""
    ns = [int(n) for n in ns]
    runs = _jobs(folder, params_path, ns, "cold_lock", [{"vcentre": repr(float(level))} for level in starts.values()])
    return {(start, n): entries[n][0] for start, entries in zip(starts, runs) for n in ns}


def relock(params_path, ns, folder, standby_cycles):
    """{n: worst time over a release 0.5 ns early and late, from the exit write to the reference edge of the
    first of 10 fb errors in a row under 5 ps}; None where it never settled.

    Standby lasts standby_cycles reference cycles with no refresh (the model bench passes its refresh period).
    """
    ns = [int(n) for n in ns]
    standby_cycles = int(standby_cycles)
    if standby_cycles < 1:
        raise ValueError(f"standby of {standby_cycles} cycles")
    sides = _jobs(folder, params_path, ns, "relock", [{"shift": repr(shift), "standby": standby_cycles}
                                                       for shift in (-RELEASE_SHIFT, RELEASE_SHIFT)])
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


"""Logic bench: synthesis check of the RTL, its cases around the loop model, and its reset test."""

import glob
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
sys.path.insert(0, ROOT)

import spicerun  # noqa: E402

# Cases in three groups of about equal length, one Icarus run each
GROUPS = (
    ("drift_temperature_up", "drift_supply_up", "cold_lock_n12", "cold_lock_n13", "cold_lock_n14", "cold_lock_n15",
     "cold_lock_n16", "registers", "band_edge", "between_bands", "inside_end_band", "beyond_end_band",
     "kv_not_positive", "no_lock", "trim_saturated", "centring_end_band", "duty_saturated", "bounce_start",
     "bounce_calibrate", "bounce_close", "bounce_lock_wait", "bounce_locked", "retry_band", "retry_kv"),
    ("drift_temperature_down", "drift_supply_down", "half_pump", "cycle_slip", "trim_cells_off",
     "trim_detector_offset", "standby_supply_change", "trim_retry", "duty_sensor_offset", "bounce_step",
     "bounce_open", "bounce_enter", "bounce_standby", "bounce_refresh", "bounce_exit", "retry_lock"),
    ("band_step", "standby_refresh", "trim_restart", "ready_timing", "bounce_failed", "retry_centring",
     "standby_during_step", "refresh_trip_second_last", "refresh_trip_last", "gear_shift"),
)
CASES = [case for group in GROUPS for case in group]
FAILURE_FLAGS = re.compile(r"DLATCH|\$dlatch|\$_SR_|\$sr\b|\$adlatch")


class BenchError(RuntimeError):
    pass


# Synthesis

def yosys_script(files):
    reads = " ".join(files)
    return f"read_slang {reads}; synth -top quadclock_logic; check; stat"


def cell_counts(log):
    """{cell type: count} from the last stat table of a yosys log."""
    tables = log.split("Printing statistics.")
    if len(tables) < 2:
        raise BenchError("the yosys log holds no statistics")
    counts = {}
    for line in tables[-1].splitlines():
        match = re.match(r"^\s+(\d+)\s+(?:[\d.]+\s+)?(\$\S+)\s*$", line)
        if match:
            counts[match.group(2)] = counts.get(match.group(2), 0) + int(match.group(1))
    if not counts:
        raise BenchError("the yosys statistics list no cell")
    return counts


def latches(log):
    """Latch cells left after synthesis, plus latches the front end reported inferring."""
    cells = sum(count for name, count in cell_counts(log).items() if FAILURE_FLAGS.search(name))
    inferred = len(re.findall(r"^\s*Latch inferred for signal", log, flags=re.MULTILINE))
    return max(cells, inferred)


def multi_driven(log):
    """Nets with more than one driver, as yosys' check reports them."""
    return len(re.findall(r"multiple conflicting drivers for", log)) + \
        len(re.findall(r"multiple (?:continuous )?(?:assignments|drivers) to", log))


def synthesise(folder):
    files = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not files:
        raise BenchError("rtl/ holds no SystemVerilog")
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not on PATH")
    result = subprocess.run(["yosys", "-p", yosys_script(files)], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "yosys.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"yosys failed (exit {result.returncode}):\n{tail}")
    return latches(log), multi_driven(log)


# Cases

def read_results(path):
    """Parsed JSON lines; a line that is not JSON fails."""
    if not os.path.exists(path):
        return []
    entries = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                entries.append(json.loads(line))
            except json.JSONDecodeError:
                raise BenchError(f"{path}:{number}: not a JSON line") from None
    return entries


def tally(entries, expected):
    """(failed checks, checks, cases missing) over the case entries; a case with no check counts as missing."""
    found = {}
    for entry in entries:
        if "case" not in entry or not isinstance(entry.get("checks"), list):
            raise BenchError(f"garbled case entry: {str(entry)[:80]}")
        found[entry["case"]] = entry
    missing = [name for name in expected if name not in found or not found[name]["checks"]]
    failed = sum(1 for entry in found.values() for check in entry["checks"] if not check["passed"])
    total = sum(len(entry["checks"]) for entry in found.values())
    return failed, total, missing


def reset_unknown(entries):
    entries = [entry for entry in entries if "reset_unknown" in entry]
    if len(entries) != 1:
        raise BenchError(f"the reset test wrote {len(entries)} results, not one")
    return len(entries[0]["reset_unknown"]), entries[0]


def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def run_cases(folder):
    import run

    build_dir = run.build(folder)
    jobs = []
    for index, group in enumerate(GROUPS):
        path = os.path.join(folder, f"group{index}")
        os.makedirs(path, exist_ok=True)
        jobs.append((path, "test_logic", list(group), {"LOGIC_RESULTS": os.path.join(path, "results.jsonl")}))
    reset_folder = os.path.join(folder, "reset")
    os.makedirs(reset_folder, exist_ok=True)
    jobs.append((reset_folder, "test_reset", None, {"LOGIC_RESULTS": os.path.join(reset_folder, "results.jsonl")}))
    for path, *_ in jobs:
        results = os.path.join(path, "results.jsonl")
        if os.path.exists(results):
            os.remove(results)
    outcomes = run.parallel(build_dir, jobs)
    crashed = [name for _, failed in outcomes for name in failed]
    entries = [entry for path, *_ in jobs[:-1] for entry in read_results(os.path.join(path, "results.jsonl"))]
    return entries, read_results(os.path.join(reset_folder, "results.jsonl")), crashed


def report(entries):
    """Per-case lines on stderr and the figures that the datasheet quotes."""
    for entry in entries:
        failed = [check for check in entry["checks"] if not check["passed"]]
        print(f"logic: {entry['case']}: {len(entry['checks']) - len(failed)} of {len(entry['checks'])} checks pass",
              file=sys.stderr)
        for check in failed:
            print(f"logic:   failed: {check['check']} {check['detail']}", file=sys.stderr)
    figures = {entry["case"]: entry["figures"] for entry in entries}
    for name, values in figures.items():
        for key in ("coldlock_ns", "relock_ns", "lock_cycles", "start_cycles", "search_cycles", "search_counts",
                    "kv_cycles", "close_cycles", "lock_wait_cycles", "trim_cycles", "spacing_error_deg",
                    "duty_error_pct", "band_steps", "step_excursion_ps", "slip_relock_ns", "worst_error_ps",
                    "step_cycles", "refresh_cycles", "relock_gear_ns", "relock_no_gear_ns"):
            if isinstance(values.get(key), (int, float)):
                say(f"{name}_{key}", float(values[key]))


def main():
    started = time.time()
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()

    latch_count, multiple = synthesise(folder)
    say("latches", latch_count)
    say("multi_driven", multiple)

    entries, reset_entries, crashed = run_cases(folder)
    report(entries)
    failed, total, missing = tally(entries, CASES)
    say("cases", len(CASES))
    say("checks", total)
    say("failures", failed + len(missing))
    unknown, reset_entry = reset_unknown(reset_entries)
    if unknown:
        print(f"logic: unknown after reset: {reset_entry['reset_unknown']}", file=sys.stderr)
    say("reset_unknown", unknown)
    say("cpu_min", spicerun.cpu_minutes(), 4)
    say("wall_min", (time.time() - started) / 60, 4)

    problems = []
    if crashed:
        problems.append(f"cases that crashed: {', '.join(crashed)}")
    if missing:
        problems.append(f"cases with no result: {', '.join(missing)}")
    if problems:
        raise BenchError("; ".join(problems))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure to run is a failed bench
        print(f"logic: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

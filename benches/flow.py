"""Flow bench: the logic through the stock ORFS flow, then timing, routing and power of the routed design."""

import os
import re
import shutil
import subprocess
import sys
import time

import spicerun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
DESIGN = "quadclock_logic"
PLATFORM = "asap7"
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3, "s": 1e9}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Flow threads, at most
FLOW_THREADS = 4

# Power assumes lock. fb runs at the reference rate, and every data input makes
# 0.1 transitions a reference cycle, from which the timer propagates activity
# through the logic.
INPUT_ACTIVITY = 0.1


class BenchError(RuntimeError):
    pass


class SetupUnreachable(BenchError):
    """The flow stopped after CTS on a setup slack that no repair can close."""

    def __init__(self, slack_ns):
        super().__init__(f"the flow stopped after CTS: worst setup slack {slack_ns:.4f} ns is beyond repair")
        self.slack_ns = slack_ns


# Reports

def time_scale_ns(report):
    """ns per unit of time in an OpenSTA report_units listing."""
    match = re.search(r"^\s*time\s+(" + NUMBER + r")?\s*(fs|ps|ns|us|s)\b", report, flags=re.MULTILINE)
    if not match:
        raise BenchError("the report gives no time unit")
    return float(match.group(1) or 1) * TIME_UNITS[match.group(2)]


def worst_slack_ns(report, side):
    """Worst slack of one side ("max" for setup, "min" for hold) in ns."""
    if side not in ("max", "min"):
        raise ValueError(side)
    matches = re.findall(r"^worst slack " + side + r"\s+(\S+)\s*$", report, flags=re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"the report holds {len(matches)} worst {side} slack lines, not one")
    try:
        value = float(matches[0])
    except ValueError:
        raise BenchError(f"unparsed worst {side} slack: {matches[0]}") from None
    if value != value or abs(value) > 1e20:
        raise BenchError(f"no constrained {side} path (worst slack {matches[0]})")
    return value * time_scale_ns(report)


def checked_paths(report):
    """Path reports in an OpenSTA report; none fails."""
    if re.search(r"^No paths found\.", report, flags=re.MULTILINE):
        raise BenchError("the timer found no paths")
    count = len(re.findall(r"^\s*" + NUMBER + r"\s+slack \((?:MET|VIOLATED)\)", report, flags=re.MULTILINE))
    if count == 0:
        raise BenchError("the report holds no checked path")
    return count


def unconstrained_endpoints(report):
    """Endpoints that check_setup lists as unconstrained, between the timing script's markers."""
    sections = re.findall(r"^logic_check_setup begin$(.*?)^logic_check_setup end$", report,
                          flags=re.MULTILINE | re.DOTALL)
    if len(sections) != 1:
        raise BenchError(f"the report holds {len(sections)} check_setup sections, not one")
    lines = sections[0].splitlines()
    endpoints = []
    for index, line in enumerate(lines):
        match = re.match(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$", line)
        if not match:
            continue
        names = []
        for name in lines[index + 1:]:
            if not name.startswith("  "):
                break
            names.append(name.strip())
        if len(names) != int(match.group(1)):
            raise BenchError(f"check_setup counts {match.group(1)} unconstrained endpoints and lists {len(names)}")
        endpoints += names
    return endpoints


def corner_slacks(report):
    checked_paths(report)
    return worst_slack_ns(report, "max"), worst_slack_ns(report, "min")


def worst_over_corners(slacks):
    """(setup, hold) worst over {corner: (setup, hold)}."""
    if not slacks:
        raise BenchError("no corner was timed")
    return min(value[0] for value in slacks.values()), min(value[1] for value in slacks.values())


def route_violations(log):
    """Violations left by the detailed router, from the last count it logged."""
    counts = re.findall(r"\[INFO DRT-\d+\]\s+Number of violations = (\d+)\.?", log)
    if not counts:
        raise BenchError("the router's log holds no violation count")
    if not re.search(r"\[INFO DRT-\d+\] Complete detail routing\.", log):
        raise BenchError("the router's log does not reach the end of detailed routing")
    return int(counts[-1])


def total_power_uw(report):
    """Total power of an OpenSTA report_power table in uW."""
    if not re.search(r"Power \(Watts\)", report):
        raise BenchError("the power report gives no unit")
    rows = re.findall(r"^Total\s+(" + NUMBER + r")\s+(" + NUMBER + r")\s+(" + NUMBER + r")\s+(" + NUMBER + r")",
                      report, flags=re.MULTILINE)
    if len(rows) != 1:
        raise BenchError(f"the power report holds {len(rows)} total rows, not one")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise BenchError(f"the power report's total {total} does not add up")
    return total * 1e6


def unreachable_setup_ns(text):
    """Worst setup slack in ns from the file that the post-CTS hook leaves when it stops the flow."""
    match = re.fullmatch(r"worst_setup_slack_s (" + NUMBER + r")\s*", text)
    if not match:
        raise BenchError("the flow's stop file gives no setup slack")
    slack = float(match.group(1)) * 1e9
    if not slack < 0:
        raise BenchError(f"the flow stopped on a setup slack of {slack} ns, which is not negative")
    return slack


def cell_figures(report):
    """(cells, area in um2) from the cell lines that the timing script prints."""
    cells = re.findall(r"^logic_cells (\d+)$", report, flags=re.MULTILINE)
    area = re.findall(r"^logic_area_um2 (" + NUMBER + r")$", report, flags=re.MULTILINE)
    if len(cells) != 1 or len(area) != 1:
        raise BenchError("the report gives no cell count or area")
    if int(cells[0]) == 0:
        raise BenchError("the routed design holds no logic cell")
    return int(cells[0]), float(area[0])


# Flow

def make_variable(name, work):
    result = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW}/config.mk",
                             f"WORK_HOME={work}", f"print-{name}"], capture_output=True, text=True)
    match = re.search(r"^" + name + r": (.*)$", result.stdout, flags=re.MULTILINE)
    if result.returncode != 0 or not match or not match.group(1).split():
        raise BenchError(f"ORFS gives no {name}: {result.stderr.strip()[-300:]}")
    return match.group(1).split()


def run_flow(work):
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)
    log_path = os.path.join(work, "flow.log")
    threads = spicerun.worker_count(FLOW_THREADS)
    print(f"flow: {threads} threads", file=sys.stderr)
    with open(log_path, "w") as log:
        result = subprocess.run([os.path.join(FLOW, "run.sh"), work], stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, NUM_CORES=str(threads)))
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    if result.returncode != 0:
        stop = os.path.join(results, "4_setup_unreachable.txt")
        if os.path.exists(stop):
            with open(stop) as handle:
                raise SetupUnreachable(unreachable_setup_ns(handle.read()))
        with open(log_path) as log:
            tail = "\n".join(log.read().splitlines()[-20:])
        raise BenchError(f"the flow failed (exit {result.returncode}):\n{tail}")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    for path in (os.path.join(results, "6_final.odb"), os.path.join(results, "6_final.spef"),
                 os.path.join(logs, "5_2_route.log"), os.path.join(reports, "5_route_drc.rpt")):
        if not os.path.exists(path):
            raise BenchError(f"the flow left no {os.path.relpath(path, work)}")
    return results, logs


# Timing and power

def openroad(folder, name, results, libraries, report):
    environment = dict(os.environ, LOGIC_RESULTS=results, LOGIC_LIBRARIES=" ".join(libraries), LOGIC_REPORT=report,
                       LOGIC_CONSTRAINTS=os.path.join(FLOW, "constraint.sdc"), LOGIC_ACTIVITY=str(INPUT_ACTIVITY))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(FLOW, "timing.tcl")],
                            capture_output=True, text=True, cwd=folder, env=environment)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\[ERROR ", output, flags=re.MULTILINE):
        tail = "\n".join(output.splitlines()[-15:])
        raise BenchError(f"openroad failed in {name} (exit {result.returncode}):\n{tail}")
    return output


def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    started = time.time()
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    work = os.path.join(folder, "orfs")

    # A flow stopped on a setup slack beyond repair reports that slack alone,
    # which fails its row, and every other row fails for want of a figure. The
    # exit stays 0 so that the slack is judged, not a crash.
    try:
        results, logs = run_flow(work)
    except SetupUnreachable as stop:
        say("setup_slack_ns", stop.slack_ns)
        say("cpu_min", spicerun.cpu_minutes(), 4)
        print(f"flow: {stop}", file=sys.stderr)
        return
    with open(os.path.join(logs, "5_2_route.log")) as handle:
        violations = route_violations(handle.read())

    slacks = {}
    figures = None
    unconstrained = set()
    for corner, variable in (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES")):
        report = openroad(folder, f"timing_{corner}", results, make_variable(variable, work), "timing")
        slacks[corner] = corner_slacks(report)
        unconstrained |= set(unconstrained_endpoints(report))
        print(f"flow: {corner}: setup {slacks[corner][0]:.4f} ns, hold {slacks[corner][1]:.4f} ns", file=sys.stderr)
        if figures is None:
            figures = cell_figures(report)
    setup, hold = worst_over_corners(slacks)

    report = openroad(folder, "power_typical", results, make_variable("TC_NLDM_LIB_FILES", work), "power")
    power = total_power_uw(report)

    say("setup_slack_ns", setup)
    say("hold_slack_ns", hold)
    say("route_violations", violations)
    say("cells", figures[0])
    say("area_um2", figures[1])
    say("power_uw", power)
    say("unconstrained_endpoints", len(unconstrained))
    say("cpu_min", spicerun.cpu_minutes(), 4)
    print(f"flow: wall {(time.time() - started) / 60:.2f} min", file=sys.stderr)
    if unconstrained:
        raise BenchError(f"unconstrained endpoints: {', '.join(sorted(unconstrained)[:10])}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure to run is a failed bench
        print(f"flow: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

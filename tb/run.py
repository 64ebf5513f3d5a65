"""Build the logic with its testbench top in Icarus and run cocotb test modules on it."""

import glob
import os
import shutil
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ProcessPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "quadclock_tb"
WORKERS = 3


class RunError(RuntimeError):
    pass


def sources():
    files = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not any(os.path.basename(path) == "quadclock_logic.sv" for path in files):
        raise RunError("rtl/quadclock_logic.sv is missing")
    return files + [os.path.join(ROOT, "tb", "quadclock_tb.sv")]


def require_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise RunError(f"not on PATH: {', '.join(missing)}")
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise RunError(f"cocotb is not installed: {error}") from None


def _runner(build_dir, always):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build_dir, build_args=["-g2012"],
                 timescale=("1ps", "1ps"), always=always,
                 log_file=os.path.join(os.path.dirname(build_dir), "build.log"))
    return runner


def build(folder):
    """Compile into folder/build; returns the build folder."""
    require_tools()
    build_dir = os.path.join(folder, "build")
    _runner(build_dir, True)
    return build_dir


def test(build_dir, folder, module, cases=None, env=None):
    """Run cases of a test module in its own folder; returns (passed, failed) case names from results.xml."""
    os.makedirs(folder, exist_ok=True)
    results = os.path.join(folder, "results.xml")
    if os.path.exists(results):
        os.remove(results)

    # The runner keeps its sources from build, which finds the compiled model up to date
    runner = _runner(build_dir, False)
    paths = [ROOT, os.path.join(ROOT, "tb"), os.path.join(ROOT, "benches")]
    environment = {"PYTHONPATH": os.pathsep.join(paths + [os.environ.get("PYTHONPATH", "")])}
    environment.update(env or {})
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=folder, testcase=cases,
                    extra_env=environment, results_xml=results, log_file=os.path.join(folder, "sim.log"))
    except SystemExit as error:
        raise RunError(f"{module} in {folder}: the simulator stopped ({error})") from None
    return outcomes(results)


def outcomes(path):
    """(passed, failed) test names in a cocotb results file; a missing or unreadable file fails."""
    if not os.path.exists(path):
        raise RunError(f"{path}: no results, so the simulation did not finish")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RunError(f"{path}: not readable ({error})") from None
    passed, failed = [], []
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if testcase.find("failure") is not None or testcase.find("error") is not None:
            failed.append(name)
        elif testcase.find("skipped") is None:
            passed.append(name)
    if not passed and not failed:
        raise RunError(f"{path}: holds no test")
    return passed, failed


def _job(job):
    build_dir, folder, module, cases, env = job
    return test(build_dir, folder, module, cases, env)


def worker_count(wanted):
    """wanted, but never more than the cores this process may run on."""
    if wanted < 1:
        raise RunError(f"workers must be at least 1, got {wanted}")
    return min(wanted, len(os.sched_getaffinity(0)))


def parallel(build_dir, jobs, workers=WORKERS):
    """Run (folder, module, cases, env) jobs, at most `workers` and our cores at a time; returns their outcomes in order."""
    if not jobs:
        raise RunError("no job to run")
    with ProcessPoolExecutor(max_workers=min(worker_count(workers), len(jobs))) as pool:
        return list(pool.map(_job, [(build_dir, *job) for job in jobs]))

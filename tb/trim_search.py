"""Trim searches of the logic in Icarus against the delay cell, duty and detector models."""

import argparse
import json
import os
import sys
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.trim import BITS, CELLS, MID_CODE, OUTPUTS, DutyModel, TrimModel, duty_search, search  # noqa: E402

FIGURES = "TRIM_FIGURES"
RESULT = "TRIM_RESULT"
TOP = "trim_control"
SOURCES = ("trim_engine.sv", "trim_control.sv")
REFERENCE_PERIOD_PS = 3200
CYCLE_LIMIT = 2000
CODE_PORTS = ("trim0", "trim90", "trim180", "trim270")
DUTY_PORTS = ("duty0", "duty90", "duty180", "duty270")


def _state(dut):
    return {
        "codes": [int(getattr(dut, name).value) for name in CODE_PORTS],
        "select": int(dut.sel.value),
        "swap": int(dut.swap.value),
        "duty_codes": [int(getattr(dut, name).value) for name in DUTY_PORTS],
        "duty_select": int(dut.duty_sel.value),
        "duty_swap": int(dut.duty_swap.value),
        "done": int(dut.done.value),
    }


def _sensors(duty, state):
    """Both duty sensors at a state: duty_sel[1] picks the side of each pair."""
    side = 2 * (state["duty_select"] >> 1)
    return [int(duty.decision(state["duty_codes"], pair + side, state["duty_swap"])) for pair in (0, 1)]


def trim_cycles(passes, settle, duty_settle):
    """Start to done: a load and a step around two 6-bit searches for every code of every pass, and one idle
    cycle after each of the two phases."""
    spacing = CELLS * (2 + 2 * BITS * settle)
    duty = OUTPUTS * (2 + 2 * BITS * duty_settle)
    return passes * spacing + duty + 2


async def _run_trim(dut, model, duty, settle, duty_settle):
    """One start pulse to done. Each decision follows the outputs its search's settle cycles late and is stale
    before that, the longest delay the logic allows for."""
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.start.value = 0

    spacing_history = deque(maxlen=settle)
    duty_history = deque(maxlen=duty_settle)
    cycles = 1
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        state = _state(dut)
        if state["done"]:
            break
        cycles += 1
        assert cycles <= CYCLE_LIMIT, f"no done within {CYCLE_LIMIT} reference cycles"
        spacing_history.append(state)
        duty_history.append(state)
        await FallingEdge(dut.clk)
        seen = spacing_history[0]
        dut.decision.value = int(model.decision(seen["codes"], seen["select"], seen["swap"]))
        dut.duty_decision0.value, dut.duty_decision90.value = _sensors(duty, duty_history[0])

    return {
        "codes": state["codes"],
        "duty_codes": state["duty_codes"],
        "passes": int(dut.search.passes.value),
        "cycles": cycles,
        "saturated": bool(int(dut.saturated.value)),
    }


@cocotb.test()
async def trim_search(dut):
    model = TrimModel.load(os.environ[FIGURES])
    duty = DutyModel.load(os.environ[FIGURES])
    settle, duty_settle = int(dut.SETTLE.value), int(dut.DUTY_SETTLE.value)

    cocotb.start_soon(Clock(dut.clk, REFERENCE_PERIOD_PS, unit="ps").start())
    dut.rst_n.value = 0
    dut.run.value = 1
    dut.start.value = 0
    dut.decision.value = 0
    dut.duty_decision0.value = 0
    dut.duty_decision90.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await ReadOnly()
    state = _state(dut)
    assert state["codes"] == [MID_CODE] * 4 and state["duty_codes"] == [MID_CODE] * 4, \
        "codes do not start at mid-range after reset"

    # first run, then a second with the spacing codes from mid code again and the duty codes kept
    first = await _run_trim(dut, model, duty, settle, duty_settle)
    second = await _run_trim(dut, model, duty, settle, duty_settle)

    codes, passes, spacing_saturated = search(model)
    for label, found, duty_start in (("first", first, [MID_CODE] * 4), ("second", second, first["duty_codes"])):
        duty_codes, duty_saturated = duty_search(duty, duty_start)
        assert found["codes"] == codes, f"{label} run: codes {found['codes']}, the search gives {codes}"
        assert found["passes"] == passes, f"{label} run: {found['passes']} passes, the search takes {passes}"
        expected = trim_cycles(passes, settle, duty_settle)
        assert found["cycles"] == expected, f"{label} run: {found['cycles']} cycles, expected {expected}"
        assert found["duty_codes"] == duty_codes, \
            f"{label} run: duty codes {found['duty_codes']}, the search gives {duty_codes}"
        saturated = spacing_saturated or duty_saturated
        assert found["saturated"] == saturated, f"{label} run: saturated {found['saturated']}, expected {saturated}"

    result = dict(first)
    result["spacing_error_deg"] = model.spacing_error_deg(first["codes"])
    result["duty_error_pct"] = duty.duty_error_pct(first["duty_codes"])
    result["settle"] = settle
    result["duty_settle"] = duty_settle
    result["second_run"] = second
    with open(os.environ[RESULT], "w") as handle:
        json.dump(result, handle, indent=1)


def run(figures, result, build_dir, settle=None, duty_settle=None):
    """Build and run the test; returns the result file's contents.

    The logic's own SETTLE and DUTY_SETTLE apply unless settle or duty_settle is given.
    """
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    result = Path(result).resolve()
    if result.exists():
        result.unlink()
    parameters = {name: value for name, value in (("SETTLE", settle), ("DUTY_SETTLE", duty_settle))
                  if value is not None}

    runner = get_runner("icarus")
    try:
        runner.build(
            sources=[ROOT / "rtl" / name for name in SOURCES],
            hdl_toplevel=TOP,
            build_dir=build_dir,
            parameters=parameters,
            timescale=("1ps", "1ps"),
            always=True,
            log_file=build_dir / "build.log",
        )
        results_xml = runner.test(
            test_module="trim_search",
            hdl_toplevel=TOP,
            build_dir=build_dir,
            test_dir=build_dir,
            extra_env={
                FIGURES: str(Path(figures).resolve()),
                RESULT: str(result),
                "PYTHONPATH": os.pathsep.join([str(ROOT / "tb"), str(ROOT)]),
            },
            log_file=build_dir / "test.log",
        )
    except SystemExit:
        raise RuntimeError(f"trim search failed to build or run, see the logs in {build_dir}") from None

    total, failed = get_results(results_xml)
    if total != 1 or failed:
        raise RuntimeError(f"trim search test failed ({failed} of {total}), see {build_dir / 'test.log'}")
    if not result.is_file():
        raise RuntimeError(f"trim search test wrote no result to {result}")
    with open(result) as handle:
        return json.load(handle)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", help="trim and duty figures (JSON)")
    parser.add_argument("result", help="result file to write (JSON)")
    parser.add_argument("--build", default="build/trim_search", help="build folder")
    args = parser.parse_args()
    print(json.dumps(run(args.figures, args.result, args.build), indent=1))


if __name__ == "__main__":
    main()

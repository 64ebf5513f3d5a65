"""Trim search of the logic in Icarus against the delay cell and detector model."""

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
from model.trim import MID_CODE, TrimModel, search  # noqa: E402

FIGURES = "TRIM_FIGURES"
RESULT = "TRIM_RESULT"
SETTLE = 4
REFERENCE_PERIOD_PS = 3200
CYCLE_LIMIT = 2000
CODE_PORTS = ("code0", "code90", "code180", "code270")


def _state(dut):
    return {
        "codes": [int(getattr(dut, name).value) for name in CODE_PORTS],
        "select": int(dut.sel.value),
        "swap": int(dut.swap.value),
        "done": int(dut.done.value),
    }


async def _run_search(dut, model, settle):
    """One start pulse to done. The decision follows the outputs SETTLE cycles late and is stale before that."""
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.start.value = 0

    history = deque(maxlen=settle)
    cycles = 1
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        state = _state(dut)
        if state["done"]:
            break
        cycles += 1
        assert cycles <= CYCLE_LIMIT, f"no done within {CYCLE_LIMIT} reference cycles"
        history.append(state)
        await FallingEdge(dut.clk)
        seen = history[0]
        dut.decision.value = int(model.decision(seen["codes"], seen["select"], seen["swap"]))

    return {
        "codes": state["codes"],
        "passes": int(dut.passes.value),
        "cycles": cycles,
        "saturated": bool(int(dut.saturated.value)),
    }


@cocotb.test()
async def trim_search(dut):
    model = TrimModel.load(os.environ[FIGURES])
    settle = int(dut.SETTLE.value)

    cocotb.start_soon(Clock(dut.clk, REFERENCE_PERIOD_PS, unit="ps").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.decision.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await ReadOnly()
    assert _state(dut)["codes"] == [MID_CODE] * 4, "codes do not start at mid-range after reset"

    # first run, then a second from the kept codes
    first = await _run_search(dut, model, settle)
    second = await _run_search(dut, model, settle)

    expected_first = search(model)
    expected_second = search(model, expected_first[0])
    for label, found, expected in (("first", first, expected_first), ("second", second, expected_second)):
        codes, passes, saturated = expected
        assert found["codes"] == codes, f"{label} run: codes {found['codes']}, the search gives {codes}"
        assert found["passes"] == passes, f"{label} run: {found['passes']} passes, the search takes {passes}"
        assert found["saturated"] == saturated, f"{label} run: saturated {found['saturated']}, expected {saturated}"

    result = dict(first)
    result["spacing_error_deg"] = model.spacing_error_deg(first["codes"])
    result["second_run"] = second
    with open(os.environ[RESULT], "w") as handle:
        json.dump(result, handle, indent=1)


def run(figures, result, build_dir, settle=SETTLE):
    """Build and run the test; returns the result file's contents."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    result = Path(result).resolve()
    if result.exists():
        result.unlink()

    runner = get_runner("icarus")
    try:
        runner.build(
            sources=[ROOT / "rtl" / "phase_trim.sv"],
            hdl_toplevel="phase_trim",
            build_dir=build_dir,
            parameters={"SETTLE": settle},
            timescale=("1ps", "1ps"),
            log_file=build_dir / "build.log",
        )
        results_xml = runner.test(
            test_module="trim_search",
            hdl_toplevel="phase_trim",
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
    parser.add_argument("figures", help="trim figures (JSON)")
    parser.add_argument("result", help="result file to write (JSON)")
    parser.add_argument("--build", default="build/trim_search", help="build folder")
    args = parser.parse_args()
    print(json.dumps(run(args.figures, args.result, args.build), indent=1))


if __name__ == "__main__":
    main()

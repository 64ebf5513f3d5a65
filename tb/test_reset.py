"""Reset test: every output of the logic known after an asynchronous reset."""

import json
import os

import cocotb
from cocotb.triggers import Timer

OUTPUTS = ("bus_rdata", "en_bias", "en_ring", "en_cp", "en_pfd", "en_out", "en_det", "band", "icode", "gear", "preset",
           "en_centre", "centre_hold", "centre_preset", "rstb", "preload", "div_p", "div_s", "count_gate",
           "count_clear", "trim0", "trim90", "trim180", "trim270", "sel", "swap", "mon_strobe", "phase_valid", "fail",
           "en_duty", "duty_sel", "duty_swap", "duty0", "duty90", "duty180", "duty270", "ready")


def unknown(handle):
    return not handle.value.is_resolvable


@cocotb.test()
async def reset_outputs(dut):
    """Inputs held at 0, reset low from time 0 for two cycles, then released; outputs checked over the next cycles."""
    logic = dut.dut
    dut.rst_n.value = 0
    await Timer(6400, unit="ps")
    during = [name for name in OUTPUTS if unknown(getattr(logic, name))]
    dut.rst_n.value = 1
    seen = set()
    for _ in range(8):
        await Timer(3200, unit="ps")
        seen |= {name for name in OUTPUTS if unknown(getattr(logic, name))}
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"reset_unknown": sorted(seen), "unknown_in_reset": during,
                                     "outputs": len(OUTPUTS)}) + "\n")
    cocotb.log.info(f"unknown after reset: {sorted(seen)}, during reset: {during}")

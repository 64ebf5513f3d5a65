"""The vcentre monitor strobe through a cold lock of the logic around the model, for the monitors bench."""

import json
import os

import cocotb
from cocotb.utils import get_sim_time

# test_logic first, as it puts the model on the path
from test_logic import State, bring_up, parameters
from plant import CONTROL, PERIOD_PS, rising_ps

LOCK_LIMIT = 3000


async def watch(signal, edges):
    while True:
        await signal.value_change
        edges.append([int(get_sim_time(unit="ps")), str(signal.value)])


@cocotb.test()
async def strobe_trace(dut):
    """Every edge of mon_strobe and every state change from the enable to STROBE_LOCKED_CYCLES cycles into
    LOCKED, at N = STROBE_N."""
    n = int(os.environ["STROBE_N"])
    locked_cycles = int(os.environ["STROBE_LOCKED_CYCLES"])
    path = os.environ["STROBE_TRACE"]

    plant = await bring_up(dut, parameters(), n)
    edges = []
    watcher = cocotb.start_soon(watch(dut.mon_strobe, edges))
    enabled = await plant.write(CONTROL, n << 8 | 1)
    await plant.until(lambda record: record.rtl["state"] in (State.LOCKED, State.FAILED), LOCK_LIMIT)
    await plant.cycles(locked_cycles)
    watcher.cancel()
    plant.stop()

    # State and centring enable at each change, by the cycle whose outputs carry them
    states, enables = [], []
    for record in plant.records:
        if not states or states[-1][1] != record.rtl["state"]:
            states.append([record.cycle, int(record.rtl["state"])])
        if not enables or enables[-1][1] != record.rtl["en_centre"]:
            enables.append([record.cycle, int(record.rtl["en_centre"])])
    with open(path, "w") as handle:
        json.dump({"n": n, "period_ps": PERIOD_PS, "cycle0_ps": rising_ps(0), "enabled": enabled,
                   "last_cycle": plant.records[-1].cycle, "states": states, "en_centre": enables,
                   "strobe_edges": edges}, handle)

"""Cold lock and standby exit of the logic around the model, for the model bench."""

import json
import os

import cocotb
from cocotb.triggers import Timer

from model.parameters import load
from plant import CONTROL, PERIOD_PS, REFRESH
from test_logic import bring_up, first, settled_from

T = PERIOD_PS * 1e-12
LOCK_LIMIT = 3000


def settings():
    return (load(os.environ["COLDLOCK_PARAMS"]), [int(n) for n in os.environ["COLDLOCK_NS"].split(",")],
            os.environ["COLDLOCK_RESULTS"])


def save(path, entry):
    with open(path, "a") as handle:
        handle.write(json.dumps(entry) + "\n")


def preset_level(plant):
    """Where the preset holds vcentre once settled."""
    path = plant.loop.centring.preset_path
    return plant.params.vdd / 2 if path is None else (path[1][-1] + path[2][-1]) / 2


def first_count(records, start):
    """The records of the first count window after start."""
    window = []
    for record in records:
        if record.cycle < start:
            continue
        if record.rtl["count_gate"]:
            window.append(record)
        elif window:
            break
    return window


@cocotb.test()
async def cold_lock(dut):
    """Enable to phase-valid at each N, from reset, with vcentre at COLDLOCK_VCENTRE times vdd."""
    params, ns, path = settings()
    start = float(os.environ["COLDLOCK_VCENTRE"])
    for n in ns:
        plant = await bring_up(dut, params, n)
        plant.loop.centring.vcentre = start * params.vdd
        enabled = await plant.write(CONTROL, n << 8 | 1)
        await plant.until(lambda record: record.rtl["phase_valid"] or record.rtl["fail"], LOCK_LIMIT)
        valid = first(plant.records, lambda record: record.rtl["phase_valid"], enabled)
        window = first_count(plant.records, enabled)
        level = preset_level(plant)
        save(path, {"n": n, "vcentre_start": start, "coldlock": None if valid is None else (valid.cycle - enabled) * T,
                    "band": plant.records[-1].rtl["band"], "icode": plant.records[-1].rtl["icode"],
                    "fail": plant.records[-1].rtl["fail"], "run_length": LOCK_LIMIT * T,
                    "first_count": None if not window else (window[0].cycle - enabled) * T,
                    "preset_error": None if not window else max(abs(record.vcentre - level) for record in window)})
        plant.stop()
        await Timer(2 * PERIOD_PS, unit="ps")


@cocotb.test()
async def relock(dut):
    """Lock and trim, standby for one refresh period with no refresh, then exit with the release shifted."""
    params, ns, path = settings()
    shift = float(os.environ["COLDLOCK_SHIFT"])
    standby = int(os.environ["COLDLOCK_STANDBY"])
    for n in ns:
        plant = await bring_up(dut, params, n)
        await plant.write(CONTROL, n << 8 | 1)
        await plant.until(lambda record: record.rtl["phase_valid"] or record.rtl["fail"], LOCK_LIMIT)
        await plant.until(lambda record: record.rtl["ready"] or record.rtl["fail"], LOCK_LIMIT)
        await plant.write(REFRESH, min(standby + 256, 0xffff))
        entered = await plant.write(CONTROL, n << 8 | 3)
        if await plant.until(lambda record: not record.rtl["en_ring"], 20) is None:
            raise RuntimeError(f"N = {n}: standby never stopped the ring")
        parked = plant.records[-1].cycle
        await plant.cycles(standby - (plant.cycle - parked))
        plant.release_shift = shift
        exited = await plant.write(CONTROL, n << 8 | 1)
        await plant.until(lambda record: record.rtl["phase_valid"] or record.rtl["fail"], 600)
        await plant.cycles(200)
        settled = settled_from(plant.records, exited)
        first_error = next((error for record in plant.records for reference, error in
                            zip(record.references, record.fb_errors) if reference > exited), None)
        valid = first(plant.records, lambda record: record.rtl["phase_valid"], exited)
        droop = [record.vctrl for record in plant.records if record.cycle in (parked, exited)]
        save(path, {"n": n, "shift": shift, "relock": None if settled is None else (settled - exited) * T,
                    "valid": None if valid is None else (valid.cycle - exited) * T, "first_error": first_error,
                    "standby_cycles": exited - parked, "droop": droop[-1] - droop[0] if len(droop) == 2 else None,
                    "fail": plant.records[-1].rtl["fail"], "entered": entered})
        plant.stop()
        await Timer(2 * PERIOD_PS, unit="ps")

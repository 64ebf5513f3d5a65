"""Logic bench cases: the RTL in Icarus closing its loops around the loop model."""

import dataclasses
import enum
import json
import math
import os
import sys

import cocotb
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for path in (ROOT, os.path.join(ROOT, "benches"), os.path.join(ROOT, "tb")):
    if path not in sys.path:
        sys.path.insert(0, path)

import characterise  # noqa: E402
import model_bench  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402
from model.parameters import load  # noqa: E402
from model.runs import cp_code  # noqa: E402
from model.trim import MID_CODE, duty_search, search  # noqa: E402
from plant import (CODES, CONTROL, COUNT_HIGH, COUNT_LOW, COUNT_MID, DUTY_A, DUTY_B, GEAR, KV,  # noqa: E402
                   LOCK_CYCLES, PERIOD_PS, REFRESH, STATUS, TRIM_A, TRIM_B, TRIM_CYCLES, Plant, ideal_duty, ideal_trim,
                   scaled_pump, status_flags)

T = PERIOD_PS * 1e-12
COLD_LOCK_LIMIT = 3e-6
RELOCK_LIMIT = 200e-9
TOLERANCE = 5e-12
SETTLED_RUN = 10
TRIM_BUDGET = 2000
SPACING_LIMIT_DEG = 2.0
DUTY_LIMIT_PCT = 1.0
TRIM_WAIT = 3000

# One spacing pass (four cells, each a load cycle, two 6-bit searches of 4-cycle trials and a step), the duty
# pass (the same with 8-cycle trials), an idle cycle after each, and the cycles from the last duty trial to ready
# (trim done, sequencer, output flop)
SPACING_PASS = 4 * (2 + 2 * 6 * 4)
DUTY_PASS = 4 * (2 + 2 * 6 * 8)
PHASE_GAPS = 2
READY_LATENCY = 3

# Cycles that phase-valid lags a run of clean cycles, from its last wide period (plant, two
# synchroniser flops, toggle detector, state change and output flop) or from the release
# (arming delay, state change and output flop)
WIDE_LATENCY = 6
ARM_LATENCY = 5
ENABLE_LATENCY = 4

# Sequencer states (rtl/sequencer.sv) and the bounds on a visit's length in reference cycles
State = enum.IntEnum("State", "IDLE START CALIBRATE CLOSE LOCK_WAIT LOCKED STEP OPEN ENTER STANDBY REFRESH EXIT "
                     "FAILED", start=0)
START_CYCLES = 128
CLOSE_CYCLES = 4
LOCK_BUDGET = 200
STEP_BUDGET = 1024
REFRESH_CYCLES = 64
REFRESH_LIMIT = 1024
WAKE_CYCLES = 2
ARM_DELAY = 4
CLEAN_CYCLES = 16
GEAR_DEFAULT = 64

# Calibration: the budget table's 240 cycles of search and 144 of K_v, a read wait of two cycles and a decision
# cycle after each of the eight counts, at most 17 cycles of the pump code's division, and the start and done
# handshakes
CALIBRATE_BUDGET = 240 + 144 + 8 * 3 + 17 + 2

# Internal signals recorded with every cycle
PROBES = {"state": ("state_code",), "timer": ("sequencing", "timer"), "extended": ("sequencing", "extended"),
          "lock_valid": ("lock_valid",), "cal_busy": ("cal_busy",), "table_write": ("table_write",),
          "standby": ("standby",), "enable": ("enable",), "refresh_period": ("refresh_period",),
          "gear_cycles": ("gear_cycles",), "table": ("pump_codes", "codes")}


def parameters():
    return load(os.environ.get("LOGIC_PARAMS", os.path.join(ROOT, "tb", "params_tt.json")))


class Case:
    """Checks of one case, written as one JSON line to LOGIC_RESULTS."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}

    def check(self, label, passed, detail=""):
        self.checks.append({"check": label, "passed": bool(passed), "detail": str(detail)})
        cocotb.log.info(f"{self.name}: {'pass' if passed else 'FAIL'}: {label} {detail}")
        return bool(passed)

    def figure(self, name, value):
        self.figures[name] = value

    def save(self):
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps({"case": self.name, "checks": self.checks, "figures": self.figures}) + "\n")


# Oscillators made for the cases

def reshaped(base, reshape):
    """The measured oscillator with every measured band's curve passed through reshape(curve).

    Bands between measured ones follow, since their period is interpolated from their neighbours'.
    """
    curves = {band: reshape(curve) for band, curve in base.curves.items()}
    return Oscillator(curves, base.vdd, base.temp, base.centring_points, base.centring_table, base.drift_supply,
                      base.drift_temp)


def scaled(base, factor):
    return reshaped(base, lambda curve: (lambda vctrl: factor * curve(vctrl)))


def reversed_tuning(base, vdd):
    return reshaped(base, lambda curve: (lambda vctrl: curve(vdd - vctrl)))


# Steps shared by the cases

def probe_handles(dut):
    handles = {}
    for name, path in PROBES.items():
        handle = dut.dut
        for part in path:
            handle = getattr(handle, part)
        handles[name] = handle
    return handles


async def bring_up(dut, params, n, oscillator=None, trim=None, duty=None, probes=None):
    dut.rst_n.value = 0
    dut.bus_valid.value = 0
    dut.plant_in.value = 0
    plant = Plant(dut, params, n, oscillator, trim, duty)
    plant.probes = probe_handles(dut) | (probes or {})
    await plant.start()
    await plant.cycles(3)
    dut.rst_n.value = 1
    await plant.cycles(3)
    return plant


def first(records, predicate, start=0):
    for record in records:
        if record.cycle >= start and predicate(record):
            return record
    return None


def settled_from(records, start_cycle, tolerance=TOLERANCE, run=SETTLED_RUN):
    """Reference-edge cycle of the first of `run` fb errors in a row under tolerance, from start_cycle on."""
    edges = [(reference, error) for record in records for reference, error in zip(record.references, record.fb_errors)
             if reference >= start_cycle]
    inside = 0
    for index, (cycle, error) in enumerate(edges):
        inside = inside + 1 if abs(error) < tolerance else 0
        if inside == run:
            return edges[index - run + 1][0]
    return None


def errors_between(records, start, end):
    return [error for record in records if start <= record.cycle < end for error in record.fb_errors]


def safe(rtl):
    return not (rtl["en_out"] or rtl["en_pfd"] or rtl["rstb"] or rtl["en_cp"])


async def cold_lock(plant, case, n, limit=2000, expect_band=None, check_time=True, enabled=None):
    """Enable at N (or take the enable of cycle `enabled`) and wait for phase-valid; checks the lock and returns
    (enable cycle, valid record)."""
    if enabled is None:
        enabled = await plant.write(CONTROL, n << 8 | 1)
    # a failure flag of the run before clears only a few cycles after the enable
    await plant.until(lambda record: record.cycle > enabled + ENABLE_LATENCY and
                      (record.rtl["phase_valid"] or record.rtl["fail"]), limit)
    # phase-valid of a lock before a disable leaves through its output flop a cycle late
    valid = first(plant.records, lambda record: record.rtl["phase_valid"], enabled + ENABLE_LATENCY)
    if not case.check("phase-valid rises", valid is not None and not plant.records[-1].rtl["fail"],
                      f"within {limit} cycles, fail = {plant.records[-1].rtl['fail']}"):
        return enabled, None
    time = (valid.cycle - enabled) * T
    case.figure("coldlock_ns", time * 1e9)
    if check_time:
        case.check("cold lock within 3 us", time <= COLD_LOCK_LIMIT, f"{time * 1e9:.1f} ns")

    # phase-valid never early: the 16 periods before it all inside the detector's window
    errors = errors_between(plant.records, valid.cycle - 16, valid.cycle)
    worst = max(np.abs(errors)) if errors else 1.0
    case.check("phase-valid comes with the error inside the window", worst < plant.params.lock_window,
               f"{worst * 1e12:.1f} ps over the 16 periods before it")
    # 16 clean cycles counted from the later of the last wide period and the arming after the release
    last_wide = max((record.cycle for record in plant.records if record.wide and record.cycle < valid.cycle),
                    default=-1)
    release = max(plant.releases)
    clean = valid.cycle - max(last_wide + WIDE_LATENCY, release + ARM_LATENCY)
    case.check("phase-valid after exactly 16 clean cycles", clean == 16, f"{clean} clean cycles before it")
    if expect_band is not None:
        case.check("band as the model's search", valid.rtl["band"] == expect_band,
                   f"{valid.rtl['band']} against {expect_band}")
    return enabled, valid


async def calibration_checks(plant, case, n, valid, oscillator):
    """Counts, K_v and pump code against the model's own calibration of the same band."""
    low, high, mid = (await plant.read(COUNT_LOW), await plant.read(COUNT_HIGH), await plant.read(COUNT_MID))
    kv_counts = await plant.read(KV)
    cycles = await plant.read(LOCK_CYCLES)
    case.figure("count_mid", mid)
    case.figure("count_low", low)
    case.figure("count_high", high)
    case.figure("lock_cycles", cycles)
    band = valid.rtl["band"]
    expected = characterise.preset_counts(plant.params, n, band, oscillator=oscillator)
    case.check("K_v counts as the model's", abs(low - expected[0]) <= 1 and abs(high - expected[1]) <= 1,
               f"{low}, {high} against {expected}")
    case.check("K_v register", kv_counts == high - low, f"{kv_counts}")
    kv = characterise.kv_from_counts([low, high], plant.params.vdd, plant.params.f_ref)
    code = cp_code(kv, n) if kv > 0 else -1
    written = table_code(valid)
    case.check("pump code by the model's rule", written == code, f"{written} against {code}")


async def settles(plant, case, start, cycles=150):
    await plant.cycles(cycles)
    settled = settled_from(plant.records, start)
    case.check("error settles under 5 ps", settled is not None,
               f"within {cycles} cycles" if settled is None else f"{(settled - start) * T * 1e9:.1f} ns")
    return settled


def phases(records, enabled, release, valid):
    """Cycles of each calibration step, from the ripple counter's gate windows."""
    windows, begin = [], None
    for record in records:
        if record.rtl["count_gate"] and begin is None:
            begin = record.cycle
        elif not record.rtl["count_gate"] and begin is not None:
            windows.append((begin, record.cycle))
            begin = None
    clear = first(records, lambda record: record.rtl["count_clear"], enabled)
    search = [end for begin, end in windows if end - begin == 32]
    kv = [end for begin, end in windows if end - begin == 64]
    if clear is None or not search or len(kv) != 2:
        return {}
    return {"start_cycles": clear.cycle - enabled, "search_cycles": search[-1] - clear.cycle,
            "search_counts": len(search), "kv_cycles": kv[-1] - search[-1], "close_cycles": release - kv[-1],
            "lock_wait_cycles": valid - release}


def order(plant, case):
    case.check("loop closed in order every time", not plant.order_faults, plant.order_faults[:3])
    stray = [record.cycle for record in plant.records if (record.rtl["en_det"] or record.rtl["en_duty"]) and
             not (record.rtl["en_out"] and record.rtl["rstb"] and record.rtl["en_pfd"])]
    case.check("detector and sensors on only in lock with the loop closed", not stray, f"at {stray[:3]}")
    dwell_checks(plant, case)
    gear_faults = gear_checks(plant.records)
    case.check("gear and doubled code only in the first cycles of each closing", not gear_faults, gear_faults[:3])
    strobes = strobe_faults(plant.records)
    case.check("monitor strobed every cycle in lock and once a refresh", not strobes, strobes[:3])


def strobe_faults(records):
    """(cycle, state before, rises) wherever the monitor strobe's rises differ from the sequencer's request of the
    cycle before: one a cycle in LOCK_WAIT, LOCKED and STEP, and one in a refresh's first closed cycle."""
    faults = []
    for before, record in zip(records, records[1:]):
        if record.cycle != before.cycle + 1:
            continue
        state = before.rtl["state"]
        asked = state in (State.LOCK_WAIT, State.LOCKED, State.STEP) or (
            state == State.REFRESH and before.rtl["timer"] == WAKE_CYCLES)
        if record.rtl["strobe_rises"] != int(asked):
            faults.append((record.cycle, State(state).name, record.rtl["strobe_rises"]))
    return faults


# Sequencer states

def visits(records):
    """(state, first record, cycles, next state or None) for every run of one state in the records."""
    runs = []
    for record in records:
        if runs and runs[-1][0] == record.rtl["state"] and runs[-1][1].cycle + runs[-1][2] == record.cycle:
            runs[-1][2] += 1
            runs[-1][4] = record
        else:
            if runs:
                runs[-1][3] = record.rtl["state"]
            runs.append([record.rtl["state"], record, 1, None, record])
    return runs


def dwell_bounds(state, following, refresh, extended):
    """(least, most) cycles of a visit that ends in the state following."""
    if state == State.LOCK_WAIT:
        least = LOCK_BUDGET if following in (State.OPEN, State.FAILED) else ARM_DELAY + CLEAN_CYCLES
        return least, LOCK_BUDGET
    if state == State.STEP:
        # phase-valid only after the lock monitor has been disarmed and has counted 16 clean cycles again
        return (CLEAN_CYCLES + 1 if following == State.LOCKED else STEP_BUDGET), STEP_BUDGET
    if state == State.REFRESH:
        most = REFRESH_LIMIT if extended else REFRESH_CYCLES
        least = REFRESH_CYCLES + CLEAN_CYCLES if extended else REFRESH_CYCLES
        return (least if following == State.ENTER else 1), most
    if state == State.STANDBY:
        return (refresh if following == State.REFRESH else 1), refresh
    exact = {State.START: START_CYCLES, State.CLOSE: CLOSE_CYCLES, State.OPEN: 2, State.ENTER: 1,
             State.EXIT: WAKE_CYCLES}
    if state in exact:
        return exact[state], exact[state]
    if state == State.CALIBRATE:
        return 1, CALIBRATE_BUDGET
    return 0, math.inf


def dwell_checks(plant, case):
    """Every visit of a state against its budget. A visit cut short by a disable or a failure, or still running,
    is held to its most alone."""
    faults = []
    runs = visits(plant.records)
    for state, first_record, length, following, last_record in runs:
        extended = any(record.rtl["extended"] for record in plant.records
                       if first_record.cycle <= record.cycle <= last_record.cycle)
        least, most = dwell_bounds(state, following, first_record.rtl["refresh_period"], extended)
        if following in (None, State.IDLE) or (following == State.FAILED and state != State.LOCK_WAIT):
            least = 0
        if not least <= length <= most:
            faults.append(f"{State(state).name} {length} cycles at {first_record.cycle} "
                          f"(to {None if following is None else State(following).name}, {least} to {most})")
    case.check("every state's dwell within its budget", not faults, faults[:4])
    return runs


def table_code(record):
    return record.rtl["table"] >> 4 * record.rtl["band"] & 15


def gear_checks(records):
    """Faults of the gear against its rule: high for exactly the register's cycles from each closing, or until the
    loop opens, and with the divider running the pump code is the table's code of the band, 2 (code + 1) - 1 while
    the gear is high."""
    faults = []
    closed_for = 0
    for record in records:
        closed_for = closed_for + 1 if record.rtl["en_pfd"] else 0
        expected = closed_for > 0 and closed_for <= record.rtl["gear_cycles"]
        if bool(record.rtl["gear"]) != expected:
            faults.append(f"gear {record.rtl['gear']} at {record.cycle}, {closed_for} cycles closed")
        code = table_code(record)
        if record.rtl["rstb"] and record.rtl["icode"] != (min(2 * (code + 1) - 1, 31) if record.rtl["gear"] else code):
            faults.append(f"pump code {record.rtl['icode']} at {record.cycle}, gear {record.rtl['gear']}, "
                          f"table {code}")
    return faults


# Cold lock at every N

async def cold_lock_case(dut, n):
    case = Case(f"cold_lock_n{n}")
    params = parameters()
    oscillator = Oscillator.from_params(params)
    plant = await bring_up(dut, params, n)
    expect = model_bench.search_band(oscillator, n, params.vdd, params.temp, params.f_ref)
    enabled, valid = await cold_lock(plant, case, n, expect_band=expect)
    if valid is not None:
        await calibration_checks(plant, case, n, valid, oscillator)
        for name, cycles in phases(plant.records, enabled, max(plant.releases), valid.cycle).items():
            case.figure(name, cycles)
        case.check("loop closed once", len(plant.releases) == 1, f"{len(plant.releases)} releases")
        await settles(plant, case, valid.cycle, 100)
        last = plant.records[-1].rtl
        case.check("outputs on and centring released", last["en_out"] and not last["centre_hold"]
                   and not last["centre_preset"] and last["en_centre"], "")
    order(plant, case)
    plant.stop()
    case.save()


@cocotb.test()
async def cold_lock_n12(dut):
    await cold_lock_case(dut, 12)


@cocotb.test()
async def cold_lock_n13(dut):
    await cold_lock_case(dut, 13)


@cocotb.test()
async def cold_lock_n14(dut):
    await cold_lock_case(dut, 14)


@cocotb.test()
async def cold_lock_n15(dut):
    await cold_lock_case(dut, 15)


@cocotb.test()
async def cold_lock_n16(dut):
    await cold_lock_case(dut, 16)


# Targets against the bands

def mid_frequency(oscillator, band, vdd):
    return oscillator.frequency(band, vdd / 2)


async def target_case(dut, name, n, factor_for, expect_for):
    """Lock with the oscillator scaled so that the target sits where factor_for puts it."""
    case = Case(name)
    params = parameters()
    base = Oscillator.from_params(params)
    factor, note = factor_for(base, params, n * params.f_ref)
    oscillator = scaled(base, factor)
    case.figure("scale", factor)
    plant = await bring_up(dut, params, n, oscillator)
    expect = expect_for(oscillator, params, n)
    enabled, valid = await cold_lock(plant, case, n, expect_band=expect)
    if valid is not None:
        await settles(plant, case, valid.cycle, 100)
        vctrl = plant.records[-1].vctrl
        case.check("vctrl at lock inside the control window", 0.18 <= vctrl <= params.vdd - 0.18,
                   f"{vctrl:.3f} V ({note})")
    order(plant, case)
    plant.stop()
    case.save()
    return plant, case


def nearest_band(oscillator, params, n):
    return model_bench.search_band(oscillator, n, params.vdd, params.temp, params.f_ref)


@cocotb.test()
async def band_edge(dut):
    """The target count equals band 12's mid-window count, the edge of the search's comparison."""
    def factor(base, params, target):
        return target / mid_frequency(base, 12, params.vdd), "target at band 12's mid-window count"
    await target_case(dut, "band_edge", 14, factor, lambda *_: 12)


@cocotb.test()
async def between_bands(dut):
    """The target lies 70 % of the way from band 12's mid-window frequency to band 13's, so band 13 is nearer."""
    def factor(base, params, target):
        faster, slower = mid_frequency(base, 12, params.vdd), mid_frequency(base, 13, params.vdd)
        return target / (faster + 0.7 * (slower - faster)), "target between bands 12 and 13"
    await target_case(dut, "between_bands", 14, factor, lambda *_: 13)


@cocotb.test()
async def inside_end_band(dut):
    """Band 31 is 3 % fast at mid-window and still reaches the target above its 0.31 vdd preset."""
    def factor(base, params, target):
        return 1.03 * target / mid_frequency(base, 31, params.vdd), "band 31 3 % fast at mid-window"
    await target_case(dut, "inside_end_band", 12, factor, lambda *_: 31)


async def failing_case(dut, name, n, oscillator, flag, params=None, limit=2500, closings=0, trim=None, duty=None):
    case = Case(name)
    params = params or parameters()
    plant = await bring_up(dut, params, n, oscillator, trim, duty)
    enabled = await plant.write(CONTROL, n << 8 | 1)
    stop = (lambda record: record.rtl["fail"]) if flag == "fail_trim" else \
        (lambda record: record.rtl["fail"] or record.rtl["phase_valid"])
    await plant.until(stop, limit)
    await plant.cycles(8)
    flags = status_flags(await plant.read(STATUS))
    last = plant.records[-1].rtl
    case.check(f"{flag} set", flags[flag], flags)
    others = [name for name in ("fail_band", "fail_kv", "fail_lock", "fail_centring", "fail_trim")
              if name != flag and flags[name]]
    case.check("no other failure flag", not others, others)
    case.check("fail output", last["fail"], "")
    case.check("safe state: loop open, outputs parked", safe(last), last)
    if flag != "fail_trim":
        case.check("phase-valid never rose", first(plant.records, lambda record: record.rtl["phase_valid"], enabled)
                   is None, "")
    case.check("ready never rose", not any(record.rtl["ready"] for record in plant.records) and not flags["ready"], "")
    case.check(f"loop closed {closings} times", len(plant.releases) == closings, f"{len(plant.releases)}")
    order(plant, case)
    return plant, case


@cocotb.test()
async def beyond_end_band(dut):
    """Band 31 at its 0.31 vdd preset is 3 % above the target: no band reaches it."""
    params = parameters()
    base = Oscillator.from_params(params)
    target = 12 * params.f_ref
    oscillator = scaled(base, 1.03 * target / base.frequency(31, 0.31 * params.vdd))
    plant, case = await failing_case(dut, "beyond_end_band", 12, oscillator, "fail_band")
    plant.stop()
    case.save()


@cocotb.test()
async def kv_not_positive(dut):
    """Tuning reversed in every band, so the 0.69 vdd count falls below the 0.31 vdd one."""
    params = parameters()
    oscillator = reversed_tuning(Oscillator.from_params(params), params.vdd)
    plant, case = await failing_case(dut, "kv_not_positive", 14, oscillator, "fail_kv")
    plant.stop()
    case.save()


@cocotb.test()
async def no_lock(dut):
    """No pump current: the loop never locks, retries one band over and fails."""
    params = scaled_pump(parameters(), 0.0)
    plant, case = await failing_case(dut, "no_lock", 14, None, "fail_lock", params, closings=2)
    if len(plant.releases) == 2:
        bands = [first(plant.records, lambda record: record.cycle == cycle).rtl["band"] for cycle in plant.releases]
        mid = await plant.read(COUNT_MID)
        step = 1 if mid >= 16 * 14 else -1
        case.check("retry one band toward the count error", bands[1] == bands[0] + step,
                   f"bands {bands}, mid count {mid} against {16 * 14}")
    plant.stop()
    case.save()


@cocotb.test()
async def trim_saturated(dut):
    """One cell 20 ps late, beyond the trim range: the code saturates after lock. The duty searches still run."""
    params = parameters()
    trim = ideal_trim(16, params.f_ref, (0.0, 0.0, 20.0, 0.0))
    duty = ideal_duty((-1.3, 0.6, 1.9, -0.2))
    plant, case = await failing_case(dut, "trim_saturated", 16, None, "fail_trim", trim=trim, limit=4000,
                                     closings=1, duty=duty)
    last = plant.records[-1].rtl
    expected, _ = duty_search(duty)
    case.check("spacing code at an end", 63 in spacing_codes(last) or 0 in spacing_codes(last), spacing_codes(last))
    case.check("duty codes as the search on the sensor model", duty_codes(last) == expected,
               f"{duty_codes(last)} against {expected}")
    error = duty.duty_error_pct(duty_codes(last))
    case.figure("duty_error_pct", error)
    case.check("duty within 1 %", error <= DUTY_LIMIT_PCT, f"{error:.3f} %")
    plant.stop()
    case.save()


@cocotb.test()
async def duty_saturated(dut):
    """out90 6 % high, beyond the duty trim's range: its code saturates and the trim fails."""
    duty = ideal_duty((0.4, 6.0, -0.5, 0.2))
    plant, case = await failing_case(dut, "duty_saturated", 16, None, "fail_trim", limit=4000, closings=1,
                                     duty=duty)
    last = plant.records[-1].rtl
    case.check("out90's duty code at 0", duty_codes(last)[1] == 0 and duty_codes(last) == duty_search(duty)[0],
               duty_codes(last))
    case.check("spacing codes clear of the ends", not any(code in (0, 63) for code in spacing_codes(last)),
               spacing_codes(last))
    plant.stop()
    case.save()


@cocotb.test()
async def half_pump(dut):
    """Half the pump current and the target 45 % of the way from band 12 to band 13, so the loop starts about
    2 % off in frequency and settles slowly; phase-valid must wait for it."""
    case = Case("half_pump")
    params = scaled_pump(parameters(), 0.5)
    base = Oscillator.from_params(params)
    faster, slower = mid_frequency(base, 12, params.vdd), mid_frequency(base, 13, params.vdd)
    oscillator = scaled(base, 14 * params.f_ref / (faster + 0.45 * (slower - faster)))
    plant = await bring_up(dut, params, 14, oscillator)
    enabled, valid = await cold_lock(plant, case, 14, check_time=False)
    if valid is not None:
        release = max(plant.releases)
        wide = sum(record.wide for record in plant.records if record.cycle >= release)
        case.figure("wide_periods", wide)
        case.figure("valid_after_release_ns", (valid.cycle - release) * T * 1e9)
        case.check("the loop starts outside the detector's window", wide > 0, f"{wide} wide periods")
        await settles(plant, case, valid.cycle, 200)
    order(plant, case)
    plant.stop()
    case.save()


@cocotb.test()
async def cycle_slip(dut):
    """One fb edge lost in lock: flagged, and the loop closes again in order and relocks."""
    case = Case("cycle_slip")
    params = parameters()
    plant = await bring_up(dut, params, 14)
    enabled, valid = await cold_lock(plant, case, 14)
    if valid is not None:
        await plant.until(lambda record: record.rtl["ready"] or record.rtl["fail"], TRIM_WAIT)
        await plant.cycles(20)
        plant.slip_pending = True
        slipped = plant.cycle
        await plant.cycles(12)
        flags = status_flags(await plant.read(STATUS))
        case.check("slip flagged", flags["slip"], flags)
        dropped = first(plant.records, lambda record: not record.rtl["phase_valid"], slipped)
        case.check("phase-valid cleared", dropped is not None and dropped.cycle - slipped <= 12,
                   "" if dropped is None else f"{dropped.cycle - slipped} cycles after the slip")
        back = await plant.until(lambda record: record.rtl["phase_valid"] or record.rtl["fail"], 600)
        last = plant.records[-1]
        case.check("relocked after the slip", back is not None and last.rtl["phase_valid"] and not last.rtl["fail"],
                   f"{None if back is None else (last.cycle - slipped) * T * 1e9:.1f} ns")
        case.figure("slip_relock_ns", (last.cycle - slipped) * T * 1e9)
        await settles(plant, case, last.cycle, 100)
    order(plant, case)
    plant.stop()
    case.save()


# Drift

async def drift_case(dut, name, n, start, end, ramp, hold, params=None, expect_steps=0):
    """Calibrate and lock at start = (vdd, temp), trim, then ramp to end over ramp seconds and hold."""
    case = Case(name)
    params = params or parameters()
    plant = await bring_up(dut, params, n)
    plant.environment = lambda index: start
    enabled, valid = await cold_lock(plant, case, n)
    if valid is None:
        plant.stop()
        case.save()
        return
    await plant.until(lambda record: record.rtl["ready"] or record.rtl["fail"], TRIM_WAIT)
    await plant.cycles(100)
    ramp_cycles, total = int(round(ramp / T)), int(round((ramp + hold) / T))
    begin = len(plant.records)
    origin = plant.records[-1].cycle - plant.origin + 1

    def environment(index):
        share = min(max(index - origin + 1, 0) / ramp_cycles, 1.0)
        return tuple(a + share * (b - a) for a, b in zip(start, end))

    plant.environment = environment
    band = plant.records[-1].rtl["band"]
    await plant.cycles(total)
    run = plant.records[begin:]
    bands = [record.rtl["band"] for record in run]
    steps = sum(1 for before, after in zip(bands, bands[1:]) if before != after)
    slips = sum(1 for record in run if record.fb_count != 1)
    errors = [error for record in run for error in record.fb_errors]
    worst = max(np.abs(errors)) if errors else 1.0
    case.figure("band_steps", steps)
    case.figure("slips", slips)
    case.figure("worst_error_ps", worst * 1e12)
    case.check(f"band steps {expect_steps}", steps == expect_steps, f"{steps} (band {band} to {bands[-1]})")
    case.check("no cycle slip", slips == 0, f"{slips} windows without exactly one fb edge")
    case.check("no failure", not any(record.rtl["fail"] for record in run), "")
    if expect_steps == 0:
        case.check("phase-valid held throughout", all(record.rtl["phase_valid"] for record in run),
                   f"{sum(not record.rtl['phase_valid'] for record in run)} cycles without it")
        case.check("error under 5 ps throughout", worst < TOLERANCE, f"{worst * 1e12:.2f} ps")
    else:
        stepped = next((record for record, after in zip(run, run[1:]) if after.rtl["band"] != record.rtl["band"]),
                       None)
        if stepped is not None:
            after = [record for record in run if record.cycle > stepped.cycle]
            cleared = first(after, lambda record: not record.rtl["phase_valid"])
            case.check("phase-valid cleared for the step", cleared is not None and cleared.cycle - stepped.cycle <= 4,
                       "")
            excursion = max(abs(error) for record in after for error in record.fb_errors)
            case.figure("step_excursion_ps", excursion * 1e12)
            back = settled_from(after, stepped.cycle)
            case.check("back under 5 ps after the step", back is not None,
                       "" if back is None else f"{(back - stepped.cycle) * T * 1e9:.0f} ns")
            case.check("phase-valid back after the step", run[-1].rtl["phase_valid"], "")
        statuses = status_flags(await plant.read(STATUS))
        case.check("no slip flagged", not statuses["slip"], statuses)
    order(plant, case)
    plant.stop()
    case.save()


@cocotb.test()
async def drift_supply_up(dut):
    low, high = characterise.SUPPLY_RANGE
    temp = parameters().temp
    await drift_case(dut, "drift_supply_up", 14, (low, temp), (high, temp), model_bench.SUPPLY_RAMP,
                     model_bench.SUPPLY_HOLD)


@cocotb.test()
async def drift_supply_down(dut):
    low, high = characterise.SUPPLY_RANGE
    temp = parameters().temp
    await drift_case(dut, "drift_supply_down", 14, (high, temp), (low, temp), model_bench.SUPPLY_RAMP,
                     model_bench.SUPPLY_HOLD)


@cocotb.test()
async def drift_temperature_up(dut):
    cold, hot = characterise.TEMPERATURE_RANGE
    vdd = parameters().vdd
    await drift_case(dut, "drift_temperature_up", 14, (vdd, cold), (vdd, hot), model_bench.TEMPERATURE_RAMP,
                     model_bench.TEMPERATURE_HOLD)


@cocotb.test()
async def drift_temperature_down(dut):
    cold, hot = characterise.TEMPERATURE_RANGE
    vdd = parameters().vdd
    await drift_case(dut, "drift_temperature_down", 14, (vdd, hot), (vdd, cold), model_bench.TEMPERATURE_RAMP,
                     model_bench.TEMPERATURE_HOLD)


@cocotb.test()
async def band_step(dut):
    """Low supply and hot to high supply and cold, with twice the measured drift, so the centring range runs out."""
    params = parameters()
    params = dataclasses.replace(params, drift_supply=2 * params.drift_supply, drift_temp=2 * params.drift_temp)
    low, high = characterise.SUPPLY_RANGE
    cold, hot = characterise.TEMPERATURE_RANGE
    await drift_case(dut, "band_step", 14, (low, hot), (high, cold), model_bench.TEMPERATURE_RAMP,
                     model_bench.TEMPERATURE_HOLD, params, expect_steps=1)


@cocotb.test()
async def centring_end_band(dut):
    """Locked on band 31 at low supply and hot, with twice the measured drift toward high supply and cold: the
    centring range runs out toward a slower band that does not exist."""
    case = Case("centring_end_band")
    params = parameters()
    params = dataclasses.replace(params, drift_supply=2 * params.drift_supply, drift_temp=2 * params.drift_temp)
    low, high = characterise.SUPPLY_RANGE
    cold, hot = characterise.TEMPERATURE_RANGE
    start, end = (low, hot), (high, cold)
    base = Oscillator.from_params(params)
    oscillator = scaled(base, 1.03 * 12 * params.f_ref / base.frequency(31, low / 2, low / 2, low, hot))
    plant = await bring_up(dut, params, 12, oscillator)
    plant.environment = lambda index: start
    enabled, valid = await cold_lock(plant, case, 12, expect_band=31)
    if valid is not None:
        origin = plant.records[-1].cycle - plant.origin + 1
        ramp = int(round(model_bench.TEMPERATURE_RAMP / T))

        def environment(index):
            share = min(max(index - origin + 1, 0) / ramp, 1.0)
            return tuple(a + share * (b - a) for a, b in zip(start, end))

        plant.environment = environment
        failed = await plant.until(lambda record: record.rtl["fail"], ramp + int(model_bench.TEMPERATURE_HOLD / T))
        await plant.cycles(4)
        flags = status_flags(await plant.read(STATUS))
        last = plant.records[-1].rtl
        case.check("fail_centring set", failed is not None and flags["fail_centring"], flags)
        others = [name for name in ("fail_band", "fail_kv", "fail_lock", "fail_trim") if flags[name]]
        case.check("no other failure flag", not others, others)
        case.check("safe state: loop open, outputs parked", safe(last), last)
        case.check("band held at 31", all(record.rtl["band"] == 31 for record in plant.records
                                          if record.cycle >= valid.cycle), "")
        if failed is not None:
            case.figure("fail_after_us", failed * T * 1e6)
    order(plant, case)
    plant.stop()
    case.save()


# Standby

async def standby_case(dut, name, n, refresh, standby_cycles, start=None, end=None, ramp_cycles=1):
    """Lock and trim, standby for standby_cycles (optionally ramping vdd, temp from start to end), then exit."""
    case = Case(name)
    params = parameters()
    plant = await bring_up(dut, params, n)
    if start is not None:
        plant.environment = lambda index: start
    enabled, valid = await cold_lock(plant, case, n)
    if valid is None:
        plant.stop()
        case.save()
        return plant, case, None
    await plant.until(lambda record: record.rtl["ready"] or record.rtl["fail"], TRIM_WAIT)
    await plant.write(REFRESH, refresh)
    await plant.cycles(50)
    held = {name: plant.records[-1].rtl[name] for name in ("band", "icode", "trim0", "trim90", "trim180", "trim270",
                                                           "duty0", "duty90", "duty180", "duty270")}

    entered = await plant.write(CONTROL, n << 8 | 3)
    if start is not None and end is not None:
        origin = entered - plant.origin

        def environment(index):
            share = min(max(index - origin, 0) / ramp_cycles, 1.0)
            return tuple(a + share * (b - a) for a, b in zip(start, end))
        plant.environment = environment
    await plant.cycles(standby_cycles)
    exited = await plant.write(CONTROL, n << 8 | 1)
    await plant.until(lambda record: record.rtl["phase_valid"] or record.rtl["fail"], 400)
    await plant.cycles(120)

    during = [record for record in plant.records if entered + 3 <= record.cycle < exited]
    parked = all(not record.rtl["en_out"] and not record.rtl["phase_valid"] for record in during)
    case.check("outputs parked and phase-valid low throughout standby", parked, "")
    windows = []
    for record in during:
        awake = bool(record.rtl["en_ring"])
        if awake and (not windows or windows[-1][1] != record.cycle - 1):
            windows.append([record.cycle, record.cycle])
        elif awake:
            windows[-1][1] = record.cycle
    lengths = [end - begin + 1 for begin, end in windows]
    starts = [begin for begin, _ in windows]
    case.figure("refreshes", len(windows))
    expected = (exited - entered) // refresh
    case.check("one refresh every refresh period", len(windows) >= max(expected - 1, 1) and all(
        abs((later - earlier) - (refresh + length - 1)) <= 4 for earlier, later, length in zip(starts, starts[1:], lengths)),
        f"{len(windows)} refreshes at {starts[:4]}, lengths {lengths[:4]}")
    sleeping = [record for record in during if not record.rtl["en_ring"]]
    case.check("ring, pump, divider, PFD, bias and centring off between refreshes", all(
        not (record.rtl["en_cp"] or record.rtl["rstb"] or record.rtl["en_pfd"] or record.rtl["en_bias"]
             or record.rtl["en_centre"]) for record in sleeping), "")
    after = {name: plant.records[-1].rtl[name] for name in held}
    case.figure("refresh_lengths", lengths[:8])

    settled = settled_from(plant.records, exited)
    relock = None if settled is None else (settled - exited) * T
    case.check("exit relocks within 200 ns", relock is not None and relock <= RELOCK_LIMIT,
               "never" if relock is None else f"{relock * 1e9:.1f} ns")
    if relock is not None:
        case.figure("relock_ns", relock * 1e9)
    valid_again = first(plant.records, lambda record: record.rtl["phase_valid"], exited)
    case.check("phase-valid after exit within 200 ns", valid_again is not None and
               (valid_again.cycle - exited) * T <= RELOCK_LIMIT,
               "never" if valid_again is None else f"{(valid_again.cycle - exited) * T * 1e9:.1f} ns")
    case.check("no failure", not plant.records[-1].rtl["fail"], "")
    case.check("ready low in standby and back with phase-valid", all(
        record.rtl["ready"] == record.rtl["phase_valid"] for record in plant.records if record.cycle >= entered)
        and plant.records[-1].rtl["ready"], "")
    order(plant, case)
    return plant, case, (held, after)


@cocotb.test()
async def standby_refresh(dut):
    """Standby for two and a half refresh periods at the refresh the model bench sets from the droop, then exit."""
    params = parameters()
    refresh = model_bench.refresh_cycles(params.droop_rate, 1 / params.f_ref)
    plant, case, codes = await standby_case(dut, "standby_refresh", 14, refresh, int(2.5 * refresh))
    if codes is not None:
        held, after = codes
        case.check("band, pump, trim and duty codes kept", held == after, f"{held} then {after}")
    plant.stop()
    case.save()


@cocotb.test()
async def standby_supply_change(dut):
    """Locked at 0.665 V, the supply recovers to 0.700 V during standby (4 us refresh), then exit."""
    low, _ = characterise.SUPPLY_RANGE
    params = parameters()
    start, end = (low, params.temp), (params.vdd, params.temp)
    plant, case, codes = await standby_case(dut, "standby_supply_change", 14, 1250, 9000, start, end, 6250)
    if codes is not None:
        held, after = codes
        case.check("trim and duty codes kept", all(held[name] == after[name] for name in held
                                                   if name.startswith(("trim", "duty"))), f"{held} then {after}")
    plant.stop()
    case.save()


# Trim

def spacing_codes(rtl):
    return [rtl["trim0"], rtl["trim90"], rtl["trim180"], rtl["trim270"]]


def duty_codes(rtl):
    return [rtl["duty0"], rtl["duty90"], rtl["duty180"], rtl["duty270"]]


def register_codes(words):
    return [words[0] & 63, words[0] >> 8, words[1] & 63, words[1] >> 8]


async def wait_trim(plant):
    """Cycles from now until ready or a failure."""
    return await plant.until(lambda record: record.rtl["ready"] or record.rtl["fail"], TRIM_WAIT)


async def trim_checks(plant, case, duty_start=(MID_CODE,) * 4):
    """The trim that has just ended against the reference searches, the spacing from mid code and the duty from the
    codes it started with."""
    last = plant.records[-1].rtl
    codes, duties = spacing_codes(last), duty_codes(last)
    expected, passes, _ = search(plant.trim)
    expected_duty, _ = duty_search(plant.duty, duty_start)
    spacing = plant.trim.spacing_error_deg(codes)
    duty = plant.duty.duty_error_pct(duties)
    cycles = await plant.read(TRIM_CYCLES)
    case.figure("trim_cycles", cycles)
    case.figure("codes", codes)
    case.figure("duty_codes", duties)
    case.figure("spacing_error_deg", spacing)
    case.figure("spacing_before_deg", plant.trim.spacing_error_deg([MID_CODE] * 4))
    case.figure("duty_error_pct", duty)
    case.figure("duty_before_pct", plant.duty.duty_error_pct(list(duty_start)))
    case.figure("passes", passes)
    case.check("codes as the search on the detector model", codes == expected, f"{codes} against {expected}")
    case.check("duty codes as the search on the sensor model", duties == expected_duty,
               f"{duties} against {expected_duty}")
    case.check("spacing within 2 degrees", spacing <= SPACING_LIMIT_DEG, f"{spacing:.2f} deg")
    case.check("duty within 1 %", duty <= DUTY_LIMIT_PCT, f"{duty:.3f} %")
    case.check("trim within its budget", cycles <= TRIM_BUDGET, f"{cycles} cycles")
    length = passes * SPACING_PASS + DUTY_PASS + PHASE_GAPS
    case.check("trim length as its passes", cycles == length, f"{cycles} cycles for {passes} passes, {length} expected")
    words = (await plant.read(TRIM_A), await plant.read(TRIM_B))
    case.check("trim registers", register_codes(words) == codes, words)
    words = (await plant.read(DUTY_A), await plant.read(DUTY_B))
    case.check("duty registers", register_codes(words) == duties, words)


async def trim_case(dut, name, n, offsets_ps, detector_ps, duty_pct, sensor_pct=None):
    case = Case(name)
    params = parameters()
    trim = ideal_trim(n, params.f_ref, offsets_ps, detector_ps)
    plant = await bring_up(dut, params, n, trim=trim, duty=ideal_duty(duty_pct, sensor_pct))
    enabled, valid = await cold_lock(plant, case, n)
    if valid is not None:
        await wait_trim(plant)
        await plant.cycles(4)
        last = plant.records[-1].rtl
        flags = status_flags(await plant.read(STATUS))
        case.check("trim done and ready, no failure", flags["trim_done"] and flags["ready"] and last["ready"]
                   and not last["fail"], flags)
        await trim_checks(plant, case)
        if sensor_pct is not None:
            plain = duty_search(ideal_duty(duty_pct))[0]
            case.check("the sensor offsets move the duty codes", duty_codes(last) != plain,
                       f"{duty_codes(last)}, {plain} without them")
    order(plant, case)
    plant.stop()
    case.save()
    return plant, case


@cocotb.test()
async def trim_cells_off(dut):
    await trim_case(dut, "trim_cells_off", 16, (3.0, -2.5, 4.0, -1.0), None, (1.5, -2.0, 0.8, -1.2))


@cocotb.test()
async def trim_detector_offset(dut):
    await trim_case(dut, "trim_detector_offset", 16, (1.0, -1.5, 0.5, 2.0),
                    [[1.5, -1.5], [-1.0, 1.0], [1.2, -1.2], [0.8, -0.8]], (-0.6, 1.1, -1.7, 0.4),
                    [[0.4, -0.4], [-0.3, 0.3], [0.6, -0.6], [-0.2, 0.2]])


@cocotb.test()
async def duty_sensor_offset(dut):
    """Straight and swapped flip points that do not cancel, so the mean keeps half their sum."""
    await trim_case(dut, "duty_sensor_offset", 14, (0.5, -0.5, 0.0, 0.0), None, (0.9, -1.4, 0.5, -0.3),
                    [[0.6, -0.2], [-0.5, 0.1], [0.3, 0.3], [-0.4, -0.7]])


@cocotb.test()
async def trim_retry(dut):
    """A trim that saturates, then disable, and enable again on cells the trim can reach."""
    case = Case("trim_retry")
    params = parameters()
    plant = await bring_up(dut, params, 16, trim=ideal_trim(16, params.f_ref, (0.0, 0.0, 20.0, 0.0)),
                           duty=ideal_duty((0.7, -0.4, 0.3, -0.9)))
    await plant.write(CONTROL, 16 << 8 | 1)
    failed = await plant.until(lambda record: record.rtl["fail"], 4000)
    flags = status_flags(await plant.read(STATUS))
    case.check("first trim fails on saturation", failed is not None and flags["fail_trim"], flags)
    kept = plant.records[-1].rtl
    case.check("a spacing code at an end", any(code in (0, 63) for code in spacing_codes(kept)),
               spacing_codes(kept))

    await plant.write(CONTROL, 16 << 8)
    await plant.cycles(4)
    plant.trim = ideal_trim(16, params.f_ref, (2.0, -1.0, 1.5, -0.5))
    enabled, valid = await cold_lock(plant, case, 16)
    if valid is not None:
        await wait_trim(plant)
        await plant.cycles(4)
        after = [record for record in plant.records if record.cycle > enabled + ENABLE_LATENCY]
        case.check("no failure after the re-enable", not any(record.rtl["fail"] for record in after), "")
        case.check("trim ran again", any(record.rtl["en_det"] for record in after)
                   and any(record.rtl["en_duty"] for record in after), "")
        flags = status_flags(await plant.read(STATUS))
        case.check("ready, no failure flag", flags["ready"] and plant.records[-1].rtl["ready"] and
                   not flags["fail_trim"], flags)
        await trim_checks(plant, case, duty_codes(kept))
    order(plant, case)
    plant.stop()
    case.save()


async def abort_during(plant, case, label, enable_name, delay):
    """Disable `delay` cycles into the part of the trim that enable_name marks, check that it stops, and enable
    again. Returns (outputs after the cut, the last record of the cut run, cycle of the re-enable, valid record)."""
    started = await plant.until(lambda record: record.rtl[enable_name] or record.rtl["fail"], TRIM_WAIT)
    await plant.cycles(delay)
    during = plant.records[-1].rtl
    disabled = await plant.write(CONTROL, plant.n << 8)
    await plant.cycles(6)
    after = [record for record in plant.records if record.cycle >= disabled + 2]
    case.check(f"{label}: trim under way when disabled", started is not None and during[enable_name], "")
    case.check(f"{label}: detector, sensors and both searches off within two cycles", not any(
        record.rtl["en_det"] or record.rtl["en_duty"] or record.rtl["spacing_busy"] or record.rtl["duty_busy"]
        for record in after), "")
    kept = plant.records[-1].rtl
    cut = [record for record in plant.records if record.rtl[enable_name]][-1]
    enabled, valid = await cold_lock(plant, case, plant.n, check_time=False)
    if valid is not None:
        await plant.until(lambda record: record.rtl["en_det"] or record.rtl["fail"], 50)
        held = [record for record in plant.records if disabled + 2 <= record.cycle < plant.records[-1].cycle - 4]
        moved = [record.cycle for record in held if spacing_codes(record.rtl) != spacing_codes(kept)
                 or duty_codes(record.rtl) != duty_codes(kept)]
        case.check(f"{label}: codes held until the trim starts again", not moved, f"moved at {moved[:3]}")
    return kept, cut, enabled, valid


async def slip_during(plant, case, label, enable_name, delay):
    """A slip `delay` cycles into the part of the trim that enable_name marks: the sequencer leaves LOCKED, and the
    trim still owed runs again from its start after the relock."""
    await plant.until(lambda record: record.rtl[enable_name] or record.rtl["fail"], TRIM_WAIT)
    await plant.cycles(delay)
    plant.slip_pending = True
    opened = await plant.until(lambda record: not record.rtl["en_out"] or record.rtl["fail"], 20)
    opened = plant.records[-1].cycle if opened is not None else None
    await plant.cycles(4)
    case.check(f"slip in the {label} part: both searches off with the loop open", opened is not None and not any(
        record.rtl["spacing_busy"] or record.rtl["duty_busy"] for record in plant.records if record.cycle >= opened),
        f"outputs parked at {opened}")
    again = await plant.until(lambda record: record.rtl["en_det"] or record.rtl["fail"], 600)
    again = plant.records[-1].rtl if again is not None else None
    case.check(f"slip in the {label} part: trim starts again from the first cell after the relock", again is not None
               and again["sel"] == 0 and again["phase_valid"], "" if again is None else f"sel {again['sel']}")


@cocotb.test()
async def trim_restart(dut):
    """Disable in the second spacing pass, slip in the spacing and then in the duty searches, and disable in the
    duty searches; each relock trims again from the start. Two more whole runs follow, after a disable and enable
    each, and all three must end on the same spacing codes."""
    case = Case("trim_restart")
    params = parameters()
    logic = dut.dut
    probes = {"done": logic.trim_done, "saturated": logic.trim_saturated, "finished": logic.trim_finished,
              "spacing_busy": logic.spacing_busy, "duty_busy": logic.duty_busy}
    plant = await bring_up(dut, params, 16, trim=ideal_trim(16, params.f_ref, (3.0, -2.0, 2.5, -1.5)),
                           duty=ideal_duty((1.2, -0.8, 0.6, -1.5)), probes=probes)
    enabled, valid = await cold_lock(plant, case, 16)
    if valid is not None:
        # spacing: the cell under search gets back the code it held before that search
        kept, cut, _, valid = await abort_during(plant, case, "spacing", "en_det", SPACING_PASS + 60)
        index = cut.rtl["sel"]
        entries = [later for earlier, later in zip(plant.records, plant.records[1:])
                   if later.cycle <= cut.cycle and later.rtl["sel"] == index and earlier.rtl["sel"] != index]
        before = spacing_codes(entries[-1].rtl)[index] if entries else None
        case.check("spacing: the cell under search gets back its code", before is not None and
                   spacing_codes(kept)[index] == before, f"cell {index}: {spacing_codes(kept)[index]} after the cut, "
                   f"{before} before its search, trial {spacing_codes(cut.rtl)[index]}")
    if valid is not None:
        await slip_during(plant, case, "spacing", "en_det", 100)
        await slip_during(plant, case, "duty", "en_duty", 60)
        kept, _, restarted, valid = await abort_during(plant, case, "duty", "en_duty", 150)
    if valid is not None:
        await wait_trim(plant)
        await plant.cycles(4)
        final = [record for record in plant.records if record.cycle >= restarted]
        spacing = first(final, lambda record: record.rtl["en_det"])
        duty = first(final, lambda record: record.rtl["en_duty"])
        case.check("trim starts again with the spacing of the first cell", spacing is not None and duty is not None
                   and spacing.cycle < duty.cycle and spacing.rtl["sel"] == 0 and not spacing.rtl["swap"],
                   "" if spacing is None else f"sel {spacing.rtl['sel']} at cycle {spacing.cycle}")
        completions = [record.cycle for record in plant.records if record.rtl["done"]]
        last_duty = max((record.cycle for record in final if record.rtl["en_duty"]), default=None)
        case.check("one completion, of the last run", len(completions) == 1 and last_duty is not None and
                   completions[0] > last_duty, f"completions at {completions}, last duty trial at {last_duty}")
        end = completions[-1] if completions else plant.records[-1].cycle
        early = [record.cycle for record in plant.records if record.cycle <= end and record.rtl["finished"]]
        case.check("no saturation, failure or trim_done from the cut runs", not early and not any(
            record.rtl["saturated"] or record.rtl["fail"] for record in plant.records), f"trim_done at {early[:3]}")
        case.check("ready only after the last run", all(not record.rtl["ready"] for record in plant.records
                                                       if record.cycle <= end), "")
        flags = status_flags(await plant.read(STATUS))
        case.check("trim done and ready at the end", flags["trim_done"] and flags["ready"], flags)
        await trim_checks(plant, case, duty_codes(kept))

        # two more whole runs on the same cells, each after a cold lock
        runs = [spacing_codes(plant.records[-1].rtl)]
        for _ in range(2):
            await plant.write(CONTROL, 16 << 8)
            await plant.cycles(4)
            _, valid = await cold_lock(plant, case, 16, check_time=False)
            if valid is None or await wait_trim(plant) is None:
                break
            runs.append(spacing_codes(plant.records[-1].rtl))
        case.figure("spacing_runs", runs)
        same = len(runs) == 3 and all(codes == runs[0] for codes in runs)
        case.check("three runs end on the same spacing codes", same and not plant.records[-1].rtl["fail"], runs)
    order(plant, case)
    plant.stop()
    case.save()


@cocotb.test()
async def ready_timing(dut):
    """ready against phase-valid and the trim's progress, cycle by cycle from lock, and through a slip."""
    case = Case("ready_timing")
    params = parameters()
    plant = await bring_up(dut, params, 14, trim=ideal_trim(14, params.f_ref, (1.5, -1.0, 2.0, 0.5)),
                           duty=ideal_duty((0.8, -1.1, 0.4, 1.3)))
    enabled, valid = await cold_lock(plant, case, 14)
    if valid is not None:
        await wait_trim(plant)
        await plant.cycles(30)
        run = [record for record in plant.records if record.cycle >= valid.cycle]
        det = [record.cycle for record in run if record.rtl["en_det"]]
        duty = [record.cycle for record in run if record.rtl["en_duty"]]
        rose = first(run, lambda record: record.rtl["ready"])
        case.check("spacing, then duty", det and duty and max(det) < min(duty), "")
        case.check("detector and sensors only with phase-valid",
                   all(record.rtl["phase_valid"] for record in run if record.rtl["en_det"] or record.rtl["en_duty"]),
                   "")
        expected = max(duty) + READY_LATENCY if duty else None
        case.check("ready rises a fixed latency after the last duty trial", rose is not None and
                   rose.cycle == expected, f"at {None if rose is None else rose.cycle}, expected {expected}")
        case.check("ready low through the trim", not any(record.rtl["ready"] for record in run
                                                         if duty and record.cycle < expected), "")
        case.check("ready follows phase-valid after the trim", all(record.rtl["ready"] == record.rtl["phase_valid"]
                                                                  for record in run if duty and
                                                                  record.cycle >= expected), "")

        plant.slip_pending = True
        slipped = plant.cycle
        await plant.until(lambda record: not record.rtl["phase_valid"], 20)
        await plant.until(lambda record: record.rtl["ready"] or record.rtl["fail"], 600)
        await plant.cycles(10)
        after = [record for record in plant.records if record.cycle >= slipped]
        dropped = first(after, lambda record: not record.rtl["phase_valid"])
        case.check("ready falls with phase-valid", dropped is not None and not dropped.rtl["ready"] and
                   first(after, lambda record: not record.rtl["ready"]).cycle == dropped.cycle, "")
        case.check("ready equals phase-valid through the relock", all(record.rtl["ready"] == record.rtl["phase_valid"]
                                                                    for record in after), "")
        case.check("ready back after the relock, with no new trim", after[-1].rtl["ready"] and
                   not any(record.rtl["en_det"] or record.rtl["en_duty"] for record in after), "")
    order(plant, case)
    plant.stop()
    case.save()


# Registers

@cocotb.test()
async def registers(dut):
    case = Case("registers")
    params = parameters()
    plant = await bring_up(dut, params, 14)

    case.check("control after reset", await plant.read(CONTROL) == 14 << 8, "")
    case.check("refresh after reset", await plant.read(REFRESH) == 1250, "")
    for n in range(12, 17):
        await plant.write(CONTROL, n << 8)
        case.check(f"N = {n} accepted", await plant.read(CONTROL) == n << 8, "")
    case.check("no error after good writes", not status_flags(await plant.read(STATUS))["error"], "")

    for n in (11, 17):
        await plant.write(CONTROL, 14 << 8)
        await plant.write(STATUS, 1 << 10)
        await plant.write(CONTROL, n << 8 | 1)
        flags = status_flags(await plant.read(STATUS))
        control = await plant.read(CONTROL)
        case.check(f"N = {n} refused", flags["error"] and control == 14 << 8, f"control {control:#x}")
        case.check(f"N = {n} left the logic idle", flags["state"] == 0 and not plant.records[-1].rtl["en_bias"], "")
    await plant.write(STATUS, 1 << 10)
    case.check("error flag clears", not status_flags(await plant.read(STATUS))["error"], "")

    await plant.write(REFRESH, 4000)
    case.check("refresh written", await plant.read(REFRESH) == 4000, "")
    await plant.write(REFRESH, 100)
    case.check("refresh under 256 refused", await plant.read(REFRESH) == 4000 and
               status_flags(await plant.read(STATUS))["error"], "")
    await plant.write(STATUS, 1 << 10)
    codes = await plant.read(CODES)
    await plant.write(CODES, codes ^ 0x0505)
    case.check("write to a read-only register refused", status_flags(await plant.read(STATUS))["error"] and
               await plant.read(CODES) == codes, "")
    case.check("duty codes at mid code after reset", [await plant.read(DUTY_A), await plant.read(DUTY_B)] ==
               [32 << 8 | 32] * 2, "")
    await plant.write(STATUS, 1 << 10)
    await plant.write(DUTY_B, 0x0101)
    case.check("write to a duty register refused", status_flags(await plant.read(STATUS))["error"] and
               await plant.read(DUTY_B) == 32 << 8 | 32, "")
    await plant.write(STATUS, 1 << 10)
    await plant.write(0xf, 1)
    case.check("write to unused address 0xf refused", status_flags(await plant.read(STATUS))["error"], "")
    case.check("unused address 0xf reads 0", await plant.read(0xf) == 0, "")

    await plant.write(STATUS, 1 << 10)
    case.check("gear length 32 after reset", await plant.read(GEAR) == GEAR_DEFAULT, "")
    for cycles in (0, 255, 7):
        await plant.write(GEAR, cycles)
        case.check(f"gear length {cycles} written", await plant.read(GEAR) == cycles, "")
    await plant.write(GEAR, 256)
    case.check("gear length over 255 refused", await plant.read(GEAR) == 7 and
               status_flags(await plant.read(STATUS))["error"], "")
    await plant.write(STATUS, 1 << 10)
    await plant.write(GEAR, GEAR_DEFAULT)

    # N while enabled
    await plant.write(STATUS, 1 << 10)
    await plant.write(CONTROL, 14 << 8 | 1)
    await plant.cycles(START_CYCLES + 8)
    await plant.write(CONTROL, 15 << 8 | 1)
    flags = status_flags(await plant.read(STATUS))
    case.check("N change while enabled refused", flags["error"] and await plant.read(CONTROL) == 14 << 8 | 1, "")
    case.check("calibration under way", flags["state"] == 2, f"state {flags['state']}")
    await plant.write(CONTROL, 14 << 8)
    await plant.cycles(3)
    case.check("disable parks everything", safe(plant.records[-1].rtl) and not plant.records[-1].rtl["en_bias"], "")
    plant.stop()
    case.save()


# Disable, change N and enable again in every state of the sequencer

def force_monitor(plant, high, low, periods, condition=None):
    """The monitor bits held at (high, low) for `periods` model periods, from the first whose outputs satisfy
    condition (at once without one)."""
    left = [periods]

    def force(rtl):
        if left[0] <= 0 or (left[0] == periods and condition is not None and not condition(rtl)):
            return None
        left[0] -= 1
        return high, low

    plant.monitor_force = force


def record_at(plant, cycle):
    return first(plant.records, lambda record: record.cycle == cycle)


def count_windows(records, start):
    """(first cycle, cycles, band) of every ripple-count window that opens from start on."""
    windows, begin = [], None
    for record in records:
        if record.cycle < start:
            continue
        if record.rtl["count_gate"] and begin is None:
            begin = record
        elif not record.rtl["count_gate"] and begin is not None:
            windows.append((begin.cycle, record.cycle - begin.cycle, begin.rtl["band"]))
            begin = None
    return windows


def engine_checks(plant, case, label):
    """The calibration idle within a cycle of enable falling, counts only while the sequencer calibrates, and the
    pump table written only at the end of a calibration that ran in its own state."""
    pairs = list(zip(plant.records, plant.records[1:]))
    busy = [later.cycle for earlier, later in pairs if not earlier.rtl["enable"] and
            (later.rtl["cal_busy"] or later.rtl["count_gate"] or later.rtl["count_clear"])]
    case.check(f"{label}: calibration idle and counter shut a cycle after enable falls", not busy, f"at {busy[:3]}")
    stray = [later.cycle for earlier, later in pairs if (later.rtl["count_gate"] or later.rtl["count_clear"]) and
             not (earlier.rtl["state"] == State.CALIBRATE and earlier.rtl["enable"])]
    case.check(f"{label}: counts only in the calibration state", not stray, f"at {stray[:3]}")
    writes = [record for record in plant.records if record.rtl["table_write"]]
    completed = [run for run in visits(plant.records) if run[0] == State.CALIBRATE and run[3] == State.CLOSE]
    case.check(f"{label}: one table write at the end of each completed calibration",
               [record.cycle for record in writes] == [run[4].cycle for run in completed] and
               all(record.rtl["enable"] for record in writes),
               f"writes at {[record.cycle for record in writes]}, "
               f"calibrations ending at {[run[4].cycle for run in completed]}")


async def bounce(plant, case, state, when, new_n, before=()):
    """Disable with N changed to new_n in the cycle after the outputs satisfy when, with the writes of before just
    ahead of it, and enable again in the next cycle. Returns (cycle of the disable, cycle of the enable)."""
    cycles = await plant.writes(list(before) + [(CONTROL, new_n << 8), (CONTROL, new_n << 8 | 1)], when)
    label = State(state).name
    if not case.check(f"{label}: the state came", cycles is not None, ""):
        return None
    plant.n = new_n
    disabled, enabled = cycles[-2:]
    await plant.cycles(4)
    cut, idle, started = (record_at(plant, cycle) for cycle in (disabled, disabled + 1, enabled + 1))
    case.check(f"{label}: the disable came in {label}", cut is not None and cut.rtl["state"] == state and
               not cut.rtl["enable"], "" if cut is None else f"state {State(cut.rtl['state']).name}")
    case.check(f"{label}: IDLE for a cycle, then START", idle is not None and started is not None and
               idle.rtl["state"] == State.IDLE and started.rtl["state"] == State.START, "")
    return disabled, enabled


async def relock_after_bounce(plant, case, enabled, new_n, oscillator):
    """A whole fresh calibration, lock, trim and ready at the new N."""
    expect = model_bench.search_band(oscillator, new_n, plant.params.vdd, plant.params.temp, plant.params.f_ref)
    _, valid = await cold_lock(plant, case, new_n, expect_band=expect, enabled=enabled)
    windows = count_windows(plant.records, enabled)
    search = [window for window in windows if window[1] == 32]
    kv = [window for window in windows if window[1] == 64]
    case.check("fresh calibration after the enable: the search from band 16, the neighbour and two K_v counts",
               windows and windows[0][2] == 16 and len(search) in (5, 6) and len(kv) == 2 and
               windows[0][0] > enabled + START_CYCLES, f"{len(search)} search and {len(kv)} K_v counts, "
               f"first at {windows[0][0] - enabled if windows else None} cycles on band "
               f"{windows[0][2] if windows else None}")
    if valid is None:
        return None
    await calibration_checks(plant, case, new_n, valid, oscillator)
    await wait_trim(plant)
    await plant.cycles(4)
    flags = status_flags(await plant.read(STATUS))
    case.check("ready at the new N with no failure flag", flags["ready"] and not plant.records[-1].rtl["fail"] and
               not any(flags[name] for name in ("fail_band", "fail_kv", "fail_lock", "fail_centring", "fail_trim")),
               flags)
    return valid


async def locked_and_ready(plant, case, n):
    _, valid = await cold_lock(plant, case, n)
    if valid is None:
        return False
    ready = await wait_trim(plant)
    return case.check("ready before the disable", ready is not None and plant.records[-1].rtl["ready"], "")


async def bounce_case(dut, state, new_n, prepare, when, before=(), trim=None, after=None):
    case = Case(f"bounce_{State(state).name.lower()}")
    params = parameters()
    oscillator = Oscillator.from_params(params)
    plant = await bring_up(dut, params, 14, trim=trim)
    if await prepare(plant, case):
        cycles = await bounce(plant, case, state, when, new_n, before)
        if cycles is not None:
            if after is not None:
                after(plant)
            await relock_after_bounce(plant, case, cycles[1], new_n, oscillator)
    engine_checks(plant, case, State(state).name)
    order(plant, case)
    plant.stop()
    case.save()


async def enabled_only(plant, case):
    await plant.write(CONTROL, 14 << 8 | 1)
    return True


def in_state(state, timer=None):
    return lambda rtl: rtl["state"] == state and (timer is None or rtl["timer"] == timer)


@cocotb.test()
async def bounce_start(dut):
    await bounce_case(dut, State.START, 12, enabled_only, in_state(State.START, 10))


@cocotb.test()
async def bounce_calibrate(dut):
    """Disable 100 cycles after the enable, in the band search, and enable again at N = 16."""
    # the timer runs on from START, so this is 67 cycles into the calibration
    await bounce_case(dut, State.CALIBRATE, 16, enabled_only, in_state(State.CALIBRATE, START_CYCLES + 67))


@cocotb.test()
async def bounce_close(dut):
    await bounce_case(dut, State.CLOSE, 16, enabled_only, in_state(State.CLOSE, 1))


@cocotb.test()
async def bounce_lock_wait(dut):
    await bounce_case(dut, State.LOCK_WAIT, 12, enabled_only, in_state(State.LOCK_WAIT, 6))


@cocotb.test()
async def bounce_locked(dut):
    """Disable in the spacing trim."""
    async def prepare(plant, case):
        _, valid = await cold_lock(plant, case, 14)
        return valid is not None
    await bounce_case(dut, State.LOCKED, 16, prepare, lambda rtl: rtl["state"] == State.LOCKED and rtl["en_det"])


@cocotb.test()
async def bounce_step(dut):
    async def prepare(plant, case):
        if not await locked_and_ready(plant, case, 14):
            return False
        force_monitor(plant, True, False, 6)
        return True
    await bounce_case(dut, State.STEP, 12, prepare, in_state(State.STEP, 3))


@cocotb.test()
async def bounce_open(dut):
    async def prepare(plant, case):
        if not await locked_and_ready(plant, case, 14):
            return False
        plant.slip_pending = True
        return True
    await bounce_case(dut, State.OPEN, 16, prepare, in_state(State.OPEN, 0))


@cocotb.test()
async def bounce_enter(dut):
    """The standby request and the disable in consecutive cycles, so the disable lands in ENTER."""
    async def prepare(plant, case):
        return await locked_and_ready(plant, case, 14)
    await bounce_case(dut, State.ENTER, 16, prepare, None, before=[(CONTROL, 14 << 8 | 3)])


async def standby_entered(plant, case):
    if not await locked_and_ready(plant, case, 14):
        return False
    await plant.write(REFRESH, 300)
    await plant.write(CONTROL, 14 << 8 | 3)
    return True


@cocotb.test()
async def bounce_standby(dut):
    await bounce_case(dut, State.STANDBY, 12, standby_entered, in_state(State.STANDBY, 50))


@cocotb.test()
async def bounce_refresh(dut):
    await bounce_case(dut, State.REFRESH, 16, standby_entered, in_state(State.REFRESH, 20))


@cocotb.test()
async def bounce_exit(dut):
    """The standby exit and the disable in consecutive cycles, so the disable lands in EXIT."""
    await bounce_case(dut, State.EXIT, 12, standby_entered, in_state(State.STANDBY, 100),
                      before=[(CONTROL, 14 << 8 | 1)])


@cocotb.test()
async def bounce_failed(dut):
    """A trim that saturates, then a disable in FAILED and an enable at N = 16 on cells the trim can reach."""
    params = parameters()

    async def prepare(plant, case):
        await plant.write(CONTROL, 14 << 8 | 1)
        failed = await plant.until(lambda record: record.rtl["fail"], 4000)
        return case.check("failed on the trim first", failed is not None and
                          status_flags(await plant.read(STATUS))["fail_trim"], "")

    def mend(plant):
        plant.trim = ideal_trim(16, params.f_ref)

    await bounce_case(dut, State.FAILED, 16, prepare, in_state(State.FAILED),
                      trim=ideal_trim(14, params.f_ref, (0.0, 0.0, 20.0, 0.0)), after=mend)


# A retry after every failure

FLAGS = ("fail_band", "fail_kv", "fail_lock", "fail_centring", "fail_trim")


async def retry_case(dut, name, n, flag, params=None, oscillator=None, provoke=None, mend=None):
    """Fail with flag, disable, mend the part and enable again: the flags clear with the enable and a clean run
    locks and trims."""
    case = Case(name)
    params = params or parameters()
    plant = await bring_up(dut, params, n, oscillator)
    if provoke is None:
        await plant.write(CONTROL, n << 8 | 1)
    elif not await provoke(plant, case):
        plant.stop()
        case.save()
        return
    failed = await plant.until(lambda record: record.rtl["fail"], 4000)
    await plant.cycles(4)
    flags = status_flags(await plant.read(STATUS))
    case.check(f"{flag} set, and no other flag", failed is not None and flags[flag] and
               not any(flags[other] for other in FLAGS if other != flag), flags)

    await plant.write(CONTROL, n << 8)
    await plant.cycles(4)
    if mend is not None:
        mend(plant)
    enabled = await plant.write(CONTROL, n << 8 | 1)
    await plant.cycles(8)
    flags = status_flags(await plant.read(STATUS))
    case.check("every flag and fail clear with the enable", not any(flags[name] for name in FLAGS) and
               not any(record.rtl["fail"] for record in plant.records if record.cycle >= enabled + ENABLE_LATENCY),
               flags)
    _, valid = await cold_lock(plant, case, n, enabled=enabled)
    if valid is not None:
        await wait_trim(plant)
        await plant.cycles(4)
        flags = status_flags(await plant.read(STATUS))
        case.check("the retry ends ready with no failure", flags["ready"] and flags["trim_done"] and
                   not any(flags[name] for name in FLAGS) and not plant.records[-1].rtl["fail"], flags)
    engine_checks(plant, case, "retry")
    order(plant, case)
    plant.stop()
    case.save()


@cocotb.test()
async def retry_band(dut):
    params = parameters()
    base = Oscillator.from_params(params)
    beyond = scaled(base, 1.03 * 12 * params.f_ref / base.frequency(31, 0.31 * params.vdd))
    await retry_case(dut, "retry_band", 12, "fail_band", oscillator=beyond,
                     mend=lambda plant: plant.replace_oscillator(base))


@cocotb.test()
async def retry_kv(dut):
    params = parameters()
    base = Oscillator.from_params(params)
    await retry_case(dut, "retry_kv", 14, "fail_kv", oscillator=reversed_tuning(base, params.vdd),
                     mend=lambda plant: plant.replace_oscillator(base))


@cocotb.test()
async def retry_lock(dut):
    await retry_case(dut, "retry_lock", 14, "fail_lock", params=scaled_pump(parameters(), 0.0),
                     mend=lambda plant: plant.replace_pump(parameters()))


@cocotb.test()
async def retry_centring(dut):
    """Locked on band 31, a monitor trip toward the slower end fails the centring; the retry sees no trip."""
    params = parameters()
    base = Oscillator.from_params(params)
    oscillator = scaled(base, 1.03 * 12 * params.f_ref / mid_frequency(base, 31, params.vdd))

    async def provoke(plant, case):
        if not await locked_and_ready(plant, case, 12):
            return False
        force_monitor(plant, False, True, 6)
        return True

    await retry_case(dut, "retry_centring", 12, "fail_centring", oscillator=oscillator, provoke=provoke)


# Band steps against standby and refresh

async def exit_standby(plant, case, timer):
    """Exit at the given cycle of a standby period (not in a refresh) and wait for phase-valid; returns the
    cycle of the exit."""
    cycles = await plant.writes([(CONTROL, plant.n << 8 | 1)], in_state(State.STANDBY, timer))
    if not case.check("standby exit", cycles is not None, "no standby period"):
        return None
    await plant.until(lambda record: record.rtl["phase_valid"] or record.rtl["fail"], 400)
    await plant.cycles(60)
    return cycles[0]


async def exit_checks(plant, case, timer):
    exited = await exit_standby(plant, case, timer)
    if exited is None:
        return
    settled = settled_from(plant.records, exited)
    relock = None if settled is None else (settled - exited) * T
    case.check("exit relocks within 200 ns", relock is not None and relock <= RELOCK_LIMIT,
               "never" if relock is None else f"{relock * 1e9:.1f} ns")
    case.check("no failure", not plant.records[-1].rtl["fail"] and plant.records[-1].rtl["phase_valid"], "")

def stepped_band(plant, case, before, after):
    case.check("band stepped one code toward the faster end", after == before - 1, f"band {before} to {after}")


@cocotb.test()
async def standby_during_step(dut):
    """A monitor trip in lock, and a standby request while the band step runs: standby waits for phase-valid
    after the step, then refreshes and exits as usual."""
    case = Case("standby_during_step")
    params = parameters()
    plant = await bring_up(dut, params, 14)
    if await locked_and_ready(plant, case, 14):
        band = plant.records[-1].rtl["band"]
        force_monitor(plant, True, False, 6)
        await plant.until(lambda record: record.rtl["state"] == State.STEP, 20)
        requested = await plant.write(CONTROL, 14 << 8 | 3)
        await plant.until(lambda record: record.rtl["state"] == State.STANDBY or record.rtl["fail"], 1200)
        runs = visits(plant.records)
        steps = [run for run in runs if run[0] == State.STEP]
        step = steps[0] if steps else None
        case.check("one band step", len(steps) == 1, f"{len(steps)}")
        if step is not None:
            stepped_band(plant, case, band, step[4].rtl["band"])
            case.check("standby requested during the step", step[1].cycle < requested <= step[4].cycle,
                       f"step {step[1].cycle} to {step[4].cycle}, request at {requested}")
            case.figure("step_cycles", step[2])
            # the output flop puts phase-valid a cycle behind the state
            inside = [record for record in plant.records if step[1].cycle < record.cycle <= step[4].cycle + 1]
            case.check("phase-valid low through the step", not any(record.rtl["phase_valid"] for record in inside),
                       "")
            following = [run for run in runs if run[1].cycle > step[4].cycle]
            sequence = [State(run[0]).name for run in following[:3]]
            case.check("the step ends in LOCKED, and standby is entered from there", sequence[:2] == ["LOCKED", "ENTER"]
                       and following[0][2] <= 2, f"{sequence}, LOCKED for {following[0][2] if following else None}")
            entered = following[1][1].cycle if len(following) > 1 else None
            errors = errors_between(plant.records, entered - CLEAN_CYCLES, entered) if entered else []
            worst = max(np.abs(errors)) if errors else 1.0
            case.check("the loop inside the detector's window before standby", worst < params.lock_window,
                       f"{worst * 1e12:.1f} ps over the 16 periods before ENTER")
        await exit_checks(plant, case, 200)
    order(plant, case)
    plant.stop()
    case.save()


async def late_trip_case(dut, name, trip_timer):
    """A monitor trip decided at refresh timer trip_timer, in the last two cycles of a refresh: the refresh is
    extended until phase-valid returns after the step, and standby is entered only then."""
    case = Case(name)
    params = parameters()
    plant = await bring_up(dut, params, 14)
    if await standby_entered(plant, case):
        band = plant.records[-1].rtl["band"]
        # the bits reach the sequencer three cycles after the model period that carries them
        force_monitor(plant, True, False, 6, in_state(State.REFRESH, trip_timer - 3))
        await plant.until(lambda record: record.rtl["extended"] or record.rtl["fail"], 1000)
        await plant.until(lambda record: record.rtl["state"] == State.ENTER or record.rtl["fail"], 1100)
        await plant.cycles(4)
        extended = first(plant.records, lambda record: record.rtl["extended"])
        refresh = [run for run in visits(plant.records) if run[0] == State.REFRESH and run[1].cycle <= extended.cycle
                   <= run[4].cycle] if extended is not None else []
        case.check(f"trip taken at refresh timer {trip_timer}", extended is not None and
                   extended.rtl["timer"] - 1 == trip_timer, "never" if extended is None else
                   f"at {extended.rtl['timer'] - 1}")
        if refresh:
            run = refresh[0]
            inside = [record for record in plant.records if extended.cycle <= record.cycle <= run[4].cycle]
            stepped_band(plant, case, band, run[4].rtl["band"])
            case.figure("refresh_cycles", run[2])
            case.check("the refresh ends in ENTER", run[3] == State.ENTER, "")
            low = first(inside, lambda record: not record.rtl["lock_valid"])
            case.check("the refresh runs on until phase-valid returns after the step", low is not None and
                       run[4].rtl["lock_valid"] and run[4].cycle - extended.cycle >= CLEAN_CYCLES,
                       f"{run[4].cycle - extended.cycle} cycles after the step")
            case.check("outputs parked and phase-valid low through the refresh", not any(
                record.rtl["en_out"] or record.rtl["phase_valid"] for record in inside), "")
        await exit_checks(plant, case, 100)
    order(plant, case)
    plant.stop()
    case.save()


@cocotb.test()
async def refresh_trip_second_last(dut):
    await late_trip_case(dut, "refresh_trip_second_last", REFRESH_CYCLES - 2)


@cocotb.test()
async def refresh_trip_last(dut):
    await late_trip_case(dut, "refresh_trip_last", REFRESH_CYCLES - 1)


# Gear shift

def closings(records, start=0, end=math.inf):
    """(record of the closing, cycles of gear from it, codes doubled throughout and table code after, cycles
    until the loop opens) for every closing between start and end."""
    found = []
    for earlier, record in zip(records, records[1:]):
        if not start <= record.cycle < end or not record.rtl["en_pfd"] or earlier.rtl["en_pfd"]:
            continue
        run = [later for later in records if later.cycle >= record.cycle]
        geared = 0
        while geared < len(run) and run[geared].rtl["gear"]:
            geared += 1
        doubled = all(later.rtl["icode"] == 2 * table_code(later) + 1 for later in run[:geared])
        after = run[geared].rtl["icode"] == table_code(run[geared]) if geared < len(run) else False
        closed = 0
        while closed < len(run) and run[closed].rtl["en_pfd"]:
            closed += 1
        found.append((record, geared, doubled and after, closed))
    return found


def gear_case_checks(case, label, found, cycles):
    case.check(f"{label}: a closing", len(found) >= 1, f"{len(found)}")
    for record, geared, codes, closed in found:
        # A refresh shorter than the gear opens the loop first, and the gear falls with it
        expected = min(cycles, closed)
        case.check(f"{label}: gear for exactly {expected} cycles from the closing at {record.cycle}",
                   geared == expected, f"{geared}, loop closed for {closed}")
        case.check(f"{label}: doubled code in gear, table code after", codes, "")


@cocotb.test()
async def gear_shift(dut):
    """The gear at its default length after cold lock, every refresh and the standby exit; then at 10 cycles,
    and off at 0."""
    case = Case("gear_shift")
    params = parameters()
    plant = await bring_up(dut, params, 14)
    if await locked_and_ready(plant, case, 14):
        gear_case_checks(case, "cold lock", closings(plant.records), GEAR_DEFAULT)
        relocks = {}
        for cycles in (GEAR_DEFAULT, 10, 0):
            await plant.write(GEAR, cycles)
            await plant.write(REFRESH, 300)
            entered = await plant.write(CONTROL, 14 << 8 | 3)
            await plant.until(lambda record: record.rtl["state"] == State.STANDBY, 20)
            await plant.cycles(2 * 300 + 64)
            exited = await exit_standby(plant, case, 100)
            if exited is None:
                break
            refreshes = closings(plant.records, entered, exited)
            case.check(f"gear {cycles}: two refreshes", len(refreshes) == 2, f"{len(refreshes)}")
            gear_case_checks(case, f"gear {cycles}, refresh", refreshes, cycles)
            gear_case_checks(case, f"gear {cycles}, exit", closings(plant.records, exited), cycles)
            settled = settled_from(plant.records, exited)
            relocks[cycles] = None if settled is None else (settled - exited) * T * 1e9
            case.check(f"gear {cycles}: exit relocks within 200 ns", relocks[cycles] is not None and
                       relocks[cycles] <= RELOCK_LIMIT * 1e9, f"{relocks[cycles]} ns")
        case.figure("relock_gear_ns", relocks.get(GEAR_DEFAULT))
        case.figure("relock_no_gear_ns", relocks.get(0))
        flags = status_flags(await plant.read(STATUS))
        case.check("no failure", not flags["fail_lock"] and not plant.records[-1].rtl["fail"], flags)
    order(plant, case)
    plant.stop()
    case.save()

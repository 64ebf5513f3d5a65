"""Logic bench cases: the RTL in Icarus closing its loops around the loop model."""

import dataclasses
import json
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
from plant import (CODES, CONTROL, COUNT_HIGH, COUNT_LOW, COUNT_MID, DUTY_A, DUTY_B, KV, LOCK_CYCLES,  # noqa: E402
                   PERIOD_PS, REFRESH, STATUS, TRIM_A, TRIM_B, TRIM_CYCLES, Plant, ideal_duty, ideal_trim, scaled_pump,
                   status_flags)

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

async def bring_up(dut, params, n, oscillator=None, trim=None, duty=None, probes=None):
    dut.rst_n.value = 0
    dut.bus_valid.value = 0
    dut.plant_in.value = 0
    plant = Plant(dut, params, n, oscillator, trim, duty)
    plant.probes = probes or {}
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


async def cold_lock(plant, case, n, limit=2000, expect_band=None, check_time=True):
    """Enable at N and wait for phase-valid; checks the lock and returns (enable cycle, valid record)."""
    enabled = await plant.write(CONTROL, n << 8 | 1)
    # a failure flag of the run before clears only a few cycles after the enable
    await plant.until(lambda record: record.cycle > enabled + ENABLE_LATENCY and
                      (record.rtl["phase_valid"] or record.rtl["fail"]), limit)
    valid = first(plant.records, lambda record: record.rtl["phase_valid"], enabled)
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
    case.check("pump code by the model's rule", valid.rtl["icode"] == code, f"{valid.rtl['icode']} against {code}")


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
    for address in (0xe, 0xf):
        await plant.write(STATUS, 1 << 10)
        await plant.write(address, 1)
        case.check(f"write to unused address {address:#x} refused", status_flags(await plant.read(STATUS))["error"],
                   "")
        case.check(f"unused address {address:#x} reads 0", await plant.read(address) == 0, "")

    # N while enabled
    await plant.write(STATUS, 1 << 10)
    await plant.write(CONTROL, 14 << 8 | 1)
    await plant.cycles(40)
    await plant.write(CONTROL, 15 << 8 | 1)
    flags = status_flags(await plant.read(STATUS))
    case.check("N change while enabled refused", flags["error"] and await plant.read(CONTROL) == 14 << 8 | 1, "")
    case.check("calibration under way", flags["state"] == 2, f"state {flags['state']}")
    await plant.write(CONTROL, 14 << 8)
    await plant.cycles(3)
    case.check("disable parks everything", safe(plant.records[-1].rtl) and not plant.records[-1].rtl["en_bias"], "")
    plant.stop()
    case.save()

"""Loop figures from the edge-by-edge model, with its parameters measured on the blocks at this corner."""

import math
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import characterise  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from model import ParameterError  # noqa: E402
from model.charge_pump import ChargePump, gear_code  # noqa: E402
from model.loop import Inputs, Loop  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402
from model.parameters import save  # noqa: E402
from tb import coldlock  # noqa: E402
from model.runs import NeverSettled, lock_point, relock, settle_time, standby  # noqa: E402
from model.small_signal import crossover  # noqa: E402

BANDWIDTH_LIMITS = (8e6, 24e6)
TOLERANCE = 5e-12

# Refresh: one period droops at most this much, referred to vctrl, and a
# refresh restores at least twice what a period loses from vcentre, so the
# integrator stays well inside its limit
DROOP_LIMIT = 2e-3
LONGEST_REFRESH = 64e-6
REFRESH_CYCLES = 64
RESTORE_MARGIN = 2.0

# Fast gear after every loop closing, in reference cycles from the release.
# Relock settles in about 40 cycles with the gear at ss, and 10 clean cycles
# follow before it counts, so the gear is held through both and through a
# whole 64-cycle refresh. Holding it longer costs the model nothing.
GEAR_CYCLES = 64
GEAR_SWEEP = (0, 16, 24, 32, 40, 48, 56, 64, 80)

# Relock cases
RELOCK_ERRORS = (0.5e-9, -0.5e-9)
RELOCK_CYCLES = 200
LONG_STANDBY = 1e-3

# Drift cases
SUPPLY_RAMP, SUPPLY_HOLD = 10e-6, 20e-6
TEMPERATURE_RAMP, TEMPERATURE_HOLD = 100e-6, 20e-6
LOCK_CYCLES = 3000
LOCKED_RUN = 10

MODEL_WORKERS = 2


class BenchError(RuntimeError):
    pass


# Picks

def bandwidth_pick(bandwidths, limits=BANDWIDTH_LIMITS):
    """The N whose f_c has the least margin to either limit, in ratio, negative outside."""
    if not bandwidths:
        raise BenchError("no bandwidth to pick from")
    low, high = limits

    def margin(n):
        value = bandwidths[n]
        if not value > 0:
            return -math.inf
        return min(math.log(value / low), math.log(high / value))

    return min(bandwidths, key=lambda n: (margin(n), n))


def worst(values):
    """Key of the largest value."""
    if not values:
        raise BenchError("nothing to pick from")
    return max(values, key=lambda key: (values[key], key))


def least(values):
    """Key of the smallest value."""
    if not values:
        raise BenchError("nothing to pick from")
    return min(values, key=lambda key: (values[key], key))


def refresh_cycles(droop_rate, period, limit=DROOP_LIMIT, longest=LONGEST_REFRESH):
    """Whole reference cycles of standby that droop at most `limit`, no more than `longest`."""
    cap = int(longest / period + 1e-9)
    if droop_rate == 0:
        return cap
    cycles = math.floor(limit / abs(droop_rate) / period)
    if cycles < 1:
        raise BenchError(f"vctrl droops {abs(droop_rate) * 1e-3:.3g} mV/us, over {limit * 1e3:g} mV in one cycle")
    return min(cycles, cap)


def centring_ratio(params, kv, n):
    """vctrl's move per volt of vcentre at lock: the centring path's gain over K_v (V/V)."""
    if not kv > 0:
        raise BenchError(f"K_v of {kv:.3g} Hz/V at N = {n}")
    if not params.centring_table:
        return 0.0
    tuning = characterise.centring_slope(params.vcentre_points, params.centring_table, params.vdd)
    return abs(tuning * n * params.f_ref / kv)


def referred_droop(droop_rate, vcentre_rate, ratio):
    """Standby droop referred to vctrl (V/s, magnitude): vctrl's own plus vcentre's through the centring gain,
    taken in the same direction."""
    return abs(droop_rate) + abs(vcentre_rate) * ratio


def restore_cycles(vcentre_leakage, imax, period, refresh=REFRESH_CYCLES, margin=RESTORE_MARGIN):
    """Longest standby in whole cycles whose vcentre loss a refresh at the integrator's limit current
    restores margin times over; None where vcentre does not leak."""
    if vcentre_leakage == 0:
        return None
    if not imax > 0:
        raise BenchError(f"the integrator's limit current is {imax:.3g} A")
    return math.floor(imax * refresh / (margin * abs(vcentre_leakage)) + 1e-9)


def refresh_plan(droop_rate, vcentre_rate, ratio, vcentre_leakage, imax, period):
    """(cycles, dict of the limits in cycles): the refresh period from both droops and the restore."""
    limits = {"droop": refresh_cycles(referred_droop(droop_rate, vcentre_rate, ratio), period)}
    restore = restore_cycles(vcentre_leakage, imax, period)
    if restore is not None:
        if restore < 1:
            raise BenchError(f"a refresh cannot restore vcentre's leak of {abs(vcentre_leakage) * 1e9:.3g} nA")
        limits["restore"] = restore
    return min(limits.values()), limits


def first_settled(errors, tolerance=TOLERANCE, run=LOCKED_RUN):
    """Index of the first error from which `run` in a row lie under tolerance, or None."""
    inside = np.abs(np.asarray(errors, dtype=float)) < tolerance
    for index in range(len(inside) - run + 1):
        if inside[index:index + run].all():
            return index
    return None


def count_rises(flags):
    """Times a flag went from clear to set."""
    flags = [bool(flag) for flag in flags]
    return sum(1 for before, after in zip([False] + flags, flags) if after and not before)


# Loop at the lock points

def loop_figures(params, lock_points, oscillator):
    """{n: dict(kv=, icp=, f_c=, pm=, icp_gear=, f_c_gear=, pm_gear=)} at each lock point, vcentre at vdd/2.

    The fast gear runs the pump at its doubled code and R times gear_resistance_ratio.
    """
    pump = ChargePump(params)
    figures = {}
    for n, point in lock_points.items():
        kv = oscillator.kv(point["band"], point["vctrl"])
        figures[n] = {"kv": kv}
        for suffix, code, r in (("", point["icode"], params.r),
                                ("_gear", gear_code(point["icode"]), params.r * params.gear_resistance_ratio)):
            icp = (pump.up_current(code, point["vctrl"]) + pump.down_current(code, point["vctrl"])) / 2
            f_c, margin = crossover(icp=icp, kv=kv, n=n, r=r, c1=params.c1, c2=params.c2, f_ref=params.f_ref,
                                    divider_delay=params.divider_delay)
            figures[n] |= {f"icp{suffix}": icp, f"f_c{suffix}": f_c, f"pm{suffix}": margin}
    return figures


def search_band(oscillator, n, vdd, temp, f_ref):
    """The band whose mid-window frequency lies nearest N f_ref, as the search and its neighbour check end."""
    target = n * f_ref
    return min(range(characterise.BANDS),
               key=lambda band: (abs(oscillator.frequency(band, vdd / 2, vdd / 2, vdd, temp) - target), band))


def calibrated_loop(params, n, vdd, temp, oscillator):
    """A loop at the band and pump code that the calibration picks at (vdd, temp), still open.

    Returns (loop, band, codes) with codes[band] for the band and its neighbours.
    """
    band = search_band(oscillator, n, vdd, temp, params.f_ref)
    codes = {}
    for neighbour in (band - 1, band, band + 1):
        if 0 <= neighbour < characterise.BANDS:
            codes[neighbour] = characterise.calibrated_code(params, n, neighbour, vdd, temp, oscillator)[1]
    loop = Loop(params, n, oscillator, band, codes[band], vctrl=0.5 * vdd, vcentre=vdd / 2, ring_running=True)
    return loop, band, codes


class Track:
    """What a drift run shows after the first lock."""

    def __init__(self, centre):
        self.centre = centre
        self.errors = []
        self.monitor_high, self.monitor_low = [], []
        self.slips = 0
        self.vcentre_swing = 0.0

    def take(self, outputs):
        self.errors += outputs.fb_errors
        self.monitor_high.append(outputs.monitor_high)
        self.monitor_low.append(outputs.monitor_low)
        self.slips += outputs.fb_count != 1
        self.vcentre_swing = max(self.vcentre_swing, abs(outputs.vcentre - self.centre))


class NoLock(RuntimeError):
    def __init__(self, errors):
        super().__init__("no lock")
        self.errors = errors


def close_and_lock(loop, vdd, temp, limit=LOCK_CYCLES):
    """Close the loop in order and step until the error stays under 5 ps; the centring runs from the closing."""
    errors = []
    for index in range(limit):
        outputs = loop.step(Inputs(divider_release=True, pfd_enable=True, vdd=vdd, temp=temp))
        errors += outputs.fb_errors
        if first_settled(errors) is not None:
            return index
    print(f"model: no lock within {limit} cycles at {vdd:g} V and {temp:g} C", file=sys.stderr)
    raise NoLock(errors)


def unlocked(errors):
    """Figures of a case whose first lock never came: its largest error, which fails the drift row."""
    return {"error": float(np.max(np.abs(errors))) if errors else 1.0, "trips": 0, "swing": 0.0, "slips": 0,
            "end": None}


def drift_case(params, n, start, end, ramp, hold):
    """Calibrate and lock at start = (vdd, temp), ramp linearly to end over ramp, then hold.

    Returns dict(error=, trips=, swing=, slips=) over the run after the first lock.
    """
    oscillator = Oscillator.from_params(params)
    loop, _, _ = calibrated_loop(params, n, *start, oscillator)
    try:
        close_and_lock(loop, *start)
    except NoLock as failure:
        return unlocked(failure.errors)
    track = Track(start[0] / 2)
    period = loop.period
    ramp_cycles, total = int(round(ramp / period)), int(round((ramp + hold) / period))
    for index in range(total):
        share = min((index + 1) / ramp_cycles, 1.0)
        vdd, temp = (a + share * (b - a) for a, b in zip(start, end))
        track.take(loop.step(Inputs(divider_release=True, pfd_enable=True, vdd=vdd, temp=temp)))
    state = {"band": loop.band, "icode": loop.icode, "vctrl": loop.filter.vctrl, "zero": loop.filter.zero,
             "vcentre": loop.centring.vcentre, "vdd": vdd, "temp": temp}
    return {"error": float(np.max(np.abs(track.errors))),
            "trips": count_rises(track.monitor_high) + count_rises(track.monitor_low),
            "swing": track.vcentre_swing, "slips": track.slips, "end": state}


def step_direction(high, low, centring_gain):
    """Band code step that lets vcentre unwind: band 0 is the fastest, so a higher code slows the ring."""
    if high == low:
        return 0
    # vcentre at its top end asks for more frequency when the gain is positive
    faster_wanted = high if centring_gain > 0 else low
    return -1 if faster_wanted else 1


def band_step_case(params, n, start, end, ramp, hold, centring_gain):
    """Drift toward and beyond the centring range, with the band stepped on a monitor trip.

    Returns dict(excursion=, settle=, slips=, steps=). Excursion and settle
    count from the first band step, or from the first lock where the
    monitor never tripped and the run is a plain drift case.
    """
    oscillator = Oscillator.from_params(params)
    loop, band, codes = calibrated_loop(params, n, *start, oscillator)
    try:
        close_and_lock(loop, *start)
    except NoLock as failure:
        # -1 slips marks a case that never locked: a figure under a lone max
        # that is met only by being negative fails the row
        figures = unlocked(failure.errors)
        return {"excursion": figures["error"], "settle": LOCK_CYCLES / params.f_ref, "slips": -1, "steps": 0}
    period = loop.period
    ramp_cycles, total = int(round(ramp / period)), int(round((ramp + hold) / period))
    high = low = tripped_high = tripped_low = False
    steps, slips, first_step = 0, 0, None
    times, errors = [], []
    for index in range(total):
        share = min((index + 1) / ramp_cycles, 1.0)
        vdd, temp = (a + share * (b - a) for a, b in zip(start, end))
        inputs = Inputs(divider_release=True, pfd_enable=True, vdd=vdd, temp=temp)

        # A trip strobed on the last falling edge steps the band at this rising edge
        direction = step_direction(tripped_high, tripped_low, centring_gain)
        if direction and 0 <= band + direction < characterise.BANDS:
            band += direction
            if band not in codes:
                codes[band] = characterise.calibrated_code(params, n, band, *start, oscillator)[1]
            inputs.band, inputs.icode = band, codes[band]
            steps += 1
            if first_step is None:
                first_step = len(errors)

        outputs = loop.step(inputs)
        tripped_high, tripped_low = outputs.monitor_high and not high, outputs.monitor_low and not low
        high, low = outputs.monitor_high, outputs.monitor_low
        slips += outputs.fb_count != 1
        times += [t - e for t, e in zip(outputs.fb_times, outputs.fb_errors)]
        errors += outputs.fb_errors

    times, errors = np.array(times[first_step or 0:]), np.array(errors[first_step or 0:])
    try:
        settle = settle_time(times, errors)
    except NeverSettled:
        print(f"model: N = {n}: the error never settled under 5 ps after the band step", file=sys.stderr)
        settle = total * period
    return {"excursion": float(np.max(np.abs(errors))), "settle": settle, "slips": slips, "steps": steps}


def _drift_job(job):
    kind, params, n, arguments = job
    if kind == "drift":
        return drift_case(params, n, *arguments)
    return band_step_case(params, n, *arguments)


# Output

def cold_lock_figures(entries, bands, failures):
    """Print cold lock by vcentre's start and N, its worst, vcentre's distance from its preset level over the
    first band-search count, and the band that cold lock ends on against bands[n], the search's pick with
    vcentre at vdd/2.

    A cold lock that never declared lock is printed as the length of its run,
    which no limit passes, and named on stderr. A run with no count window is
    a failure.
    """
    times, errors, band_errors = {}, {}, {}
    for (start, n), entry in sorted(entries.items()):
        time = entry["coldlock"]
        if time is None:
            time = entry["run_length"]
            print(f"model: cold lock from vcentre at the {start} did not lock at N = {n} within "
                  f"{time * 1e6:.3g} us (band {entry['band']}, fail {entry['fail']})", file=sys.stderr)
        times[start, n] = time
        say(f"coldlock_{start}_n{n}_us", time * 1e6)
        if entry["preset_error"] is None:
            failures.append(f"cold lock from vcentre at the {start}, N = {n}: no band-search count")
        else:
            errors[start, n] = entry["preset_error"]
            say(f"preset_error_{start}_n{n}_mv", entry["preset_error"] * 1e3)
        say(f"coldlock_band_{start}_n{n}", entry["band"])
        band_errors[start, n] = abs(entry["band"] - bands[n])
    say("coldlock_us", times[worst(times)] * 1e6)
    say("coldlock_band_error", band_errors[worst(band_errors)])
    if errors:
        say("preset_error_mv", errors[worst(errors)] * 1e3)


def relock_times(relocks, failures):
    """Print the logic's relock by N and its worst; a run that never settled is a failure.

    Returns the worst relock in seconds, or None.
    """
    missing = sorted(n for n, value in relocks.items() if value is None)
    for n, value in sorted(relocks.items()):
        if value is not None:
            say(f"relock_logic_n{n}_ns", value * 1e9)
    if missing:
        failures.append(f"relock_logic: the logic never reached lock at N = {missing}")
        return None
    say("relock_logic_ns", relocks[worst(relocks)] * 1e9)
    return relocks[worst(relocks)]


def say(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def centring_figures(params, lock_points, figures):
    """Centring crossover, drift within the centring range and the band step beyond it."""
    tuning = characterise.centring_slope(params.vcentre_points, params.centring_table, params.vdd)
    ratios = {n: params.centring_gm * tuning * n * params.f_ref / (2 * math.pi * params.centring_c * figures[n]["kv"])
              / figures[n]["f_c"] for n in lock_points}
    say("centring_ratio", ratios[worst(ratios)])

    low, high = characterise.SUPPLY_RANGE
    cold, hot = characterise.TEMPERATURE_RANGE
    cases = [((low, params.temp), (high, params.temp), SUPPLY_RAMP, SUPPLY_HOLD),
             ((high, params.temp), (low, params.temp), SUPPLY_RAMP, SUPPLY_HOLD),
             ((params.vdd, cold), (params.vdd, hot), TEMPERATURE_RAMP, TEMPERATURE_HOLD),
             ((params.vdd, hot), (params.vdd, cold), TEMPERATURE_RAMP, TEMPERATURE_HOLD)]
    jobs = [("drift", params, n, case) for n in lock_points for case in cases]
    jobs += [("step", params, n, ((low, hot), (high, cold), TEMPERATURE_RAMP, TEMPERATURE_HOLD, tuning))
             for n in lock_points]
    with ProcessPoolExecutor(max_workers=spicerun.worker_count(MODEL_WORKERS)) as pool:
        results = list(pool.map(_drift_job, jobs))
    drifts = [result for job, result in zip(jobs, results) if job[0] == "drift"]
    steps = {job[2]: result for job, result in zip(jobs, results) if job[0] == "step"}

    ends = [dict(result["end"], n=job[2]) for job, result in zip(jobs, results)
            if job[0] == "drift" and result["end"] is not None]
    say("drift_error_ps", max(result["error"] for result in drifts) * 1e12)
    say("drift_monitor_trips", sum(result["trips"] for result in drifts))
    say("drift_vcentre_v", max(result["swing"] for result in drifts))
    say("drift_slips", sum(result["slips"] for result in drifts))
    say("band_steps", sum(result["steps"] for result in steps.values()))
    say("step_excursion_ps", max(result["excursion"] for result in steps.values()) * 1e12)
    say("step_settle_ns", max(result["settle"] for result in steps.values()) * 1e9)
    slips = [result["slips"] for result in steps.values()]
    say("step_slips", -1 if min(slips) < 0 else sum(slips))
    return ends


# Relock

class Case:
    """A standby exit: the codes held, the state at the exit and the droop of the last refresh period."""

    def __init__(self, kind, n, band, icode, vctrl, vcentre, droop=0.0, vcentre_droop=0.0, zero=None, vdd=None,
                 temp=None):
        self.kind, self.n, self.band, self.icode = kind, n, band, icode
        self.vctrl, self.vcentre, self.zero = vctrl, vcentre, zero
        self.droop, self.vcentre_droop = droop, vcentre_droop
        self.vdd, self.temp = vdd, temp

    def time(self, params, gear_cycles, oscillator=None):
        """Worst time to under 5 ps over both initial errors; None where either never settles."""
        times = []
        for error in RELOCK_ERRORS:
            settle = relock(params, self.n, self.band, self.icode, self.vctrl, error, self.droop, RELOCK_CYCLES,
                            oscillator, gear_cycles, self.vcentre, self.vcentre_droop, self.vdd, self.temp,
                            self.zero)[2]
            if settle < 0:
                return None
            times.append(settle)
        return max(times)


def threshold_case(params, n, point, threshold, oscillator, droops):
    """Exit with vcentre at a monitor threshold and vctrl centred.

    The held-band temperature term puts the lock at vctrl = vdd/2, standing
    for the drift that took vcentre there; without that term, vctrl goes to
    the threshold's own lock point.
    """
    band, vdd = point["band"], params.vdd
    if params.drift_temp == 0:
        return Case("monitor", n, band, point["icode"], lock_point(params, band, n, threshold, oscillator), threshold,
                    *droops)
    middle = oscillator.frequency(band, vdd / 2, threshold, vdd, params.temp)
    temp = params.temp + (n * params.f_ref / middle - 1) / params.drift_temp
    return Case("monitor", n, band, point["icode"], vdd / 2, threshold, *droops, temp=temp)


def relock_cases(params, lock_points, ends, droops, refresh, oscillator):
    """Every exit the model judges relock on, at each N: vcentre at vdd/2, at both monitor thresholds, at the
    drift cases' end states, and after a long standby with its refreshes."""
    cases = []
    for n, point in sorted(lock_points.items()):
        cases.append(Case("centre", n, point["band"], point["icode"], point["vctrl"], params.vdd / 2, *droops))
        if params.monitor_low < params.monitor_high:
            cases += [threshold_case(params, n, point, threshold, oscillator, droops)
                      for threshold in (params.monitor_low, params.monitor_high)]
        cases += [Case("drift", end["n"], end["band"], end["icode"], end["vctrl"], end["vcentre"], *droops,
                       zero=end["zero"], vdd=end["vdd"], temp=end["temp"]) for end in ends if end["n"] == n]
        state = standby(params, n, point["band"], point["icode"], point["vctrl"], params.vdd / 2, refresh,
                        LONG_STANDBY, REFRESH_CYCLES, GEAR_CYCLES, oscillator)
        say(f"standby_n{n}_vcentre_shift_mv", state["vcentre_shift"] * 1e3)
        say(f"standby_n{n}_refresh_error_ps", state["worst_error"] * 1e12)
        cases.append(Case("standby", n, point["band"], point["icode"], state["vctrl"], state["vcentre"], *droops,
                          zero=state["zero"]))
    return cases


def relock_figures(params, cases, oscillator, failures):
    """Relock with and without the gear, worst over the cases, and the gear's length swept at the worst case.

    Returns the worst time with the gear in seconds, or None where a case never settled.
    """
    worst_case, worst_time = None, -math.inf
    for gear_cycles, label in ((GEAR_CYCLES, ""), (0, "_nogear")):
        by_n, by_kind, never = {}, {}, []
        for case in cases:
            time = case.time(params, gear_cycles, oscillator)
            if time is None:
                never.append(f"{case.kind} at N = {case.n}")
                continue
            by_n[case.n] = max(by_n.get(case.n, -math.inf), time)
            by_kind[case.kind] = max(by_kind.get(case.kind, -math.inf), time)
            if gear_cycles and time > worst_time:
                worst_case, worst_time = case, time
        for n, time in sorted(by_n.items()):
            say(f"relock{label}_model_n{n}_ns", time * 1e9)
        for kind, time in sorted(by_kind.items()):
            say(f"relock{label}_{kind}_ns", time * 1e9)
        if never:
            failures.append(f"relock{label}: never under 5 ps for {never}")
        elif by_n:
            say(f"relock{label}_model_ns", max(by_n.values()) * 1e9)
    say("gear_cycles", GEAR_CYCLES)
    if worst_case is None:
        return None
    say("relock_worst_n", worst_case.n)
    for gear_cycles in GEAR_SWEEP:
        time = worst_case.time(params, gear_cycles, oscillator)
        say(f"relock_worst_g{gear_cycles}_ns", -1 if time is None else time * 1e9)
    return None if failures and any(item.startswith("relock:") for item in failures) else worst_time


def main():
    started = time.time()
    corner = spicerun.corner()
    folder = os.environ["SIGNOFF_DIR"]
    failures = []

    notes = {}
    try:
        params, lock_points = characterise.parameters(corner, folder, notes=notes)
        centred = True
    except characterise.CentringUnmeasured as error:
        params, lock_points, centred = error.partial, error.lock_points, False
        failures.append(str(error))
    say("characterise_cpu_min", children_seconds() / 60, 4)
    save(params, os.path.join(folder, "parameters.json"))
    oscillator = Oscillator.from_params(params)

    # Lock points, bandwidth and phase margin
    figures = loop_figures(params, lock_points, oscillator)
    for n, point in lock_points.items():
        say(f"band_n{n}", point["band"])
        say(f"icode_n{n}", point["icode"])
        say(f"vctrl_n{n}_v", point["vctrl"])
        say(f"kv_n{n}_ghz_per_v", figures[n]["kv"] / 1e9)
        say(f"icp_n{n}_ua", figures[n]["icp"] * 1e6)
        say(f"bandwidth_n{n}_mhz", figures[n]["f_c"] / 1e6)
        say(f"phase_margin_n{n}_deg", figures[n]["pm"])
    say("bandwidth_mhz", figures[bandwidth_pick({n: value["f_c"] for n, value in figures.items()})]["f_c"] / 1e6)
    for n in lock_points:
        say(f"bandwidth_gear_n{n}_mhz", figures[n]["f_c_gear"] / 1e6)
        say(f"phase_margin_gear_n{n}_deg", figures[n]["pm_gear"])
    say("phase_margin_gear_deg", min(value["pm_gear"] for value in figures.values()))
    say("phase_margin_deg", min(value["pm"] for value in figures.values()))
    say("gear_resistance_ratio", params.gear_resistance_ratio)
    say("gear_injection_fc", params.gear_injection * 1e15)

    # Parameters that the figures rest on
    say("filter_r_kohm", params.r / 1e3)
    say("filter_c1_pf", params.c1 * 1e12)
    say("filter_c2_ff", params.c2 * 1e15)
    say("reset_ps", params.t_rst * 1e12)
    say("pfd_skew_ps", params.pfd_skew * 1e12)
    say("divider_delay_ps", params.divider_delay * 1e12)
    say("drift_supply_pct_per_v", params.drift_supply * 100)
    say("drift_temp_ppm_per_k", params.drift_temp * 1e6)

    # Standby droop of vctrl and vcentre, and the refresh period from both
    ratio = max(centring_ratio(params, figures[n]["kv"], n) for n in lock_points)
    leakage = notes["vcentre_leakage"]
    cycles, limits = refresh_plan(params.droop_rate, params.vcentre_droop_rate, ratio, leakage,
                                  params.centring_current, 1 / params.f_ref)
    refresh = cycles / params.f_ref
    say("droop_mv_per_us", params.droop_rate * 1e-3)
    say("vcentre_leakage_na", abs(leakage) * 1e9)
    say("vcentre_droop_mv_per_us", params.vcentre_droop_rate * 1e-3)
    say("centring_gain_v_per_v", ratio)
    say("standby_temp_c", notes["standby_temp_c"])
    for name, limit in limits.items():
        say(f"refresh_{name}_limit_us", limit / params.f_ref * 1e6)
    say("refresh_restore_fc", params.centring_current * REFRESH_CYCLES / params.f_ref * 1e15)
    say("refresh_loss_fc", abs(leakage) * refresh * 1e15)
    say("refresh_us", refresh * 1e6)
    droops = (params.droop_rate * refresh, params.vcentre_droop_rate * refresh)

    # Cold lock and relock from standby, the logic's own sequences around the model
    logic_folder = os.path.join(folder, "logic")
    parameter_file = os.path.join(folder, "parameters.json")
    logic_relock = None
    try:
        cold_lock_figures(coldlock.run(parameter_file, sorted(lock_points), logic_folder),
                          {n: point["band"] for n, point in lock_points.items()}, failures)
        relocks = coldlock.relock(parameter_file, sorted(lock_points), logic_folder, standby_cycles=cycles)
        logic_relock = relock_times(relocks, failures)
    except coldlock.LockError as error:
        failures.append(f"logic around the model: {error}")

    # Jitter, the last of the simulations
    try:
        import noise_runs
        for name, value in noise_runs.jitter(params, lock_points, folder).items():
            say(name, value)
    except (ImportError, spicerun.SimulationError, measure.MeasureError, ParameterError) as error:
        failures.append(f"jitter: {error}")
    spice_seconds = children_seconds()
    say("spice_cpu_min", spice_seconds / 60, 4)
    ends = centring_figures(params, lock_points, figures) if centred else []

    # Relock over every case the model runs, and the logic's own exit
    cases = relock_cases(params, lock_points, ends, droops, refresh, oscillator)
    model_relock = relock_figures(params, cases, oscillator, failures)
    if model_relock is not None and logic_relock is not None:
        say("relock_ns", max(model_relock, logic_relock) * 1e9)
    say("model_cpu_min", (own_seconds() + children_seconds() - spice_seconds) / 60, 4)
    say("wall_min", (time.time() - started) / 60, 4)
    say("cpu_min", spicerun.cpu_minutes(), 4)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, ParameterError, BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Centring path: the ring's range and gain on vcentre, and the integrator on its own."""

import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import decks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

BANDS = (0, 15, 31)
MIDDLE_BAND = 15
WORKERS = 2

# Ring runs, vcentre stepped at vctrl = vdd/2
# The ring is at its frequency half a nanosecond after release and half a
# nanosecond after a step of vcentre. Against a 1 ns settle and 2 ns windows,
# these windows moved the frequency by at most 40 ppm at tt.
GAIN_STEP = 0.025
FIRST_LEVEL = decks.RING_RELEASE + 0.5e-9
SETTLE = 0.5e-9
DWELL = 1.5e-9

# Steps for 50 points a cycle at the fastest each band reaches (about 10, 6.6
# and 5 GHz at ff with vcentre at its top). A run found coarser than
# POINTS_PER_CYCLE is repeated at a finer step.
RING_STEPS = {0: 2e-12, 15: 3e-12, 31: 4e-12}
POINTS_PER_CYCLE = 40
RETRY_STEP_FACTOR = 0.6

# Integrator run
PLATEAU = 40e-9
EDGE = 1e-9
GM_STEP = 0.005
COARSE_STEP = 0.02
FINE_STEP = 0.005
FINE_SPAN = 0.1
PRESET_TIME = 2e-6
PRESET_TOLERANCE = 0.005
INTEGRATE_OFFSET = 0.01
INTEGRATE_SETTLE = 100e-9
INTEGRATE_TIME = 4e-6
INTEGRATOR_STEP = 1e-9

# The forced copy's steps, one plateau each, ahead of the two range sweeps
BALANCE, GM_LOW, GM_HIGH = range(3)

# vcentre held at the monitor's thresholds and at vdd/2, as fractions of vdd.
# Past a threshold the logic steps the band and the integrator unwinds, so
# vcentre is held no further out.
HELD_LEVELS = {"low": 1 / 8, "middle": 1 / 2, "high": 7 / 8}

# Held with the OTA on and vctrl at either window edge, as the logic holds it,
# and with the OTA off
HELD_STATES = ("top", "bottom", "off")

RSHUNT = 1e12


# Integrator deck

def sweep_levels(vdd, upward):
    """vcentre from vdd/2 out to a rail, in finer steps over the last FINE_SPAN."""
    middle = vdd / 2
    coarse = np.arange(0.0, middle - FINE_SPAN, COARSE_STEP)
    fine = np.arange(coarse[-1] + FINE_STEP, middle + FINE_STEP / 2, FINE_STEP)
    offsets = np.concatenate((coarse, fine))
    offsets = offsets[offsets <= middle + 1e-12]
    return middle + offsets if upward else middle - offsets


def forced_schedule(vdd):
    """(vctrl, vcentre) for every plateau, and where each range sweep starts with its levels."""
    middle = vdd / 2
    top = vdd - decks.WINDOW_MARGIN
    bottom = decks.WINDOW_MARGIN
    schedule = [
        (middle, middle),
        (middle - GM_STEP, middle),
        (middle + GM_STEP, middle),
    ]
    high = sweep_levels(vdd, upward=True)
    low = sweep_levels(vdd, upward=False)
    high_start = len(schedule)
    schedule += [(top, level) for level in high]
    low_start = len(schedule)
    schedule += [(bottom, level) for level in low]
    return schedule, (high_start, high), (low_start, low)


def plateau_source(values, length=PLATEAU, edge=EDGE):
    """PWL holding each value for one plateau from time 0, with edge-long steps between."""
    corners = [(0.0, values[0])]
    for index, value in enumerate(values):
        start = index * length
        if index:
            corners.append((start + edge, value))
        corners.append((start + length, value))
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in corners) + ")"


def plateau_windows(count, length=PLATEAU, edge=EDGE):
    """Second half of each plateau, clear of the next step."""
    return [(index * length + length / 2, (index + 1) * length - edge) for index in range(count)]


def integrator_deck(vdd):
    """The integrator in fourteen copies, each with static controls.

    Switching a control input through the kit inverters stalls ngspice unless
    the step is held to a few picoseconds, which would make this run of several
    microseconds cost minutes. So every copy holds its controls, the run starts
    from each copy's initial state, and the preset and integrating copies start
    from their own initial vcentre. A 1 Tohm shunt on every node keeps the
    parked nets defined, and its current on a held vcentre is taken off the
    leakage.
    """
    schedule, _, _ = forced_schedule(vdd)
    vctrl, vcentre = zip(*schedule)
    stop = max(len(schedule) * PLATEAU, PRESET_TIME, INTEGRATE_SETTLE + INTEGRATE_TIME) + PLATEAU
    middle = vdd / 2
    top = vdd - decks.WINDOW_MARGIN
    bottom = decks.WINDOW_MARGIN
    held_vctrl = {"top": top, "bottom": bottom, "off": middle}

    def copy(name, hold, preset, vctrl_level, vcentre_source=None, supply="vdd", enable=1):
        lines = [f"vctrl_{name} vctrl_{name} 0 {vctrl_level}"]
        if vcentre_source is None:
            lines.append(f"Cw_{name} vcentre_{name} 0 {{wire_cap}}")
        else:
            lines.append(f"v{name} vcentre_{name} 0 {vcentre_source}")
        lines.append(f"x{name} {supply} 0 {'on' if enable else 'off'} {'on' if hold else 'off'} "
                     f"{'on' if preset else 'off'} vctrl_{name} vcentre_{name} centring")
        lines.append(initial_state(name, enable, hold, preset, vdd))
        return "\n".join(lines)

    held = []
    for level, fraction in HELD_LEVELS.items():
        for state in HELD_STATES:
            held.append(copy(f"held_{level}_{state}", 1, 0, f"{held_vctrl[state]:.6g}", f"{fraction * vdd:.6g}",
                             enable=state != "off"))

    body = "\n".join([
        f".options rshunt={RSHUNT:.3g}",
        "vsupply vdd 0 {vdd}",
        "vsupply_forced vdd_forced 0 {vdd}",
        "von on 0 {vdd}",
        "voff off 0 0",
        "",
        "* gm, current and output range",
        copy("forced", 0, 0, plateau_source(vctrl), plateau_source(vcentre), supply="vdd_forced"),
        "",
        "* leakage onto vcentre while held, at the thresholds and at vdd/2",
        *held,
        "",
        "* preset from either rail",
        copy("from_low", 1, 1, f"{middle:.6g}"),
        copy("from_high", 1, 1, f"{middle:.6g}"),
        "",
        "* integrating an offset either way",
        copy("rising", 0, 0, f"{middle + INTEGRATE_OFFSET:.6g}"),
        copy("falling", 0, 0, f"{middle - INTEGRATE_OFFSET:.6g}"),
        "",
        f".ic v(vcentre_from_low)=0 v(vcentre_from_high)={vdd:.6g} "
        f"v(vcentre_rising)={middle:.6g} v(vcentre_falling)={middle:.6g}",
        f".tran 0.1n {stop:.9g} 0 {INTEGRATOR_STEP:.3g} uic",
    ])
    return body, stop


# Bias chain's starting levels, near those at ss cold and ff; a negative one is below vdd
BIAS_START = {"blevel": -0.25, "nb": 0.26, "tail": 0.16}


def initial_state(name, enable, hold, preset, vdd):
    """A copy's control nets at the levels its static inputs give, and its bias chain near its own.

    At ss and -40 C no operating point was found. gmin and source stepping met
    a singular matrix on the control inverters' inner nets, and with those
    nets in a node set, on the bias chains and references. So the run starts
    from this state without an operating point, and the other nets settle in
    its first nanoseconds.
    """
    connected = enable and not hold
    levels = {net: vdd if high else 0.0 for net, high in (
        ("enb", not enable), ("eni", enable), ("holdb", not hold), ("presetb", not preset), ("preseti", preset),
        ("con", connected), ("conb", not connected))}
    # The preset switch's series node is left at vdd/2 by the last preset
    levels["pseries"] = vdd / 2
    if enable:
        levels |= {net: level + vdd if level < 0 else level for net, level in BIAS_START.items()}
    else:
        levels["nb"] = 0.0
    return ".ic " + " ".join(f"v(x{name}.{net})={level:.6g}" for net, level in levels.items())


HELD_COPIES = [f"held_{level}_{state}" for level in HELD_LEVELS for state in HELD_STATES]

INTEGRATOR_PROBES = (["i(vforced)", "i(vsupply_forced)"] + [f"i(v{name})" for name in HELD_COPIES]
                     + ["v(vcentre_from_low)", "v(vcentre_from_high)", "v(vcentre_rising)", "v(vcentre_falling)"])


def integrator_figures(waves, vdd):
    schedule, (high_start, high), (low_start, low) = forced_schedule(vdd)
    windows = plateau_windows(len(schedule))
    current = [measure.time_average(waves.time, waves["i(vforced)"], *window) for window in windows]
    supply = measure.time_average(waves.time, waves["i(vsupply_forced)"], *windows[BALANCE])
    end = (waves.time[-1] - PLATEAU, waves.time[-1])
    held = {}
    for name in HELD_COPIES:
        level = HELD_LEVELS[name.split("_")[1]] * vdd
        held[name] = (level, measure.time_average(waves.time, waves[f"i(v{name})"], *end))

    start = INTEGRATE_SETTLE
    rising = slope(waves.time, waves["v(vcentre_rising)"], start, start + INTEGRATE_TIME)
    falling = slope(waves.time, waves["v(vcentre_falling)"], start, start + INTEGRATE_TIME)
    settle = [
        preset_settling(waves.time, waves[probe], 0.0, PRESET_TIME, PRESET_TOLERANCE)
        for probe in ("v(vcentre_from_low)", "v(vcentre_from_high)")
    ]

    return {
        "gm_us": transconductance(current[GM_LOW], current[GM_HIGH], 2 * GM_STEP) * 1e6,
        "current_ua": -supply * 1e6,
        "held": held,
        "vcentre_high_v": reach(high, current[high_start:high_start + len(high)], sign=1),
        "vcentre_low_v": reach(low, current[low_start:low_start + len(low)], sign=-1),
        "gm_per_c": gm_per_capacitance(rising, falling, INTEGRATE_OFFSET),
        "preset_ns": max(settle) * 1e9,
    }


def held_leakage(held, shunt=RSHUNT):
    """The leakage onto vcentre of largest magnitude among the held copies, in A, signed.

    held maps each copy to (vcentre, current into its source). ngspice gives a
    source's current as flowing into its + node from the circuit, so a block
    that charges vcentre makes it positive, and the shunt's v/shunt is added
    back. A positive result means vcentre would rise.
    """
    if not held:
        raise measure.MeasureError("no held copies")
    leaks = {}
    for name, (level, current) in held.items():
        if not (math.isfinite(level) and math.isfinite(current)):
            raise measure.MeasureError(f"{name}: held at {level} V, source current {current} A")
        leaks[name] = current + level / shunt
    worst = max(leaks, key=lambda name: abs(leaks[name]))
    return leaks[worst], worst


def capacitance(gm, gm_per_c):
    """The integrating capacitance from gm and gm/C."""
    if not (gm > 0 and gm_per_c > 0):
        raise measure.MeasureError(f"capacitance from gm {gm:g} S and gm/C {gm_per_c:g} /s")
    return gm / gm_per_c


def droop_figures(leak, capacitance, kc, frequency):
    """vcentre's droop in mV/us and the ring's drift it causes in ppm/us, both signed."""
    if not (capacitance > 0 and kc > 0 and frequency > 0 and math.isfinite(leak)):
        raise measure.MeasureError(f"droop from {leak:g} A on {capacitance:g} F, K_c {kc:g} Hz/V at {frequency:g} Hz")
    rate = leak / capacitance
    return {"vcentre_droop_mv_per_us": rate * 1e-3, "vcentre_droop_ppm_per_us": rate * kc / frequency}


def transconductance(low_current, high_current, span):
    gm = (high_current - low_current) / span
    if not gm > 0:
        raise measure.MeasureError(f"the OTA's output current does not rise with vctrl (gm {gm:g} S)")
    return gm


def reach(levels, currents, sign):
    """vcentre at which the output current, sweeping out from vdd/2, has fallen to half its first value.

    sign is +1 for the sourcing sweep toward vdd and -1 for the sinking one.
    """
    levels = np.asarray(levels, dtype=float)
    currents = sign * np.asarray(currents, dtype=float)
    if levels.size < 2 or levels.size != currents.size:
        raise measure.MeasureError(f"{levels.size} levels against {currents.size} currents")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(currents))):
        raise measure.MeasureError("the output sweep holds a non-number")
    if not currents[0] > 0:
        raise measure.MeasureError(f"the OTA drives the wrong way at vdd/2 ({sign * currents[0]:g} A)")

    half = currents[0] / 2
    below = np.flatnonzero(currents < half)
    if below.size == 0:
        raise measure.MeasureError(f"the output current never falls to half out to {levels[-1]:.3f} V")
    index = below[0]
    fraction = (currents[index - 1] - half) / (currents[index - 1] - currents[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def slope(time, value, start, stop):
    """Least-squares slope of value against time within start to stop."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError(f"fewer than three points in {start:.3g} to {stop:.3g} s")
    if not np.all(np.isfinite(value[inside])):
        raise measure.MeasureError("the integrator record holds a non-number")
    return float(np.polyfit(time[inside], value[inside], 1)[0])


def gm_per_capacitance(rising, falling, offset):
    """gm/C from the two slopes at vctrl = vdd/2 +- offset, so the OTA's own offset drops out."""
    if not (rising > 0 and falling < 0):
        raise measure.MeasureError(
            f"vcentre moved at {rising:g} and {falling:g} V/s, not up and down with vctrl above and below vdd/2"
        )
    return (rising - falling) / (2 * offset)


def preset_settling(time, value, start, stop, tolerance):
    """Time from start until value stays within tolerance of where it ends at stop."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"no preset record in {start:.3g} to {stop:.3g} s")
    final = float(np.interp(stop, time, value))
    return measure.settling_time(time[inside], value[inside] - final, tolerance, 2) - start


# Ring runs

def ring_levels(vdd, low, high):
    """(vcentre, vctrl) plateaus of each band, and those the middle band adds for K_v.

    K_v is taken at vdd/2 and half-way out to each end of the range, because
    the starved branch runs short of current toward the bottom of the range.
    """
    middle = vdd / 2
    levels = [(low, middle), (middle - GAIN_STEP, middle), (middle, middle),
              (middle + GAIN_STEP, middle), (high, middle)]
    extra = []
    for vcentre in (middle, (low + middle) / 2, (middle + high) / 2):
        extra += [(vcentre, middle - GAIN_STEP), (vcentre, middle + GAIN_STEP)]
    return levels, extra


def middle_band_figures(row):
    """K_c, K_v and how K_v moves along the range, from the middle band's eleven plateaus."""
    row = np.asarray(row, dtype=float)
    if row.shape != (11,) or not np.all(np.isfinite(row)):
        raise measure.MeasureError(f"middle band: expected eleven frequencies, got {row}")
    kc = gain(row[1], row[3], GAIN_STEP)
    kv = gain(row[5], row[6], GAIN_STEP)
    figures = {"kc_ghz_per_v": kc / 1e9, "kv_ghz_per_v": kv / 1e9}
    for name, first in (("down", 7), ("up", 9)):
        figures[f"half_{name}_shift_pct"] = ((row[first] + row[first + 1]) / 2 / row[2] - 1) * 100
        figures[f"half_{name}_kv_pct"] = (gain(row[first], row[first + 1], GAIN_STEP) / kv - 1) * 100
    return figures, kc, kv


def ring_job(band, plateaus):
    vcentre, vctrl = zip(*plateaus)
    vcentre_source, windows, stop = decks.staircase(vcentre, FIRST_LEVEL, DWELL, SETTLE)
    vctrl_source, _, _ = decks.staircase(vctrl, FIRST_LEVEL, DWELL, SETTLE)
    body = decks.ring_deck(band, vctrl_source, stop, vcentre_source)
    return {"name": f"band{band:02d}", "body": body, "step": RING_STEPS[band], "windows": windows}


def run_ring(job, vdd):
    """One band, repeated at a finer step if a run stalls or turns out too coarse for its fastest point."""
    folder = os.environ["SIGNOFF_DIR"]
    step = job["step"]
    for attempt in range(2):
        name = job["name"] if attempt == 0 else f"{job['name']}_fine"
        waves = decks.run_with_retry(name, job["body"], ["v(p0)"], folder,
                                     [step, step * RETRY_STEP_FACTOR], "centring")
        result = decks.frequencies(waves, "v(p0)", job["windows"], vdd)
        fastest = max(result)
        if fastest * step <= 1 / POINTS_PER_CYCLE:
            return result
        step = 1 / (fastest * 50)
        print(f"centring: {name} reached {fastest / 1e9:.2f} GHz, repeated at a {step:.3g} s step", file=sys.stderr)
    raise measure.MeasureError(f"{job['name']}: still under {POINTS_PER_CYCLE} points a cycle at a {step:.3g} s step")


def ring_figures(table):
    """Range from table[band] = frequencies at vcentre low, vdd/2 - GAIN_STEP, vdd/2, vdd/2 + GAIN_STEP, high."""
    if not table:
        raise measure.MeasureError("no bands measured")
    up, down = [], []
    for band, row in table.items():
        row = np.asarray(row, dtype=float)
        if row.shape != (5,) or not np.all(np.isfinite(row)) or not np.all(row > 0):
            raise measure.MeasureError(f"band {band}: expected five positive frequencies, got {row}")
        if np.any(np.diff(row) <= 0):
            raise measure.MeasureError(f"band {band}: frequency does not rise with vcentre: {row}")
        up.append((row[4] / row[2] - 1) * 100)
        down.append((1 - row[0] / row[2]) * 100)
    return {
        "range_up_pct": min(up),
        "range_down_pct": min(down),
        "range_pct": min(min(up), min(down)),
    }


def gain(low, high, step):
    value = (high - low) / (2 * step)
    if not value > 0:
        raise measure.MeasureError(f"frequency does not rise across vdd/2 ({low:g} to {high:g} Hz)")
    return value


def crossover(gm_per_c, kc, kv):
    """Centring loop crossover, gm K_c / (2 pi C K_v)."""
    return gm_per_c * kc / (2 * math.pi * kv)


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = os.environ["SIGNOFF_DIR"]

    # Integrator alone
    body, _ = integrator_deck(vdd)
    waves = spicerun.run("integrator", body, INTEGRATOR_PROBES, folder=os.path.join(folder, "integrator"))
    integrator = integrator_figures(waves, vdd)

    # Ring against vcentre
    levels, extra = ring_levels(vdd, integrator["vcentre_low_v"], integrator["vcentre_high_v"])
    jobs = [ring_job(band, levels + (extra if band == MIDDLE_BAND else [])) for band in BANDS]
    with ThreadPoolExecutor(max_workers=spicerun.worker_count(WORKERS)) as pool:
        results = list(pool.map(lambda job: run_ring(job, vdd), jobs))
    frequencies = dict(zip(BANDS, results))

    with open(os.path.join(folder, "centring.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vcentre_v", "vctrl_v", "frequency_ghz"])
        for band in BANDS:
            plateaus = levels + (extra if band == MIDDLE_BAND else [])
            for (vcentre, vctrl), value in zip(plateaus, frequencies[band]):
                writer.writerow([band, f"{vcentre:.4f}", f"{vctrl:.4f}", f"{value / 1e9:.5f}"])

    figures = ring_figures({band: frequencies[band][:5] for band in BANDS})
    gains, kc, kv = middle_band_figures(frequencies[MIDDLE_BAND])
    figures |= gains

    # Held leakage and droop
    with open(os.path.join(folder, "held.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["copy", "vcentre_v", "source_current_pa"])
        for name, (level, current) in integrator["held"].items():
            writer.writerow([name, f"{level:.4f}", f"{current * 1e12:.4f}"])
    leak, _ = held_leakage(integrator["held"])
    cint = capacitance(integrator["gm_us"] * 1e-6, integrator["gm_per_c"])
    droop = droop_figures(leak, cint, kc, frequencies[MIDDLE_BAND][2])
    figures |= {
        "vcentre_low_v": integrator["vcentre_low_v"],
        "vcentre_high_v": integrator["vcentre_high_v"],
        "gm_us": integrator["gm_us"],
        "current_ua": integrator["current_ua"],
        "crossover_khz": crossover(integrator["gm_per_c"], kc, kv) / 1e3,
        "preset_ns": integrator["preset_ns"],
        "held_leak_na": abs(leak) * 1e9,
        "held_leak_signed_na": leak * 1e9,
        "cint_pf": cint * 1e12,
        **droop,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_min = {spicerun.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as error:
        print(f"centring: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Lock detector window and toggles (also at twice the wire load), vcentre monitor trips, and each block's current."""

import csv
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import decks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

CYCLE = decks.T_REF
WORKERS = 2
SOURCE_OHMS = 200
EDGE = 20e-12
MONITOR_STEPS = (5e-12, 2e-12)

# A 4 ps step stalls the driving inverters' extracted nets at ff.
DETECTOR_STEPS = {"ff": (2e-12, 1e-12)}
DETECTOR_STEPS_DEFAULT = (4e-12, 2e-12, 1e-12)

# Difference pulses. Each cycle has a leading and a lagging input that fall
# together after the overlap, as the PFD's reset clears both. The detector
# holds no state between pulses but its toggle, so its cycles are half a
# reference period long, and its current is taken per pulse.
PULSE_CYCLE = decks.T_REF / 2
FIRST_CYCLE = 1e-9
OVERLAP = 40e-12
RESET_OVERLAP = 60e-12
FALSE_WIDTHS_PS = tuple(range(0, 11))
SWEEP_WIDTHS_PS = tuple(range(10, 41))
MISSED_WIDTHS_PS = (40, 50, 70, 100, 200, 460, 700, 1000)
LEADING = ("up", "dn")

# The charge pump's steering gates on each of up and dn
PUMP_GATE = 1.8e-15

# The window must hold with twice the corner's wire load as well
WIRE_FACTOR = 2

# Monitor thresholds, the string's taps
HIGH_FRACTION = 7 / 8
LOW_FRACTION = 1 / 8

# Monitor sweeps, vcentre stepping 1 mV a strobe with the threshold half-way
# between two strobes. The sweep reaches 6.5 mV either side, just past the
# rows' 5 mV, because a trip outside it fails the bench and the row alike.
QUIET_CYCLES = 4
SETTLE_CYCLES = 2
SPAN = 0.0065
RAMP_CYCLES = 13
STROBE_DELAY = FIRST_CYCLE + CYCLE / 2

# Crossings in lock: the strobe as the logic drives it through a cold lock at
# N = 14 (tb/test_strobe_trace.py), from the cycle before the loop closes,
# with vcentre stepped 10 mV past each threshold for two cycles while locked.
# The steps are twice the rows' 5 mV, so every one must be flagged.
TRACE_N = 14
LEAD_CYCLES = 1
LOCKED_LEAD = 1
CROSSING_CYCLES = 2
GAP_CYCLES = 2
LOCKED_CYCLES = LOCKED_LEAD + 2 * (CROSSING_CYCLES + GAP_CYCLES)
CROSSING_MARGIN = 0.010
VCENTRE_EDGE = 100e-12
LOCK_WAIT, LOCKED = 4, 5

# A 5 ps step stalls the strobe driver's input net at ff once the strobe
# pulses every cycle, and the 2 ps retry costs twice the run.
LOCKED_STEPS = {"ff": (4e-12, 2e-12)}
LOCKED_STEPS_DEFAULT = (5e-12, 2e-12)


class Cycle:
    """One pulse pair of the detector bench: width > 0 has up leading, < 0 dn leading."""

    def __init__(self, width, overlap=OVERLAP, kind="sweep"):
        self.width, self.overlap, self.kind = width, overlap, kind


def detector_cycles(up_leads, sweep_only=False):
    sign = 1 if up_leads else -1
    sweep = [Cycle(sign * width * 1e-12, OVERLAP, "sweep") for width in SWEEP_WIDTHS_PS]
    if sweep_only:
        return sweep
    cycles = [Cycle(0.0, OVERLAP, "false"), Cycle(0.0, RESET_OVERLAP, "false")]
    cycles += [Cycle(sign * width * 1e-12, RESET_OVERLAP, "false") for width in FALSE_WIDTHS_PS]
    cycles += sweep
    cycles += [Cycle(sign * width * 1e-12, OVERLAP, "missed") for width in MISSED_WIDTHS_PS]
    return cycles


def cycle_start(index):
    return FIRST_CYCLE + index * PULSE_CYCLE


def pulse_corners(cycles, up):
    """PWL corners of up, or of dn where up is false, over the cycles."""
    corners = [(0.0, "0")]
    for index, cycle in enumerate(cycles):
        start = cycle_start(index)
        rise = start if (cycle.width >= 0) == up else start + abs(cycle.width)
        fall = start + abs(cycle.width) + cycle.overlap
        corners += [(rise - EDGE / 2, "0"), (rise + EDGE / 2, "{vdd}"),
                    (fall - EDGE / 2, "{vdd}"), (fall + EDGE / 2, "0")]
    return corners


def pwl(corners):
    """A PWL source value with one corner a continuation line."""
    return "pwl(\n" + "\n".join(f"+ {time:.6e} {value}" for time, value in corners) + ")"


def driven(name, corners):
    """A net driven as the PFD drives it: source resistance and two kit inverters."""
    return "\n".join([
        f"V{name}_source {name}_source 0 {pwl(corners)}",
        f"R{name} {name}_source {name}_in {SOURCE_OHMS}",
        f"x{name}_first 0 vddb {name}_in {name}_mid INVx2_ASAP7_75t_R",
        f"x{name}_second 0 vddb {name}_mid {name} INVx2_ASAP7_75t_R",
        f"C{name}_pump {name} 0 {PUMP_GATE:.3g}",
        *(f"Cw_{net} {net} 0 {{wire_cap}}" for net in (f"{name}_in", f"{name}_mid", name)),
    ])


def wire_param(wire_cap):
    """A deck line that sets every {wire_cap} in the run, the blocks' own nets included."""
    if not (isinstance(wire_cap, (int, float)) and math.isfinite(wire_cap) and wire_cap > 0):
        raise measure.MeasureError(f"wire load must be a positive number of farads, got {wire_cap!r}")
    return f".param wire_cap={wire_cap:.6g}"


def detector_deck(cycles, wire_cap=None):
    """The detector driven with the cycles, at the corner's wire load or at wire_cap."""
    stop = cycle_start(len(cycles))
    return "\n".join([
        *([] if wire_cap is None else [wire_param(wire_cap)]),
        f"Vdd vdd 0 {decks.RAMP}",
        f"Vbench vddb 0 {decks.RAMP}",
        f"Ven en 0 {decks.RAMP}",
        driven("up", pulse_corners(cycles, True)),
        driven("dn", pulse_corners(cycles, False)),
        "xdetector vdd 0 en up dn wide lock_detector",
        "xflop 0 vddb wide wide_load INVx1_ASAP7_75t_R",
        "Cw_wide wide 0 {wire_cap}",
        f".tran 1p {stop:.6e} 0 {decks.STEP_MARK}",
    ])


DETECTOR_PROBES = ["v(up)", "v(dn)", "v(wide)", "i(vdd)"]


# Detector figures

def level_changes(time, value, level, start, stop):
    """Times at which value crosses level within start to stop, either way."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two samples in {start:.4g} to {stop:.4g} s")
    high = value[inside] >= level
    return time[inside][1:][high[1:] != high[:-1]]


def first_rise(time, value, level, start, stop):
    inside = (time >= start) & (time < stop)
    try:
        return float(measure.crossings(time[inside], value[inside], level, "rise")[0])
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{start:.4g} to {stop:.4g} s: {error}") from None


def cycle_results(waves, cycles, vdd):
    """(measured width in s, toggles of wide) for every cycle; width > 0 has up leading."""
    level = vdd / 2
    results = []
    for index, cycle in enumerate(cycles):
        start = cycle_start(index)
        window = (start - PULSE_CYCLE / 4, start + 3 * PULSE_CYCLE / 4)
        up = first_rise(waves.time, waves["v(up)"], level, *window)
        dn = first_rise(waves.time, waves["v(dn)"], level, *window)
        toggles = level_changes(waves.time, waves["v(wide)"], level, *window).size
        results.append((dn - up, toggles))
    return results


class OutsideSweep(measure.MeasureError):
    """The detector's window lies outside the swept widths: a measured result, not a broken run."""


def window(widths, toggles):
    """Width half-way between the widest pulse that did not toggle and the narrowest that did."""
    widths, toggles = np.abs(np.asarray(widths, dtype=float)), np.asarray(toggles)
    if widths.size == 0 or widths.size != toggles.size or not np.all(np.isfinite(widths)):
        raise measure.MeasureError(f"{widths.size} widths against {toggles.size} toggle counts")
    quiet, toggled = widths[toggles == 0], widths[toggles > 0]
    if quiet.size == 0 or toggled.size == 0:
        raise OutsideSweep(
            f"the sweep from {widths.min() * 1e12:.1f} to {widths.max() * 1e12:.1f} ps "
            f"{'never toggled' if toggled.size == 0 else 'toggled throughout'}")
    return float((quiet.max() + toggled.min()) / 2)


def detector_figures(kinds, widths, toggles):
    """window (s), false and missed toggles from cycles of one polarity."""
    kinds, toggles = np.asarray(kinds), np.asarray(toggles)
    sweep = kinds == "sweep"
    try:
        width = window(np.asarray(widths)[sweep], toggles[sweep])
    except OutsideSweep as error:
        width = error
    return {
        "window": width,
        "false": int(np.sum(toggles[kinds == "false"])),
        "missed": int(np.count_nonzero(toggles[kinds == "missed"] != 1)),
    }


def detector_current(waves, cycles):
    """Supply current at one pulse pair a reference period, from the cycles in lock (A, positive)."""
    indices = [index for index, cycle in enumerate(cycles) if cycle.kind == "false"]
    if not indices or indices != list(range(indices[0], indices[-1] + 1)):
        raise measure.MeasureError("the cycles in lock must follow one another")
    start, stop = cycle_start(indices[0]), cycle_start(indices[-1] + 1)
    charge = -measure.time_average(waves.time, waves["i(vdd)"], start, stop) * (stop - start)
    return charge / len(indices) / CYCLE


# Monitor deck

def strobe_source(value=None):
    """The logic's strobe through a source resistance and two kit inverters: by default one a cycle, rising on the
    reference's falling edge, or the source value given."""
    if value is None:
        high = CYCLE / 2 - EDGE
        value = (f"pulse(0 {{vdd}} {STROBE_DELAY - EDGE / 2:.6e} {EDGE:.3g} {EDGE:.3g} "
                 f"{high:.6e} {CYCLE:.6e})")
    return "\n".join([
        f"Vstrobe strobe_source 0 {value}",
        f"Rstrobe strobe_source strobe_in {SOURCE_OHMS}",
        "xstrobe_first 0 vddb strobe_in strobe_mid INVx2_ASAP7_75t_R",
        "xstrobe_second 0 vddb strobe_mid strobe INVx2_ASAP7_75t_R",
        *(f"Cw_{net} {net} 0 {{wire_cap}}" for net in ("strobe_in", "strobe_mid", "strobe")),
    ])


def strobe_time(index):
    return STROBE_DELAY + index * CYCLE


def sweep_levels(threshold, vdd, upward_first):
    """vcentre at each strobe: vdd/2 for the current, then out and back across the threshold."""
    first, last = (threshold - SPAN, threshold + SPAN) if upward_first else (threshold + SPAN, threshold - SPAN)
    out = np.linspace(first, last, RAMP_CYCLES + 1)
    levels = [vdd / 2] * QUIET_CYCLES + [first] * SETTLE_CYCLES + list(out) + list(out[::-1])
    return np.array(levels)


def vcentre_source(levels):
    """PWL through each strobe's level, held from half a cycle before to the strobe."""
    corners = [(0.0, f"{levels[0]:.6g}")]
    for index, level in enumerate(levels):
        at = strobe_time(index)
        corners += [(at - CYCLE / 2, f"{level:.6g}"), (at + 20e-12, f"{level:.6g}")]
    return pwl(corners)


def monitor_deck(levels):
    stop = strobe_time(len(levels))
    return "\n".join([
        f"Vdd vdd 0 {decks.RAMP}",
        f"Vbench vddb 0 {decks.RAMP}",
        f"Ven en 0 {decks.RAMP}",
        strobe_source(),
        f"Vcentre vcentre 0 {vcentre_source(levels)}",
        "xmonitor vdd 0 en strobe vcentre high low vcentre_monitor",
        "xhigh_flop 0 vddb high high_load INVx1_ASAP7_75t_R",
        "xlow_flop 0 vddb low low_load INVx1_ASAP7_75t_R",
        *(f"Cw_{net} {net} 0 {{wire_cap}}" for net in ("vcentre", "high", "low")),
        # The string is always on in the chip, so its taps start settled.
        f".ic v(xmonitor.ref_high)={{{HIGH_FRACTION:.6g}*vdd}} v(xmonitor.ref_low)={{{LOW_FRACTION:.6g}*vdd}}",
        f".tran 1p {stop:.6e} 0 {decks.STEP_MARK}",
    ])


MONITOR_PROBES = ["v(strobe)", "v(vcentre)", "v(high)", "v(low)", "i(vdd)"]


# Monitor figures

def decisions(waves, probe, count, vdd):
    """(vcentre at each strobe's rising edge, the output just before the next one)."""
    level = vdd / 2
    strobes = measure.crossings(waves.time, waves["v(strobe)"], level, "rise")
    if strobes.size != count:
        raise measure.MeasureError(f"{strobes.size} strobes in the run, expected {count}")
    vcentre = np.interp(strobes, waves.time, waves["v(vcentre)"])
    read = np.append(strobes[1:], waves.time[-1]) - 0.1 * CYCLE
    outputs = np.interp(read, waves.time, waves[probe]) >= level
    return vcentre, outputs


def trip(levels, outputs, before, after):
    """Level half-way between the last strobe that gave `before` and the first that gave `after` for good."""
    levels, outputs = np.asarray(levels, dtype=float), np.asarray(outputs, dtype=bool)
    if levels.size < 2 or levels.size != outputs.size or not np.all(np.isfinite(levels)):
        raise measure.MeasureError(f"{levels.size} levels against {outputs.size} decisions")
    if outputs[0] != before or outputs[-1] != after:
        raise measure.MeasureError(
            f"the output went from {int(outputs[0])} to {int(outputs[-1])} over {levels[0]:.4f} to {levels[-1]:.4f} V, "
            f"not from {int(before)} to {int(after)}")
    last = int(np.flatnonzero(outputs != after)[-1])
    return float((levels[last] + levels[last + 1]) / 2)


def threshold_error(levels, outputs, design, rising_trips_high):
    """(signed error of the worse sweep in V, rising trip, falling trip) from an out-and-back sweep.

    rising_trips_high says whether the output goes high as vcentre rises (the high comparator).
    """
    levels, outputs = np.asarray(levels, dtype=float), np.asarray(outputs, dtype=bool)
    middle = levels.size // 2
    if levels.size < 4 or levels.size % 2:
        raise measure.MeasureError(f"an out-and-back sweep needs an even number of strobes, got {levels.size}")
    out, back = slice(0, middle), slice(middle, None)
    upward_first = levels[middle - 1] > levels[0]
    rising, falling = (out, back) if upward_first else (back, out)
    rising_trip = trip(levels[rising], outputs[rising], not rising_trips_high, rising_trips_high)
    falling_trip = trip(levels[falling], outputs[falling], rising_trips_high, not rising_trips_high)
    # Rounded to a microvolt, far below the sweep's step, so a trip on the
    # design value prints as zero
    errors = [round(rising_trip - design, 6) + 0.0, round(falling_trip - design, 6) + 0.0]
    return max(errors, key=abs), rising_trip, falling_trip


def monitor_current(waves):
    """Mean supply current over the strobes at vdd/2 (A, positive)."""
    start, stop = strobe_time(0) - CYCLE / 2, strobe_time(QUIET_CYCLES) - CYCLE / 2
    return -measure.time_average(waves.time, waves["i(vdd)"], start, stop)


# Crossings in lock

def read_trace(path):
    """The logic's strobe trace, checked: its edges in time order alternating between 0 and 1, its states and
    centring enable by cycle."""
    try:
        with open(path) as handle:
            trace = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise measure.MeasureError(f"strobe trace: {error}") from None
    keys = ("period_ps", "cycle0_ps", "last_cycle", "states", "en_centre", "strobe_edges")
    if not isinstance(trace, dict) or any(key not in trace for key in keys):
        raise measure.MeasureError(f"strobe trace {path} lacks one of {', '.join(keys)}")
    if trace["period_ps"] != round(CYCLE * 1e12):
        raise measure.MeasureError(f"strobe trace at a {trace['period_ps']} ps reference, not {CYCLE * 1e12:.0f} ps")
    level, at = "0", -math.inf
    for time, value in trace["strobe_edges"]:
        if value not in ("0", "1") or value == level or not time > at:
            raise measure.MeasureError(f"strobe trace: an edge to {value!r} at {time} ps after {level!r} at {at} ps")
        level, at = value, time
    for name in ("states", "en_centre"):
        cycles = [cycle for cycle, _ in trace[name]]
        if not cycles or cycles != sorted(set(cycles)):
            raise measure.MeasureError(f"strobe trace: {name} is not by cycle")
    return trace


def value_at(changes, cycle):
    """The value of a (cycle, value) change list in cycle."""
    found = [value for at, value in changes if at <= cycle]
    if not found:
        raise measure.MeasureError(f"no value before cycle {cycle}")
    return found[-1]


def crossing_window(trace):
    """(first cycle, cycles, first locked cycle in the window) of the window: from LEAD_CYCLES before the loop
    closes to LOCKED_CYCLES into lock."""
    closing = next((cycle for cycle, state in trace["states"] if state == LOCK_WAIT), None)
    locked = next((cycle for cycle, state in trace["states"] if state == LOCKED and closing is not None
                   and cycle > closing), None)
    if locked is None:
        raise measure.MeasureError(f"the logic did not close and lock: states {trace['states']}")
    first = closing - LEAD_CYCLES
    cycles = locked - first + LOCKED_CYCLES
    if trace["last_cycle"] < first + cycles:
        raise measure.MeasureError(f"the trace ends at cycle {trace['last_cycle']}, before {first + cycles}")
    if not all(value_at(trace["en_centre"], cycle) for cycle in range(first, first + cycles)):
        raise measure.MeasureError("en_centre falls inside the window")
    if any(value_at(trace["states"], cycle) != LOCKED for cycle in range(locked, first + cycles)):
        raise measure.MeasureError("the logic leaves LOCKED inside the window")
    return first, cycles, locked - first


def trace_strobe(trace, first, cycles):
    """PWL corners of the strobe source over the window, cycle first's rising edge placed at FIRST_CYCLE."""
    start = trace["cycle0_ps"] + first * trace["period_ps"]
    stop = start + cycles * trace["period_ps"]
    before = [value for time, value in trace["strobe_edges"] if time < start]
    level = before[-1] if before else "0"
    source = {"0": "0", "1": "{vdd}"}
    corners = [(0.0, source[level])]
    for time, value in trace["strobe_edges"]:
        if not start <= time < stop:
            continue
        at = FIRST_CYCLE + (time - start) * 1e-12
        if at - EDGE / 2 <= corners[-1][0]:
            raise measure.MeasureError(f"strobe edges closer than {EDGE * 1e12:.0f} ps at {time} ps")
        corners += [(at - EDGE / 2, source[level]), (at + EDGE / 2, source[value])]
        level = value
    return corners


def crossing_plan(cycles, locked):
    """(vcentre side in each cycle of the window, the excursions as (first, last, side)): vdd/2, then past the
    high threshold, back, past the low threshold and back, all while locked."""
    if cycles - locked < LOCKED_CYCLES or locked < 1:
        raise measure.MeasureError(f"{cycles} cycles with lock from {locked} hold no {LOCKED_CYCLES} locked cycles")
    sides = ["middle"] * cycles
    excursions = []
    at = locked + LOCKED_LEAD
    for side in ("high", "low"):
        sides[at:at + CROSSING_CYCLES] = [side] * CROSSING_CYCLES
        excursions.append((at, at + CROSSING_CYCLES - 1, side))
        at += CROSSING_CYCLES + GAP_CYCLES
    return sides, excursions


def crossing_levels(sides, vdd):
    levels = {"middle": vdd / 2, "high": HIGH_FRACTION * vdd + CROSSING_MARGIN,
              "low": LOW_FRACTION * vdd - CROSSING_MARGIN}
    return [levels[side] for side in sides]


def cycle_source(levels):
    """PWL that moves to each cycle's level over VCENTRE_EDGE from that cycle's rising edge."""
    corners = [(0.0, f"{levels[0]:.6g}")]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = FIRST_CYCLE + index * CYCLE
            corners += [(at, f"{levels[index - 1]:.6g}"), (at + VCENTRE_EDGE, f"{levels[index]:.6g}")]
    return pwl(corners)


def crossing_deck(strobe, levels):
    """The monitor as the top wires it, with the logic's strobe and vcentre by cycle."""
    stop = FIRST_CYCLE + len(levels) * CYCLE
    return "\n".join([
        f"Vdd vdd 0 {decks.RAMP}",
        f"Vbench vddb 0 {decks.RAMP}",
        f"Ven en_centre 0 {decks.RAMP}",
        strobe_source(pwl(strobe)),
        f"Vcentre vcentre 0 {cycle_source(levels)}",
        "xmonitor vdd 0 en_centre strobe vcentre high low vcentre_monitor",
        "xhigh_flop 0 vddb high high_load INVx1_ASAP7_75t_R",
        "xlow_flop 0 vddb low low_load INVx1_ASAP7_75t_R",
        *(f"Cw_{net} {net} 0 {{wire_cap}}" for net in ("vcentre", "high", "low")),
        f".ic v(xmonitor.ref_high)={{{HIGH_FRACTION:.6g}*vdd}} v(xmonitor.ref_low)={{{LOW_FRACTION:.6g}*vdd}}",
        f".tran 1p {stop:.6e} 0 {decks.STEP_MARK}",
    ])


def cycle_outputs(waves, probe, cycles, vdd):
    """The output at the end of each cycle, after that cycle's strobe has had 1.3 ns to decide."""
    read = FIRST_CYCLE + (np.arange(cycles) + 1) * CYCLE - 0.1 * CYCLE
    if read[-1] > waves.time[-1]:
        raise measure.MeasureError(f"the run ends at {waves.time[-1]:.4g} s, before the read of cycle {cycles - 1}")
    return np.interp(read, waves.time, waves[probe]) >= vdd / 2


def strobe_rises(waves, first, last, vdd):
    """Rises of the strobe at the monitor in cycles first to last."""
    start, stop = FIRST_CYCLE + first * CYCLE, FIRST_CYCLE + (last + 1) * CYCLE
    changes = level_changes(waves.time, waves["v(strobe)"], vdd / 2, start, stop)
    return int(np.count_nonzero(np.interp(changes, waves.time, waves["v(strobe)"]) >= vdd / 2))


def crossing_counts(high, low, excursions):
    """(crossings flagged, crossings missed, false flags): a crossing is flagged when its side's output is high in
    any of its cycles, and an output high in any other cycle is a false flag."""
    outputs = {"high": np.asarray(high, dtype=bool), "low": np.asarray(low, dtype=bool)}
    size = outputs["high"].size
    if outputs["low"].size != size or not excursions:
        raise measure.MeasureError(f"{size} high and {outputs['low'].size} low outputs for {len(excursions)} "
                                   "crossings")
    expected = {side: np.zeros(size, dtype=bool) for side in outputs}
    flagged = 0
    for first, last, side in excursions:
        if side not in outputs or not 0 <= first <= last < size:
            raise measure.MeasureError(f"a {side} crossing over cycles {first} to {last} of {size}")
        flagged += bool(np.any(outputs[side][first:last + 1]))
        expected[side][first:last + 1] = True
    false = sum(int(np.count_nonzero(outputs[side] & ~expected[side])) for side in outputs)
    return flagged, len(excursions) - flagged, false


# Runs

def detector_steps():
    # Keyed by process, so that the crossings' ff corners take the finer steps too
    return DETECTOR_STEPS.get(spicerun.process(), DETECTOR_STEPS_DEFAULT)


def run_detector(folder, up_leads, wire_cap=None):
    # Only the window is a row at the doubled load, so those runs carry the sweep alone.
    cycles = detector_cycles(up_leads, sweep_only=wire_cap is not None)
    name = ("detector_up" if up_leads else "detector_dn") + ("" if wire_cap is None else "_wire2")
    waves = decks.run_with_retry(name, detector_deck(cycles, wire_cap), DETECTOR_PROBES, folder, detector_steps(),
                                 "monitors")
    return cycles, waves


def run_monitor(folder, high, vdd):
    threshold = (HIGH_FRACTION if high else LOW_FRACTION) * vdd
    levels = sweep_levels(threshold, vdd, upward_first=high)
    name = "monitor_high" if high else "monitor_low"
    waves = decks.run_with_retry(name, monitor_deck(levels), MONITOR_PROBES, folder, MONITOR_STEPS, "monitors")
    return threshold, levels, waves


def logic_trace(folder):
    """The strobe of the logic in rtl/ through a cold lock, run in Icarus around the model."""
    sys.path.insert(0, os.path.join(ROOT, "tb"))
    import run as logic

    path = os.path.join(folder, "strobe_trace")
    trace = os.path.join(path, "trace.json")
    if os.path.exists(trace):
        os.remove(trace)
    settings = {"STROBE_N": str(TRACE_N), "STROBE_LOCKED_CYCLES": str(LOCKED_CYCLES + 2), "STROBE_TRACE": trace}
    try:
        build = logic.build(path)
        passed, failed = logic.test(build, os.path.join(path, "run"), "test_strobe_trace", ["strobe_trace"],
                                    settings)
    except logic.RunError as error:
        raise measure.MeasureError(f"strobe trace: {error}") from None
    if failed or passed != ["strobe_trace"]:
        raise measure.MeasureError(f"strobe trace: the logic's run failed, see {path}")
    return read_trace(trace)


def run_crossings(folder, trace, vdd):
    first, cycles, locked = crossing_window(trace)
    sides, excursions = crossing_plan(cycles, locked)
    deck = crossing_deck(trace_strobe(trace, first, cycles), crossing_levels(sides, vdd))
    steps = LOCKED_STEPS.get(spicerun.process(), LOCKED_STEPS_DEFAULT)
    waves = decks.run_with_retry("monitor_locked", deck, MONITOR_PROBES, folder, steps, "monitors")
    return first, sides, locked, excursions, waves


def crossing_figures(folder, crossings, vdd):
    """Strobes and crossings in lock, with each cycle of the run written to crossings.csv."""
    first, sides, locked, excursions, waves = crossings
    high = cycle_outputs(waves, "v(high)", len(sides), vdd)
    low = cycle_outputs(waves, "v(low)", len(sides), vdd)
    with open(os.path.join(folder, "crossings.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["logic_cycle", "locked", "vcentre", "strobes", "high", "low"])
        for index, side in enumerate(sides):
            writer.writerow([first + index, int(index >= locked), side, strobe_rises(waves, index, index, vdd),
                             int(high[index]), int(low[index])])
    flagged, missed, false = crossing_counts(high, low, excursions)
    return {"locked_strobes": strobe_rises(waves, locked, len(sides) - 1, vdd),
            "locked_crossings": len(excursions), "locked_crossings_flagged": flagged,
            "locked_crossings_missed": missed, "locked_false_flags": false}


def say(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def window_figures(figures, suffix=""):
    """Windows to print in ps from the up-leading and dn-leading figures, and a note for each one outside the sweep.

    The worse of the two is printed only when both were measured.
    """
    if len(figures) != len(LEADING):
        raise measure.MeasureError(f"{len(figures)} detector figures, expected one for each of {', '.join(LEADING)}")
    printed, notes = {}, []
    for figure, leading in zip(figures, LEADING):
        name = f"window_{leading}{suffix}_ps"
        if isinstance(figure["window"], OutsideSweep):
            notes.append(f"{name} not measured: {figure['window']}")
        else:
            printed[name] = figure["window"] * 1e12
    if not notes:
        printed[f"window{suffix}_ps"] = max(printed.values())
    return printed, notes


def detector_results(detectors, vdd, writer, wire_cap, with_current=True):
    """Figures and in-lock current for each polarity, with every cycle written to the CSV."""
    figures, currents = [], []
    for (cycles, waves), leading in zip(detectors, LEADING):
        results = cycle_results(waves, cycles, vdd)
        for cycle, (width, toggles) in zip(cycles, results):
            writer.writerow([f"{wire_cap * 1e15:.3g}", leading, cycle.kind, f"{abs(cycle.width) * 1e12:.2f}",
                             f"{cycle.overlap * 1e12:.0f}", f"{abs(width) * 1e12:.3f}", toggles])
        figures.append(detector_figures([cycle.kind for cycle in cycles], [width for width, _ in results],
                                        [toggles for _, toggles in results]))
        if with_current:
            currents.append(detector_current(waves, cycles))
    return figures, currents


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spicerun.SimulationError("SIGNOFF_DIR is not set")

    doubled = WIRE_FACTOR * corner["wire_cap"]
    trace = logic_trace(folder)

    # Detector runs first, as they are the longest
    with ThreadPoolExecutor(max_workers=spicerun.worker_count(WORKERS)) as pool:
        detector_runs = [pool.submit(run_detector, folder, up_leads) for up_leads in (True, False)]
        doubled_runs = [pool.submit(run_detector, folder, up_leads, doubled) for up_leads in (True, False)]
        monitor_runs = [pool.submit(run_monitor, folder, high, vdd) for high in (True, False)]
        crossing_run = pool.submit(run_crossings, folder, trace, vdd)
        detectors = [run.result() for run in detector_runs]
        doubled_detectors = [run.result() for run in doubled_runs]
        monitor_results = [run.result() for run in monitor_runs]
        crossings = crossing_run.result()

    # Lock detector, at both wire loads
    with open(os.path.join(folder, "detector.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["wire_ff", "leading", "kind", "set_width_ps", "overlap_ps", "width_ps", "toggles"])
        figures, currents = detector_results(detectors, vdd, writer, corner["wire_cap"])
        doubled_figures, _ = detector_results(doubled_detectors, vdd, writer, doubled, with_current=False)

    # vcentre monitor
    high_threshold, high_levels, high_waves = monitor_results[0]
    low_threshold, low_levels, low_waves = monitor_results[1]
    high_vcentre, high_outputs = decisions(high_waves, "v(high)", high_levels.size, vdd)
    low_vcentre, low_outputs = decisions(low_waves, "v(low)", low_levels.size, vdd)
    sweep = slice(QUIET_CYCLES + SETTLE_CYCLES, None)
    high_error, high_rising, high_falling = threshold_error(high_vcentre[sweep], high_outputs[sweep],
                                                            high_threshold, True)
    low_error, low_rising, low_falling = threshold_error(low_vcentre[sweep], low_outputs[sweep], low_threshold, False)
    if np.any(high_outputs[:QUIET_CYCLES]) or np.any(low_outputs[:QUIET_CYCLES]):
        raise measure.MeasureError("the monitor flagged vcentre at vdd/2")
    crossing = crossing_figures(folder, crossings, vdd)

    # A window outside the sweep is a finding about the detector, not a failed run: the window is left
    # unprinted (so its row has no value and fails) and the other figures still stand.
    for group, suffix in ((figures, ""), (doubled_figures, "_wire2")):
        printed, notes = window_figures(group, suffix)
        for note in notes:
            print(f"monitors: {note}", file=sys.stderr)
        for name, value in printed.items():
            say(name, value)
    say("false_toggles", sum(figure["false"] for figure in figures))
    say("missed_toggles", sum(figure["missed"] for figure in figures))
    say("high_threshold_v", high_threshold)
    say("high_rising_v", high_rising)
    say("high_falling_v", high_falling)
    say("high_error_mv", high_error * 1e3)
    say("low_threshold_v", low_threshold)
    say("low_rising_v", low_rising)
    say("low_falling_v", low_falling)
    say("low_error_mv", low_error * 1e3)
    say("current_ua", np.mean([monitor_current(high_waves), monitor_current(low_waves)]) * 1e6)
    for name, value in crossing.items():
        say(name, value)
    say("detector_current_ua", np.mean(currents) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as error:
        print(f"monitors: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        say("cpu_min", spicerun.cpu_minutes(), 4)

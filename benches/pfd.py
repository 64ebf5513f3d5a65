#!/usr/bin/env python3
"""PFD reset width (also at twice the wire load), dead zone and valid range, with the charge pump as its load."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))

import measure  # noqa: E402
import spicerun  # noqa: E402

F_REF = 312.5e6
PERIOD = 1 / F_REF
START = 0.3e-9
QUIET = 0.25e-9
DEAD_ZONE_ERRORS_PS = (-5, -2, -1, -0.5, 0.5, 1, 2, 5)
WORKERS = 2

# The reset pulse must hold with twice the corner's wire load as well
WIRE_FACTOR = 2

# Range search: the first guess is 1.5 times the reset width, and each
# direction is halved this many times, so the boundary is known to about 4 ps.
RANGE_STEPS = 4
RANGE_LIMIT = 400e-12


def wire_param(wire_cap):
    """A deck line that sets every {wire_cap} in the run, the blocks' own nets included."""
    if not (isinstance(wire_cap, (int, float)) and math.isfinite(wire_cap) and wire_cap > 0):
        raise measure.MeasureError(f"wire load must be a positive number of farads, got {wire_cap!r}")
    return f".param wire_cap={wire_cap:.6g}"


def circuit(ref_delay, fb_delay, wire_cap=None):
    """PFD driving the charge pump at code 9, vctrl held at mid-window, at the corner's wire load or at wire_cap."""
    # BUFx6f drives the inputs because BUFx2 and BUFx4 hold 10 micro-ohm
    # resistors in their extracted netlists, which cost ngspice about 20 Newton
    # iterations a step.
    return "\n".join([
        *([] if wire_cap is None else [wire_param(wire_cap)]),
        "vsupply vdd 0 {vdd}",
        "venable enable 0 {vdd}",
        "vone one 0 {vdd}",
        f"vrefsource refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})",
        f"vfbsource fbsource 0 pulse(0 {{vdd}} {fb_delay:.6e} 20p 20p {PERIOD / 2 - 20e-12:.6e} {PERIOD:.6e})",
        "rref refsource refin 100",
        "rfb fbsource fbin 100",
        "xrefbuffer 0 vdd refin ref BUFx6f_ASAP7_75t_R",
        "xfbbuffer 0 vdd fbin fb BUFx6f_ASAP7_75t_R",
        "xpfd vdd 0 enable ref fb up upb dn dnb pfd",
        "xlockdet vdd 0 enable up dn wide lock_detector",
        "cwide wide 0 {wire_cap}",
        "xbias vdd 0 enable nbias pbias icp_ref bias",
        "xpump vdd 0 enable up upb dn dnb 0 one 0 0 one icp_ref vctrl charge_pump",
        "vctrl vctrl 0 {vdd/2}",
        "cw1 ref 0 {wire_cap}",
        "cw2 fb 0 {wire_cap}",
        "cw3 up 0 {wire_cap}",
        "cw4 upb 0 {wire_cap}",
        "cw5 dn 0 {wire_cap}",
        "cw6 dnb 0 {wire_cap}",
        "cw7 nbias 0 {wire_cap}",
        "cw8 pbias 0 {wire_cap}",
        "cw9 icp_ref 0 {wire_cap}",
        "cw10 refin 0 {wire_cap}",
        "cw11 fbin 0 {wire_cap}",
        # Both flip-flops start cleared, as after an enable.
        ".ic v(xpfd.uy)={vdd} v(xpfd.dy)={vdd}",
    ])


def static_job(name, up_on):
    """The same pump with up or dn held on, for the ideal charge I_cp x error."""
    up_level, dn_level = ("0", "{vdd}") if up_on else ("{vdd}", "0")
    body = "\n".join([
        "vsupply vdd 0 {vdd}",
        "venable enable 0 {vdd}",
        "vone one 0 {vdd}",
        f"vupin upin 0 {up_level}",
        f"vdnin dnin 0 {dn_level}",
        "xupdrive 0 vdd upin up INVx2_ASAP7_75t_R",
        "xupbdrive 0 vdd up upb INVx2_ASAP7_75t_R",
        "xdndrive 0 vdd dnin dn INVx2_ASAP7_75t_R",
        "xdnbdrive 0 vdd dn dnb INVx2_ASAP7_75t_R",
        "xbias vdd 0 enable nbias pbias icp_ref bias",
        "xpump vdd 0 enable up upb dn dnb 0 one 0 0 one icp_ref vctrl charge_pump",
        "vctrl vctrl 0 {vdd/2}",
        "cw1 icp_ref 0 {wire_cap}",
    ])
    return {"name": name, "body": body, "probes": ["i(vctrl)"], "control": "tran 10p 0.5n"}


def charge(waves, start, stop):
    return measure.time_average(waves.time, waves["i(vctrl)"], start, stop) * (stop - start)


def error_job(name, error, wire_cap=None):
    # A positive error has fb late, so up is the longer pulse. These runs step
    # at 1 ps at most: at 2 ps the charge of one cycle moved by up to 0.08 fC,
    # more than the 0.03 fC that half a picosecond of error is worth.
    stop = START + PERIOD - QUIET + 10e-12
    return {
        "name": name,
        "body": circuit(START, START + error, wire_cap),
        "probes": ["i(vctrl)", "v(up)", "v(dn)"],
        "control": f"tran 1p {stop:.6e}",
    }


def cycle_charge(waves):
    # One cycle, from a quiet point before the edges to the same point after.
    # Both flip-flops start cleared, so the first cycle is already the steady
    # one to within about 0.004 fC, and the zero-error charge that is taken
    # off each error carries the same start.
    start = START - QUIET
    return charge(waves, start, start + PERIOD)


def range_job(name, gap, fb_late):
    """The later input trails by one period less gap, so the next edge of the
    leading input lands gap after the trailing edge."""
    late = START + PERIOD - gap
    ref_delay, fb_delay = (START, late) if fb_late else (late, START)
    stop = START + 2 * PERIOD - gap + 0.2e-9
    return {
        "name": name,
        "body": circuit(ref_delay, fb_delay),
        "probes": ["i(vctrl)"],
        "control": f"tran 2p {stop:.6e}",
    }


def range_right(waves, gap, fb_late):
    # From just before the leading input's second edge to the end: a caught
    # edge gives nearly a whole period of the right current, a lost one a
    # short pulse of the wrong one.
    start = START + PERIOD - 0.05e-9
    stop = START + 2 * PERIOD - gap + 0.19e-9
    q = charge(waves, start, stop)
    return q > 0 if fb_late else q < 0


def pump_current(up_held, dn_held):
    """Mean of the up and dn currents into vctrl, from the runs with one of them held on."""
    current = (float(up_held["i(vctrl)"][-1]) - float(dn_held["i(vctrl)"][-1])) / 2
    if not current > 0:
        raise measure.MeasureError(f"pump current is {current:g} A at mid-window")
    return current


def error_jobs(doubled_wire):
    """Zero error, each dead-zone error, then zero error again with the doubled wire load."""
    jobs = [error_job("zero", 0.0)]
    for error in DEAD_ZONE_ERRORS_PS:
        name = f"error_{'p' if error > 0 else 'm'}{abs(error):g}ps".replace(".", "p")
        jobs.append(error_job(name, error * 1e-12))
    jobs.append(error_job("zero_wire2", 0.0, doubled_wire))
    return jobs


def dead_part(reset):
    """Part of the range in radians that the reset pulse blinds, 2 pi t_rst f_ref."""
    if not (math.isfinite(reset) and reset > 0):
        raise measure.MeasureError(f"reset pulse of {reset!r} s")
    return 2 * math.pi * reset * F_REF


def reset_width(waves, level):
    """Time that up and dn are both high in the first cycle of a zero-error run."""
    window = START - QUIET
    up_rise = [t for t in measure.crossings(waves.time, waves["v(up)"], level, "rise") if t > window]
    dn_rise = [t for t in measure.crossings(waves.time, waves["v(dn)"], level, "rise") if t > window]
    up_fall = [t for t in measure.crossings(waves.time, waves["v(up)"], level, "fall") if t > window]
    dn_fall = [t for t in measure.crossings(waves.time, waves["v(dn)"], level, "fall") if t > window]
    if not (up_rise and dn_rise and up_fall and dn_fall):
        raise measure.MeasureError("no complete up and dn pulses at zero error")
    reset = min(up_fall[0], dn_fall[0]) - max(up_rise[0], dn_rise[0])
    if not reset > 0:
        raise measure.MeasureError(f"up and dn do not overlap at zero error ({reset * 1e12:.2f} ps)")
    return reset


def dead_zone(errors_ps, added, current):
    """Largest error in ps whose added charge has the wrong sign or under half of I_cp x error."""
    if len(added) != len(errors_ps):
        raise measure.MeasureError(f"{len(added)} charges for {len(errors_ps)} phase errors")
    dead = 0.0
    for error, charge in zip(errors_ps, added):
        if not math.isfinite(charge):
            raise measure.MeasureError(f"charge at {error:g} ps is {charge}")
        ideal = current * error * 1e-12
        if charge * ideal <= 0 or abs(charge) < abs(ideal) / 2:
            dead = max(dead, abs(error))
    return dead


def static_offset(offset_charge, current):
    """Phase error whose charge cancels the zero-error charge, where the loop settles."""
    return -offset_charge / current


def valid_range(lag_gap, lead_gap):
    """Phase range in radians that both directions handle, from the smallest gap each still catches."""
    return min(2 * math.pi * (PERIOD - gap) / PERIOD for gap in (lag_gap, lead_gap))


def range_search(reset):
    """Smallest gap that each direction still handles, found by halving."""
    found = {}
    for fb_late in (True, False):
        found[fb_late] = {"good": None, "bad": 0.0}

    # a gap that works in both directions
    gap = 1.5 * reset
    while True:
        jobs = [range_job(f"range_{'lag' if late else 'early'}_{gap * 1e12:.1f}ps".replace(".", "p"), gap, late)
                for late in (True, False) if found[late]["good"] is None]
        results = spicerun.run_many(jobs, workers=WORKERS)
        for job, waves in zip(jobs, results):
            late = "_lag_" in job["name"]
            if range_right(waves, gap, late):
                found[late]["good"] = gap
            else:
                found[late]["bad"] = gap
        if all(entry["good"] is not None for entry in found.values()):
            break
        gap *= 2
        if gap > RANGE_LIMIT:
            raise measure.MeasureError(f"the PFD slips even with a gap of {RANGE_LIMIT * 1e12:.0f} ps")

    # halving, both directions side by side
    for step in range(RANGE_STEPS):
        jobs = []
        for late in (True, False):
            middle = (found[late]["good"] + found[late]["bad"]) / 2
            name = f"range_{'lag' if late else 'early'}_{middle * 1e12:.2f}ps".replace(".", "p")
            jobs.append(range_job(name, middle, late))
        results = spicerun.run_many(jobs, workers=WORKERS)
        for late, job, waves in zip((True, False), jobs, results):
            middle = (found[late]["good"] + found[late]["bad"]) / 2
            if range_right(waves, middle, late):
                found[late]["good"] = middle
            else:
                found[late]["bad"] = middle
    return found[True]["good"], found[False]["good"]


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]
    level = vdd / 2

    # pump current at mid-window
    up_held, dn_held = spicerun.run_many([static_job("up_held", True), static_job("dn_held", False)], workers=WORKERS)
    current = pump_current(up_held, dn_held)

    # zero error, the dead-zone errors, and zero error with the wire doubled
    results = spicerun.run_many(error_jobs(WIRE_FACTOR * corner["wire_cap"]), workers=WORKERS)
    zero, errors, zero_doubled = results[0], results[1:-1], results[-1]

    # reset pulse: both outputs high
    reset = reset_width(zero, level)
    reset_doubled = reset_width(zero_doubled, level)

    # Dead zone: the charge that each error adds to the zero-error cycle must
    # have the error's sign and at least half of I_cp x error. The zero-error
    # charge itself is the static offset, printed on its own.
    offset_charge = cycle_charge(zero)
    added = []
    for error, waves in zip(DEAD_ZONE_ERRORS_PS, errors):
        added.append(cycle_charge(waves) - offset_charge)
        name = f"charge_{'p' if error > 0 else 'm'}{abs(error):g}ps_fc".replace(".", "p")
        print(f"{name} = {added[-1] * 1e15:.5f}")
    dead = dead_zone(DEAD_ZONE_ERRORS_PS, added, current)

    # valid range, both directions
    lag_gap, lead_gap = range_search(reset)

    print(f"icp_ua = {current * 1e6:.4f}")
    print(f"reset_ps = {reset * 1e12:.3f}")
    print(f"delta_rad = {dead_part(reset):.5f}")
    print(f"reset_wire2_ps = {reset_doubled * 1e12:.3f}")
    print(f"delta_wire2_rad = {dead_part(reset_doubled):.5f}")
    print(f"zero_error_charge_fc = {offset_charge * 1e15:.5f}")
    print(f"static_offset_ps = {static_offset(offset_charge, current) * 1e12:.4f}")
    print(f"dead_zone_ps = {dead:g}")
    print(f"range_gap_lag_ps = {lag_gap * 1e12:.2f}")
    print(f"range_gap_lead_ps = {lead_gap * 1e12:.2f}")
    print(f"valid_range_rad = {valid_range(lag_gap, lead_gap):.5f}")


if __name__ == "__main__":
    try:
        main()
    finally:
        print(f"cpu_min = {spicerun.cpu_minutes():.4g}")

"""Divider chain and ripple counter at 5.0 GHz in: counts, realignment and delay."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spicerun  # noqa: E402

RING_PERIOD = 200e-12
EDGE = 20e-12
SOURCE_OHMS = 100
MAX_STEP = 4e-12
DIVIDER = {12: (0, 0, 0), 13: (0, 0, 1), 14: (0, 1, 0), 15: (0, 1, 1), 16: (1, 0, 0)}
COUNTER_N = 12

# Run timing in ring periods. The prescaler needs a few clocks in reset first.
CALIBRATION_RELEASE = 4.5
RELEASE_PERIOD = 6
FB_PERIODS = 8
TAIL = 0.3e-9

# Counter window: cleared, then gated for 100 prescaler edges at N = 12
CLEAR_END = 0.6e-9
GATE_START_PERIOD = 4.5
GATE_PERIODS = 200
READ_DELAY = 1.5e-9
GATE_CLEARANCE = 50e-12

# Gate load of the charge pump's switches on each PFD output
CHARGE_PUMP_SWITCH = 8e-15

# Clock input capacitance of the ripple counter, which loads pre_out in the
# runs without it (charge drawn on its rising edges at tt, over vdd)
COUNTER_INPUT = 0.36e-15


def level(bit):
    return "{vdd}" if bit else "0"


def step_source(name, node, time):
    """Falls at time, so that the driving inverter's output rises."""
    return f"V{name} {node} 0 pwl(0 {{vdd}} {time - EDGE / 2:.6g} {{vdd}} {time + EDGE / 2:.6g} 0)"


def pulse_source(name, node, start, stop):
    """Low from start to stop, so that the driving inverter's output is high."""
    return (f"V{name} {node} 0 pwl(0 {{vdd}} {start - EDGE / 2:.6g} {{vdd}} {start + EDGE / 2:.6g} 0 "
            f"{stop - EDGE / 2:.6g} 0 {stop + EDGE / 2:.6g} {{vdd}})")


def buffered(name, node, source_line):
    """A source with real edges and source resistance, through a kit inverter."""
    return "\n".join([
        source_line,
        f"R{name} {node}_source {node}_r {SOURCE_OHMS}",
        f"x{name}driver 0 vdd {node}_r {node} INVx2_ASAP7_75t_R",
    ])


def deck(n, release, stop, gate=None):
    """Clock source, buffered as in the top, into the divider chain, and the counter when gated."""
    p1, p0, swallow = DIVIDER[n]
    count_ports = " ".join(f"count{bit}" for bit in range(9, -1, -1))
    half = RING_PERIOD / 2 - EDGE
    lines = [
        "vsup vdd 0 {vdd}",

        # ring p0 and the top's tap inverter
        f"Vring p0_source 0 pulse({{vdd}} 0 0 {EDGE:.6g} {EDGE:.6g} {half:.6g} {RING_PERIOD:.6g})",
        f"Rring p0_source p0_r {SOURCE_OHMS}",
        "xringdriver 0 vdd p0_r p0 INVx2_ASAP7_75t_R",
        "xtap 0 vdd p0 clk INVx2_ASAP7_75t_R",

        # release, launched by the reference edge through one gate
        buffered("release", "rstb", step_source("release", "rstb_source", release)),

        # codes
        f"Vp1 p1 0 {level(p1)}",
        f"Vp0 p0code 0 {level(p0)}",
        f"Vs s 0 {level(swallow)}",
        "Vpreload preload 0 {vdd}",

        # divider chain
        "xprescaler vdd 0 rstb clk mc pre_out prescaler",
        "xdivider vdd 0 rstb pre_out p1 p0code s preload mc fb program_divider",

        # PFD as the fb load. Its reference input is held low, so its fb gate
        # switches on every edge but it never resets: ngspice stops with
        # "timestep too small" in that reset at ff with steps above 2 ps.
        "Vreference ref 0 0",
        "Vpfd_enable pfd_enable 0 {vdd}",
        "xpfd vdd 0 pfd_enable ref fb up upb dn dnb pfd",
    ]
    lines += [f"Cswitch_{net} {net} 0 {CHARGE_PUMP_SWITCH:.6g}" for net in ("up", "upb", "dn", "dnb")]
    nets = ["p0", "clk", "rstb", "mc", "pre_out", "fb", "up", "upb", "dn", "dnb"]

    # counter, outputs into logic inputs
    if gate:
        lines += [
            f"xcounter vdd 0 pre_out gate clear {count_ports} ripple_counter",
            buffered("clear", "clear", pulse_source("clear", "clear_source", 0.2e-9, CLEAR_END)),
            buffered("gate", "gate", pulse_source("gate", "gate_source", *gate)),
        ]
        lines += [f"xcountload{bit} 0 vdd count{bit} count_load{bit} INVx1_ASAP7_75t_R" for bit in range(10)]
        nets += ["gate", "clear"] + [f"count{bit}" for bit in range(10)]
    else:
        # The counter's clock input in its place, to keep runs short
        lines.append(f"Ccounter pre_out 0 {COUNTER_INPUT:.6g}")

    # wire load on the bench's nets
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in nets]

    # The kit models' operating point can fail at ss, so every run starts from
    # zero and the resets set each state before the release.
    lines.append(f".tran 1p {stop:.6g} 0 {MAX_STEP:.6g} uic")
    return "\n".join(lines)


PROBES = ["v(clk)", "v(pre_out)", "v(fb)"]
COUNTER_PROBES = PROBES + ["v(gate)"] + [f"v(count{bit})" for bit in range(10)]


def edges(waves, probe, vdd, edge="rise"):
    return measure.crossings(waves.time, waves[probe], vdd / 2, edge)


def fb_delays(clk, pre_out, fb):
    """Delay from the clk edge that launches each fb edge: clk to prescaler output, then to fb."""
    for name, times in (("clk", clk), ("prescaler output", pre_out), ("fb", fb)):
        if not np.all(np.isfinite(times)):
            raise measure.MeasureError(f"{name} edge times hold a non-number")
    delays = []
    for time in fb:
        before = pre_out[pre_out < time]
        if before.size == 0:
            continue
        launch = clk[clk < before[-1]]
        if launch.size == 0:
            continue
        delays.append(time - launch[-1])
    if not delays:
        raise measure.MeasureError("no fb edge with a launching prescaler and clk edge")
    return np.array(delays)


def read_count(waves, time, vdd):
    if not waves.time[0] <= time <= waves.time[-1]:
        raise measure.MeasureError(f"count read at {time:.4g} s, outside the record")
    value = 0
    for bit in range(10):
        sample = float(np.interp(time, waves.time, waves[f"v(count{bit})"]))
        if not (sample <= 0.2 * vdd or sample >= 0.8 * vdd):
            raise measure.MeasureError(f"count{bit} at {sample:.3f} V when read, not a logic level")
        value |= (sample > vdd / 2) << bit
    return value


def edge_figures(clk, fb, reference, n):
    """Count error over the first fb periods after release, the first fb edge's
    distance from reference + N ring periods in UI, and the fb edges used."""
    if not (np.all(np.isfinite(fb)) and np.all(np.isfinite(clk))):
        raise measure.MeasureError(f"N = {n}: edge times hold a non-number")
    after = fb[fb > reference]
    if after.size < FB_PERIODS + 1:
        raise measure.MeasureError(f"N = {n}: {after.size} fb edges after release, need {FB_PERIODS + 1}")
    error = int(np.max(np.abs(measure.cycle_counts(after[: FB_PERIODS + 1], clk) - n)))
    ui = abs(after[0] - (reference + n * RING_PERIOD)) / RING_PERIOD
    return error, ui, after


def counter_expected(rise, gate_rise, gate_fall):
    """Prescaler rising edges inside the gate, which must open and close once, clear of every edge."""
    if gate_rise.size != 1 or gate_fall.size != 1:
        raise measure.MeasureError(f"gate crossed {gate_rise.size} times up and {gate_fall.size} down, expected once")
    closest = min(np.min(np.abs(rise - gate_rise[0])), np.min(np.abs(rise - gate_fall[0])))
    if closest < GATE_CLEARANCE:
        raise measure.MeasureError(f"gate edge {closest * 1e12:.1f} ps from a prescaler edge, the count is ambiguous")
    return int(np.count_nonzero((rise > gate_rise[0]) & (rise < gate_fall[0])))


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]

    # calibration: delay from a clk edge to the fb edge it launches
    release = CALIBRATION_RELEASE * RING_PERIOD
    stop = release + 15 * RING_PERIOD
    waves = spicerun.run("calibrate", deck(COUNTER_N, release, stop), PROBES)
    clk = edges(waves, "v(clk)", vdd)
    delay = float(np.median(fb_delays(clk, edges(waves, "v(pre_out)", vdd), edges(waves, "v(fb)", vdd))))

    # Every release comes on a reference edge in lock phase, one fb delay after a clk edge.
    anchor = clk[np.argmin(np.abs(clk - RELEASE_PERIOD * RING_PERIOD))]
    reference = anchor + delay
    jobs = []
    for n in DIVIDER:
        stop = reference + (FB_PERIODS + 1) * n * RING_PERIOD + TAIL
        if n != COUNTER_N:
            jobs.append({"name": f"n{n}", "body": deck(n, reference, stop), "probes": PROBES})
            continue

        # The counter's gate edges come half a ring period after clk edges.
        gate_start = anchor + GATE_START_PERIOD * RING_PERIOD
        gate_stop = gate_start + GATE_PERIODS * RING_PERIOD
        stop = max(stop, gate_stop + READ_DELAY + TAIL)
        jobs.append({"name": f"n{n}", "body": deck(n, reference, stop, (gate_start, gate_stop)),
                     "probes": COUNTER_PROBES})

    # The longest run goes first.
    jobs.sort(key=lambda job: job["name"] != f"n{COUNTER_N}")
    results = dict(zip([job["name"] for job in jobs], spicerun.run_many(jobs, workers=2)))

    # counts, first edge and delay for every N
    count_errors = []
    first_errors = []
    delays = []
    for n in DIVIDER:
        waves = results[f"n{n}"]
        clk = edges(waves, "v(clk)", vdd)
        fb = edges(waves, "v(fb)", vdd)
        error, ui, after = edge_figures(clk, fb, reference, n)
        steady = fb_delays(clk, edges(waves, "v(pre_out)", vdd), after[1:])
        count_errors.append(error)
        first_errors.append(ui)
        delays.append(steady)
        print(f"count_error_n{n} = {error}")
        print(f"first_edge_ui_n{n} = {ui:.4f}")
        print(f"delay_ps_n{n} = {np.median(steady) * 1e12:.2f}")

    # counter
    waves = results[f"n{COUNTER_N}"]
    rise = edges(waves, "v(pre_out)", vdd)
    gate_rise = edges(waves, "v(gate)", vdd, "rise")
    gate_fall = edges(waves, "v(gate)", vdd, "fall")
    expected = counter_expected(rise, gate_rise, gate_fall)
    count = read_count(waves, gate_fall[0] + READ_DELAY, vdd)

    every = np.concatenate(delays)
    print(f"counter_expected = {expected}")
    print(f"counter_read = {count}")
    print(f"counter_error = {abs(count - expected)}")
    print(f"count_error = {max(count_errors)}")
    print(f"first_edge_ui = {max(first_errors):.4f}")
    print(f"delay_ps = {np.median(every) * 1e12:.2f}")
    print(f"delay_spread_ps = {(every.max() - every.min()) * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)

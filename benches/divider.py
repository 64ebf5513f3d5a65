"""Divider chain and ripple counter at 5.0 GHz in: counts, realignment and delay."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

RING_PERIOD = 200e-12
DIVIDER = characterise.DIVIDER
COUNTER_N = 12

# Run timing in ring periods. The prescaler needs a few clocks in reset first.
CALIBRATION_RELEASE = 4.5
RELEASE_PERIOD = 6
FB_PERIODS = 8
TAIL = 0.3e-9

# Counter window: gated for 100 prescaler edges at N = 12, after the clear
GATE_START_PERIOD = 4.5
GATE_PERIODS = 200
READ_DELAY = 1.5e-9
GATE_CLEARANCE = 50e-12

fb_delays = characterise.fb_delays


def deck(n, release, stop, gate=None):
    return characterise.divider_deck(n, release, stop, RING_PERIOD, gate)


PROBES = characterise.DIVIDER_PROBES
COUNTER_PROBES = PROBES + ["v(gate)"] + [f"v(count{bit})" for bit in range(10)]


def edges(waves, probe, vdd, edge="rise"):
    return measure.crossings(waves.time, waves[probe], vdd / 2, edge)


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
    finally:
        print(f"cpu_min = {spicerun.cpu_minutes():.4g}")

"""Ring tuning: frequency of every band across the control window, with the ring's real loads."""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import spicerun  # noqa: E402

BANDS = 32
POINTS = 5
WINDOW_MARGIN = 0.18
WORKERS = 2

# Every run ramps the supply, the code inputs and vctrl from zero with the ring
# parked, so the operating point is the trivial all-zero one, then releases the
# ring and steps vctrl through the window. Times below are in periods of the
# band's slowest point.
RAMP = 100e-12
RELEASE = 300e-12
EDGE = 50e-12
START_UP_PERIODS = 2.5
SETTLE_PERIODS = 2
MEASURE_PERIODS = 2
STEPS_PER_PERIOD = 60

# Larger steps stall the kit inverters' extracted nets in some runs, and even
# below this a run now and then stalls there with "Timestep too small" (seen at
# ff, on the enable inverter as it switches). Such a run is repeated once with
# a finer step, and fails the bench if it stalls again.
LARGEST_STEP = 4e-12
RETRY_STEP_FACTOR = 0.6
STALL = "Timestep too small"
STEP_MARK = "@step@"

# Probe runs of the fastest and slowest bands size the band runs' windows.
# Their step suits 9 GHz and their window holds three cycles at 1.5 GHz.
PROBE_BANDS = (0, BANDS - 1)
PROBE_START_UP = 0.6e-9
PROBE_WINDOW = 2.0e-9
PROBE_STEP = 2.2e-12

LOADS = f"""
* Phase path
xdelay0 vdd 0 p0 p180 d0 d180 mid mid0 mid0 mid0 mid0 mid0 mid mid0 mid0 mid0 mid0 mid0 delay_pair
xdelay90 vdd 0 p90 p270 d90 d270 mid mid0 mid0 mid0 mid0 mid0 mid mid0 mid0 mid0 mid0 mid0 delay_pair
xout0 vdd 0 vdd d0 d180 out0 out180 output_pair
xout90 vdd 0 vdd d90 d270 out90 out270 output_pair
Cout0 out0 0 20f
Cout90 out90 0 20f
Cout180 out180 0 20f
Cout270 out270 0 20f
vmid mid 0 pwl(0 0 {RAMP:.6g} {{vdd}})
vmid0 mid0 0 0

* Prescaler tap on p0 and equal dummy taps on the other quadrature phases
xtap0 0 vdd p0 clk_pre INVx2_ASAP7_75t_R
xtap90 0 vdd p90 tap90 INVx2_ASAP7_75t_R
xtap180 0 vdd p180 tap180 INVx2_ASAP7_75t_R
xtap270 0 vdd p270 tap270 INVx2_ASAP7_75t_R
Ctap90 tap90 0 0.4f
Ctap180 tap180 0 0.4f
Ctap270 tap270 0 0.4f
xprescaler vdd 0 vdd clk_pre 0 pre_out prescaler
Cpre_out pre_out 0 1f

* Wire loads
Cw_p0 p0 0 {{wire_cap}}
Cw_p45 p45 0 {{wire_cap}}
Cw_p90 p90 0 {{wire_cap}}
Cw_p135 p135 0 {{wire_cap}}
Cw_p180 p180 0 {{wire_cap}}
Cw_p225 p225 0 {{wire_cap}}
Cw_p270 p270 0 {{wire_cap}}
Cw_p315 p315 0 {{wire_cap}}
Cw_d0 d0 0 {{wire_cap}}
Cw_d90 d90 0 {{wire_cap}}
Cw_d180 d180 0 {{wire_cap}}
Cw_d270 d270 0 {{wire_cap}}
Cw_clk_pre clk_pre 0 {{wire_cap}}
Cw_tap90 tap90 0 {{wire_cap}}
Cw_tap180 tap180 0 {{wire_cap}}
Cw_tap270 tap270 0 {{wire_cap}}
Cw_pre_out pre_out 0 {{wire_cap}}
"""


def control_levels(vdd):
    return np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, POINTS)


def deck(band, staircase, stop):
    bits = [(band >> bit) & 1 for bit in range(5)]
    band_sources = "\n".join(
        f"vband{bit} band{bit} 0 {f'pwl(0 0 {RAMP:.6g} {{vdd}})' if bits[bit] else '0'}" for bit in range(4, -1, -1)
    )
    corners = " ".join(f"{t:.6g} {v:.6g}" for t, v in staircase)
    return f"""
.include "{spicerun.project_file('spice/ring.sp')}"
.options klu
vsup vdd 0 pwl(0 0 {RAMP:.6g} {{vdd}})
ven en 0 pwl(0 0 {RELEASE - EDGE:.6g} 0 {RELEASE:.6g} {{vdd}})
vctrl vctrl 0 pwl({corners})
{band_sources}
xring vdd 0 en vctrl band4 band3 band2 band1 band0 p0 p45 p90 p135 p180 p225 p270 p315 ring
{LOADS}
.tran 1p {stop:.6g} 0 {STEP_MARK}
"""


def band_deck(band, levels, period):
    """Deck body for one band, and the measurement windows along its vctrl staircase."""
    windows = []
    staircase = [(0.0, 0.0), (RAMP, levels[0])]
    time = RELEASE + (START_UP_PERIODS - SETTLE_PERIODS) * period
    for level in levels:
        staircase.append((time, level))
        windows.append((time + SETTLE_PERIODS * period, time + (SETTLE_PERIODS + MEASURE_PERIODS) * period))
        time += (SETTLE_PERIODS + MEASURE_PERIODS) * period
        staircase.append((time - 10e-12, level))
    return deck(band, staircase, time), windows, min(period / STEPS_PER_PERIOD, LARGEST_STEP)


def probe_deck(band, levels):
    start = RELEASE + PROBE_START_UP
    body = deck(band, [(0.0, 0.0), (RAMP, levels[0])], start + PROBE_WINDOW)
    return body, [(start, start + PROBE_WINDOW)], PROBE_STEP


def run_band(job):
    """One run in its own folder, repeated once with a finer step if it stalls."""
    folder = os.path.join(os.environ["SIGNOFF_DIR"], job["name"])
    body, step = job["body"], job["step"]
    try:
        return spicerun.run(job["name"], body.replace(STEP_MARK, f"{step:.4g}"), ["v(p0)"], folder=folder)
    except spicerun.SimulationError as error:
        if STALL not in str(error):
            raise
        print(f"tuning: {job['name']} stalled, repeated with a {RETRY_STEP_FACTOR:g} times finer step", file=sys.stderr)
    finer = f"{step * RETRY_STEP_FACTOR:.4g}"
    return spicerun.run(job["name"] + "_retry", body.replace(STEP_MARK, finer), ["v(p0)"], folder=folder + "_retry")


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(run_band, jobs))


def frequencies(waves, windows, vdd):
    rising = measure.crossings(waves.time, waves["v(p0)"], vdd / 2, edge="rise")
    result = []
    for start, stop in windows:
        edges = rising[(rising >= start) & (rising <= stop)]
        if edges.size < 2:
            raise measure.MeasureError(f"only {edges.size} rising edges of p0 in {start:.3g} to {stop:.3g} s")
        result.append(measure.frequency(edges))
    return np.array(result)


def figures(levels, table):
    """Coverage, overlap, steps, spans and K_v from table[band][point] in Hz."""
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError("the tuning table holds a non-number")
    slopes = np.diff(table, axis=1) / np.diff(levels)
    mean_slope = (table[:, -1] - table[:, 0]) / (levels[-1] - levels[0])
    if np.any(mean_slope <= 0):
        raise measure.MeasureError("a band's frequency does not rise with vctrl")
    spread = np.abs(slopes / mean_slope[:, None] - 1).max(axis=1) * 100

    low = table.min(axis=1)
    high = table.max(axis=1)
    span = high - low
    centre = (high + low) / 2

    # Band 0 is the fastest, so band b + 1 sits below band b. A step is taken
    # at every point of the window, of the slower band's frequency.
    overlap = (high[1:] - low[:-1]) / np.minimum(span[:-1], span[1:]) * 100
    steps = (table[:-1] / table[1:] - 1) * 100
    reversals = int(np.count_nonzero(steps <= 0))

    return {
        "low_ghz": table.min() / 1e9,
        "high_ghz": table.max() / 1e9,
        "overlap_pct": overlap.min(),
        "largest_step_pct": steps.max(),
        "reversals": reversals,
        "span_pct": (span / centre * 100).min(),
        "kv_spread_pct": spread.max(),
        "kv_min_ghz_per_v": mean_slope.min() / 1e9,
        "kv_max_ghz_per_v": mean_slope.max() / 1e9,
        "band15_mid_ghz": table[15, POINTS // 2] / 1e9,
    }


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]
    levels = control_levels(vdd)
    folder = os.environ["SIGNOFF_DIR"]

    # Probe the fastest and slowest bands at the bottom of the window
    jobs, windows = [], []
    for band in PROBE_BANDS:
        body, window, step = probe_deck(band, levels)
        jobs.append({"name": f"probe{band:02d}", "body": body, "step": step})
        windows.append(window)
    results = run_all(jobs)
    fastest, slowest = (frequencies(waves, window, vdd)[0] for waves, window in zip(results, windows))

    # Period grows with the switched capacitance, so linearly with the code.
    # The margin covers the bank's unequal bit steps.
    def period(band):
        return 1.1 * (1 / fastest + (1 / slowest - 1 / fastest) * band / (BANDS - 1))

    jobs, windows = [], []
    for band in range(BANDS):
        body, window, step = band_deck(band, levels, period(band))
        jobs.append({"name": f"band{band:02d}", "body": body, "step": step})
        windows.append(window)
    results = run_all(jobs)
    table = np.array([frequencies(waves, window, vdd) for waves, window in zip(results, windows)])

    with open(os.path.join(folder, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz"])
        for band in range(BANDS):
            for level, value in zip(levels, table[band]):
                writer.writerow([band, f"{level:.4f}", f"{value / 1e9:.5f}"])

    for name, value in figures(levels, table).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)

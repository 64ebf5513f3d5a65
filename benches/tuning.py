"""Ring tuning: frequency of every band across the control window, with the ring's real loads."""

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

BANDS = 32
WORKERS = 2

# A run that stalls is repeated once with a finer step.
RETRY_STEP_FACTOR = 0.6

# Band runs at or above these steps stall in the kit inverters' extracted nets
# at the corner, so they start at the retry step. At ff all 27 band runs from
# 2.98 ps up stalled and none of the 5 below 2.95 ps. At tt 19 of the 26 from
# 3.8 ps up stalled, and none of the 6 below 3.7 ps. Which of them stall
# changes with the deck, and a band measured at 4 ps in place of 2.4 ps runs
# up to 0.16 % slow, so starting all of them at the retry step also keeps
# the figures from following the stalls.
STALL_STEP = {"tt": 3.7e-12, "ff": 2.95e-12}

# Probe runs of the fastest and slowest bands size the band runs' windows.
# Their step suits 9 GHz and their window holds three cycles at 1.5 GHz.
PROBE_BANDS = (0, BANDS - 1)
PROBE_START_UP = 0.6e-9
PROBE_WINDOW = 2.0e-9
PROBE_STEP = 2.2e-12


# Band staircase in periods of the band's slowest point. The first window
# opens where decks.band_deck puts it. The ring follows a later vctrl step
# within a period, so each later level settles for one period. Frequencies
# measured 1 and 2 periods after a step differ by under 0.007 % rms at every
# corner, about as much as ones measured 1.5 and 2 periods after it.
SETTLE_PERIODS = 1

control_levels = decks.control_levels
POINTS = decks.POINTS


def band_deck(band, levels, period):
    """Deck body for one band, its measurement windows and its largest step."""
    return decks.band_deck(band, levels, period, settle_periods=SETTLE_PERIODS)


def band_steps(step, corner_name):
    """The first step and its retry, one step finer where the first stalls at the corner."""
    steps = [step * RETRY_STEP_FACTOR ** index for index in range(3)]
    start = 1 if step >= STALL_STEP.get(corner_name, math.inf) else 0
    return steps[start:start + 2]


def probe_deck(band, levels):
    start = decks.RING_RELEASE + PROBE_START_UP
    source = f"pwl(0 0 {decks.RAMP_TIME:.6g} {levels[0]:.6g})"
    return decks.ring_deck(band, source, start + PROBE_WINDOW), [(start, start + PROBE_WINDOW)], PROBE_STEP


def run_band(job):
    """One run in its own folder, repeated once with a finer step if it stalls."""
    return decks.run_with_retry(job["name"], job["body"], ["v(p0)"], os.environ["SIGNOFF_DIR"], job["steps"], "tuning")


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=spicerun.worker_count(WORKERS)) as pool:
        return list(pool.map(run_band, jobs))


def frequencies(waves, windows, vdd):
    return np.array(decks.frequencies(waves, "v(p0)", windows, vdd))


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
        jobs.append({"name": f"probe{band:02d}", "body": body, "steps": [step, step * RETRY_STEP_FACTOR]})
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
        jobs.append({"name": f"band{band:02d}", "body": body, "steps": band_steps(step, corner["name"])})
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
    print(f"cpu_min = {spicerun.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)

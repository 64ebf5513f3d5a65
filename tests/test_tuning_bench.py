import numpy as np
import pytest

import decks
import tuning
from measure import MeasureError
from spicerun import SimulationError, Waves

VDD = 0.7
LEVELS = tuning.control_levels(VDD)
OFFSET = LEVELS - 0.35

# Every band is its centre times (1 + SLOPE x offset), band b + 1 at RATIO of
# band b, so over the 0.34 V window a band spans 20.4 % of its centre.
TOP = 6.0e9
RATIO = 0.95
SLOPE = 0.6
LOW = 1 - SLOPE * 0.17
HIGH = 1 + SLOPE * 0.17


def centres(ratio=RATIO):
    return TOP * ratio ** np.arange(tuning.BANDS)


def table(ratio=RATIO, slopes=None, bends=None, scales=None):
    """table[band][point] in Hz; bends add a symmetric curvature that keeps the mean slope."""
    slopes = dict(slopes or {})
    bends = dict(bends or {})
    scales = dict(scales or {})
    rows = []
    for band, centre in enumerate(centres(ratio)):
        relative = 1 + slopes.get(band, SLOPE) * OFFSET + bends.get(band, 0.0) * OFFSET ** 2
        rows.append(centre * scales.get(band, 1.0) * relative)
    return np.array(rows)


# known answers

def test_control_levels_span_the_window():
    assert LEVELS == pytest.approx([0.18, 0.265, 0.35, 0.435, 0.52], abs=1e-12)


def test_figures_of_an_even_bank():
    result = tuning.figures(LEVELS, table())
    assert result["low_ghz"] == pytest.approx(TOP * RATIO ** 31 * LOW / 1e9, rel=1e-9)
    assert result["high_ghz"] == pytest.approx(6.612, rel=1e-9)
    assert result["overlap_pct"] == pytest.approx((RATIO * HIGH - LOW) / (RATIO * 0.204) * 100, rel=1e-9)
    assert result["overlap_pct"] == pytest.approx(76.83, abs=0.01)
    assert result["largest_step_pct"] == pytest.approx(5.2632, abs=1e-4)
    assert result["reversals"] == 0
    assert result["span_pct"] == pytest.approx(20.4, rel=1e-9)
    assert result["kv_spread_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["kv_max_ghz_per_v"] == pytest.approx(3.6, rel=1e-9)
    assert result["kv_min_ghz_per_v"] == pytest.approx(TOP * RATIO ** 31 * SLOPE / 1e9, rel=1e-9)
    assert result["band15_mid_ghz"] == pytest.approx(TOP * RATIO ** 15 / 1e9, rel=1e-9)


def test_a_gap_between_bands_gives_a_negative_overlap():
    result = tuning.figures(LEVELS, table(ratio=0.8))
    assert result["overlap_pct"] == pytest.approx((0.8 * HIGH - LOW) / (0.8 * 0.204) * 100, rel=1e-9)
    assert result["overlap_pct"] == pytest.approx(-10.05, abs=0.01)
    assert result["largest_step_pct"] == pytest.approx(25.0, rel=1e-9)


# worst of several

@pytest.mark.parametrize("scales", [{3: 1.05, 20: 1.02}, {3: 1.02, 20: 1.05}])
def test_overlap_and_step_take_the_worst_pair(scales):
    # A band raised by 5 % overlaps the band below it least and steps most above it.
    result = tuning.figures(LEVELS, table(scales=scales))
    assert result["overlap_pct"] == pytest.approx((RATIO * HIGH - 1.05 * LOW) / (RATIO * 0.204) * 100, rel=1e-9)
    assert result["largest_step_pct"] == pytest.approx((1.05 / RATIO - 1) * 100, rel=1e-9)
    assert result["reversals"] == 0


@pytest.mark.parametrize("slopes", [{5: 0.45, 26: 0.5}, {5: 0.5, 26: 0.45}])
def test_span_takes_the_narrowest_band(slopes):
    result = tuning.figures(LEVELS, table(slopes=slopes))
    assert result["span_pct"] == pytest.approx(0.45 * 0.34 * 100, rel=1e-9)


@pytest.mark.parametrize("bends", [{4: 0.3, 25: -0.5}, {4: -0.5, 25: 0.3}])
def test_kv_spread_takes_the_most_curved_band(bends):
    # The outer segments of a bend of -0.5 have slopes 0.5 x 0.255 / 0.6 off the mean.
    result = tuning.figures(LEVELS, table(bends=bends))
    assert result["kv_spread_pct"] == pytest.approx(0.5 * 0.255 / SLOPE * 100, rel=1e-9)
    assert result["kv_max_ghz_per_v"] == pytest.approx(3.6, rel=1e-9)


@pytest.mark.parametrize("high_band, low_band", [(3, 28), (28, 3)])
def test_kv_min_and_max_in_either_order(high_band, low_band):
    high_slope = 8.0 / (TOP * RATIO ** high_band / 1e9)
    low_slope = 0.25 / (TOP * RATIO ** low_band / 1e9)
    result = tuning.figures(LEVELS, table(slopes={high_band: high_slope, low_band: low_slope}))
    assert result["kv_max_ghz_per_v"] == pytest.approx(8.0, rel=1e-9)
    assert result["kv_min_ghz_per_v"] == pytest.approx(0.25, rel=1e-9)


def test_bands_out_of_order_count_as_reversals():
    swapped = table()
    swapped[[6, 7]] = swapped[[7, 6]]
    result = tuning.figures(LEVELS, swapped)
    assert result["reversals"] == tuning.POINTS
    assert result["largest_step_pct"] == pytest.approx((1 / RATIO ** 2 - 1) * 100, rel=1e-9)


# bad tables

def test_band_falling_with_vctrl_fails():
    reversed_band = table()
    reversed_band[9] = reversed_band[9][::-1]
    with pytest.raises(MeasureError, match="does not rise"):
        tuning.figures(LEVELS, reversed_band)


def test_flat_band_fails():
    flat = table()
    flat[30] = flat[30].mean()
    with pytest.raises(MeasureError, match="does not rise"):
        tuning.figures(LEVELS, flat)


@pytest.mark.parametrize("point", [0, 2])
def test_nan_in_the_table_fails(point):
    garbled = table()
    garbled[12, point] = np.nan
    with pytest.raises(MeasureError):
        tuning.figures(LEVELS, garbled)


def test_table_and_levels_of_different_lengths_fail():
    with pytest.raises(ValueError):
        tuning.figures(LEVELS[:4], table())


def test_missing_bands_fail():
    with pytest.raises(IndexError):
        tuning.figures(LEVELS, table()[:8])


def test_empty_table_fails():
    with pytest.raises(ValueError):
        tuning.figures(LEVELS, np.empty((0, tuning.POINTS)))


# frequencies from the p0 record

STEP = 0.5e-12
SWITCH = 2.0e-9


def p0_waves(first=4e9, second=5e9, stop=4e-9):
    """A sine on p0 at first until SWITCH, then at second, with a continuous phase."""
    time = np.arange(0.0, stop, STEP)
    frequency = np.where(time < SWITCH, first, second)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * STEP))) + 0.4
    return Waves(time, {"v(p0)": VDD / 2 * (1 + np.sin(phase))})


def test_frequencies_per_window():
    windows = [(0.5e-9, 1.8e-9), (2.3e-9, 3.8e-9)]
    result = tuning.frequencies(p0_waves(), windows, VDD)
    assert result == pytest.approx([4e9, 5e9], rel=1e-5)


def test_frequencies_keep_the_window_order():
    windows = [(2.3e-9, 3.8e-9), (0.5e-9, 1.8e-9)]
    result = tuning.frequencies(p0_waves(first=3e9, second=4.5e9), windows, VDD)
    assert result == pytest.approx([4.5e9, 3e9], rel=1e-5)


def test_window_with_one_edge_fails():
    with pytest.raises(MeasureError, match="only 1 rising"):
        tuning.frequencies(p0_waves(), [(0.5e-9, 1.8e-9), (2.3e-9, 2.45e-9)], VDD)


def test_frequencies_bad_records_fail():
    windows = [(0.5e-9, 1.8e-9)]
    with pytest.raises(SimulationError):
        tuning.frequencies(Waves(np.arange(0.0, 4e-9, STEP), {"v(p90)": np.zeros(8000)}), windows, VDD)
    with pytest.raises(MeasureError):
        tuning.frequencies(Waves(np.array([]), {"v(p0)": np.array([])}), windows, VDD)
    with pytest.raises(MeasureError):
        time = np.arange(0.0, 4e-9, STEP)
        tuning.frequencies(Waves(time, {"v(p0)": np.full(time.size, VDD)}), windows, VDD)
    waves = p0_waves()
    waves["v(p0)"][1000] = np.nan
    with pytest.raises(MeasureError):
        tuning.frequencies(waves, windows, VDD)


# band decks

PERIOD = 0.3e-9


def vctrl_corners(body):
    line = next(line for line in body.splitlines() if line.startswith("vctrl "))
    values = [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_band_deck_windows_follow_the_staircase():
    body, windows, step = tuning.band_deck(7, LEVELS, PERIOD)
    release = decks.RING_RELEASE
    assert windows[0] == pytest.approx((release + 2.5 * PERIOD, release + 4.5 * PERIOD), abs=1e-15)
    for index, (start, stop) in enumerate(windows[1:], start=1):
        level_start = release + (1.5 + 3 * index) * PERIOD
        assert (start, stop) == pytest.approx((level_start + PERIOD, level_start + 3 * PERIOD), abs=1e-15)
    assert f".tran 1p {release + 16.5 * PERIOD:.6g} 0 {decks.STEP_MARK}" in body
    assert step == pytest.approx(decks.LARGEST_STEP)


def test_band_deck_holds_each_level_over_its_window():
    body, windows, _ = tuning.band_deck(7, LEVELS, PERIOD)
    times, values = vctrl_corners(body)
    for level, (start, stop) in zip(LEVELS, windows):
        held = np.interp(np.linspace(start - PERIOD + 20e-12, stop - 20e-12, 9), times, values)
        assert held == pytest.approx(np.full(9, level), abs=1e-6)


def test_band_deck_step_follows_a_fast_band():
    _, _, step = tuning.band_deck(0, LEVELS, 0.15e-9)
    assert step == pytest.approx(0.15e-9 / decks.STEPS_PER_PERIOD, rel=1e-12)


@pytest.mark.parametrize("corner, step, wanted", [
    ("tt", 4e-12, (2.4e-12, 1.44e-12)),
    ("tt", 3.6e-12, (3.6e-12, 2.16e-12)),
    ("ff", 3.0e-12, (1.8e-12, 1.08e-12)),
    ("ff", 2.9e-12, (2.9e-12, 1.74e-12)),
    ("ss", 4e-12, (4e-12, 2.4e-12)),
    ("xx", 4e-12, (4e-12, 2.4e-12)),
])
def test_band_steps_skip_a_step_that_stalls(corner, step, wanted):
    assert tuning.band_steps(step, corner) == pytest.approx(wanted, rel=1e-12)

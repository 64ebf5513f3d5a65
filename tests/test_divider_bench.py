import numpy as np
import pytest

import divider
from measure import MeasureError
from spicerun import SimulationError, Waves

VDD = 0.7
T = divider.RING_PERIOD


# fb delay

def chain(count=12):
    """clk every ring period, pre_out 30 ps after every fourth clk edge, fb 190 ps after every third pre_out edge."""
    clk = 10e-12 + T * np.arange(4 * 3 * count + 8)
    pre_out = clk[::4] + 30e-12
    fb = pre_out[2::3] + 190e-12
    return clk, pre_out, fb


def test_fb_delay_runs_from_the_launching_clk_edge():
    # fb comes after the next clk edge, so that edge is 20 ps before it but
    # the launch was 220 ps before it.
    clk, pre_out, fb = chain()
    delays = divider.fb_delays(clk, pre_out, fb)
    assert delays.size == fb.size
    assert np.allclose(delays, 220e-12, rtol=0, atol=1e-16)


def test_fb_delay_takes_the_last_prescaler_edge():
    clk, pre_out, fb = chain()

    # one pre_out edge 30 ps late, so its clk edge is unchanged but fb trails it
    late = pre_out.copy()
    late[5] += 30e-12
    fb_of_late = late[5] + 190e-12
    delays = divider.fb_delays(clk, late, np.array([fb_of_late]))
    assert delays == pytest.approx([250e-12], abs=1e-16)


def test_fb_delay_skips_edges_without_a_launch():
    clk, pre_out, fb = chain()

    # an fb edge before any prescaler edge, and one whose prescaler edge has no clk before it
    early_pre = np.concatenate(([5e-12], pre_out))
    early_fb = np.concatenate(([3e-12, 8e-12], fb))
    delays = divider.fb_delays(clk, early_pre, early_fb)
    assert delays.size == fb.size
    assert np.allclose(delays, 220e-12, rtol=0, atol=1e-16)


def test_fb_delay_without_any_launch_fails():
    clk, pre_out, fb = chain()
    with pytest.raises(MeasureError):
        divider.fb_delays(clk, pre_out, np.array([5e-12]))
    with pytest.raises(MeasureError):
        divider.fb_delays(np.array([]), pre_out, fb)
    with pytest.raises(MeasureError):
        divider.fb_delays(clk, np.array([]), fb)
    with pytest.raises(MeasureError):
        divider.fb_delays(clk, pre_out, np.array([]))


def test_fb_delay_nan_edge_fails():
    clk, pre_out, fb = chain()
    fb[3] = np.nan
    with pytest.raises(MeasureError):
        divider.fb_delays(clk, pre_out, fb)


# counter readout

def counter_waves(before, after, settle=1.0e-9, change=3.0e-9, later=1023, one=0.68, zero=0.03):
    """count0 to count9 hold before, then after from settle on, then later from change on."""
    time = np.linspace(0.0, 4e-9, 4001)
    columns = {}
    for bit in range(10):
        values = [(value >> bit) & 1 for value in (before, after, later)]
        levels = [one if high else zero for high in values]
        columns[f"v(count{bit})"] = np.interp(
            time, [0.0, settle - 50e-12, settle, change - 50e-12, change], [levels[0], levels[0], levels[1], levels[1], levels[2]])
    return Waves(time, columns)


def test_read_count_bit_order_and_time():
    # 618 read backwards is 345
    waves = counter_waves(0, 618)
    assert divider.read_count(waves, 2.0e-9, VDD) == 618
    assert divider.read_count(waves, 0.5e-9, VDD) == 0
    assert divider.read_count(waves, 3.5e-9, VDD) == 1023


def test_read_count_mid_level_fails():
    waves = counter_waves(0, 618)
    waves["v(count4)"][:] = 0.5
    with pytest.raises(MeasureError, match="count4"):
        divider.read_count(waves, 2.0e-9, VDD)

    # on an edge when read
    with pytest.raises(MeasureError):
        divider.read_count(counter_waves(0, 618), 1.0e-9 - 25e-12, VDD)


def test_read_count_missing_bit_fails():
    waves = counter_waves(0, 618)
    columns = {f"v(count{bit})": waves[f"v(count{bit})"] for bit in range(10) if bit != 7}
    with pytest.raises(SimulationError):
        divider.read_count(Waves(waves.time, columns), 2.0e-9, VDD)


def test_read_count_nan_fails():
    waves = counter_waves(0, 618)
    waves["v(count2)"][:] = np.nan
    with pytest.raises(MeasureError, match="count2"):
        divider.read_count(waves, 2.0e-9, VDD)


def test_read_count_past_the_record_fails():
    with pytest.raises(MeasureError):
        divider.read_count(counter_waves(0, 618), 5.0e-9, VDD)


# count error and first edge

REFERENCE = 1.23e-9


def clk_edges():
    return T * np.arange(0, 250)


def fb_edges(n, lengths=None, first_ui=0.0, count=divider.FB_PERIODS + 3):
    """fb edges after release, each period lengths[k] ring periods long (n unless given)."""
    lengths = list(lengths or [n] * (count - 1))
    times = [REFERENCE + (n + first_ui) * T]
    for length in lengths:
        times.append(times[-1] + length * T)
    return np.array(times)


@pytest.mark.parametrize("n", sorted(divider.DIVIDER))
def test_clean_divider_has_no_count_error(n):
    error, ui, after = divider.edge_figures(clk_edges(), fb_edges(n), REFERENCE, n)
    assert error == 0
    assert ui == pytest.approx(0.0, abs=1e-9)
    assert after.size == divider.FB_PERIODS + 3


@pytest.mark.parametrize("first_ui", [0.3, -0.3, 1.0])
def test_first_edge_ui_is_the_distance_in_ring_periods(first_ui):
    error, ui, _ = divider.edge_figures(clk_edges(), fb_edges(14, first_ui=first_ui), REFERENCE, 14)
    assert ui == pytest.approx(abs(first_ui), abs=1e-9)
    assert error == 0


@pytest.mark.parametrize("lengths", [
    [13, 13, 15, 13, 13, 13, 12, 13, 13, 13],
    [13, 13, 12, 13, 13, 13, 15, 13, 13, 13],
])
def test_count_error_takes_the_largest_miss(lengths):
    error, _, _ = divider.edge_figures(clk_edges(), fb_edges(13, lengths), REFERENCE, 13)
    assert error == 2


def test_count_error_covers_exactly_the_first_fb_periods():
    last_counted = [16] * (divider.FB_PERIODS - 1) + [17, 16, 16]
    after_window = [16] * divider.FB_PERIODS + [18, 16]
    assert divider.edge_figures(clk_edges(), fb_edges(16, last_counted), REFERENCE, 16)[0] == 1
    assert divider.edge_figures(clk_edges(), fb_edges(16, after_window), REFERENCE, 16)[0] == 0


def test_fb_edges_before_release_are_ignored():
    fb = np.concatenate(([REFERENCE - 0.5e-9], fb_edges(12)))
    error, ui, after = divider.edge_figures(clk_edges(), fb, REFERENCE, 12)
    assert error == 0
    assert after[0] == pytest.approx(REFERENCE + 12 * T, abs=1e-18)
    assert ui == pytest.approx(0.0, abs=1e-9)


def test_too_few_fb_edges_fail():
    short = fb_edges(12, count=divider.FB_PERIODS)
    with pytest.raises(MeasureError, match="fb edges after release"):
        divider.edge_figures(clk_edges(), short, REFERENCE, 12)
    with pytest.raises(MeasureError):
        divider.edge_figures(clk_edges(), np.array([]), REFERENCE, 12)


def test_garbled_clk_edges_fail():
    clk = clk_edges()
    clk[40] = np.nan
    with pytest.raises(MeasureError):
        divider.edge_figures(clk, fb_edges(12), REFERENCE, 12)
    with pytest.raises(MeasureError):
        divider.edge_figures(np.array([]), fb_edges(12), REFERENCE, 12)


def test_nan_fb_edge_fails():
    fb = fb_edges(12)
    fb[4] = np.nan
    with pytest.raises(MeasureError):
        divider.edge_figures(clk_edges(), fb, REFERENCE, 12)


# counter window

PRESCALER = 100e-12 + 4 * T * np.arange(61)


def test_counter_expects_the_prescaler_edges_inside_the_gate():
    # edges at 0.1 + 0.8 k ns, gate open from 0.5 to 40.5 ns: k = 1 to 50
    assert divider.counter_expected(PRESCALER, np.array([0.5e-9]), np.array([40.5e-9])) == 50
    assert divider.counter_expected(PRESCALER, np.array([0.5e-9]), np.array([30.9e-9])) == 38


@pytest.mark.parametrize("rise, fall", [(0.13e-9, 40.5e-9), (0.5e-9, 40.87e-9)])
def test_gate_edge_near_a_prescaler_edge_fails(rise, fall):
    with pytest.raises(MeasureError, match="ambiguous"):
        divider.counter_expected(PRESCALER, np.array([rise]), np.array([fall]))


def test_gate_must_open_and_close_once():
    with pytest.raises(MeasureError, match="gate crossed"):
        divider.counter_expected(PRESCALER, np.array([0.5e-9, 20.5e-9]), np.array([40.5e-9]))
    with pytest.raises(MeasureError, match="gate crossed"):
        divider.counter_expected(PRESCALER, np.array([0.5e-9]), np.array([]))

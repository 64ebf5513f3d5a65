import math

import numpy as np
import pytest

import measure
from measure import MeasureError

F_REF = 312.5e6
T_REF = 1 / F_REF


def jittered_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * stop / step) + 10)
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    return grid[grid <= stop]


def pm_carrier(t, f_carrier, beta, shape=np.sin):
    return shape(2 * np.pi * f_carrier * t + beta * np.sin(2 * np.pi * F_REF * t))


def clipped_sine(phase):
    return np.clip(3 * np.sin(phase), -1, 1)


def trapezoid_wave(t, period, duty, rise):
    corners_time, corners_value = [], []
    for k in range(int(t[-1] / period) + 2):
        base = k * period
        corners_time += [base, base + rise, base + duty * period, base + duty * period + rise]
        corners_value += [0.0, 1.0, 1.0, 0.0]
    return np.interp(t, corners_time, corners_value)


# crossings and frequency

def test_frequency_of_5ghz_sine_on_jittered_grid():
    t = jittered_grid(10e-9, 2e-12)
    v = np.sin(2 * np.pi * 5e9 * t + 0.3)
    rises = measure.crossings(t, v, 0.0, "rise")
    assert measure.frequency(rises) == pytest.approx(5e9, rel=1e-6)
    assert np.allclose(measure.periods(rises), 200e-12, rtol=1e-5)


def test_crossings_rise_and_fall_are_not_swapped():
    t = jittered_grid(2e-9, 1e-12)
    v = np.sin(2 * np.pi * 1e9 * t + 1e-3)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    shift = 1e-3 / (2 * np.pi * 1e9)
    assert np.allclose(rises, [1e-9 - shift], atol=1e-14)
    assert np.allclose(falls, [0.5e-9 - shift, 1.5e-9 - shift], atol=1e-14)
    both = measure.crossings(t, v, 0.0, "both")
    assert np.allclose(both, np.sort(np.concatenate((rises, falls))))


def test_crossing_is_interpolated_at_level():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_without_any_fails():
    t = np.linspace(0, 1e-9, 50)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.full(50, 0.3), 0.35)
    with pytest.raises(MeasureError):
        measure.crossings(t, np.linspace(1, 0, 50), 0.5, "rise")
    with pytest.raises(MeasureError):
        measure.crossings(t, np.linspace(0, 1, 50), 0.5, "up")


def test_frequency_needs_two_increasing_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9])
    with pytest.raises(MeasureError):
        measure.frequency([2e-9, 1e-9])
    with pytest.raises(MeasureError):
        measure.periods([])


# pulse widths

def test_pulse_widths_of_30_percent_duty():
    period = 1e-9
    t = jittered_grid(5.5e-9, 1e-12)
    v = trapezoid_wave(t, period, 0.3, 20e-12)
    widths = measure.pulse_widths(t, v, 0.5)
    assert len(widths) == 6
    assert np.allclose(widths, 0.3 * period, atol=1e-15)


def test_pulse_widths_skip_partial_pulses():
    t = jittered_grid(4.2e-9, 1e-12)
    period = 1e-9
    v = trapezoid_wave(t + 0.2e-9, period, 0.7, 20e-12)
    widths = measure.pulse_widths(t, v, 0.5)
    assert len(widths) == 3
    assert np.allclose(widths, 0.7 * period, atol=1e-15)


def test_pulse_widths_without_a_complete_pulse_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.pulse_widths(t, np.linspace(0, 1, 100), 0.5)


# phase errors

def test_phase_errors_sign():
    ref = np.arange(10) * T_REF
    late = measure.phase_errors(ref, ref + 3e-12)
    early = measure.phase_errors(ref, ref[1:] - 3e-12)
    assert np.allclose(late, 3e-12, atol=1e-18)
    assert np.allclose(early, -3e-12, atol=1e-18)


def test_paired_errors_rows():
    ref = np.arange(5) * T_REF
    fb = ref[1:] + np.array([4e-12, -2e-12, 1e-12, 0.0])
    pairs = measure.paired_errors(ref, fb)
    assert pairs.shape == (4, 2)
    assert np.allclose(pairs[:, 0], ref[1:])
    assert np.allclose(pairs[:, 1], [4e-12, -2e-12, 1e-12, 0.0], atol=1e-18)


def test_phase_errors_need_edges():
    with pytest.raises(MeasureError):
        measure.phase_errors([], [1e-9])
    with pytest.raises(MeasureError):
        measure.paired_errors([1e-9], [])
    with pytest.raises(MeasureError):
        measure.phase_errors([1e-9, float("nan")], [1e-9])


# cycle counts

def osc_edges(n, periods, offset=7e-12):
    return offset + np.arange(n * periods + 1) * (T_REF / n)


def test_cycle_counts_locked_at_16():
    ref = np.arange(11) * T_REF
    osc = osc_edges(16, 10)
    assert list(measure.cycle_counts(ref, osc)) == [16] * 10
    assert measure.count_error(ref, osc, 16) == 0
    assert measure.count_error(ref, osc, 12) == 4


def test_count_error_sees_missing_and_extra_edges():
    ref = np.arange(11) * T_REF
    osc = osc_edges(16, 10)
    missing = np.delete(osc, 40)
    extra = np.sort(np.append(osc, osc[70] + 10e-12))
    assert measure.cycle_counts(ref, missing)[2] == 15
    assert measure.count_error(ref, missing, 16) == 1
    assert measure.count_error(ref, extra, 16) == 1


def test_count_error_rejects_bad_divider():
    ref = np.arange(3) * T_REF
    with pytest.raises(MeasureError):
        measure.count_error(ref, osc_edges(16, 2), 0)
    with pytest.raises(MeasureError):
        measure.count_error(ref, osc_edges(16, 2), 12.5)


# settling

def test_settling_time_of_decaying_error():
    times = np.arange(40) * T_REF
    errors = 10e-12 * np.exp(-times / (4 * T_REF)) * (-1) ** np.arange(40)
    settled = measure.settling_time(times, errors, 1e-12, hold=5)
    expected = times[np.argmax(np.abs(errors) <= 1e-12)]
    assert settled == pytest.approx(expected)
    assert settled == pytest.approx(10 * T_REF)


def test_settling_restarts_after_late_excursion():
    times = np.arange(20) * T_REF
    errors = np.zeros(20)
    errors[12] = -2e-12
    assert measure.settling_time(times, errors, 1e-12, hold=3) == pytest.approx(13 * T_REF)


def test_settling_fails_when_never_settled_or_hold_too_short():
    times = np.arange(20) * T_REF
    errors = np.zeros(20)
    errors[-1] = 5e-12
    with pytest.raises(MeasureError):
        measure.settling_time(times, errors, 1e-12, hold=1)
    errors[-1] = 0.0
    errors[16] = 5e-12
    with pytest.raises(MeasureError):
        measure.settling_time(times, errors, 1e-12, hold=4)
    assert measure.settling_time(times, errors, 1e-12, hold=3) == pytest.approx(17 * T_REF)


# worst

def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([3, -5]) == -5
    assert measure.worst([-5, 3]) == -5
    assert measure.worst([-3, 5]) == 5
    assert measure.worst([5, -3]) == 5


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


# spurs

@pytest.mark.parametrize("shape", [np.sin, clipped_sine])
def test_spur_of_phase_modulated_carrier(shape):
    t = jittered_grid(30e-9, 1e-12)
    small = measure.spur_dbc(t, pm_carrier(t, 16 * F_REF, 0.02, shape), F_REF, 16, 2e-9, 8)
    large = measure.spur_dbc(t, pm_carrier(t, 16 * F_REF, 0.04, shape), F_REF, 16, 2e-9, 8)
    assert small == pytest.approx(20 * math.log10(0.02 / 2), abs=0.5)
    assert large - small == pytest.approx(6.02, abs=0.2)


def test_spur_picks_the_larger_sideband_in_both_orders():
    t = jittered_grid(20e-9, 1e-12)
    carrier = np.sin(2 * np.pi * 12 * F_REF * t)
    upper = np.sin(2 * np.pi * 13 * F_REF * t)
    lower = np.sin(2 * np.pi * 11 * F_REF * t)
    high_upper = measure.spur_dbc(t, carrier + 0.01 * upper + 0.003 * lower, F_REF, 12, 1e-9, 4)
    high_lower = measure.spur_dbc(t, carrier + 0.003 * upper + 0.01 * lower, F_REF, 12, 1e-9, 4)
    assert high_upper == pytest.approx(-40.0, abs=0.2)
    assert high_lower == pytest.approx(-40.0, abs=0.2)


def test_vctrl_spur_matches_synthesised_fm():
    amplitude, gain = 10e-3, 2e9
    beta = gain * amplitude / F_REF
    t = jittered_grid(30e-9, 1e-12)
    v = pm_carrier(t, 16 * F_REF, beta)
    estimate = measure.vctrl_spur_dbc(amplitude, gain, F_REF)
    assert estimate == pytest.approx(20 * math.log10(0.032), abs=1e-9)
    assert measure.spur_dbc(t, v, F_REF, 16, 2e-9, 8) == pytest.approx(estimate, abs=0.5)
    with pytest.raises(MeasureError):
        measure.vctrl_spur_dbc(0.0, gain, F_REF)


def test_spur_fails_on_short_record_or_unlocked_carrier():
    t = jittered_grid(10e-9, 1e-12)
    locked = pm_carrier(t, 16 * F_REF, 0.02)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, locked, F_REF, 16, 2e-9, 4)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, locked, F_REF, 16, -1e-9, 2)
    unlocked = pm_carrier(t, 15.5 * F_REF, 0.02)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, unlocked, F_REF, 16, 1e-9, 2)


# power and averages

def test_average_power_of_known_current():
    t = jittered_grid(10e-9, 5e-12)
    current = -2e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert measure.average_power(t, current, 0.7, 1e-9, 9e-9) == pytest.approx(1.4e-3, rel=1e-4)
    assert measure.average_power(t, -current, 0.7, 1e-9, 9e-9) == pytest.approx(-1.4e-3, rel=1e-4)


def test_time_average_of_ramp_between_samples():
    t = jittered_grid(10e-9, 50e-12)
    ramp = 1e6 * t
    start, stop = 1.234e-9, 7.891e-9
    assert measure.time_average(t, ramp, start, stop) == pytest.approx(1e6 * (start + stop) / 2, rel=1e-12)
    assert measure.average_power(t, -ramp, 0.5, start, stop) == pytest.approx(0.5e6 * (start + stop) / 2, rel=1e-12)


def test_average_window_must_be_inside_data():
    t = np.linspace(0, 10e-9, 101)
    current = np.full(101, -1e-3)
    with pytest.raises(MeasureError):
        measure.average_power(t, current, 0.7, -1e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.average_power(t, current, 0.7, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        measure.time_average(t, current, 5e-9, 5e-9)


# garbled input

@pytest.mark.parametrize(
    "t, v",
    [
        ([], []),
        ([0.0], [1.0]),
        ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
        ([0.0, float("inf"), 2.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
        ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [1.0, 0.0]]),
        (["a", "b"], [0.0, 1.0]),
        (None, [0.0, 1.0]),
    ],
)
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5, "both")
    with pytest.raises(MeasureError):
        measure.time_average(t, v, 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.pulse_widths(t, v, 0.5)


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)

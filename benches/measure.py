"""Edge, spur and power figures from simulated waveforms."""

import math

import numpy as np

POINTS_PER_CARRIER_PERIOD = 64


class MeasureError(ValueError):
    pass


def _array(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} points, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def _increasing(values, name, minimum=2):
    array = _array(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return array


def _waveform(t, v):
    time = _increasing(t, "time")
    value = _array(v, "signal")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points but signal has {value.size}")
    return time, value


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite")
    if positive and number <= 0:
        raise MeasureError(f"{name}: must be positive, got {number}")
    return number


def _count(value, name):
    try:
        whole = not isinstance(value, bool) and int(value) == value
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole or value < 1:
        raise MeasureError(f"{name}: must be a positive integer, got {value!r}")
    return int(value)


# edges

def crossings(t, v, level, edge="rise"):
    time, value = _waveform(t, v)
    level = _number(level, "level")
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, got {edge!r}")

    # A sample exactly at the level counts as high, so touches give a rise and a fall.
    high = value >= level
    change = np.flatnonzero(high[1:] != high[:-1])
    rising = high[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    if change.size == 0:
        raise MeasureError(f"no {edge} crossing of {level}")

    before = value[change] - level
    after = value[change + 1] - level
    fraction = before / (before - after)
    return time[change] + fraction * (time[change + 1] - time[change])


def frequency(edge_times):
    edges = _increasing(edge_times, "edge times")
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(edge_times):
    return np.diff(_increasing(edge_times, "edge times"))


def _nearest(ref_edges, fb_edges):
    reference = _increasing(ref_edges, "reference edges", minimum=1)
    feedback = _increasing(fb_edges, "feedback edges", minimum=1)
    after = np.clip(np.searchsorted(reference, feedback), 0, reference.size - 1)
    before = np.clip(after - 1, 0, reference.size - 1)
    use_before = np.abs(feedback - reference[before]) <= np.abs(feedback - reference[after])
    nearest = np.where(use_before, reference[before], reference[after])
    return nearest, feedback - nearest


def phase_errors(ref_edges, fb_edges):
    return _nearest(ref_edges, fb_edges)[1]


def paired_errors(ref_edges, fb_edges):
    """Rows of (reference edge time, feedback minus reference), one per feedback edge."""
    nearest, errors = _nearest(ref_edges, fb_edges)
    return np.column_stack((nearest, errors))


def cycle_counts(ref_edges, osc_edges):
    reference = _increasing(ref_edges, "reference edges")
    oscillator = _increasing(osc_edges, "oscillator edges", minimum=1)
    return np.diff(np.searchsorted(oscillator, reference, side="left")).astype(int)


def count_error(ref_edges, osc_edges, n):
    n = _count(n, "n")
    return int(np.max(np.abs(cycle_counts(ref_edges, osc_edges) - n)))


def pulse_widths(t, v, level):
    both = crossings(t, v, level, edge="both")
    time, value = _waveform(t, v)

    # Crossings alternate, so drop a leading fall to start on a rise.
    first_rises = value[0] < level
    rises = both[0 if first_rises else 1::2]
    falls = both[1 if first_rises else 2::2]
    complete = min(rises.size, falls.size)
    if complete == 0:
        raise MeasureError(f"no complete high pulse above {level}")
    return falls[:complete] - rises[:complete]


def settling_time(times, errors, tolerance, hold):
    time, error = _waveform(times, errors)
    tolerance = _number(tolerance, "tolerance")
    if tolerance < 0:
        raise MeasureError(f"tolerance must not be negative, got {tolerance}")
    hold = _count(hold, "hold")

    outside = np.flatnonzero(np.abs(error) > tolerance)
    first = outside[-1] + 1 if outside.size else 0
    if time.size - first < hold:
        raise MeasureError(
            f"never settled: {time.size - first} samples within {tolerance:g} at the end, need {hold}"
        )
    return float(time[first])


def worst(values):
    array = _array(values, "values", minimum=1)
    return float(array[np.argmax(np.abs(array))])


# spurs

def spur_dbc(t, v, f_ref, n, start, cycles):
    time, value = _waveform(t, v)
    f_ref = _number(f_ref, "f_ref", positive=True)
    n = _count(n, "n")
    cycles = _count(cycles, "cycles")
    start = _number(start, "start")
    stop = start + cycles / f_ref
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"record {time[0]:.6g} to {time[-1]:.6g} s does not hold {start:.6g} to {stop:.6g} s"
        )

    # The record holds whole reference and carrier periods, so no window.
    points = POINTS_PER_CARRIER_PERIOD * n * cycles
    uniform = start + np.arange(points) * ((stop - start) / points)
    samples = np.interp(uniform, time, value)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))

    carrier = n * cycles
    low = (n - 1) * cycles
    high = (n + 1) * cycles
    near = spectrum[carrier // 2 : carrier + carrier // 2 + 1]
    if spectrum[carrier] <= 0 or spectrum[carrier] < near.max():
        raise MeasureError(f"the carrier at {n} x f_ref is not the largest line near it; is the loop locked?")
    return 20 * math.log10(max(spectrum[low], spectrum[high]) / spectrum[carrier])


def vctrl_spur_dbc(amplitude_v, kv_hz_per_v, f_ref):
    amplitude = _number(amplitude_v, "amplitude", positive=True)
    gain = _number(kv_hz_per_v, "kv", positive=True)
    f_ref = _number(f_ref, "f_ref", positive=True)
    return 20 * math.log10(gain * amplitude / (2 * f_ref))


# averages

def time_average(t, v, start, stop):
    time, value = _waveform(t, v)
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not start < stop:
        raise MeasureError(f"window start {start:g} must be before stop {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s is outside the data {time[0]:.6g} to {time[-1]:.6g} s"
        )

    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    area = np.sum(0.5 * (window_value[1:] + window_value[:-1]) * np.diff(window_time))
    return float(area / (stop - start))


def average_power(t, current, vdd, start, stop):
    # ngspice gives a supply's current as negative while it delivers power.
    vdd = _number(vdd, "vdd", positive=True)
    return -vdd * time_average(t, current, start, stop)

"""Standard experiments on the loop model, returning plain arrays."""

import math

import numpy as np

from model import ParameterError, finite, positive
from model.divider import split
from model.loop import Inputs, Loop
from model.oscillator import Oscillator

TOLERANCE = 5e-12
HOLD_CYCLES = 10

# Loop gain target of the calibration: 100 uA at K_v = 1.5 GHz/V and N = 14
NOMINAL_GAIN = 100e-6 * 1.5e9 / 14


class NeverSettled(ValueError):
    """The error never stayed inside the tolerance for the hold count."""


def settle_time(ref_times, errors, tolerance=TOLERANCE, hold=HOLD_CYCLES):
    """Time from the first compared reference edge to the first fb edge from which
    `hold` errors in a row stay under the tolerance."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if not np.all(np.isfinite(errors)):
        raise ParameterError("the error sequence holds a non-number")
    inside = errors < tolerance
    for index in range(len(errors) - hold + 1):
        if inside[index:index + hold].all():
            return float(ref_times[index] - ref_times[0])
    raise NeverSettled(f"no {hold} errors in a row under {tolerance * 1e12:g} ps in {len(errors)} cycles")


def _compared(loop, steps, first_edge_index, inputs_for):
    """Run steps and keep one (reference edge, error) per fb edge from the given reference edge on."""
    ref_times, errors = [], []
    for index in range(steps):
        outputs = loop.step(inputs_for(index))
        for time, error in zip(outputs.fb_times, outputs.fb_errors):
            if round((time - error) / loop.period) >= first_edge_index:
                ref_times.append(time - error)
                errors.append(error)
    return np.array(ref_times), np.array(errors)


def _closing(release_time, period):
    """Inputs for period `index` that release the divider at release_time and enable the
    PFD on the falling reference edge after it, with the release's period and the enable time."""
    if release_time < 0:
        raise ParameterError(f"the release would come before the first reference edge ({release_time:.4g} s)")
    release_step = int(release_time // period)
    delay = release_time - release_step * period
    enable_step = release_step if delay < period / 2 else release_step + 1

    def inputs_for(index):
        return Inputs(divider_release=index >= release_step, release_delay=delay if index == release_step else None,
                      pfd_enable=index >= enable_step)

    return inputs_for, release_step, (enable_step + 0.5) * period


def phase_step(params, n, band, icode, vctrl0, release_error, cycles, oscillator=None):
    """The loop bench's settling run.

    vctrl and zero start at vctrl0 with the ring running, the divider is
    released on reference edge 1 plus release_error, and the PFD is enabled on
    the falling reference edge after the release. Returns (ref_times, errors)
    for the fb edges nearest reference edges 2 to cycles + 1, errors being fb
    minus the nearest reference edge.
    """
    cycles = _count(cycles, "cycles")
    loop = Loop(params, n, oscillator, band, icode, vctrl=finite(vctrl0, "vctrl0"), ring_running=True)
    inputs_for, _, _ = _closing(loop.period + finite(release_error, "release_error"), loop.period)
    ref_times, errors = _compared(loop, cycles + 3, 2, inputs_for)
    keep = ref_times <= (cycles + 1.5) * loop.period
    return ref_times[keep], errors[keep]


def relock(params, n, band, icode, vctrl_lock, initial_error, droop_volts, cycles=200, oscillator=None):
    """Standby exit with the codes held.

    vctrl and zero start at vctrl_lock + droop_volts, the ring restarts, the
    divider is released so that its first fb edge lands initial_error off a
    reference edge, and the PFD is enabled on the falling edge after the
    release. Returns (ref_times, errors, settle) over `cycles` fb edges, where
    settle is the time to under 5 ps from the first compared reference edge,
    or -1 when the errors never stay under 5 ps for 10 cycles.
    """
    cycles = _count(cycles, "cycles")
    initial_error = finite(initial_error, "initial_error")
    start = finite(vctrl_lock, "vctrl_lock") + finite(droop_volts, "droop_volts")

    def fresh():
        return Loop(params, n, oscillator, band, icode, vctrl=start)

    # The first compared edge leaves the ring time to start before the release
    loop = fresh()
    frequency = loop.oscillator.frequency(loop.band, start, vdd=loop.vdd, temp=loop.temp)
    if not frequency > 0:
        raise ParameterError(f"the ring does not run at vctrl {start:.4g} V in band {loop.band}")
    delay = loop.divider.delay
    compared = math.ceil((loop.ring_start + loop.period + abs(initial_error) + delay) / loop.period) + 1
    release = compared * loop.period + initial_error - delay - (n + loop.divider.first_edge) / frequency

    # Move the release until the first edge lands where asked: the pump runs
    # ahead of a late first edge, so a constant frequency is not quite exact
    for _ in range(8):
        inputs_for, _, enabled = _closing(release, loop.period)
        if enabled >= compared * loop.period + min(initial_error, 0.0):
            raise ParameterError(f"with a first edge {initial_error * 1e12:g} ps off, the release falls so late that "
                                 "the PFD is enabled only after the first compared reference edge")
        _, first = _compared(fresh(), compared + 1, compared, inputs_for)
        if len(first) == 0:
            raise ParameterError("no fb edge came at the first compared reference edge")
        miss = initial_error - first[0]
        if abs(miss) < 1e-15:
            break
        release += miss
    else:
        raise ParameterError(f"the first fb edge could not be placed at {initial_error * 1e12:g} ps")

    inputs_for, _, _ = _closing(release, loop.period)
    ref_times, errors = _compared(fresh(), compared + cycles, compared, inputs_for)
    try:
        settle = settle_time(ref_times, errors)
    except NeverSettled:
        settle = -1.0
    return ref_times, errors, settle


def lock_point(params, band, n, vcentre=None, oscillator=None):
    """vctrl in [0, vdd] where f(band, vctrl, vcentre) = N f_ref, by bisection."""
    split(n)
    oscillator = oscillator or Oscillator.from_params(params)
    vdd = positive(params.vdd, "vdd")
    target = n * positive(params.f_ref, "f_ref")

    def miss(vctrl):
        return oscillator.frequency(band, vctrl, vcentre, vdd, params.temp) - target

    low, high = 0.0, vdd
    if (miss(low) > 0) == (miss(high) > 0):
        raise ParameterError(f"band {band} does not reach {target / 1e9:.4g} GHz between 0 and {vdd:g} V")
    rising = miss(high) > 0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (miss(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def cp_code(kv, n):
    """icode = round(I_cp / 10 uA - 1) for I_cp = 100 uA x 1.5 GHz/V / 14 x N / K_v, within 0 to 15."""
    kv = finite(kv, "kv")
    if kv <= 0:
        raise ParameterError(f"K_v must be positive to set the pump code, got {kv}")
    current = NOMINAL_GAIN * n / kv
    return int(np.clip(round(current / 10e-6 - 1), 0, 15))


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ParameterError(f"{name} must be a positive whole number, got {value!r}")
    return int(value)

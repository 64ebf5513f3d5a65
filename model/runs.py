"""Standard experiments on the loop model, returning plain arrays."""

import math

import numpy as np

from model import ParameterError, finite, positive
from model.charge_pump import gear_code
from model.divider import split
from model.loop import Inputs, Loop
from model.oscillator import Oscillator

TOLERANCE = 5e-12
HOLD_CYCLES = 10

# Steps over 0 to vdd in which lock_point looks for crossings of N f_ref
LOCK_GRID = 140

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


def phase_step(params, n, band, icode, vctrl0, release_error, cycles, oscillator=None, vcentre=None):
    """The loop bench's settling run.

    vctrl and zero start at vctrl0 with the ring running, the divider is
    released on reference edge 1 plus release_error, and the PFD is enabled on
    the falling reference edge after the release. Returns (ref_times, errors)
    for the fb edges nearest reference edges 2 to cycles + 1, errors being fb
    minus the nearest reference edge.
    """
    cycles = _count(cycles, "cycles")
    loop = Loop(params, n, oscillator, band, icode, vctrl=finite(vctrl0, "vctrl0"), vcentre=vcentre, ring_running=True)
    inputs_for, _, _ = _closing(loop.period + finite(release_error, "release_error"), loop.period)
    ref_times, errors = _compared(loop, cycles + 3, 2, inputs_for)
    keep = ref_times <= (cycles + 1.5) * loop.period
    return ref_times[keep], errors[keep]


def own_case(params, n, band, icode, vctrl_offset, first_error, cycles, vcentre=None, oscillator=None):
    """A phase step on another bench's codes and start, with these parameters' own ring, pump and filter.

    vctrl starts vctrl_offset from the lock point of band at vcentre, and the
    release is moved until the first fb edge lands first_error off its
    reference edge, so the run differs from the other bench's only in the
    parameters. Returns (ref_times, errors) as phase_step does.
    """
    vctrl0 = lock_point(params, band, n, vcentre, oscillator) + finite(vctrl_offset, "vctrl_offset")
    first_error = finite(first_error, "first_error")
    release = first_error
    for _ in range(12):
        _, errors = phase_step(params, n, band, icode, vctrl0, release, 2, oscillator, vcentre)
        if len(errors) == 0:
            raise ParameterError("no fb edge came after the release")
        miss = first_error - errors[0]
        if abs(miss) < 0.01e-12:
            break
        release += miss
    else:
        raise ParameterError(f"the first fb edge could not be put at {first_error * 1e12:.4g} ps")
    return phase_step(params, n, band, icode, vctrl0, release, cycles, oscillator, vcentre)


def geared(inputs_for, release_step, icode, gear_cycles, vdd=None, temp=None):
    """inputs_for with the fast gear for gear_cycles periods from the release's period, and the supply and
    temperature of the run."""
    gear_cycles = _whole(gear_cycles, "gear_cycles")

    def inputs(index):
        item = inputs_for(index)
        item.vdd, item.temp = vdd, temp
        fast = release_step <= index < release_step + gear_cycles
        item.gear, item.icode = fast, gear_code(icode) if fast else icode
        return item

    return inputs


def relock(params, n, band, icode, vctrl_lock, initial_error, droop_volts, cycles=200, oscillator=None,
           gear_cycles=0, vcentre=None, vcentre_droop=0.0, vdd=None, temp=None, zero=None):
    """Standby exit with the codes held.

    vctrl and zero start at vctrl_lock + droop_volts (zero at its own value
    plus the droop where given), vcentre at its value (vdd/2 unless given)
    plus vcentre_droop, the ring restarts, the divider is released so that
    its first fb edge lands initial_error off a reference edge, and the PFD is
    enabled on the falling edge after the release. The fast gear is held for
    gear_cycles periods from the release's. Returns (ref_times, errors, settle)
    over `cycles` fb edges, where settle is the time to under 5 ps from the
    first compared reference edge, or -1 when the errors never stay under
    5 ps for 10 cycles.
    """
    ref_times, errors, _ = exit_run(params, n, band, icode, vctrl_lock, initial_error, droop_volts, cycles, oscillator,
                                    gear_cycles, vcentre, vcentre_droop, vdd, temp, zero)
    try:
        settle = settle_time(ref_times, errors)
    except NeverSettled:
        settle = -1.0
    return ref_times, errors, settle


def exit_run(params, n, band, icode, vctrl_lock, initial_error, droop_volts, cycles=200, oscillator=None,
             gear_cycles=0, vcentre=None, vcentre_droop=0.0, vdd=None, temp=None, zero=None):
    """relock's run: (ref_times, errors, loop), the loop left at the run's end."""
    cycles = _count(cycles, "cycles")
    initial_error = finite(initial_error, "initial_error")
    droop = finite(droop_volts, "droop_volts")
    start = finite(vctrl_lock, "vctrl_lock") + droop
    held = start if zero is None else finite(zero, "zero") + droop
    vdd = positive(params.vdd if vdd is None else vdd, "vdd")
    temp = finite(params.temp if temp is None else temp, "temp")
    centre = (vdd / 2 if vcentre is None else finite(vcentre, "vcentre")) + finite(vcentre_droop, "vcentre_droop")

    def fresh():
        return Loop(params, n, oscillator, band, icode, vctrl=start, zero=held, vcentre=centre)

    # The first compared edge leaves the ring time to start before the release
    loop = fresh()
    frequency = loop.oscillator.frequency(loop.band, start, centre, vdd, temp)
    if not frequency > 0:
        raise ParameterError(f"the ring does not run at vctrl {start:.4g} V in band {loop.band}")
    delay = loop.divider.delay
    compared = math.ceil((loop.ring_start + loop.period + abs(initial_error) + delay) / loop.period) + 1
    release = compared * loop.period + initial_error - delay - (n + loop.divider.first_edge) / frequency

    def closing(release):
        inputs_for, release_step, enabled = _closing(release, loop.period)
        return geared(inputs_for, release_step, icode, gear_cycles, vdd, temp), enabled

    # Move the release until the first edge lands where asked: the pump runs
    # ahead of a late first edge, so a constant frequency is not quite exact
    for _ in range(8):
        inputs_for, enabled = closing(release)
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

    inputs_for, _ = closing(release)
    loop = fresh()
    ref_times, errors = _compared(loop, compared + cycles, compared, inputs_for)
    return ref_times, errors, loop


def standby(params, n, band, icode, vctrl, vcentre, refresh_period, length, refresh_cycles=64, gear_cycles=0,
            oscillator=None, vdd=None, temp=None):
    """Standby of the given length from lock, refreshed every refresh_period.

    Between refreshes vctrl and zero droop at droop_rate and vcentre at
    vcentre_droop_rate. Each refresh closes the loop in order with its first
    fb edge on the reference edge and runs refresh_cycles periods, the
    centring path with it. Returns the state at the exit, dict(vctrl=, zero=,
    vcentre=, refreshes=, vcentre_shift=, worst_error=), vcentre_shift being
    the furthest vcentre moved from where it started at a refresh's end and
    worst_error the largest error at a refresh's last fb edge.
    """
    refresh_period = positive(refresh_period, "refresh_period")
    refresh_cycles = _count(refresh_cycles, "refresh_cycles")
    vdd = positive(params.vdd if vdd is None else vdd, "vdd")
    rate, centre_rate = finite(params.droop_rate, "droop_rate"), finite(params.vcentre_droop_rate, "vcentre_droop_rate")
    state = {"vctrl": finite(vctrl, "vctrl"), "zero": finite(vctrl, "vctrl"), "vcentre": finite(vcentre, "vcentre")}
    period = 1 / positive(params.f_ref, "f_ref")
    refreshes = int(positive(length, "length") // (refresh_period + refresh_cycles * period))
    shift, worst = 0.0, 0.0
    for _ in range(refreshes):
        droop = rate * refresh_period
        centre = min(max(state["vcentre"] + centre_rate * refresh_period, 0.0), vdd)
        _, errors, loop = exit_run(params, n, band, icode, state["vctrl"], 0.0, droop, refresh_cycles, oscillator,
                                   gear_cycles, centre, 0.0, vdd, temp, state["zero"])
        state = {"vctrl": loop.filter.vctrl, "zero": loop.filter.zero, "vcentre": loop.centring.vcentre}
        shift = max(shift, abs(state["vcentre"] - vcentre))
        worst = max(worst, abs(errors[-1]))
    state.update(refreshes=refreshes, vcentre_shift=shift, worst_error=worst)
    return state


def lock_point(params, band, n, vcentre=None, oscillator=None):
    """vctrl in [0, vdd] where f(band, vctrl, vcentre) = N f_ref, by bisection.

    A band whose fit folds back beyond the measured window can cross N f_ref
    more than once, so the crossing nearest vdd/2 is taken.
    """
    split(n)
    oscillator = oscillator or Oscillator.from_params(params)
    vdd = positive(params.vdd, "vdd")
    target = n * positive(params.f_ref, "f_ref")

    def miss(vctrl):
        return oscillator.frequency(band, vctrl, vcentre, vdd, params.temp) - target

    grid = np.linspace(0.0, vdd, LOCK_GRID + 1)
    above = np.array([miss(vctrl) > 0 for vctrl in grid])
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise ParameterError(f"band {band} does not reach {target / 1e9:.4g} GHz between 0 and {vdd:g} V")
    at = min(crossings, key=lambda index: abs(grid[index] + 0.5 * vdd / LOCK_GRID - vdd / 2))
    low, high = grid[at], grid[at + 1]
    rising = not above[at]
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


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
        raise ParameterError(f"{name} must be a whole number, got {value!r}")
    return int(value)


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ParameterError(f"{name} must be a positive whole number, got {value!r}")
    return int(value)

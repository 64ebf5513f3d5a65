import math

import numpy as np
import pytest

import loop
import decks
from measure import MeasureError
from spicerun import SimulationError, Waves

VDD = 0.7
CORNER = {"name": "tt", "vdd": VDD}
T = loop.T_REF
STEP = 1e-12
EDGE = 20e-12
PROBE = "v(p0)"

# The first fb edge is compared with this reference edge.
FIRST = 2


def ramp(time, at):
    return np.clip((time - at) / EDGE + 0.5, 0.0, 1.0)


def square(time, rises):
    value = np.zeros_like(time)
    for at in rises:
        value += ramp(time, at) - ramp(time, at + T / 2)
    return VDD * value


def loop_waves(errors, n=16, beta=0.0, extra_cycles=None, vctrl=None, supply=None):
    """ref at REF_DELAY + k T_REF, one fb edge per error from reference edge FIRST on,
    and p0 locked at n x f_ref, phase modulated by beta at f_ref, with extra cycles
    {reference edge: cycles} spread over the period after that edge."""
    count = len(errors)
    ref = loop.REF_DELAY + T * np.arange(FIRST + count + 1)
    fb = ref[FIRST:FIRST + count] + np.asarray(errors, dtype=float)
    time = np.arange(0.0, ref[-1] + T / 4, STEP)

    phase = 2 * np.pi * n * loop.F_REF * time + beta * np.sin(2 * np.pi * loop.F_REF * time) + 1.0
    for edge, cycles in (extra_cycles or {}).items():
        phase += 2 * np.pi * cycles * np.clip((time - ref[edge]) / T, 0.0, 1.0)

    columns = {
        "v(ref)": square(time, ref),
        "v(fb)": square(time, fb),
        PROBE: VDD / 2 * (1 + np.sin(phase)),
        "v(vctrl)": vctrl(time) if vctrl else np.full_like(time, 0.35),
        "i(vdd)": supply(time) if supply else np.full_like(time, -1e-3),
    }
    return Waves(time, columns), ref


# timing

def test_timing_of_the_settling_run():
    release, enable, stop = loop.timing(loop.SETTLING)
    assert release == pytest.approx(5.05e-9, abs=1e-18)
    assert enable == pytest.approx(6.4e-9, abs=1e-18)
    assert stop == pytest.approx(261.3e-9, abs=1e-18)


def test_timing_of_the_transistor_run():
    release, enable, stop = loop.timing(loop.IN_LOCK)
    assert release == pytest.approx(4.82e-9, abs=1e-18)
    assert enable == pytest.approx(6.4e-9, abs=1e-18)
    assert stop == pytest.approx(40.5e-9, abs=1e-18)


def test_timing_follows_the_plan():
    # fb early by 30 ps: release before the third reference edge
    release, enable, stop = loop.timing({"release_edge": 3, "error": -30e-12, "cycles": 5})
    edge = loop.REF_DELAY + 3 * T
    assert release == pytest.approx(edge - 30e-12, abs=1e-18)
    assert enable == pytest.approx(edge + T / 2, abs=1e-18)
    assert stop == pytest.approx(edge + 5 * T + 0.5e-9, abs=1e-18)


def test_timing_without_an_error_fails():
    with pytest.raises(KeyError):
        loop.timing({"release_edge": 1, "cycles": 5})


# lock point

LEVELS = decks.control_levels(VDD)
F0, K1, K3 = 5e9, 1.5e9, -4e9


def cubic(x):
    return F0 + K1 * x + K3 * x ** 3


@pytest.mark.parametrize("offset", [0.05, -0.1])
def test_lock_point_on_a_cubic_band(offset):
    vctrl, slope, (vmid, fit) = loop.lock_point(LEVELS, cubic(LEVELS - 0.35), cubic(offset))
    assert vctrl == pytest.approx(0.35 + offset, abs=2e-4)
    assert slope == pytest.approx(K1 + 3 * K3 * offset ** 2, rel=1e-3)
    assert vmid == pytest.approx(0.35, abs=1e-12)

    # highest power first, as behavioural_run unpacks it
    assert fit == pytest.approx([K3, 0.0, K1, F0], abs=1e-3 * K1)


@pytest.mark.parametrize("target", [cubic(0.3), cubic(-0.3)])
def test_lock_point_outside_the_band_fails(target):
    with pytest.raises(MeasureError):
        loop.lock_point(LEVELS, cubic(LEVELS - 0.35), target)


def test_lock_point_nan_frequency_fails():
    frequencies = cubic(LEVELS - 0.35)
    frequencies[2] = np.nan
    with pytest.raises(ValueError):
        loop.lock_point(LEVELS, frequencies, cubic(0.05))


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_lock_point_empty_band_fails():
    with pytest.raises(TypeError):
        loop.lock_point(np.array([]), np.array([]), 5e9)


# pump code

@pytest.mark.parametrize("kv, n, code", [
    (1.5e9, 14, 9),
    (3.0e9, 14, 4),
    (1.5e9, 16, 10),
    (1.5e9, 12, 8),
    (0.5e9, 16, 15),
    (30e9, 12, 0),
])
def test_cp_code_gives_10_ua_steps(kv, n, code):
    assert loop.cp_code(kv, n) == code


def test_cp_code_negative_kv_fails():
    with pytest.raises(ValueError):
        loop.cp_code(np.float64(-1.5e9), 14)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_cp_code_zero_or_nan_kv_fails():
    with pytest.raises(ValueError):
        loop.cp_code(np.float64(0.0), 14)
    with pytest.raises(ValueError):
        loop.cp_code(math.nan, 14)


# settling

def settling_errors(cycles=80):
    return -2e-12 + 252e-12 * 0.8 ** np.arange(cycles)


def test_settling_figures_of_a_decaying_error():
    # -2 + 252 x 0.8^k is within 5 ps from k = 17 on.
    errors = settling_errors()
    waves, _ = loop_waves(errors)
    figures = loop.settling_figures(waves, PROBE, CORNER)
    assert figures["initial_error_ps"] == pytest.approx(250.0, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(17 * T * 1e9, abs=1e-9)
    assert figures["final_error_ps"] == pytest.approx(abs(errors[-10:]).max() * 1e12, abs=1e-6)
    assert figures["final_error_ps"] == pytest.approx(2.0, abs=1e-3)
    assert figures["static_error_ps"] == pytest.approx(np.mean(errors[-10:]) * 1e12, abs=1e-6)
    assert figures["static_error_ps"] == pytest.approx(-2.0, abs=1e-3)


def test_settling_initial_error_of_an_early_fb():
    errors = -settling_errors(60)
    figures = loop.settling_figures(loop_waves(errors)[0], PROBE, CORNER)
    assert figures["initial_error_ps"] == pytest.approx(250.0, abs=1e-6)
    assert figures["static_error_ps"] == pytest.approx(np.mean(errors[-10:]) * 1e12, abs=1e-6)
    assert figures["static_error_ps"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("pair", [(3e-12, -4e-12), (-4e-12, 3e-12)])
def test_final_error_is_the_largest_of_the_last_ten(pair):
    # 8 ps just before the last ten cycles, so settling comes one cycle later
    errors = np.full(30, 1e-12)
    errors[0] = 250e-12
    errors[-11] = 8e-12
    errors[-6], errors[-2] = pair
    figures = loop.settling_figures(loop_waves(errors)[0], PROBE, CORNER)
    assert figures["final_error_ps"] == pytest.approx(4.0, abs=1e-6)
    assert figures["static_error_ps"] == pytest.approx((8 * 1 + 3 - 4) / 10, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(20 * T * 1e9, abs=1e-9)


def test_never_settled_is_marked_and_keeps_the_tail_error():
    errors = np.where(np.arange(30) % 2, 6e-12, -6e-12)
    figures = loop.settling_figures(loop_waves(errors)[0], PROBE, CORNER)
    assert figures["settle_ns"] == -1
    assert figures["final_error_ps"] == pytest.approx(6.0, abs=1e-6)


def test_settling_with_too_few_fb_edges_fails():
    with pytest.raises(MeasureError, match="only 10 fb edges"):
        loop.settling_figures(loop_waves(settling_errors(10))[0], PROBE, CORNER)


def test_settling_garbled_waves_fail():
    waves, _ = loop_waves(settling_errors(20))
    columns = {name: waves[name] for name in waves.names if name != "v(ref)"}
    with pytest.raises(SimulationError):
        loop.settling_figures(Waves(waves.time, columns), PROBE, CORNER)

    waves["v(fb)"][5000] = np.nan
    with pytest.raises(MeasureError):
        loop.settling_figures(waves, PROBE, CORNER)

    waves, _ = loop_waves(settling_errors(20))
    waves[PROBE][:] = 0.0
    with pytest.raises(MeasureError):
        loop.settling_figures(waves, PROBE, CORNER)


# first correction

def vctrl_move(start, change):
    """vctrl moves by change over the cycle after start, with larger opposite moves before and after it."""
    def shape(time):
        return np.interp(time, [0.0, start - 0.5e-9, start + 0.2e-9, start + 2.0e-9, start + T + 0.4e-9, start + 3 * T],
                         [0.35 + 20 * change, 0.35, 0.35, 0.35 + change, 0.35 + change, 0.35 - 20 * change])
    return shape


@pytest.mark.parametrize("error, kv, change, wrong", [
    (20e-12, 1.5e9, 12e-3, 0),
    (20e-12, 1.5e9, -12e-3, 1),
    (-20e-12, 1.5e9, -12e-3, 0),
    (-20e-12, 1.5e9, 12e-3, 1),
    (20e-12, -1.5e9, -12e-3, 0),
    (20e-12, -1.5e9, 12e-3, 1),
    (-20e-12, -1.5e9, 12e-3, 0),
    (-20e-12, -1.5e9, -12e-3, 1),
])
def test_first_correction_sign(error, kv, change, wrong):
    errors = np.full(11, error)
    start = loop.REF_DELAY + FIRST * T
    waves, _ = loop_waves(errors, vctrl=vctrl_move(start, change))
    ref_times = start + T * np.arange(11)
    result, moved = loop.first_correction(waves, ref_times, errors, kv)
    assert result == wrong
    assert moved == pytest.approx(change * 1e3, abs=1e-9)


def test_first_correction_without_a_move_fails():
    errors = np.full(11, 20e-12)
    waves, _ = loop_waves(errors)
    start = loop.REF_DELAY + FIRST * T
    with pytest.raises(MeasureError, match="did not move"):
        loop.first_correction(waves, start + T * np.arange(11), errors, 1.5e9)
    columns = {name: waves[name] for name in waves.names if name != "v(vctrl)"}
    with pytest.raises(SimulationError):
        loop.first_correction(Waves(waves.time, columns), start + T * np.arange(11), errors, 1.5e9)


def test_first_correction_on_a_short_record_fails():
    errors = np.full(11, 20e-12)
    start = loop.REF_DELAY + FIRST * T
    waves, _ = loop_waves(errors, vctrl=vctrl_move(start, 12e-3))
    short = waves.time < start + T / 2
    waves = Waves(waves.time[short], {name: waves[name][short] for name in waves.names})
    with pytest.raises(MeasureError):
        loop.first_correction(waves, start + T * np.arange(11), errors, 1.5e9)


# in lock

IN_LOCK_ERRORS = np.array([20, 6, -7, 3, 2, 1, 0.5, -0.5, 1, -1, 0.8]) * 1e-12


def bessel_ratio(beta):
    """J1(beta) / J0(beta) from their series."""
    j0 = 1 - beta ** 2 / 4 + beta ** 4 / 64
    j1 = beta / 2 - beta ** 3 / 16 + beta ** 5 / 384
    return j1 / j0


def supply_step(tail_start, tail_stop):
    def shape(time):
        current = np.where(time < tail_start - 0.5e-9, -20e-3, -2.5e-3)
        return np.where(time > tail_stop + 0.3e-9, -20e-3, current)
    return shape


def test_in_lock_figures_known_answers():
    start = loop.REF_DELAY + FIRST * T
    tail_start, tail_stop = start, start + 10 * T
    waves, _ = loop_waves(IN_LOCK_ERRORS, beta=0.02, vctrl=vctrl_move(start, 5e-3),
                          supply=supply_step(tail_start, tail_stop))
    figures = loop.in_lock_figures(waves, PROBE, CORNER, 16, 1.5e9)
    assert figures["count_error"] == 0
    assert figures["wrong_sign"] == 0
    assert figures["first_step_mv"] == pytest.approx(5.0, abs=1e-9)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(bessel_ratio(0.02)), abs=0.05)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(0.7 * 2.5, rel=1e-9)
    assert figures["tail_error_ps"] == pytest.approx(7.0, abs=1e-6)


def test_in_lock_figures_use_the_last_ten_cycles():
    # A longer run, as with the whole lock on transistors: a count miss, a
    # large error and a high supply current come before the last ten cycles.
    errors = np.concatenate(([30e-12, 25e-12, 9e-12, 2e-12, 1e-12], IN_LOCK_ERRORS[1:]))
    start = loop.REF_DELAY + FIRST * T
    tail_start = start + (errors.size - 11) * T
    waves, _ = loop_waves(errors, extra_cycles={FIRST + 2: 1}, vctrl=vctrl_move(start, -4e-3),
                          supply=supply_step(tail_start, tail_start + 10 * T))
    figures = loop.in_lock_figures(waves, PROBE, CORNER, 16, 1.5e9)
    assert figures["count_error"] == 0
    assert figures["wrong_sign"] == 1
    assert figures["first_step_mv"] == pytest.approx(-4.0, abs=1e-9)
    assert figures["power_mw"] == pytest.approx(0.7 * 2.5, rel=1e-9)
    assert figures["tail_error_ps"] == pytest.approx(7.0, abs=1e-6)


@pytest.mark.parametrize("extra", [{5: 2, 9: -1}, {5: -1, 9: 2}])
def test_in_lock_count_error_takes_the_largest_miss(extra):
    start = loop.REF_DELAY + FIRST * T
    waves, _ = loop_waves(IN_LOCK_ERRORS, extra_cycles=extra, vctrl=vctrl_move(start, 5e-3))
    figures = loop.in_lock_figures(waves, PROBE, CORNER, 16, 1.5e9)
    assert figures["count_error"] == 2


def test_in_lock_tail_error_ignores_the_first_cycle():
    errors = IN_LOCK_ERRORS.copy()
    errors[[2, 1]] = errors[[1, 2]]
    start = loop.REF_DELAY + FIRST * T
    waves, _ = loop_waves(errors, vctrl=vctrl_move(start, 5e-3))
    figures = loop.in_lock_figures(waves, PROBE, CORNER, 16, 1.5e9)
    assert figures["tail_error_ps"] == pytest.approx(7.0, abs=1e-6)


def test_in_lock_with_the_wrong_n_fails():
    start = loop.REF_DELAY + FIRST * T
    waves, _ = loop_waves(IN_LOCK_ERRORS, vctrl=vctrl_move(start, 5e-3))
    with pytest.raises(MeasureError):
        loop.in_lock_figures(waves, PROBE, CORNER, 15, 1.5e9)


def test_in_lock_with_too_few_fb_edges_fails():
    start = loop.REF_DELAY + FIRST * T
    waves, _ = loop_waves(IN_LOCK_ERRORS[:10], vctrl=vctrl_move(start, 5e-3))
    with pytest.raises(MeasureError, match="only 10 fb edges"):
        loop.in_lock_figures(waves, PROBE, CORNER, 16, 1.5e9)


def test_in_lock_without_supply_current_fails():
    start = loop.REF_DELAY + FIRST * T
    waves, _ = loop_waves(IN_LOCK_ERRORS, vctrl=vctrl_move(start, 5e-3))
    columns = {name: waves[name] for name in waves.names if name != "i(vdd)"}
    with pytest.raises(SimulationError):
        loop.in_lock_figures(Waves(waves.time, columns), PROBE, CORNER, 16, 1.5e9)

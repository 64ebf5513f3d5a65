import math
import os
import subprocess

import numpy as np
import pytest

import decks
import loop
import measure
from measure import MeasureError
from model import runs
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

    phase = 2 * np.pi * n * decks.F_REF * time + beta * np.sin(2 * np.pi * decks.F_REF * time) + 1.0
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
    release, enable, stop = loop.timing(loop.TOP)
    assert release == pytest.approx(4.82e-9, abs=1e-18)
    assert enable == pytest.approx(6.4e-9, abs=1e-18)
    assert stop == pytest.approx(40.5e-9, abs=1e-18)


def test_timing_follows_the_plan():
    # fb early by 30 ps: release before the third reference edge
    release, enable, stop = loop.timing({"release_edge": 3, "release_delay": -30e-12, "cycles": 5})
    edge = loop.REF_DELAY + 3 * T
    assert release == pytest.approx(edge - 30e-12, abs=1e-18)
    assert enable == pytest.approx(edge + T / 2, abs=1e-18)
    assert stop == pytest.approx(edge + 5 * T + 0.5e-9, abs=1e-18)


def test_timing_shift_moves_the_reference_alone():
    release, enable, stop = loop.timing(loop.TOP, shift=150e-12)
    edge = loop.REF_DELAY + T
    assert release == pytest.approx(edge + 20e-12, abs=1e-18)
    assert enable == pytest.approx(edge + 150e-12 + T / 2, abs=1e-18)
    assert stop == pytest.approx(edge + 150e-12 + 11 * T + 0.5e-9, abs=1e-18)


def test_timing_without_a_release_delay_fails():
    with pytest.raises(KeyError):
        loop.timing({"release_edge": 1, "cycles": 5})
    with pytest.raises(KeyError):
        loop.timing({"release_edge": 1, "error": 20e-12, "cycles": 5})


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
    assert runs.cp_code(kv, n) == code


def test_cp_code_negative_kv_fails():
    with pytest.raises(ValueError):
        runs.cp_code(np.float64(-1.5e9), 14)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_cp_code_zero_or_nan_kv_fails():
    with pytest.raises(ValueError):
        runs.cp_code(np.float64(0.0), 14)
    with pytest.raises(ValueError):
        runs.cp_code(math.nan, 14)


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


def test_first_correction_of_an_early_start():
    # fb 120 ps early and vctrl moving from the fb edge on: the cycle is
    # taken from before the fb edge, so the whole move counts
    errors = np.concatenate(([-120e-12], np.zeros(10)))
    start = loop.REF_DELAY + FIRST * T
    ref_times = start + T * np.arange(11)
    for change, wrong in ((-6e-3, 0), (6e-3, 1)):
        waves, _ = loop_waves(errors, vctrl=vctrl_move(start - 0.32e-9, change))
        result, moved = loop.first_correction(waves, ref_times, errors, 1.5e9)
        assert result == wrong
        assert moved == pytest.approx(change * 1e3, abs=1e-9)


# count per fb period

def pulled_waves(n=16, ahead=0.0, pull=0.0, pull_edge=FIRST, count=11, slips=None, vctrl=None):
    """p0 at n f_ref, ahead cycles ahead at reference edge FIRST and gaining pull cycles over the
    period after reference edge pull_edge, with fb rising every n cycles of p0 (slips: extra
    cycles in the fb period that starts at that fb edge)."""
    ref = loop.REF_DELAY + T * np.arange(FIRST + count + 2)
    time = np.arange(0.0, ref[-1] + T / 4, STEP)
    cycles = n * decks.F_REF * (time - ref[FIRST]) + ahead + pull * np.clip((time - ref[pull_edge]) / T, 0.0, 1.0)
    targets = n * np.arange(count, dtype=float)
    for edge, extra in (slips or {}).items():
        targets[edge + 1:] += extra
    fb = np.interp(targets, cycles, time)
    columns = {
        "v(ref)": square(time, ref),
        "v(fb)": square(time, fb),
        PROBE: VDD / 2 * (1 + np.sin(2 * np.pi * cycles + 1.0)),
        "v(vctrl)": vctrl(time) if vctrl else np.full_like(time, 0.35),
        "i(vdd)": np.full_like(time, -1e-3),
    }
    return Waves(time, columns), ref, fb


def ring_edges(waves):
    return measure.crossings(waves.time, waves[PROBE], VDD / 2)


def test_fb_period_count_is_not_disturbed_by_a_pull():
    # The ring gains a whole cycle inside one reference period, as when the
    # loop pulls in a large start error. Every fb period still holds 16.
    waves, ref, fb = pulled_waves(pull=1.0, pull_edge=FIRST + 3)
    # The phase is straight between ring edges, which is off by under 0.01 cycle here
    cycles = loop.fb_period_cycles(fb, ring_edges(waves))
    assert cycles == pytest.approx(np.full(10, 16.0), abs=0.01)
    assert loop.fb_count_error(fb, ring_edges(waves), 16) == 0

    # Counted per reference cycle the same waves are one off
    assert measure.count_error(ref[FIRST:FIRST + 11], ring_edges(waves), 16) == 1


@pytest.mark.parametrize("slips, worst", [({3: 2, 7: -1}, 2), ({3: -1, 7: 2}, 2), ({5: 1}, 1)])
def test_fb_period_count_takes_the_largest_miss(slips, worst):
    waves, _, fb = pulled_waves(slips=slips)
    cycles = loop.fb_period_cycles(fb, ring_edges(waves))
    for edge, extra in slips.items():
        assert cycles[edge] == pytest.approx(16 + extra, abs=1e-3)
    assert loop.fb_count_error(fb, ring_edges(waves), 16) == worst


def test_fb_period_count_against_a_different_n():
    waves, _, fb = pulled_waves(n=12)
    assert loop.fb_count_error(fb, ring_edges(waves), 12) == 0
    assert loop.fb_count_error(fb, ring_edges(waves), 24) == 12
    assert loop.fb_count_error(fb, ring_edges(waves), 6) == 6


def test_fb_period_count_garbled_input_fails():
    waves, _, fb = pulled_waves()
    ring = ring_edges(waves)
    with pytest.raises(MeasureError):
        loop.fb_period_cycles(fb[:1], ring)
    with pytest.raises(MeasureError):
        loop.fb_period_cycles(fb[::-1], ring)
    with pytest.raises(MeasureError):
        loop.fb_period_cycles(np.where(np.arange(fb.size) == 3, np.nan, fb), ring)
    with pytest.raises(MeasureError, match="span"):
        loop.fb_period_cycles(fb, ring[ring > fb[2]])
    with pytest.raises(MeasureError):
        loop.fb_count_error(fb, ring, 0)
    with pytest.raises(MeasureError):
        loop.fb_count_error(fb, ring, 16.5)


# early run

def test_early_figures_known_answers():
    # fb 120 ps early (0.6 of a ring cycle), pulled back over the first compared cycle
    start = loop.REF_DELAY + FIRST * T
    waves, _, _ = pulled_waves(ahead=0.6, pull=-0.6, vctrl=vctrl_move(start - 0.2e-9, -5e-3))
    figures = loop.early_figures(waves, PROBE, CORNER, 16, 1.5e9)
    assert figures["early_error_ps"] == pytest.approx(-120.0, abs=0.05)
    assert figures["count_error"] == 0
    assert figures["wrong_sign"] == 0
    assert figures["first_step_mv"] == pytest.approx(-5.0, abs=1e-9)


def test_early_figures_catch_a_wrong_sign_and_a_slip():
    start = loop.REF_DELAY + FIRST * T
    waves, _, _ = pulled_waves(ahead=0.6, pull=-0.6, slips={6: 1}, vctrl=vctrl_move(start - 0.2e-9, 5e-3))
    figures = loop.early_figures(waves, PROBE, CORNER, 16, 1.5e9)
    assert figures["wrong_sign"] == 1
    assert figures["count_error"] == 1


def test_early_figures_ignore_fb_edges_before_the_release():
    # A stray fb edge before the release would otherwise be the first compared one
    start = loop.REF_DELAY + FIRST * T
    waves, _, fb = pulled_waves(ahead=0.6, pull=-0.6, vctrl=vctrl_move(start - 0.2e-9, -5e-3))
    stray = (waves.time > 0.5e-9) & (waves.time < 0.7e-9)
    waves["v(fb)"][stray] = VDD
    figures = loop.early_figures(waves, PROBE, CORNER, 16, 1.5e9, after=1.0e-9)
    assert figures["early_error_ps"] == pytest.approx(-120.0, abs=0.05)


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
    waves, _ = loop_waves(IN_LOCK_ERRORS, beta=0.02, supply=supply_step(tail_start, tail_stop))
    figures = loop.in_lock_figures(waves, PROBE, CORNER, 16)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(bessel_ratio(0.02)), abs=0.05)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(0.7 * 2.5, rel=1e-9)
    assert figures["lock_error_ps"] == pytest.approx(7.0, abs=1e-6)


def test_in_lock_figures_use_the_last_ten_cycles():
    # A longer run, as with the whole lock on transistors: a large error, a
    # larger spur and a high supply current come before the last ten cycles.
    errors = np.concatenate(([30e-12, 25e-12, 9e-12, 2e-12, 1e-12], IN_LOCK_ERRORS[1:]))
    start = loop.REF_DELAY + FIRST * T
    tail_start = start + (errors.size - 11) * T
    waves, _ = loop_waves(errors, beta=0.02, supply=supply_step(tail_start, tail_start + 10 * T))
    early = waves.time < tail_start - 0.5e-9
    phase = 2 * np.pi * 16 * decks.F_REF * waves.time + 0.2 * np.sin(2 * np.pi * decks.F_REF * waves.time) + 1.0
    waves[PROBE][early] = (VDD / 2 * (1 + np.sin(phase)))[early]
    figures = loop.in_lock_figures(waves, PROBE, CORNER, 16)
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(0.7 * 2.5, rel=1e-9)
    assert figures["lock_error_ps"] == pytest.approx(7.0, abs=1e-6)


def test_in_lock_tail_error_ignores_the_first_cycle():
    errors = IN_LOCK_ERRORS.copy()
    errors[[2, 1]] = errors[[1, 2]]
    waves, _ = loop_waves(errors)
    assert loop.in_lock_figures(waves, PROBE, CORNER, 16)["lock_error_ps"] == pytest.approx(7.0, abs=1e-6)


def test_in_lock_with_the_wrong_n_fails():
    waves, _ = loop_waves(IN_LOCK_ERRORS)
    with pytest.raises(MeasureError):
        loop.in_lock_figures(waves, PROBE, CORNER, 15)


def test_in_lock_with_too_few_fb_edges_fails():
    waves, _ = loop_waves(IN_LOCK_ERRORS[:10])
    with pytest.raises(MeasureError, match="only 10 fb edges"):
        loop.in_lock_figures(waves, PROBE, CORNER, 16)


def test_in_lock_without_supply_current_fails():
    waves, _ = loop_waves(IN_LOCK_ERRORS)
    columns = {name: waves[name] for name in waves.names if name != "i(vdd)"}
    with pytest.raises(SimulationError):
        loop.in_lock_figures(Waves(waves.time, columns), PROBE, CORNER, 16)


# missing fb edges

def test_missing_fb_edge_after_the_release_fails_clearly():
    waves, _ = loop_waves(IN_LOCK_ERRORS)
    with pytest.raises(MeasureError, match="no fb edge after the divider release"):
        loop.first_fb_edge(waves, waves.time[-1] - 0.1e-9, VDD)
    waves["v(fb)"][:] = 0.0
    with pytest.raises(MeasureError, match="fb never rose"):
        loop.first_fb_edge(waves, 0.0, VDD)


def test_missing_fb_edge_exits_with_a_message(monkeypatch, capsys):
    waves, _ = loop_waves(IN_LOCK_ERRORS)
    waves["v(fb)"][:] = 0.0

    def main(argv):
        loop.first_fb_edge(waves, 1e-9, VDD)

    monkeypatch.setattr(loop, "main", main)
    assert loop.entry([]) == 1
    captured = capsys.readouterr()
    assert "loop: fb never rose" in captured.err
    assert "Traceback" not in captured.err
    assert "wall_min = " in captured.out


def test_a_bench_that_completes_exits_zero(monkeypatch, capsys):
    monkeypatch.setattr(loop, "main", lambda argv: None)
    assert loop.entry([]) == 0


# agreement with the model

def test_edge_numbers_count_periods_from_the_origin():
    times = loop.REF_DELAY + 18e-12 + T * np.array([2, 3, 4, 7])
    assert list(loop.edge_numbers(times, loop.REF_DELAY)) == [2, 3, 4, 7]
    assert list(loop.edge_numbers(times + 150e-12, loop.REF_DELAY + 150e-12)) == [2, 3, 4, 7]


def test_sequence_difference_known_answer():
    transistors = ([2, 3, 4], np.array([250, 100, 20]) * 1e-12)
    model = ([2, 3, 4, 5], np.array([250, 110, 15, 3]) * 1e-12)
    assert loop.sequence_difference_pct(model, transistors) == pytest.approx(4.0, abs=1e-9)

    # Divided by the first error's size, whatever its sign
    transistors = ([2, 3, 4], -np.array([250, 100, 20]) * 1e-12)
    model = ([1, 2, 3, 4], -np.array([0, 250, 110, 15]) * 1e-12)
    assert loop.sequence_difference_pct(model, transistors) == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("scale, expected", [(2.0, 100.0), (0.5, 50.0)])
def test_sequence_difference_of_a_model_off_by_a_factor(scale, expected):
    errors = np.array([120, 60, 30, 15]) * 1e-12
    numbers = [2, 3, 4, 5]
    assert loop.sequence_difference_pct((numbers, errors * scale), (numbers, errors)) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistors, message", [
    (([2, 3], [250e-12, 100e-12]), ([2, 3, 4], [250e-12, 100e-12, 20e-12]), "no fb edge at reference edges \\[4\\]"),
    (([2, 3, 4], [250e-12, np.nan, 20e-12]), ([2, 3, 4], [250e-12, 100e-12, 20e-12]), "non-number"),
    (([2, 3, 4], [250e-12, 100e-12, 20e-12]), ([2, 3, 4], [0.0, 100e-12, 20e-12]), "too small"),
    (([2, 3, 4], [250e-12, 100e-12]), ([2, 3, 4], [250e-12, 100e-12, 20e-12]), "edge numbers"),
    (([2, 4, 3], [250e-12, 100e-12, 20e-12]), ([2, 3, 4], [250e-12, 100e-12, 20e-12]), "do not increase"),
    (([2, 3, 4], ["a", 1, 2]), ([2, 3, 4], [250e-12, 100e-12, 20e-12]), "not numbers"),
    (([], []), ([2, 3, 4], [250e-12, 100e-12, 20e-12]), "edge numbers"),
])
def test_sequence_difference_garbled_input_fails(model, transistors, message):
    with pytest.raises(MeasureError, match=message):
        loop.sequence_difference_pct(model, transistors)


@pytest.mark.parametrize("model, transistors, expected", [
    (150e-9, 120e-9, 25.0), (90e-9, 120e-9, 25.0), (240e-9, 120e-9, 100.0), (60e-9, 120e-9, 50.0),
])
def test_settle_time_difference_known_answers(model, transistors, expected):
    assert loop.settle_time_difference_pct(model, transistors) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistors", [(-1, 120e-9), (150e-9, 0.0), (np.nan, 120e-9), ("x", 120e-9)])
def test_settle_time_difference_garbled_input_fails(model, transistors):
    with pytest.raises(MeasureError):
        loop.settle_time_difference_pct(model, transistors)


@pytest.mark.parametrize("figures", [
    {"agreement_settling_pct": 3.0, "agreement_settle_time_pct": 12.5, "agreement_transistor_pct": 7.0},
    {"agreement_settling_pct": 12.5, "agreement_settle_time_pct": 3.0, "agreement_transistor_pct": 7.0},
    {"agreement_settling_pct": 7.0, "agreement_settle_time_pct": 3.0, "agreement_transistor_pct": 12.5},
])
def test_worst_agreement_takes_the_largest(figures):
    assert loop.worst_agreement(figures) == 12.5


@pytest.mark.parametrize("figures", [{}, {"a": np.nan}, {"a": 3.0, "b": "x"}, {"a": -1.0}, {"a": None}])
def test_worst_agreement_garbled_input_fails(figures):
    with pytest.raises(MeasureError):
        loop.worst_agreement(figures)


# model runs

FILTER = {"r": 9.5e3, "c1": 4.7e-12, "c2": 0.115e-12}
POINTS = [0.1, 0.35, 0.6]


def pump_tables(code, up=100e-6, down=100e-6):
    return POINTS, {code: [up] * 3}, {code: [down] * 3}


def nominal_parameters(offset=0.0, up=100e-6, down=100e-6, **changes):
    levels = decks.control_levels(VDD)
    frequencies = 5e9 + 1.5e9 * (levels - 0.35)
    filter_values = FILTER | changes
    return loop.model_parameters({"name": "tt", "vdd": VDD, "temp": 25.0}, 16, 8, levels, frequencies, 9, 0.35,
                                 filter_values, pump_tables(9, up, down), {"t_rst": 40e-12, "offset": offset})


def linear_oscillator(params):
    from model.oscillator import Oscillator
    return Oscillator.from_cubic([1.5e9, 5e9], 0.35, 8, params)


def test_model_parameters_put_the_lock_at_the_offset():
    params = nominal_parameters(offset=3e-12)
    assert params.pfd_skew == pytest.approx(-3e-12)
    assert params.divider_delay == pytest.approx(3e-12)
    params = nominal_parameters(offset=2e-12, up=110e-6)
    assert params.pfd_skew == pytest.approx(-4e-12 - 2e-12)
    assert params.cp_up == {9: [110e-6] * 3}
    assert params.r == 9.5e3 and params.c1 == 4.7e-12 and params.c2 == 0.115e-12


def test_model_parameters_without_the_pump_code_fail():
    levels = decks.control_levels(VDD)
    with pytest.raises(MeasureError, match="code 9"):
        loop.model_parameters({"name": "tt", "vdd": VDD, "temp": 25.0}, 16, 8, levels, 5e9 + 0 * levels, 9, 0.35,
                              FILTER, pump_tables(4), {"t_rst": 40e-12, "offset": 0.0})


@pytest.mark.parametrize("first_error", [250e-12, -120e-12])
def test_model_sequence_lands_its_first_edge_where_asked(first_error):
    params = nominal_parameters()
    numbers, errors = loop.model_sequence(params, 16, 8, 9, 0.35, first_error, 80, linear_oscillator(params))
    assert numbers[0] == 2
    assert errors[0] == pytest.approx(first_error, abs=0.02e-12)
    assert abs(errors[-1]) < 5e-12
    assert np.all(np.diff(numbers) == 1)


def test_model_agrees_with_itself_and_not_with_a_slow_zero():
    params = nominal_parameters()
    oscillator = linear_oscillator(params)
    numbers, errors = loop.model_sequence(params, 16, 8, 9, 0.35, 250e-12, 81, oscillator)
    keep = numbers <= 81
    transistors = (numbers[keep], errors[keep])
    time = loop.settle_time(numbers[keep] * T, errors[keep])
    assert loop.sequence_difference_pct((numbers, errors), transistors) == pytest.approx(0.0, abs=1e-9)

    # R C1 1.32 times larger, as a model that lacks the slow corner's factors
    slow = nominal_parameters(r=9.5e3 * 1.2, c1=4.7e-12 * 1.1)
    slow_numbers, slow_errors = loop.model_sequence(slow, 16, 8, 9, 0.35, 250e-12, 81, linear_oscillator(slow))
    slow_time = loop.settle_time(slow_numbers[slow_numbers <= 81] * T, slow_errors[slow_numbers <= 81])
    assert loop.settle_time_difference_pct(slow_time, time) > 5.0


# the top's lock point

def align_waves(frequency=4.99e9, ring_on=0.36e-9, first_fb=7.96e-9, ref_late=13e-12, vctrl=0.38):
    ref = loop.REF_DELAY + ref_late + T * np.arange(3)
    time = np.arange(0.0, ref[2] + 0.5e-9, STEP)
    ring = np.where(time >= ring_on, VDD / 2 * (1 + np.sin(2 * np.pi * frequency * (time - ring_on) - np.pi / 2)), 0.0)
    columns = {
        "v(ref)": square(time, ref),
        "v(fb)": square(time, [first_fb]),
        PROBE: ring,
        "v(vctrl)": np.full_like(time, vctrl),
        "i(vdd)": np.full_like(time, -1e-3),
    }
    return loop.Run(Waves(time, columns), PROBE, "v(zero)", loop.REF_DELAY + T + 20e-12), ref


def test_align_point_known_answers():
    run, ref = align_waves()
    point = loop.align_point(run, VDD)
    assert point.vctrl == pytest.approx(0.38, abs=1e-12)
    assert point.frequency == pytest.approx(4.99e9, rel=1e-6)
    assert point.landing == pytest.approx(7.96e-9 - ref[2], abs=0.01e-12)
    assert point.ring_time == pytest.approx(7.96e-9 - 0.36e-9 - 0.25 / 4.99e9, abs=0.05e-12)


def test_align_point_without_an_fb_edge_after_the_release_fails():
    run, _ = align_waves(first_fb=3.0e-9)
    with pytest.raises(MeasureError, match="no fb edge after the divider release"):
        loop.align_point(run, VDD)


def aligned(vctrl, frequency, landing=-50e-12, ring_time=7.6e-9):
    return loop.AlignPoint(vctrl, frequency, landing, ring_time)


def test_shifted_landing_moves_the_edge_by_the_frequency_change():
    # 0.2 % faster over 7.6 ns of ring: the same ring edge comes 15.2 ps earlier
    point = aligned(0.38, 5.0e9)
    assert loop.shifted_landing(point, 5.01e9) == pytest.approx(-50e-12 - 15.2e-12, abs=1e-16)
    assert loop.shifted_landing(point, 4.99e9) == pytest.approx(-50e-12 + 15.2e-12, abs=1e-16)


@pytest.mark.parametrize("target, vctrl, share", [(5.0e9, 0.385, 1.0), (4.995e9, 0.3825, 0.5), (4.99e9, 0.38, 0.0),
                                                  (5.004e9, 0.387, 1.4)])
def test_top_lock_between_two_align_runs(target, vctrl, share):
    low = aligned(0.38, 4.99e9)
    high = aligned(0.385, 5.0e9, loop.shifted_landing(low, 5.0e9))
    found, kv, landing = loop.top_lock(low, high, target)
    assert found == pytest.approx(vctrl, abs=1e-9)
    assert kv == pytest.approx(2e9, rel=1e-9)
    assert landing == pytest.approx(low.landing + share * (high.landing - low.landing), abs=1e-16)


@pytest.mark.parametrize("target, nearer", [(4.992e9, "low"), (4.998e9, "high")])
def test_top_lock_after_a_ring_edge_crossed_the_release(target, nearer):
    # One run counted a ring cycle more before its first fb edge
    low = aligned(0.38, 4.99e9)
    high = aligned(0.385, 5.0e9, loop.shifted_landing(low, 5.0e9) + 1 / 5.0e9)
    _, _, landing = loop.top_lock(low, high, target)
    point = low if nearer == "low" else high
    assert landing == pytest.approx(loop.shifted_landing(point, target), abs=1e-16)


def test_top_lock_with_a_falling_frequency_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        loop.top_lock(aligned(0.38, 5.0e9), aligned(0.385, 4.99e9), 5.0e9)
    with pytest.raises(MeasureError):
        loop.top_lock(aligned(0.38, 5.0e9), aligned(0.38, 5.01e9), 5.0e9)


# lock band

@pytest.mark.parametrize("corner, n, band", [("tt", 16, 8), ("ss", 16, 1), ("ff", 12, 29), ("ff", 16, 22),
                                              ("tt", 12, 15), ("ss_cold", 16, 8)])
def test_band_guess(corner, n, band):
    assert loop.band_guess(corner, n) == band


@pytest.mark.parametrize("offset, band", [(0.08, 11), (-0.08, 5), (0.01, 9), (-0.01, 7)])
def test_next_band_jumps_toward_the_target(offset, band):
    # The window misses the target by offset on one side. The jump puts the
    # target near the middle of the next window, and is at least one code.
    target = 4e9
    if offset > 0:
        frequencies = target * (1 + offset) * np.array([1.0, 1.02, 1.04, 1.06, 1.08])
    else:
        frequencies = target * (1 + offset) * np.array([0.92, 0.94, 0.96, 0.98, 1.0])
    assert loop.next_band(8, frequencies, target) == band


def test_next_band_stays_inside_the_codes():
    assert loop.next_band(31, np.full(5, 5e9), 4e9) == 31
    assert loop.next_band(0, np.full(5, 3e9), 4e9) == 0


def test_matched_fit_meets_the_frequency_and_slope():
    fit = np.array([K3, 0.0, K1, F0])
    moved = loop.matched_fit(fit, 0.35, 0.40, 5.2e9, 1.3e9)
    assert np.polyval(moved, 0.05) == pytest.approx(5.2e9, rel=1e-12)
    assert np.polyval(np.polyder(moved), 0.05) == pytest.approx(1.3e9, rel=1e-12)
    assert moved[0] == K3 and moved[1] == 0.0


# steps, workers and CPU

def test_steps_start_finer_at_ff():
    assert loop.steps_for("ff") == ("2p", "1p")
    assert loop.steps_for("tt") == ("4p", "3p", "2p", "1p")
    assert loop.steps_for("ss") == ("4p", "3p", "2p", "1p")
    assert loop.steps_for("tt", loop.TOP_FIRST_STEP) == ("3p", "2p", "1p")
    assert loop.steps_for("ff", loop.TOP_FIRST_STEP) == ("2p", "1p")
    assert loop.steps_for("ss", loop.TOP_FIRST_STEP) == ("4p", "3p", "2p", "1p")


def test_workers_from_the_environment(monkeypatch):
    monkeypatch.setattr(loop.spicerun.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.delenv("LOOP_WORKERS", raising=False)
    assert loop.workers() == 3
    monkeypatch.setenv("LOOP_WORKERS", "2")
    assert loop.workers() == 2
    for text in ("0", "two", "-1", ""):
        monkeypatch.setenv("LOOP_WORKERS", text)
        with pytest.raises(ValueError):
            loop.workers()


def test_workers_capped_by_the_affinity(monkeypatch):
    monkeypatch.setattr(loop.spicerun.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.delenv("LOOP_WORKERS", raising=False)
    assert loop.workers() == 2

def test_read_stat_known_answer():
    line = "4242 (ngspice (x) y) R 4100 4242 4100 0 -1 4194304 1000 0 0 0 1234 56 0 0 20 0 1 0 99 0 0"
    assert loop.read_stat(line) == (4100, 1290)
    with pytest.raises(ValueError):
        loop.read_stat("4242 (ngspice) R 4100 4242")
    with pytest.raises(ValueError):
        loop.read_stat("garbage")


def test_run_name_of_a_command_line():
    assert loop.run_name(b"/usr/local/bin/ngspice\0-b\0settling.sp\0") == "settling"
    assert loop.run_name(b"ngspice\0-b\0early_retry1.sp\0") == "early_retry1"
    assert loop.run_name(b"python3\0-b\0x.sp\0") is None
    assert loop.run_name(b"ngspice\0-b\0") is None
    assert loop.run_name(b"") is None


def test_cpu_minutes_fold_retries_into_their_run():
    meter = loop.CpuMeter()
    meter.seconds = {("11", "early"): 60.0, ("12", "early_retry1"): 120.0, ("13", "settling"): 30.0}
    assert meter.minutes() == pytest.approx({"early": 3.0, "settling": 0.5})


# agreement figures put together

def settling_pair():
    """250 ps x 0.8^k from edge 2, under 5 ps from edge 20 (k = 18) on, and the model equal to it."""
    numbers = np.arange(2, 40)
    errors = 250e-12 * 0.8 ** np.arange(numbers.size)
    return (numbers, errors), (numbers.copy(), errors.copy())


def test_agreement_figures_known_answers(monkeypatch):
    # Settling: the model is 5 ps off at edge 3 (2 % of 250 ps), and stays at
    # 6 ps for two more edges, so it settles at edge 22 against 20. Early: the
    # model is 12 ps off at edge 4 (10 % of 120 ps).
    transistors, model = settling_pair()
    model[1][1] += 5e-12
    model[1][18:20] = 6e-12
    early_numbers = np.arange(2, 13)
    early_errors = -120e-12 * 0.5 ** np.arange(11)
    early_model = early_errors.copy()
    early_model[2] += 12e-12
    pairs = [(transistors, model), ((early_numbers, early_errors), (early_numbers, early_model))]
    origins = []

    def beside(run, corner, origin, cubic, *rest):
        origins.append(origin)
        return pairs[len(origins) - 1]

    monkeypatch.setattr(loop, "model_beside", beside)
    figures = loop.agreement_figures(None, None, CORNER, 16, 8, 9, None, FILTER, None, None, 70e-12)
    assert origins == [loop.REF_DELAY, loop.REF_DELAY + 70e-12]
    assert figures["agreement_settling_pct"] == pytest.approx(2.0)
    assert figures["agreement_settle_time_pct"] == pytest.approx(2 / 18 * 100)
    assert figures["agreement_transistor_pct"] == pytest.approx(10.0)


def test_agreement_figures_with_a_model_that_never_settles_fail(monkeypatch):
    transistors, model = settling_pair()
    model = (model[0], np.full(model[0].size, 20e-12))
    model[1][0] = transistors[1][0]
    monkeypatch.setattr(loop, "model_beside", lambda *args: (transistors, model))
    with pytest.raises(MeasureError, match="the model beside the settling run: never settled"):
        loop.agreement_figures(None, None, CORNER, 16, 8, 9, None, FILTER, None, None, 0.0)


def test_write_sequences(tmp_path):
    path = tmp_path / "agreement.csv"
    pairs = {"early": ((np.array([2, 3]), np.array([-120e-12, -60e-12])),
                       (np.array([1, 2, 3]), np.array([0.0, -120e-12, -80e-12]))),
             "settling": ((np.array([2, 3]), np.array([250e-12, 170e-12])),
                          (np.array([2]), np.array([250e-12])))}
    loop.write_sequences(path, pairs)
    assert path.read_text().splitlines() == [
        "run,edge,transistors_ps,model_ps",
        "early,2,-120.0000,-120.0000",
        "early,3,-60.0000,-80.0000",
        "settling,2,250.0000,250.0000",
        "settling,3,170.0000,",
    ]


def test_cpu_meter_reads_a_running_child(tmp_path):
    # A shell under the name ngspice, counting to a fixed number
    shell = tmp_path / "ngspice"
    os.symlink("/bin/sh", shell)
    with loop.CpuMeter(interval=0.02) as meter:
        subprocess.run([str(shell), "-c", "i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done", "busy.sp"], check=True)
    minutes = meter.minutes()
    assert set(minutes) == {"busy"}
    assert 0 < minutes["busy"] < 1


def test_a_run_that_ignored_its_initial_values_fails():
    waves, _ = loop_waves(IN_LOCK_ERRORS)
    loop.started(waves, {"v(vctrl)": 0.35}, "early")
    loop.started(waves, {"v(vctrl)": 0.34}, "early")
    with pytest.raises(SimulationError, match="early: v\\(vctrl\\) started at 0.35 V, not at the 0.19 V set"):
        loop.started(waves, {"v(vctrl)": 0.19}, "early")


def test_window_step_moves_toward_a_faster_band_when_the_top_needs_more_vctrl():
    levels = np.linspace(0.18, 0.52, 9)
    assert loop.window_step(0.5236, levels) == -1
    assert loop.window_step(0.17, levels) == 1
    assert loop.window_step(0.52, levels) == 0
    assert loop.window_step(0.18, levels) == 0
    assert loop.window_step(0.35, levels) == 0


# The chip top's ports as the decks drive them

def subckt_ports(path, name):
    """Ports of a subcircuit, its continuation lines joined and its parameters left out."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    fields = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        fields += line[1:].split()
    return [field for field in fields if "=" not in field]


TOP_ENABLES = {"en_bias": 1, "en_ring": 1, "en_cp": 1, "en_pfd": 1, "en_out": 1, "rstb": 1}


def test_top_ports_follow_the_subcircuit():
    ports = subckt_ports(os.path.join(os.path.dirname(__file__), "..", "spice", "quadclock.sp"), "quadclock")
    assert ports == ["vdd", "vss"] + decks.TOP_INPUTS + decks.TOP_OUTPUTS
    assert ports.index("icode4") + 1 == ports.index("icode3")
    assert ports.index("icode0") + 1 == ports.index("gear")


@pytest.mark.parametrize("icode, expected", [(9, [0, 1, 0, 0, 1]), (19, [1, 0, 0, 1, 1]), (31, [1] * 5)])
def test_static_codes_drive_five_pump_bits_in_the_normal_gear(icode, expected):
    codes = decks.static_codes(8, icode, 14, TOP_ENABLES)
    assert [codes[f"icode{bit}"] for bit in range(4, -1, -1)] == expected
    assert codes["gear"] == 0
    line = decks.top_instance(codes).splitlines()[0].split()
    assert line[line.index("icode4"):line.index("icode0") + 2] == ["icode4", "icode3", "icode2", "icode1", "icode0",
                                                                   "gear"]


def test_top_with_gear_undriven_fails():
    codes = decks.static_codes(8, 9, 14, TOP_ENABLES)
    del codes["gear"]
    with pytest.raises(SimulationError, match="gear"):
        decks.top_instance(codes)

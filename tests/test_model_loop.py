import math
import time

import numpy as np
import pytest

from model import ParameterError
from model.loop import Inputs, Loop
from model.oscillator import Oscillator
from model.parameters import Parameters
from model.runs import NeverSettled, cp_code, geared, lock_point, own_case, phase_step, relock, settle_time, standby

T = 3.2e-9
N = 14
F_LOCK = N / T
KV = 1.5e9
ICP = 100e-6
POINTS = [0.1 + 0.05 * k for k in range(11)]


def nominal(**changes):
    """9.5 kOhm, 4.7 pF, 0.115 pF, 100 uA at code 9, and band 8 at a constant 1.5 GHz/V locking at 0.35 V."""
    base = dict(corner="tt", vdd=0.7, temp=25.0, r=9.5e3, c1=4.7e-12, c2=0.115e-12, vctrl_points=POINTS,
                bands={8: [F_LOCK + KV * (v - 0.35) for v in POINTS]},
                cp_vctrl=[0.0, 0.7], cp_up={9: [ICP, ICP]}, cp_down={9: [ICP, ICP]})
    return Parameters(**(base | changes))


# Lock

def test_locks_from_a_250_ps_error():
    ref_times, errors = phase_step(nominal(), N, 8, 9, 0.35, 250e-12, 80)
    assert len(errors) == 80
    assert np.allclose(np.diff(ref_times), T)

    # The pump runs ahead of a late first edge, so it lands a little early
    assert 230e-12 < errors[0] < 250e-12
    assert 100e-9 <= settle_time(ref_times, errors) <= 200e-9
    assert np.max(np.abs(errors[-10:])) < 5e-12


def test_early_release_gives_as_many_edges():
    ref_times, errors = phase_step(nominal(), N, 8, 9, 0.35, -150e-12, 30)
    assert len(errors) == 30
    assert ref_times[0] == pytest.approx(2 * T)
    assert errors[0] == pytest.approx(-150e-12, abs=1e-15)


@pytest.mark.parametrize("error", [250e-12, -250e-12])
def test_first_vctrl_move_follows_the_error(error):
    # fb late raises vctrl and fb early lowers it, by a charge of I_cp times the first error
    loop = Loop(nominal(), N, band=8, icode=9, vctrl=0.35, ring_running=True)
    charge = loop.filter.charge
    release = T + error
    release_step, delay = int(release // T), release % T
    enable_step = release_step if delay < T / 2 else release_step + 1

    # A late first edge is answered in period 2, an early one in period 1
    errors = []
    for index in range(3 if error > 0 else 2):
        outputs = loop.step(Inputs(divider_release=index >= release_step, release_delay=delay,
                                   pfd_enable=index >= enable_step))
        errors += outputs.fb_errors
    assert len(errors) == 1
    assert np.sign(outputs.vctrl - 0.35) == np.sign(error)
    assert loop.filter.charge - charge == pytest.approx(ICP * errors[0], rel=1e-3)


def test_cubic_oscillator_gives_the_same_run():
    cubic = Oscillator.from_cubic([KV, F_LOCK], 0.35, band=8)
    _, from_table = phase_step(nominal(), N, 8, 9, 0.35, 250e-12, 20)
    _, from_cubic = phase_step(nominal(), N, 8, 9, 0.35, 250e-12, 20, oscillator=cubic)
    assert np.allclose(from_table, from_cubic, atol=1e-15)


def test_lock_detector_and_fb_count_through_a_lock():
    loop = Loop(nominal(), N, band=8, icode=9, vctrl=0.35, ring_running=True)
    loop.step(Inputs(divider_release=False, pfd_enable=False))
    loop.step(Inputs(release_delay=150e-12))
    wide, counts = [], []
    for _ in range(80):
        outputs = loop.step()
        wide.append(outputs.wide)
        counts.append(outputs.fb_count)
    assert wide[0] and not any(wide[-20:])
    assert counts == [1] * 80


# Divider, ring and counters

def test_first_edge_lands_where_first_edge_cycles_puts_it():
    params = nominal(first_edge_cycles={N: 0.5}, divider_delay=0.1e-9)
    loop = Loop(params, N, band=8, icode=9, vctrl=0.35, ring_running=True)
    inputs = dict(pfd_enable=False, en_cp=False)
    loop.step(Inputs(divider_release=False, **inputs))
    edges = []
    for _ in range(4):
        edges += loop.step(Inputs(**inputs)).fb_times
    first = T + 20e-12 + (N + 0.5) / F_LOCK + 0.1e-9
    assert edges[0] == pytest.approx(first, abs=1e-16)
    assert np.allclose(np.diff(edges), T, atol=1e-16)


def test_ring_starts_after_its_delay():
    loop = Loop(nominal(ring_start=2e-9), N, band=8, icode=9, vctrl=0.35)
    edges = loop.step(Inputs(pfd_enable=False, en_cp=False, release_delay=0.0)).fb_times
    edges += loop.step(Inputs(pfd_enable=False, en_cp=False)).fb_times
    assert edges[0] == pytest.approx(2e-9 + T, abs=1e-16)


@pytest.mark.parametrize("release, expected", [(False, {32 * N // 2}), (True, {206, 207})])
def test_ripple_counter_follows_the_divider(release, expected):
    # N = 13 at the ring's 4.375 GHz: 1/2 edge a ring cycle in reset, P/N = 6/13 running
    loop = Loop(nominal(), 13, band=8, icode=9, vctrl=0.35, ring_running=True)
    base = dict(pfd_enable=False, en_cp=False, divider_release=release)
    loop.step(Inputs(count_clear=True, **base))
    for _ in range(32):
        loop.step(Inputs(count_gate=True, **base))
    count = loop.step(Inputs(**base)).ripple_count
    assert count in expected
    assert loop.step(Inputs(**base)).ripple_count == count
    assert loop.step(Inputs(count_clear=True, **base)).ripple_count == 0


def test_droop_and_preset():
    loop = Loop(nominal(droop_rate=-1e3), N, band=8, icode=9, vctrl=0.35, ring_running=True)
    outputs = loop.step(Inputs(en_cp=False, divider_release=False, pfd_enable=False))
    assert outputs.vctrl == pytest.approx(0.35 - 1e3 * T, abs=1e-12)
    assert outputs.zero == pytest.approx(0.35 - 1e3 * T, abs=1e-12)
    outputs = loop.step(Inputs(en_cp=False, vctrl_preset=3, divider_release=False, pfd_enable=False))
    assert outputs.vctrl == outputs.zero == pytest.approx(0.69 * 0.7)


# Centring

def centring(**changes):
    # Band 8 locks at 0.45 V here, off the middle of the window
    return nominal(**(dict(bands={8: [F_LOCK + KV * (v - 0.45) for v in POINTS]},
                           vcentre_points=[0.0, 0.7], centring_table=[-0.15, 0.15], centring_gm=20e-6,
                           centring_c=20e-12, centring_current=1e-6, vcentre_low=0.05, vcentre_high=0.65,
                           monitor_low=0.1, monitor_high=0.4) | changes))


def run_centring(params, hold, periods=2500):
    loop = Loop(params, N, band=8, icode=9, vctrl=0.45, ring_running=True)
    loop.step(Inputs(divider_release=False, pfd_enable=False, centre_en=False))
    first = loop.step(Inputs(centre_hold=hold))
    for _ in range(periods):
        outputs = loop.step(Inputs(centre_hold=hold))
    return first, outputs


def test_centring_brings_vctrl_back_to_mid_supply():
    first, outputs = run_centring(centring(), hold=False)
    assert not first.monitor_high and not first.monitor_low
    assert outputs.vctrl == pytest.approx(0.35, abs=2e-3)

    # vcentre made up 0.1 V of vctrl at 1.5 GHz/V through 0.3 / 0.7 of relative change a volt
    assert outputs.vcentre == pytest.approx(0.35 + 0.1 * KV / (F_LOCK * 0.3 / 0.7), abs=5e-3)
    assert outputs.monitor_high and not outputs.monitor_low
    assert max(abs(error) for error in outputs.fb_errors) < 5e-12


def test_centring_held_leaves_vctrl_alone():
    _, outputs = run_centring(centring(), hold=True, periods=300)
    assert outputs.vctrl == pytest.approx(0.45, abs=2e-3)
    assert outputs.vcentre == pytest.approx(0.35)


# Runs

def test_relock_from_half_a_nanosecond():
    ref_times, errors, settle = relock(nominal(), N, 8, 9, 0.35, 0.5e-9, 2e-3, cycles=100)
    assert errors[0] == pytest.approx(0.5e-9, abs=1e-15)
    assert ref_times[0] == pytest.approx(round(ref_times[0] / T) * T, abs=1e-18)
    assert 100e-9 <= settle <= 200e-9
    assert settle == settle_time(ref_times, errors)


@pytest.mark.parametrize("error", [0.3e-9, -0.3e-9])
def test_relock_places_an_early_or_late_first_edge(error):
    _, errors, settle = relock(nominal(), N, 8, 9, 0.35, error, 0.0, cycles=20)
    assert errors[0] == pytest.approx(error, abs=1e-15)
    assert np.sign(errors[3]) == np.sign(error) and abs(errors[3]) < abs(error)
    assert settle == -1


def test_lock_point_and_cp_code():
    params = nominal()
    assert lock_point(params, 8, N) == pytest.approx(0.35, abs=1e-9)
    assert lock_point(params, 8, 15) == pytest.approx(0.35 + F_LOCK / N / KV, abs=1e-9)
    with pytest.raises(ParameterError):
        lock_point(params, 8, 12)
    assert cp_code(1.5e9, 14) == 9
    assert cp_code(3.0e9, 14) == 4
    assert cp_code(0.84e9, 16) == 15
    assert cp_code(20e9, 12) == 0


@pytest.mark.parametrize("kv", [0.0, -1.5e9, float("nan")])
def test_cp_code_refuses_a_bad_kv(kv):
    with pytest.raises(ValueError):
        cp_code(kv, 14)


@pytest.mark.parametrize("late_dip", [False, True])
def test_settle_time_takes_the_first_lasting_entry(late_dip):
    # A short dip under 5 ps before the lasting one, placed either side of a 12 ps swing
    errors = [50e-12, 3e-12, 12e-12, 4e-12, 2e-12] + [1e-12] * 10
    if late_dip:
        errors = [50e-12, 12e-12, 3e-12, 7e-12, 4e-12] + [1e-12] * 10
    times = np.arange(len(errors)) * T
    assert settle_time(times, errors) == pytest.approx(times[3 if not late_dip else 4])
    with pytest.raises(NeverSettled):
        settle_time(times[:12], errors[:12])


# Garbled parameters

@pytest.mark.parametrize("changes", [
    dict(r=float("nan")),
    dict(bands={}),
    dict(bands={8: []}),
    dict(cp_up={}),
    dict(lock_window=float("nan")),
    dict(monitor_low=0.5, monitor_high=0.2),
    dict(f_ref=0.0),
    dict(vdd=float("inf")),
    dict(first_edge_cycles={N: float("nan")}),
    dict(divider_delay=0.1e-9, pfd_skew=-0.2e-9),
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ParameterError):
        Loop(nominal(**changes), N, band=8)


def test_unmeasured_band_fails_with_one_band_measured():
    with pytest.raises(ParameterError):
        Loop(nominal(), N, band=9)


@pytest.mark.parametrize("inputs", [Inputs(vctrl_preset=4), Inputs(icode=32), Inputs(band=40),
                                    Inputs(release_delay=float("nan"))])
def test_garbled_inputs_fail(inputs):
    loop = Loop(nominal(), N, band=8, ring_running=True)
    with pytest.raises(ParameterError):
        loop.step(inputs)


# Cost

def test_a_locked_step_costs_well_under_a_millisecond():
    loop = Loop(nominal(), N, band=8, icode=9, vctrl=0.35, ring_running=True)
    for _ in range(50):
        loop.step()
    started = time.process_time()
    for _ in range(500):
        loop.step()
    per_step = (time.process_time() - started) / 500
    print(f"loop step: {per_step * 1e6:.0f} us of CPU")
    assert per_step < 1e-3
    assert math.isfinite(loop.filter.vctrl)


# Fast gear

def test_gear_switch_leaves_vctrl_where_it_is():
    loop = Loop(nominal(), N, band=8, icode=9, vctrl=0.35, ring_running=True)
    loop.step(Inputs(divider_release=False, pfd_enable=False, gear=True))
    assert loop.filter.r == pytest.approx(9.5e3 * 0.625)
    assert loop.filter.vctrl == pytest.approx(0.35, abs=1e-12)
    before = loop.filter.charge
    loop.step(Inputs(divider_release=False, pfd_enable=False, gear=False))
    assert loop.filter.r == pytest.approx(9.5e3)
    assert loop.filter.charge == pytest.approx(before)


def test_gear_switch_injects_its_charge_as_it_opens():
    params = nominal(gear_injection=-0.5e-15)
    loop = Loop(params, N, band=8, icode=9, vctrl=0.35, ring_running=True)
    loop.step(Inputs(divider_release=False, pfd_enable=False, gear=True))
    charge = loop.filter.charge
    loop.step(Inputs(divider_release=False, pfd_enable=False, gear=False))
    assert loop.filter.charge - charge == pytest.approx(-0.5e-15)


def test_gear_shortens_relock():
    params = nominal(cp_up={9: [ICP, ICP], 19: [2 * ICP, 2 * ICP]}, cp_down={9: [ICP, ICP], 19: [2 * ICP, 2 * ICP]})
    normal = relock(params, N, 8, 9, 0.35, 0.5e-9, 0.0)[2]
    geared = relock(params, N, 8, 9, 0.35, 0.5e-9, 0.0, gear_cycles=48)[2]
    short = relock(params, N, 8, 9, 0.35, 0.5e-9, 0.0, gear_cycles=4)[2]
    assert 0 < geared < 0.8 * normal
    assert short > geared


def test_gear_is_held_from_the_release():
    seen = []
    inputs = geared(lambda index: Inputs(), 3, 9, 2, 0.7, 25.0)
    for index in range(7):
        item = inputs(index)
        seen.append((item.gear, item.icode))
    assert seen == [(False, 9)] * 3 + [(True, 19)] * 2 + [(False, 9)] * 2
    assert inputs(0).vdd == 0.7 and inputs(0).temp == 25.0


# Standby with refreshes

def test_standby_droop_moves_vcentre_and_refreshes_follow_it():
    params = nominal(droop_rate=-100.0, vcentre_droop_rate=-50.0, vcentre_points=[0.0, 0.35, 0.7],
                     centring_table=[-0.2, 0.0, 0.2], centring_gm=0.5e-6, centring_current=50e-9,
                     centring_c=5e-12)
    state = standby(params, N, 8, 9, 0.35, 0.35, 10e-6, 105e-6, gear_cycles=48)
    assert state["refreshes"] == 10
    # 0.5 mV a period down on vcentre, the refreshes pushing it back only in part
    assert 0.5e-3 < state["vcentre_shift"] < 5e-3
    assert state["vcentre"] < 0.35
    assert state["worst_error"] < 5e-12


def test_standby_without_droop_stays_put():
    state = standby(nominal(), N, 8, 9, 0.35, 0.35, 10e-6, 50e-6)
    assert state["vctrl"] == pytest.approx(0.35, abs=1e-4)
    assert state["vcentre_shift"] == 0.0


# A case from another bench's start

def test_own_case_starts_off_its_own_lock_point():
    params = nominal(bands={8: [F_LOCK + KV * (v - 0.30) for v in POINTS]})
    ref_times, errors = own_case(params, N, 8, 9, 0.01, 60e-12, 30)
    _, direct = phase_step(params, N, 8, 9, 0.31, 0.0, 30)
    assert errors[0] == pytest.approx(60e-12, abs=0.02e-12)
    assert len(errors) == 30
    # The same start 10 mV above the lock point, so the error runs the same way
    assert np.sign(np.mean(errors[5:15])) == np.sign(np.mean(direct[5:15])) or abs(np.mean(direct[5:15])) < 1e-12


@pytest.mark.parametrize("rising", [True, False])
def test_lock_point_takes_the_crossing_nearest_mid_supply(rising):
    # A fit that folds back crosses N f_ref again near the rail
    slope = KV if rising else -KV
    points = [0.0, 0.05, 0.2, 0.35, 0.5, 0.65, 0.7]
    values = [F_LOCK + slope * (v - 0.35) for v in points]
    values[0] = values[-1] = F_LOCK
    params = nominal(vctrl_points=points, bands={8: values})
    oscillator = Oscillator.from_params(params)
    vctrl = lock_point(params, 8, N, oscillator=oscillator)
    assert abs(vctrl - 0.35) < 0.05
    assert oscillator.frequency(8, vctrl) == pytest.approx(F_LOCK, rel=1e-9)

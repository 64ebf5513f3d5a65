import dataclasses
import math

import numpy as np
import pytest

from model import ParameterError
from model.centring import Centring
from model.charge_pump import ChargePump, gear_code, nominal_current
from model.divider import Divider, split
from model.loop_filter import LoopFilter
from model.oscillator import Oscillator
from model.parameters import Parameters
from model.pfd import PhaseFrequencyDetector, range_radians

R, C1, C2 = 9.5e3, 4.7e-12, 0.115e-12
POINTS = [0.1 + 0.05 * k for k in range(11)]


def parameters(**changes):
    base = dict(corner="tt", vdd=0.7, temp=25.0, r=R, c1=C1, c2=C2, vctrl_points=POINTS,
                bands={4: [4.0e9 + 1.5e9 * (v - 0.35) for v in POINTS], 12: [3.5e9 + 1.2e9 * (v - 0.35) for v in POINTS]},
                cp_vctrl=[0.0, 0.35, 0.7], cp_up={9: [100e-6, 100e-6, 40e-6]}, cp_down={9: [30e-6, 100e-6, 100e-6]})
    return Parameters(**(base | changes))


# Loop filter

def integrate(v, z, current, duration, steps=200000):
    """RK4 on C2 dv/dt = I - (v - z)/R, C1 dz/dt = (v - z)/R."""
    dt = duration / steps

    def slope(v, z):
        flow = (v - z) / R
        return (current - flow) / C2, flow / C1

    for _ in range(steps):
        k1 = slope(v, z)
        k2 = slope(v + 0.5 * dt * k1[0], z + 0.5 * dt * k1[1])
        k3 = slope(v + 0.5 * dt * k2[0], z + 0.5 * dt * k2[1])
        k4 = slope(v + dt * k3[0], z + dt * k3[1])
        v += dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        z += dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    return v, z


@pytest.mark.parametrize("current, duration", [(100e-6, 40e-12), (-60e-6, 300e-12), (0.0, 20e-12)])
def test_filter_matches_numerical_integration(current, duration):
    start_v, start_z = 0.42, 0.31
    loop_filter = LoopFilter(R, C1, C2, start_v, start_z)
    loop_filter.advance(current, duration)
    v, z = integrate(start_v, start_z, current, duration)
    assert loop_filter.vctrl == pytest.approx(v, abs=1e-9)
    assert loop_filter.zero == pytest.approx(z, abs=1e-9)


def test_filter_conserves_charge():
    loop_filter = LoopFilter(R, C1, C2, 0.35, 0.30)
    before = loop_filter.charge
    loop_filter.advance(80e-6, 40e-9)
    assert loop_filter.charge - before == pytest.approx(80e-6 * 40e-9, rel=1e-12)

    # After many tau, vctrl sits I R C1/(C1 + C2) above the zero node
    assert loop_filter.vctrl - loop_filter.zero == pytest.approx(80e-6 * R * C1 / (C1 + C2), rel=1e-9)


def test_filter_path_matches_advance():
    loop_filter = LoopFilter(R, C1, C2, 0.4, 0.33)
    a, b, c = loop_filter.path(-70e-6, droop=2e3)
    loop_filter.advance(-70e-6, 5e-12, droop=2e3)
    assert loop_filter.vctrl == pytest.approx(a + b * 5e-12 + c * math.exp(-5e-12 / loop_filter.tau), abs=1e-12)


def test_filter_preset_and_droop():
    loop_filter = LoopFilter(R, C1, C2, 0.2, 0.5)
    loop_filter.preset(0.217)
    assert loop_filter.vctrl == loop_filter.zero == 0.217
    loop_filter.advance(0.0, 1e-6, droop=-1e3)
    assert loop_filter.vctrl == pytest.approx(0.217 - 1e-3, abs=1e-12)
    assert loop_filter.zero == pytest.approx(0.217 - 1e-3, abs=1e-12)


@pytest.mark.parametrize("name", ["r", "c1", "c2"])
@pytest.mark.parametrize("value", [float("nan"), 0.0, -1.0, None])
def test_filter_refuses_garbled_values(name, value):
    values = dict(r=R, c1=C1, c2=C2) | {name: value}
    with pytest.raises(ParameterError):
        LoopFilter(**values)


# Charge pump

def test_pump_interpolates_in_vctrl():
    pump = ChargePump(parameters())
    assert pump.up_current(9, 0.525) == pytest.approx(70e-6)
    assert pump.down_current(9, 0.175) == pytest.approx(65e-6)
    assert pump.up_current(9, 0.9) == pytest.approx(40e-6)
    assert pump.current(9, 0.35, True, True) == pytest.approx(0.0)
    assert pump.current(9, 0.525, True, False) == pytest.approx(70e-6)
    assert pump.current(9, 0.525, False, True) == pytest.approx(-100e-6)


def test_pump_is_off_without_enable_or_bias():
    pump = ChargePump(parameters())
    assert pump.current(9, 0.35, True, False, enabled=False) == 0.0
    assert pump.current(9, 0.35, True, False, bias=False) == 0.0


@pytest.mark.parametrize("code, nearest", [(5, 3), (9, 11), (7, 3), (0, 3), (15, 11)])
def test_pump_scales_the_nearest_measured_code(code, nearest):
    # Codes 3 and 11 measured with unequal currents, so a wrong pick shows on either side
    params = parameters(cp_up={3: [40e-6] * 3, 11: [125e-6] * 3}, cp_down={3: [41e-6] * 3, 11: [118e-6] * 3})
    pump = ChargePump(params)
    measured = {3: 40e-6, 11: 125e-6}[nearest]
    assert pump.up_current(code, 0.3) == pytest.approx(measured * (code + 1) / (nearest + 1))
    assert nominal_current(code) == pytest.approx(10e-6 * (code + 1))


@pytest.mark.parametrize("changes", [
    dict(cp_vctrl=[]),
    dict(cp_up={}),
    dict(cp_up={9: [100e-6, float("nan"), 40e-6]}),
    dict(cp_down={9: [100e-6, 40e-6]}),
    dict(cp_down={32: [1e-6] * 3}),
    dict(cp_up={9: [100e-6, -1e-6, 40e-6]}),
    dict(cp_vctrl=[0.0, 0.35, 0.35]),
])
def test_pump_refuses_garbled_tables(changes):
    with pytest.raises(ParameterError):
        ChargePump(parameters(**changes))


# PFD

def locked_pfd():
    pfd = PhaseFrequencyDetector(40e-12)
    pfd.set_enabled(0.0, True)
    return pfd


def test_pfd_loses_an_edge_inside_its_reset():
    pfd = locked_pfd()
    pfd.reference_edge(0.0)
    pfd.feedback_edge(10e-12)
    assert pfd.next_event() == pytest.approx(50e-12)
    pfd.reset(50e-12)

    # A second reference edge inside the reset pulse is lost
    pfd = locked_pfd()
    pfd.reference_edge(0.0)
    pfd.feedback_edge(10e-12)
    pfd.reference_edge(30e-12)
    pfd.reset(pfd.next_event())
    assert not pfd.up and pfd.lost == 1

    # Just after the reset it sets UP again
    pfd.reference_edge(51e-12)
    assert pfd.up and pfd.lost == 1


def test_pfd_range():
    assert range_radians(40e-12, 312.5e6) == pytest.approx(2 * math.pi * (1 - 0.0125))


def test_pfd_disabled_ignores_edges():
    pfd = PhaseFrequencyDetector(40e-12)
    pfd.reference_edge(0.0)
    pfd.feedback_edge(5e-12)
    assert not pfd.up and not pfd.down
    pfd.set_enabled(1e-9, True)
    pfd.reference_edge(2e-9)
    pfd.set_enabled(2.1e-9, False)
    assert not pfd.up
    up, _, widest = pfd.take_period(3.2e-9)
    assert up == [(2e-9, 2.1e-9)] and widest == pytest.approx(0.1e-9)


@pytest.mark.parametrize("fb_late", [True, False])
def test_pfd_difference_width_either_order(fb_late):
    # ref first (fb late) and fb first (fb early) give the same 30 ps difference
    pfd = locked_pfd()
    edges = [pfd.reference_edge, pfd.feedback_edge]
    if not fb_late:
        edges.reverse()
    edges[0](1e-9)
    edges[1](1e-9 + 30e-12)
    pfd.reset(pfd.next_event())
    up, down, widest = pfd.take_period(3.2e-9)
    assert widest == pytest.approx(30e-12)
    assert up[0][1] == down[0][1] == pytest.approx(1e-9 + 30e-12 + 40e-12)


@pytest.mark.parametrize("late, early", [(12e-12, 31e-12), (31e-12, 12e-12)])
def test_pfd_reports_the_widest_pulse(late, early):
    pfd = locked_pfd()
    pfd.reference_edge(0.0)
    pfd.feedback_edge(late)
    pfd.reset(pfd.next_event())
    pfd.feedback_edge(1e-9)
    pfd.reference_edge(1e-9 + early)
    pfd.reset(pfd.next_event())
    _, _, widest = pfd.take_period(3.2e-9)
    assert widest == pytest.approx(31e-12)


def test_pfd_refuses_garbled_reset():
    with pytest.raises(ParameterError):
        PhaseFrequencyDetector(float("nan"))


# Oscillator

def test_oscillator_fits_a_cubic_exactly():
    cubic = [2e9, -1e9, 1.4e9, 4.2e9]
    params = parameters(bands={6: list(np.polyval(cubic, np.array(POINTS) - 0.35))})
    oscillator = Oscillator.from_params(params)
    for vctrl in (0.13, 0.35, 0.58):
        assert oscillator.frequency(6, vctrl) == pytest.approx(np.polyval(cubic, vctrl - 0.35), rel=1e-9)
    assert oscillator.kv(6, 0.35) == pytest.approx(1.4e9, rel=1e-6)


def test_oscillator_extends_linearly_and_never_below_zero():
    oscillator = Oscillator.from_params(parameters())
    slope = 1.5e9
    assert oscillator.frequency(4, 0.7) == pytest.approx(4.0e9 + slope * 0.35, rel=1e-9)
    assert oscillator.frequency(4, -5.0) == 0.0


@pytest.mark.parametrize("band, lower, upper", [(8, 4, 12), (0, 4, 12), (20, 4, 12)])
def test_oscillator_period_is_linear_in_band(band, lower, upper):
    oscillator = Oscillator.from_params(parameters())
    vctrl = 0.3
    f_lower, f_upper = oscillator.frequency(lower, vctrl), oscillator.frequency(upper, vctrl)
    weight = (band - lower) / (upper - lower)
    expected = 1 / ((1 - weight) / f_lower + weight / f_upper)
    assert oscillator.frequency(band, vctrl) == pytest.approx(expected, rel=1e-12)


def test_oscillator_centring_and_drift():
    params = parameters(vcentre_points=[0.0, 0.35, 0.7], centring_table=[-0.15, 0.0, 0.2],
                        drift_supply=0.3, drift_temp=-4e-4)
    oscillator = Oscillator.from_params(params)
    base = oscillator.frequency(4, 0.35)
    assert base == pytest.approx(4.0e9)
    assert oscillator.frequency(4, 0.35, vcentre=0.525) == pytest.approx(4.0e9 * 1.1)
    assert oscillator.frequency(4, 0.35, vcentre=0.35, vdd=0.735, temp=125.0) == pytest.approx(
        4.0e9 * (1 + 0.3 * 0.035 - 4e-4 * 100))


def test_oscillator_from_cubic():
    oscillator = Oscillator.from_cubic([1e9, 0.5e9, 1.6e9, 5e9], 0.33, band=3)
    x = 0.41 - 0.33
    assert oscillator.frequency(3, 0.41) == pytest.approx(((1e9 * x + 0.5e9) * x + 1.6e9) * x + 5e9)
    with pytest.raises(ParameterError):
        oscillator.frequency(4, 0.41)


@pytest.mark.parametrize("changes", [
    dict(bands={}),
    dict(bands={4: [4e9] * 10}),
    dict(bands={4: [4e9] * 10 + [float("nan")]}),
    dict(bands={4: [0.0] * 11}),
    dict(bands={32: [4e9] * 11}),
    dict(vctrl_points=POINTS[::-1]),
    dict(centring_table=[0.1, 0.2], vcentre_points=[0.3]),
])
def test_oscillator_refuses_garbled_tables(changes):
    with pytest.raises(ParameterError):
        Oscillator.from_params(parameters(**changes))


def test_oscillator_with_one_band_knows_no_other():
    oscillator = Oscillator.from_params(parameters(bands={4: [4e9] * 11}))
    assert oscillator.frequency(4, 0.3) == pytest.approx(4e9)
    with pytest.raises(ParameterError):
        oscillator.frequency(5, 0.3)


# Centring

def centring_parameters(**changes):
    return parameters(**(dict(centring_gm=20e-6, centring_c=20e-12, centring_current=1e-6,
                              vcentre_low=0.1, vcentre_high=0.6) | changes))


def test_centring_rate_and_limit():
    centring = Centring(centring_parameters())
    assert centring.vcentre == pytest.approx(0.35)

    # Small signal: gm x / C
    centring.step(0.351, 1e-9, 0.7)
    assert centring.vcentre == pytest.approx(0.35 + 20e-6 * 1e-3 * 1e-9 / 20e-12, rel=1e-4)

    # Large signal: imax / C, downward
    centring.step(0.0, 1e-9, 0.7)
    assert centring.vcentre == pytest.approx(0.35 + 1e-6 - 1e-6 * 1e-9 / 20e-12, rel=1e-6)

    for _ in range(200):
        centring.step(0.7, 1e-6, 0.7)
    assert centring.vcentre == 0.6


def test_centring_hold_enable_and_preset():
    centring = Centring(centring_parameters(), vcentre=0.2)
    centring.step(0.6, 1e-6, 0.7, hold=True)
    centring.step(0.6, 1e-6, 0.7, enabled=False)
    assert centring.vcentre == 0.2
    centring.step(0.6, 1e-6, 0.7, preset=True)
    assert centring.vcentre == pytest.approx(0.35)


def preset_parameters(tau=100e-9, level=0.345, **changes):
    """An exponential preset path toward level from either rail, sampled every 10 ns over 2 us."""
    times = np.arange(0.0, 2e-6, 10e-9)
    fall = np.exp(-times / tau)
    return centring_parameters(preset_times=list(times), preset_from_low=list(level * (1 - fall)),
                               preset_from_high=list(level + (0.7 - level) * fall), **changes)


@pytest.mark.parametrize("start, level", [(0.0, 0.0), (0.7, 0.7), (0.6125, 0.6125)])
def test_preset_follows_the_path_from_where_vcentre_starts(start, level):
    centring = Centring(preset_parameters(), vcentre=start)
    for _ in range(100):
        centring.step(0.35, 3.2e-9, 0.7, hold=True, preset=True)
    target = 0.345 + (level - 0.345) * math.exp(-320e-9 / 100e-9)
    assert centring.vcentre == pytest.approx(target, abs=2e-4)


def test_preset_from_above_and_below_end_on_the_measured_level_not_vdd_half():
    for start in (0.0, 0.7):
        centring = Centring(preset_parameters(), vcentre=start)
        centring.step(0.35, 3e-6, 0.7, preset=True)
        assert centring.vcentre == pytest.approx(0.345)


def test_preset_path_scales_with_the_supply():
    centring = Centring(preset_parameters(), vcentre=0.735)
    centring.step(0.35, 3e-6, 0.735, preset=True)
    assert centring.vcentre == pytest.approx(0.345 * 1.05)


@pytest.mark.parametrize("changes", [dict(preset_times=[0.0, 1e-9]), dict(preset_from_low=[0.0] * 199 + [float("nan")]),
                                     dict(preset_from_high=list(np.linspace(0.3, 0.7, 200)))])
def test_garbled_preset_path_fails(changes):
    with pytest.raises(ParameterError):
        Centring(dataclasses.replace(preset_parameters(), **changes))


@pytest.mark.parametrize("changes", [dict(centring_gm=float("nan")), dict(centring_c=0.0),
                                     dict(centring_current=-1e-6), dict(vcentre_low=0.6, vcentre_high=0.1)])
def test_centring_refuses_garbled_values(changes):
    with pytest.raises(ParameterError):
        Centring(centring_parameters(**changes))


# Divider

@pytest.mark.parametrize("n, p, s", [(12, 6, 0), (13, 6, 1), (14, 7, 0), (15, 7, 1), (16, 8, 0)])
def test_divider_split(n, p, s):
    assert split(n) == (p, s)
    assert 2 * p + s == n


@pytest.mark.parametrize("n", [11, 17, 14.0, None])
def test_divider_refuses_other_ratios(n):
    with pytest.raises(ParameterError):
        split(n)


def test_divider_targets():
    divider = Divider(parameters(first_edge_cycles={13: 0.4}, divider_delay=0.2e-9), 13)
    assert divider.prescaler_rate() == 0.5
    divider.release(100.25)
    assert divider.target == pytest.approx(100.25 + 13.4)
    assert divider.prescaler_rate() == pytest.approx(6 / 13)
    divider.crossed()
    assert divider.target == pytest.approx(100.25 + 26.4)
    divider.hold()
    assert divider.target == math.inf


# Fast gear and the surface

@pytest.mark.parametrize("code, doubled", [(0, 1), (7, 15), (9, 19), (15, 31), (16, 31), (31, 31)])
def test_gear_doubles_the_pump_up_to_code_31(code, doubled):
    assert gear_code(code) == doubled


def test_gear_code_scales_from_the_nearest_measured_code():
    pump = ChargePump(parameters())
    assert pump.up_current(19, 0.35) == pytest.approx(2 * pump.up_current(9, 0.35))
    with pytest.raises(ParameterError):
        gear_code(32)


def test_gear_switch_keeps_the_charge_and_moves_the_time_constant():
    loop_filter = LoopFilter(R, C1, C2, vctrl=0.36, zero=0.34)
    charge = loop_filter.charge
    loop_filter.set_resistance(R * 0.625)
    assert (loop_filter.vctrl, loop_filter.zero) == (0.36, 0.34)
    assert loop_filter.charge == charge
    assert loop_filter.tau == pytest.approx(0.625 * R * C1 * C2 / (C1 + C2))


def test_switch_injection_lands_on_c2():
    loop_filter = LoopFilter(R, C1, C2, vctrl=0.35)
    loop_filter.inject(-1.15e-15)
    assert loop_filter.vctrl == pytest.approx(0.35 - 0.01)
    assert loop_filter.zero == 0.35


def surface_parameters():
    # K_v falls by a fifth half-way up vcentre and rises by a tenth half-way down
    def row(middle, kv):
        return [(middle + kv * (v - 0.35)) / (4.0e9 + 1.5e9 * (v - 0.35)) - 1 for v in POINTS]

    return parameters(vcentre_points=[0.175, 0.35, 0.525], centring_table=[-0.1, 0.0, 0.1],
                      centring_surface=[row(3.6e9, 1.65e9), [0.0] * len(POINTS), row(4.4e9, 1.2e9)])


def test_surface_is_the_table_at_mid_window_and_moves_kv():
    oscillator = Oscillator.from_params(surface_parameters())
    assert oscillator.frequency(4, 0.35, vcentre=0.525) == pytest.approx(4.0e9 * 1.1)
    assert oscillator.frequency(4, 0.35, vcentre=0.175) == pytest.approx(4.0e9 * 0.9)
    high, middle = oscillator.kv(4, 0.35, vcentre=0.525), oscillator.kv(4, 0.35)
    assert middle == pytest.approx(1.5e9, rel=1e-3)
    assert high == pytest.approx(0.8 * 1.5e9, rel=0.01)
    assert oscillator.kv(4, 0.35, vcentre=0.175) == pytest.approx(1.1 * 1.5e9, rel=0.01)


def test_surface_is_linear_between_its_rows():
    oscillator = Oscillator.from_params(surface_parameters())
    for vctrl in (0.2, 0.47):
        expected = (oscillator.centring(0.35, vctrl) + oscillator.centring(0.525, vctrl)) / 2
        assert oscillator.centring(0.4375, vctrl) == pytest.approx(expected)


@pytest.mark.parametrize("surface", [
    [[0.0] * 11, [0.0] * 11],
    [[0.0] * 11, [0.0] * 10, [0.0] * 11],
    [[0.0] * 11, [0.0] * 11, [-1.0] * 11],
    [[0.0] * 11, [0.0] * 11, [float("nan")] * 11],
])
def test_garbled_surface_fails(surface):
    params = parameters(vcentre_points=[0.175, 0.35, 0.525], centring_table=[-0.1, 0.0, 0.1],
                        centring_surface=surface)
    with pytest.raises(ParameterError):
        Oscillator.from_params(params)


@pytest.mark.parametrize("rate", [-150.0, 150.0])
def test_centring_droops_only_with_the_ota_off(rate):
    centring = Centring(centring_parameters(vcentre_droop_rate=rate), vcentre=0.35)
    centring.step(0.35, 1e-6, 0.7, hold=True)
    assert centring.vcentre == 0.35
    centring.step(0.35, 2e-6, 0.7, enabled=False)
    assert centring.vcentre == pytest.approx(0.35 + rate * 2e-6)
    centring.step(0.35, 1.0, 0.7, enabled=False)
    assert centring.vcentre == (0.7 if rate > 0 else 0.0)


@pytest.mark.parametrize("gap, fails", [(0.5e-3, False), (2e-3, True)])
def test_preset_paths_may_end_a_hair_apart(gap, fails):
    params = preset_parameters()
    params.preset_from_low = [value + gap for value in params.preset_from_low]
    if fails:
        with pytest.raises(ParameterError):
            Centring(params)
    else:
        Centring(params, vcentre=0.0).step(0.35, 3e-6, 0.7, preset=True)

import math

import numpy as np
import pytest

from model import ParameterError
from model import noise

F = np.logspace(3, 9, 301)
NOMINAL = dict(icp=80e-6, kv=1.5e9, n=14, r=9.5e3, c1=4.7e-12, c2=0.115e-12, f_ref=312.5e6, divider_delay=50e-12)


# Integration

def test_flat_spectrum_integrates_to_its_level_times_the_band():
    assert noise.integrate(F, np.full(F.size, 3e-12)) == pytest.approx(3e-12 * 99e6, rel=1e-9)


def test_one_over_f_squared_integrates_exactly():
    level = 1e-3
    expected = level * (1 / 1e6 - 1 / 100e6)
    assert noise.integrate(F, level / F ** 2) == pytest.approx(expected, rel=1e-9)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(ParameterError):
        noise.integrate(F[F < 50e6], np.ones(np.sum(F < 50e6)))


def test_negative_or_nan_density_fails():
    bad = np.ones(F.size)
    bad[10] = -1
    with pytest.raises(ParameterError):
        noise.integrate(F, bad)
    bad[10] = np.nan
    with pytest.raises(ParameterError):
        noise.integrate(F, bad)


def test_jitter_from_variance():
    assert noise.jitter_seconds(1e-4, 5e9) == pytest.approx(0.01 / (2 * math.pi * 5e9))


# Ring

X = np.arange(32) / 32
FIRST_HALF = (X < 0.5).astype(float)


def one_device(white=0.0, flicker=0.0, shared=False):
    return {"d": (np.broadcast_to(np.asarray(white, dtype=float), (32, F.size)),
                  np.broadcast_to(np.asarray(flicker, dtype=float), (32, F.size)), shared)}


def test_white_current_through_a_sine_sensitivity_gives_the_textbook_phase_noise():
    h0, s_white = 4e13, 2e-23
    h = h0 * np.sin(2 * np.pi * X)
    result = noise.device_phase_noise(F, X, h, np.full((32, F.size), s_white), 0.0)
    expected = h0 ** 2 / 2 * s_white / (2 * np.pi * F) ** 2
    assert result == pytest.approx(expected, rel=1e-9)
    assert result[0] / result[-1] == pytest.approx((F[-1] / F[0]) ** 2)


def test_flicker_converts_through_the_dc_part_only():
    flicker = np.tile(1e-17 / F, (32, 1))
    odd = noise.device_phase_noise(F, X, 4e13 * np.sin(2 * np.pi * X), 0.0, flicker)
    assert np.max(odd) < 1e-20 * np.max(noise.device_phase_noise(F, X, np.full(32, 4e13), 0.0, flicker))
    flat = noise.device_phase_noise(F, X, np.full(32, 3e12), 0.0, flicker)
    assert flat == pytest.approx(3e12 ** 2 * 1e-17 / F / (2 * np.pi * F) ** 2, rel=1e-9)


def test_shared_flicker_is_four_times_one_side_and_a_lone_device_two():
    h = np.full(32, 3e12)
    flicker = np.tile(1e-17 / F, (32, 1)) * FIRST_HALF[:, None]
    single = noise.device_phase_noise(F, X, h, 0.0, flicker)
    lone = noise.ring_phase_noise(F, X, h, one_device(flicker=flicker), 1)
    shared = noise.ring_phase_noise(F, X, h, one_device(flicker=flicker, shared=True), 1)
    assert lone == pytest.approx(2 * single, rel=1e-9)
    assert shared == pytest.approx(4 * single, rel=1e-9)


def test_shared_white_adds_in_power_where_the_sides_take_turns():
    h = 4e13 * np.sin(2 * np.pi * X) + 1e13
    white = np.full((32, F.size), 2e-23) * FIRST_HALF[:, None]
    lone = noise.ring_phase_noise(F, X, h, one_device(white=white), 1)
    shared = noise.ring_phase_noise(F, X, h, one_device(white=white, shared=True), 1)
    assert shared == pytest.approx(lone, rel=1e-9)


def test_shared_white_into_both_sides_at_once_cancels_on_an_odd_sensitivity():
    h = 4e13 * np.sin(2 * np.pi * X)
    shared = noise.ring_phase_noise(F, X, h, one_device(white=2e-23, shared=True), 1)
    lone = noise.ring_phase_noise(F, X, h, one_device(white=2e-23), 1)
    assert np.max(shared) < 1e-12 * np.max(lone)


def test_devices_add_in_power_not_in_amplitude():
    # The pull-up flickers while h > 0 and the pull-down while h < 0: as
    # amplitudes they would cancel, as powers they add.
    h = 4e13 * np.sign(np.sin(2 * np.pi * X + 0.01))
    up = np.tile(1e-17 / F, (32, 1)) * FIRST_HALF[:, None]
    down = np.tile(1e-17 / F, (32, 1)) * (1 - FIRST_HALF)[:, None]
    devices = {"up": (0.0 * up, up, False), "down": (0.0 * down, down, False)}
    both = noise.ring_phase_noise(F, X, h, devices, 4)
    each = noise.device_phase_noise(F, X, h, 0.0, up)
    assert both == pytest.approx(2 * 4 * 2 * each, rel=1e-9)
    assert np.all(both > 1e6 * noise.device_phase_noise(F, X, h, 0.0, up + down))


def test_ring_scales_with_the_stages():
    h = np.full(32, 3e12)
    devices = one_device(white=1e-23, flicker=np.tile(1e-17 / F, (32, 1)), shared=True)
    assert noise.ring_phase_noise(F, X, h, devices, 4) == pytest.approx(
        4 * noise.ring_phase_noise(F, X, h, devices, 1), rel=1e-12)


def test_no_devices_fails():
    with pytest.raises(ParameterError):
        noise.ring_phase_noise(F, X, np.ones(32), {}, 4)


# Bias lines

def test_isf_gain_of_a_flat_sensitivity_and_its_sign():
    h = np.full(32, 2e13)
    assert noise.isf_gain(X, h, np.full(32, 3e-6), 8) == pytest.approx(8 * 2e13 * 3e-6 / (2 * np.pi))
    assert noise.isf_gain(X, h, np.full(32, -3e-6), 8) == pytest.approx(-8 * 2e13 * 3e-6 / (2 * np.pi))


def test_isf_gain_weights_the_phases_where_the_line_acts():
    h = 2e13 * np.where(FIRST_HALF > 0, 1.0, -1.0)
    assert noise.isf_gain(X, h, 1e-6 * FIRST_HALF, 8) == pytest.approx(8 * 0.5 * 2e13 * 1e-6 / (2 * np.pi))


def test_isf_gain_needs_one_conductance_a_phase():
    with pytest.raises(ParameterError):
        noise.isf_gain(X, np.ones(32), np.ones(31), 8)


def test_one_device_on_both_lines_gives_four_times_the_power_two_devices_two():
    gain, density = 1e9, 1e-16
    common = noise.bias_phase_noise(F, [gain, -gain], [np.full((1, F.size), density)] * 2)
    apart = noise.bias_phase_noise(F, [gain, -gain], [np.array([np.full(F.size, density), np.zeros(F.size)]),
                                                      np.array([np.zeros(F.size), np.full(F.size, density)])])
    one = gain ** 2 * density / F ** 2
    assert common == pytest.approx(4 * one, rel=1e-12)
    assert apart == pytest.approx(2 * one, rel=1e-12)


def test_bias_lines_and_densities_must_match():
    with pytest.raises(ParameterError):
        noise.bias_phase_noise(F, [1e9], [np.ones((1, F.size))] * 2)


def test_cycle_mean_weights_uneven_phases():
    x = np.array([0.0, 0.1, 0.5])
    values = np.array([1.0, 2.0, 3.0])
    # Half gaps: 0.0 gets (0.5 + 0.1)/2, 0.1 gets (0.1 + 0.4)/2, 0.5 gets (0.4 + 0.5)/2
    expected = 0.30 * 1 + 0.25 * 2 + 0.45 * 3
    assert noise.cycle_mean(x, values) == pytest.approx(expected)


def test_on_phases_wraps_around_the_cycle():
    x = np.array([0.1, 0.4, 0.9])
    values = np.array([[1.0, 10.0], [4.0, 40.0], [9.0, 90.0]])
    result = noise.on_phases([0.0, 0.25, 0.95], x, values)
    assert result[0] == pytest.approx([5.0, 50.0])
    assert result[1] == pytest.approx([2.5, 25.0])
    assert result[2] == pytest.approx([7.0, 70.0])


# Other sources

def test_units():
    assert noise.s_phi_from_l(-150) == pytest.approx(2e-15)
    assert noise.l_dbc(2e-15) == pytest.approx(-150)


def test_resistor_noise():
    assert noise.resistor_noise(9.5e3, 25) == pytest.approx(4 * 1.380649e-23 * 298.15 * 9.5e3)


def test_integrator_noise():
    assert noise.integrator_noise(F, np.full(F.size, 1e-24), 5e-12)[0] == pytest.approx(
        1e-24 / (2 * np.pi * 1e3 * 5e-12) ** 2)


def test_edge_jitter_is_noise_voltage_over_slope():
    grid = np.logspace(3, 10, 71)
    density, slope = 1e-16, 1e10
    expected = density * (grid[-1] - grid[0]) / slope ** 2
    assert noise.edge_jitter(grid, np.full(grid.size, density), slope) == pytest.approx(expected, rel=1e-9)
    assert noise.edge_jitter(grid, np.full(grid.size, density), 2 * slope) == pytest.approx(expected / 4, rel=1e-9)


def test_edge_jitter_needs_a_rising_slope():
    with pytest.raises(ParameterError):
        noise.edge_jitter(F, np.ones(F.size), 0.0)


def test_sampled_edges_spread_over_the_reference_nyquist_band():
    f_ref, sigma = 312.5e6, 200e-15
    spectrum = noise.sampled_edge_phase_noise(F, sigma ** 2, np.zeros(F.size), f_ref)
    seconds = noise.jitter_seconds(noise.integrate(F, spectrum), f_ref)
    assert seconds == pytest.approx(sigma * math.sqrt(99e6 / (f_ref / 2)), rel=1e-9)


def test_divider_and_pfd_noise_are_multiplied_by_n_inside_the_loop():
    spectrum = noise.sampled_edge_phase_noise(F, (100e-15) ** 2, np.zeros(F.size), 312.5e6)
    output = noise.shaped(F, {"pfd": spectrum, "divider": spectrum}, NOMINAL)
    for name in ("pfd", "divider"):
        assert output[name][0] == pytest.approx(14 ** 2 * spectrum[0], rel=1e-3)
        assert output[name][-1] < 1e-3 * output[name][0]


def test_white_edge_noise_spreads_over_the_nyquist_band():
    f_out, sigma = 5e9, 100e-15
    spectrum = noise.edge_phase_noise(F, sigma ** 2, np.zeros(F.size), f_out)
    seconds = noise.jitter_seconds(noise.integrate(F, spectrum), f_out)
    assert seconds == pytest.approx(sigma * math.sqrt(99e6 / (f_out / 2)), rel=1e-9)


# Loop

def test_unshaped_source_and_total():
    f_out = 14 * 312.5e6
    sources = {"buffers": np.full(F.size, 1e-14), "filter": np.full(F.size, 1e-16)}
    figures, _ = noise.loop_jitter(F, sources, NOMINAL, f_out)
    assert figures["buffers"] == pytest.approx(math.sqrt(1e-14 * 99e6) / (2 * math.pi * f_out), rel=1e-9)
    assert figures["total"] == pytest.approx(math.hypot(figures["buffers"], figures["filter"]))


def test_reference_is_multiplied_by_n_inside_the_loop():
    output = noise.shaped(F, {"reference": np.full(F.size, 2e-15)}, NOMINAL)["reference"]
    assert output[0] == pytest.approx(14 ** 2 * 2e-15, rel=1e-3)
    assert output[-1] < 1e-3 * output[0]


def test_unknown_source_fails():
    with pytest.raises(ParameterError):
        noise.shaped(F, {"counter": np.ones(F.size)}, NOMINAL)


@pytest.mark.parametrize("figures, expected", [({12: 1.0, 16: 2.0}, 16), ({12: 2.0, 16: 1.0}, 12)])
def test_worst_pick_in_both_orders(figures, expected):
    assert noise.worst(figures) == expected


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ParameterError):
        noise.worst({})
    with pytest.raises(ParameterError):
        noise.worst({12: float("nan"), 13: 1.0})

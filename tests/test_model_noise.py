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

def test_white_current_through_a_sine_sensitivity_gives_the_textbook_phase_noise():
    x = np.arange(32) / 32
    h0, s_white, nodes = 4e13, 2e-23, 8
    h = h0 * np.sin(2 * np.pi * x)
    result = noise.ring_phase_noise(F, x, h, np.full((32, F.size), s_white), np.zeros((32, F.size)), nodes)
    expected = nodes * h0 ** 2 / 2 * s_white / (2 * np.pi * F) ** 2
    assert result == pytest.approx(expected, rel=1e-9)
    assert result[0] / result[-1] == pytest.approx((F[-1] / F[0]) ** 2)


def test_flicker_converts_through_the_dc_part_only():
    x = np.arange(32) / 32
    corner = 1e-17
    flicker = np.tile(corner / F, (32, 1))

    # A sensitivity with no dc part converts no flicker.
    odd = noise.ring_phase_noise(F, x, 4e13 * np.sin(2 * np.pi * x), 0.0, flicker, 1)
    assert np.max(odd) < 1e-20 * np.max(noise.ring_phase_noise(F, x, np.full(32, 4e13), 0.0, flicker, 1))

    # A constant one converts all of it.
    flat = noise.ring_phase_noise(F, x, np.full(32, 3e12), 0.0, flicker, 2)
    assert flat == pytest.approx(2 * 3e12 ** 2 * corner / F / (2 * np.pi * F) ** 2, rel=1e-9)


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


def test_tuning_noise():
    assert noise.tuning_phase_noise(F, 2e9, np.full(F.size, 1e-15))[0] == pytest.approx((2e9 / 1e3) ** 2 * 1e-15)


# Other sources

def test_units():
    assert noise.s_phi_from_l(-150) == pytest.approx(2e-15)
    assert noise.l_dbc(2e-15) == pytest.approx(-150)


def test_resistor_noise():
    assert noise.resistor_noise(9.5e3, 25) == pytest.approx(4 * 1.380649e-23 * 298.15 * 9.5e3)


def test_integrator_noise():
    assert noise.integrator_noise(F, np.full(F.size, 1e-24), 5e-12)[0] == pytest.approx(
        1e-24 / (2 * np.pi * 1e3 * 5e-12) ** 2)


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
        noise.shaped(F, {"divider": np.ones(F.size)}, NOMINAL)


@pytest.mark.parametrize("figures, expected", [({12: 1.0, 16: 2.0}, 16), ({12: 2.0, 16: 1.0}, 12)])
def test_worst_pick_in_both_orders(figures, expected):
    assert noise.worst(figures) == expected


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(ParameterError):
        noise.worst({})
    with pytest.raises(ParameterError):
        noise.worst({12: float("nan"), 13: 1.0})

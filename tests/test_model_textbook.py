import math

import numpy as np
import pytest
from scipy.optimize import brentq

import model_bench
from model.oscillator import Oscillator
from model.parameters import Parameters

T = 3.2e-9
N = 14
KV, ICP = 1.5e9, 100e-6
R, C1, C2 = 9.5e3, 4.7e-12, 0.13e-12
POINTS = [0.18, 0.265, 0.35, 0.435, 0.52]

# Agreement asked of the model's figures against the textbook loop
F_C_TOLERANCE = 0.01
MARGIN_TOLERANCE = 0.3


def textbook(icp, kv, n, r, c1, c2, t_ref):
    """Third-order charge-pump loop, R in series with C1 and C2 across both, with a sampling delay of T/2.

    G(s) = I_cp K_v / (N s) Z(s) e^(-s T/2), K_v in Hz/V, so the 2 pi of the
    pump's charge per radian and the ring's radians per cycle cancel.
    """
    def gain(omega):
        s = 1j * omega
        z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        return icp * kv / (n * s) * z * np.exp(-s * t_ref / 2)

    omega = brentq(lambda w: math.log(abs(gain(w))), 2 * math.pi * 1e5, 2 * math.pi * 5e8)
    margin = 180 + math.degrees(math.atan(omega * r * c1) - math.atan(omega * r * c1 * c2 / (c1 + c2))
                                - math.pi - omega * t_ref / 2)
    return omega / (2 * math.pi), margin


def parameters():
    lock = N / T
    return Parameters(corner="tt", vdd=0.7, temp=25.0, r=R, c1=C1, c2=C2, vctrl_points=POINTS,
                      bands={8: [lock + KV * (v - 0.35) for v in POINTS]}, cp_vctrl=[0.0, 0.35, 0.7],
                      cp_up={9: [ICP] * 3}, cp_down={9: [ICP] * 3}, divider_delay=0.0)


def model_figures(params):
    point = {"band": 8, "vctrl": 0.35, "icode": 9}
    return model_bench.loop_figures(params, {N: point}, Oscillator.from_params(params))[N]


def agree(model, reference):
    return (abs(model[0] / reference[0] - 1) <= F_C_TOLERANCE
            and abs(model[1] - reference[1]) <= MARGIN_TOLERANCE)


def test_model_matches_the_textbook_loop():
    figures = model_figures(parameters())
    reference = textbook(ICP, KV, N, R, C1, C2, T)
    assert agree((figures["f_c"], figures["pm"]), reference)
    assert 14e6 < reference[0] < 18e6 and 55 < reference[1] < 65


def test_fast_gear_matches_the_textbook_loop():
    params = parameters()
    figures = model_figures(params)
    reference = textbook(2 * ICP, KV, N, R * params.gear_resistance_ratio, C1, C2, T)
    assert agree((figures["f_c_gear"], figures["pm_gear"]), reference)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_two_in_kv_fails_the_comparison(factor):
    figures = model_figures(parameters())
    reference = textbook(ICP, KV * factor, N, R, C1, C2, T)
    assert not agree((figures["f_c"], figures["pm"]), reference)


def test_a_model_with_kv_doubled_fails_the_comparison():
    params = parameters()
    params.bands = {8: [N / T + 2 * KV * (v - 0.35) for v in POINTS]}
    figures = model_figures(params)
    assert not agree((figures["f_c"], figures["pm"]), textbook(ICP, KV, N, R, C1, C2, T))


def test_the_sampling_delay_is_half_a_period():
    # Without the delay the margin rises by omega_c T/2, about 9 degrees at 16 MHz
    figures = model_figures(parameters())
    f_c, margin = textbook(ICP, KV, N, R, C1, C2, 0.0)
    assert margin - figures["pm"] == pytest.approx(math.degrees(math.pi * f_c * T), rel=0.05)

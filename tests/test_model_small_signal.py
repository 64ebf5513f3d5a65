import math

import numpy as np
import pytest

from model import ParameterError
from model.small_signal import closed_loop, crossover, open_loop

R, C1, C2 = 9.5e3, 4.7e-12, 0.115e-12
ICP, KV, N = 100e-6, 1.5e9, 14
F_REF = 312.5e6
NOMINAL = dict(icp=ICP, kv=KV, n=N, r=R, c1=C1, c2=C2, f_ref=F_REF, divider_delay=0.2e-9)


def expected_crossover(icp, kv, n, r, c1, c2, delay):
    """|G|^2 = 1 is a cubic in x = omega^2: b^2 x^3 + x^2 - k^2 a^2 x - k^2 = 0."""
    k = icp * kv / (n * (c1 + c2))
    a, b = r * c1, r * c1 * c2 / (c1 + c2)
    roots = np.roots([b * b, 1.0, -(k * a) ** 2, -k * k])
    x = max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root) and root.real > 0)
    omega = math.sqrt(x)
    margin = math.atan(omega * a) - math.atan(omega * b) - omega * delay
    return omega / (2 * math.pi), math.degrees(margin)


def test_crossover_at_nominal_values():
    f_c, margin = crossover(**NOMINAL)
    f_expected, margin_expected = expected_crossover(ICP, KV, N, R, C1, C2, 0.5 / F_REF + 0.2e-9)
    assert f_c == pytest.approx(f_expected, rel=1e-3)
    assert margin == pytest.approx(margin_expected, rel=1e-3)
    assert 15e6 < f_c < 17.5e6
    assert 58 < margin < 64


def test_margin_matches_the_complex_gain():
    f_c, margin = crossover(**NOMINAL)
    gain = open_loop(f_c, **NOMINAL)
    assert abs(gain) == pytest.approx(1, rel=1e-6)
    assert 180 + math.degrees(np.angle(gain)) == pytest.approx(margin, abs=1e-3)


def test_doubling_the_pump_current():
    # Between the zero and the pole |G| falls as 1/f, so f_c nearly doubles;
    # the pole at 8 f_c pulls it a little short of 2
    f_c, _ = crossover(**NOMINAL)
    doubled, _ = crossover(**(NOMINAL | {"icp": 2 * ICP}))
    f_expected, _ = expected_crossover(2 * ICP, KV, N, R, C1, C2, 0)
    assert doubled == pytest.approx(f_expected, rel=1e-3)
    assert 1.8 < doubled / f_c < 2.0


def test_divider_delay_costs_phase_not_bandwidth():
    f_c, margin = crossover(**NOMINAL)
    f_none, margin_none = crossover(**(NOMINAL | {"divider_delay": 0.0}))
    assert f_c == pytest.approx(f_none, rel=1e-9)
    assert margin_none - margin == pytest.approx(360 * f_c * 0.2e-9, rel=1e-6)


def test_closed_loop_limits():
    low, high = np.array([1e3]), np.array([2e9])
    transfers = closed_loop(np.concatenate([low, high]), **NOMINAL, kc=2e9)
    assert abs(transfers["reference"][0]) == pytest.approx(N, rel=1e-3)
    assert abs(transfers["reference"][1]) < 0.05 * N
    assert abs(transfers["oscillator"][0]) < 1e-3
    assert abs(transfers["oscillator"][1]) == pytest.approx(1, rel=0.02)

    # Deep inside the loop a current into vctrl is cancelled by the pump: 2 pi N / I_cp rad per A
    assert abs(transfers["cp_current"][0]) == pytest.approx(2 * np.pi * N / ICP, rel=1e-3)

    # A resistor voltage and vcentre are high-passed by the loop
    assert abs(transfers["filter_resistor"][0]) < abs(transfers["filter_resistor"][1]) * 10
    assert abs(transfers["vcentre"][1]) == pytest.approx(2e9 / 2e9, rel=0.05)


def test_filter_resistor_transfer_divides_by_the_pump_gain():
    f = np.array([1e5, 1e6, 1e7, 1e8])
    transfers = closed_loop(f, **NOMINAL)
    s = 2j * np.pi * f
    tau = R * C1 * C2 / (C1 + C2)
    expected = C1 / (C1 + C2) / (1 + s * tau) * (2 * np.pi * KV / s) / (1 + open_loop(f, **NOMINAL))
    assert np.allclose(transfers["filter_resistor"], expected, rtol=1e-12)


@pytest.mark.parametrize("name, value", [("icp", 0.0), ("kv", float("nan")), ("c2", -1e-13), ("n", None)])
def test_garbled_arguments_fail(name, value):
    with pytest.raises(ParameterError):
        crossover(**(NOMINAL | {name: value}))


def test_no_crossing_in_range_fails():
    with pytest.raises(ParameterError):
        crossover(**(NOMINAL | {"icp": 1e-12}))

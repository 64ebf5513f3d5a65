"""Continuous loop gain and the closed-loop transfers to the ring's output phase."""

import math

import numpy as np

from model import ParameterError, positive, finite

LOWEST = 10e3
HIGHEST = 1e9


def _check(icp, kv, n, r, c1, c2, f_ref, divider_delay):
    for value, name in ((icp, "icp"), (kv, "kv"), (n, "n"), (r, "r"), (c1, "c1"), (c2, "c2"), (f_ref, "f_ref")):
        positive(value, name)
    if finite(divider_delay, "divider_delay") < 0:
        raise ParameterError(f"divider_delay must not be negative, got {divider_delay}")


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ParameterError("frequencies must be finite and positive")
    return f


def impedance(s, r, c1, c2):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))"""
    total = c1 + c2
    return (1 + s * r * c1) / (s * total * (1 + s * r * c1 * c2 / total))


def open_loop(f, icp, kv, n, r, c1, c2, f_ref, divider_delay):
    """G(s) = (I_cp / 2 pi) Z(s) (2 pi K_v / s) (1 / N) exp(-s (T/2 + divider_delay)), at s = j 2 pi f.

    The half reference period stands for the PFD's sampling.
    """
    _check(icp, kv, n, r, c1, c2, f_ref, divider_delay)
    s = 2j * np.pi * _frequencies(f)
    delay = 0.5 / f_ref + divider_delay
    return icp / (2 * np.pi) * impedance(s, r, c1, c2) * (2 * np.pi * kv / s) / n * np.exp(-s * delay)


def crossover(icp, kv, n, r, c1, c2, f_ref, divider_delay):
    """Unity-gain frequency f_c (Hz) where |G| = 1, and the phase margin 180 + arg G(f_c) in degrees.

    There must be exactly one crossing between 10 kHz and 1 GHz.
    """
    arguments = (icp, kv, n, r, c1, c2, f_ref, divider_delay)
    grid = np.logspace(math.log10(LOWEST), math.log10(HIGHEST), 400)
    above = np.abs(open_loop(grid, *arguments)) > 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) != 1:
        raise ParameterError(f"|G| crosses 1 {len(crossings)} times between {LOWEST:g} and {HIGHEST:g} Hz, need one")

    # Bisection in log f, to well under a part per million
    low, high = math.log(grid[crossings[0]]), math.log(grid[crossings[0] + 1])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (abs(open_loop(math.exp(middle), *arguments)) > 1) == above[crossings[0]]:
            low = middle
        else:
            high = middle
    f_c = math.exp(0.5 * (low + high))

    # Phase built from its parts, so no wrapping past -180
    omega = 2 * math.pi * f_c
    pole = r * c1 * c2 / (c1 + c2)
    delay = 0.5 / f_ref + divider_delay
    margin = math.atan(omega * r * c1) - math.atan(omega * pole) - omega * delay
    return f_c, math.degrees(margin)


def closed_loop(f, icp, kv, n, r, c1, c2, f_ref, divider_delay, kc=0.0):
    """Transfers from each source to the ring's output phase, with G = open_loop(...).

    reference         N G / (1 + G)                                   rad/rad at the reference
    oscillator        1 / (1 + G)                                     rad/rad of ring phase noise
    cp_current        Z(s) (2 pi K_v / s) / (1 + G)                   rad/A into vctrl
    filter_resistor   C1 / (C1 + C2) / (1 + s tau) (2 pi K_v / s) / (1 + G)
                      with tau = R C1 C2 / (C1 + C2)                  rad/V in series with R
    vcentre           (2 pi K_c / s) / (1 + G)                        rad/V on vcentre

    The centring integrator crosses over far below 1 MHz, so vcentre is taken as
    an open input here.
    """
    kc = finite(kc, "kc")
    s = 2j * np.pi * _frequencies(f)
    gain = open_loop(f, icp, kv, n, r, c1, c2, f_ref, divider_delay)
    sensitivity = 1 / (1 + gain)
    ring = 2 * np.pi * kv / s
    tau = r * c1 * c2 / (c1 + c2)
    return {
        "reference": n * gain * sensitivity,
        "oscillator": sensitivity,
        "cp_current": impedance(s, r, c1, c2) * ring * sensitivity,
        "filter_resistor": c1 / (c1 + c2) / (1 + s * tau) * ring * sensitivity,
        "vcentre": 2 * np.pi * kc / s * sensitivity,
    }

"""Phase noise of each loop source, shaped to the ring's output and integrated to an rms jitter estimate."""

import math

import numpy as np

from model import ParameterError, finite, positive
from model.small_signal import closed_loop

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Integration band of the jitter figure
BAND = (1e6, 100e6)

REFERENCE_FLOOR_DBC = -150.0

# Transfer of each source to the output phase, by the names of closed_loop.
# None passes a source unshaped (outside the loop).
TRANSFERS = {
    "ring": "oscillator",
    "cp": "cp_current",
    "bias": "cp_current",
    "filter": "filter_resistor",
    "centring": "vcentre",
    "reference": "reference",
    "buffers": None,
}


def _spectrum(f, s, name):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ParameterError(f"{name}: frequencies must be positive and strictly increasing")
    if s.ndim == 0 or s.shape[-1] != f.size:
        raise ParameterError(f"{name}: {s.size} values for {f.size} frequencies")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ParameterError(f"{name}: a spectral density must be finite and not negative")
    return f, s


# Units

def l_dbc(s_phi):
    """L(f) = 10 log10(S_phi / 2), with S_phi single-sided in rad^2/Hz"""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def s_phi_from_l(l):
    """S_phi = 2 x 10^(L/10)"""
    return 2 * 10 ** (finite(l, "L") / 10)


def jitter_seconds(variance, f_out):
    """sigma_t = sqrt(integral of S_phi) / (2 pi f_out)"""
    return math.sqrt(finite(variance, "phase variance")) / (2 * math.pi * positive(f_out, "f_out"))


# Spectra and integration

def resample(f, s, grid):
    """S at the grid frequencies, straight lines in log S against log f between the given points."""
    f, s = _spectrum(f, s, "resample")
    grid = np.asarray(grid, dtype=float)
    if grid[0] < f[0] * (1 - 1e-9) or grid[-1] > f[-1] * (1 + 1e-9):
        raise ParameterError(f"cannot resample {f[0]:.3g} to {f[-1]:.3g} Hz onto {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    if np.all(s > 0):
        return np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    return np.interp(np.log(grid), np.log(f), s)


def integrate(f, s, low=BAND[0], high=BAND[1]):
    """Integral of S df from low to high, each segment taken as a power law between its ends."""
    f, s = _spectrum(f, s, "integrate")
    if not f[0] * (1 - 1e-9) <= low < high <= f[-1] * (1 + 1e-9):
        raise ParameterError(f"band {low:.3g} to {high:.3g} Hz lies outside {f[0]:.3g} to {f[-1]:.3g} Hz")
    inner = (f > low) & (f < high)
    points = np.concatenate(([low], f[inner], [high]))
    values = resample(f, s, points)

    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        ratio = math.log(f2 / f1)
        exponent = math.log(s2 / s1) / ratio
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * ratio
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


# Ring

def cycle_mean(x, values):
    """Mean over one cycle of values sampled at phases x (cycles), weighting each sample by half the gap to either neighbour."""
    x = np.asarray(x, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if x.size < 2 or values.shape[0] != x.size:
        raise ParameterError(f"need at least two phases with one value each, got {x.size} and {values.shape[0]}")
    order = np.argsort(x)
    x, values = x[order], values[order]
    if np.any(np.diff(x) <= 0):
        raise ParameterError("phases must be distinct")
    after = np.roll(x, -1) - x
    after[-1] += 1.0
    weights = 0.5 * (after + np.roll(after, 1))
    return np.tensordot(weights, values, axes=1)


def on_phases(x_new, x, values):
    """Values at phases x_new, linear between the samples at x and periodic over one cycle."""
    x = np.asarray(x, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    order = np.argsort(x)
    x, values = x[order], values[order]
    wrapped_x = np.concatenate(([x[-1] - 1.0], x, [x[0] + 1.0]))
    wrapped = np.concatenate((values[-1:], values, values[:1]))
    x_new = np.asarray(x_new, dtype=float) % 1.0
    columns = wrapped.reshape(len(wrapped_x), -1)
    result = np.stack([np.interp(x_new, wrapped_x, column) for column in columns.T], axis=-1)
    return result.reshape((len(x_new),) + values.shape[1:])


def ring_phase_noise(f, x, h, white, flicker, nodes):
    """S_phi(f) = nodes / (2 pi f)^2 [mean_x(h^2 S_white(x, f)) + (mean_x(h sqrt(S_flicker(x, f))))^2]

    h is the phase shift per coulomb (rad/C) into one node at phase x, and
    S_white, S_flicker the single-sided noise current into that node
    (A^2/Hz, one row a phase). White noise is uncorrelated from one part
    of the cycle to the next, while flicker is taken as one slow source
    modulated by the bias along the cycle, so only h's dc part converts it.
    The nodes are alike and their sources independent.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=float)
    white = np.broadcast_to(np.asarray(white, dtype=float), (h.size, f.size))
    flicker = np.broadcast_to(np.asarray(flicker, dtype=float), (h.size, f.size))
    _spectrum(f, white, "ring white noise")
    _spectrum(f, flicker, "ring flicker noise")
    if not np.all(np.isfinite(h)):
        raise ParameterError("impulse sensitivity must be finite")
    positive(nodes, "nodes")

    uncorrelated = cycle_mean(x, h[:, None] ** 2 * white)
    converted = cycle_mean(x, h[:, None] * np.sqrt(flicker)) ** 2
    return nodes * (uncorrelated + converted) / (2 * np.pi * f) ** 2


def tuning_phase_noise(f, kv, s_vctrl):
    """S_phi(f) = (K_v / f)^2 S_v for a noise voltage S_v on a tuning input of gain K_v (Hz/V)"""
    f, s_vctrl = _spectrum(f, s_vctrl, "tuning noise")
    return (finite(kv, "kv") / f) ** 2 * s_vctrl


# Other sources

def resistor_noise(r, temp):
    """S_v = 4 k T R, single-sided, temp in Celsius"""
    return 4 * BOLTZMANN * (finite(temp, "temp") + KELVIN) * positive(r, "r")


def integrator_noise(f, s_current, capacitance):
    """S_v(f) = S_i(f) / (2 pi f C)^2 for a noise current into a capacitor"""
    f, s_current = _spectrum(f, s_current, "integrator noise")
    return s_current / (2 * np.pi * f * positive(capacitance, "capacitance")) ** 2


def edge_phase_noise(f, white_variance, flicker, f_out):
    """S_phi(f) = (2 pi f_out)^2 [sigma_white^2 / (f_out / 2) + S_t,flicker(f)]

    An edge samples its cell's noise once a cycle, so the white part of the
    timing variance (s^2) spreads evenly over the Nyquist band, while the
    flicker part (s^2/Hz) lies far below f_out and is taken as it is.
    """
    f, flicker = _spectrum(f, flicker, "edge flicker noise")
    f_out = positive(f_out, "f_out")
    if finite(white_variance, "white variance") < 0:
        raise ParameterError("white variance must not be negative")
    if f[-1] > f_out / 2:
        raise ParameterError(f"edge noise above the Nyquist frequency {f_out / 2:.4g} Hz")
    return (2 * np.pi * f_out) ** 2 * (white_variance / (f_out / 2) + flicker)


# Loop

def shaped(f, sources, loop, kc=0.0):
    """|H_s(f)|^2 S_s(f) for every source, with H_s from closed_loop(f, **loop, kc=kc)."""
    transfers = closed_loop(f, kc=kc, **loop)
    result = {}
    for name, spectrum in sources.items():
        if name not in TRANSFERS:
            raise ParameterError(f"no transfer for source {name!r}")
        _, spectrum = _spectrum(f, spectrum, name)
        key = TRANSFERS[name]
        result[name] = spectrum if key is None else np.abs(transfers[key]) ** 2 * spectrum
    return result


def loop_jitter(f, sources, loop, f_out, kc=0.0):
    """Jitter estimate (s) of each source and of all together, integrated over BAND at the output."""
    output = shaped(f, sources, loop, kc)
    figures = {name: jitter_seconds(integrate(f, spectrum), f_out) for name, spectrum in output.items()}
    figures["total"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    return figures, output


def worst(figures):
    """Key of the largest figure."""
    if not figures:
        raise ParameterError("no figures to pick the worst from")
    for key, value in figures.items():
        finite(value, f"figure {key}")
    return max(figures, key=lambda key: figures[key])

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
    "ring_bias": "oscillator",
    "cp": "cp_current",
    "bias": "cp_current",
    "filter": "filter_resistor",
    "centring": "vcentre",
    "reference": "reference",
    "divider": "reference",
    "pfd": "reference",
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


def _half_cycle_pair(x, values):
    """values(x) + values(x + 1/2): one device seen at op and, half a cycle later in the same shape, at on."""
    return values + on_phases(np.asarray(x, dtype=float) + 0.5, x, values)


def device_phase_noise(f, x, h, white, flicker, shared=False):
    """S_phi(f) of one device's noise current into a ring node, in rad^2/Hz.

    h is the phase shift per coulomb (rad/C) into the node at phase x, and
    white and flicker the device's single-sided current into that node
    (A^2/Hz, one row a phase). White noise is uncorrelated from one instant
    to the next, so h^2 S is averaged over the cycle. Flicker is one slow
    source that the bias switches on and off along the cycle, so only the
    mean of h sqrt(S) converts it. A shared device feeds op and, half a
    cycle later, on with the same current direction, so its two paths add
    in amplitude before squaring.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=float)
    white = np.broadcast_to(np.asarray(white, dtype=float), (h.size, f.size))
    flicker = np.broadcast_to(np.asarray(flicker, dtype=float), (h.size, f.size))
    _spectrum(f, white, "ring white noise")
    _spectrum(f, flicker, "ring flicker noise")
    if not np.all(np.isfinite(h)):
        raise ParameterError("impulse sensitivity must be finite")

    white_path = h[:, None] * np.sqrt(white)
    flicker_path = h[:, None] * np.sqrt(flicker)
    if shared:
        white_path = _half_cycle_pair(x, white_path)
        flicker_path = _half_cycle_pair(x, flicker_path)
    uncorrelated = cycle_mean(x, white_path ** 2)
    converted = cycle_mean(x, flicker_path) ** 2
    return (uncorrelated + converted) / (2 * np.pi * f) ** 2


def ring_phase_noise(f, x, h, devices, stages):
    """S_phi(f) of the ring, summed in power over its devices and stages.

    devices maps a device name to (white, flicker, shared) as device_phase_noise
    takes them, read at one stage's op. A device that feeds only op has its
    twin on the other side, so it counts twice a stage. A shared device (the
    starving pair) is counted once a stage with both of its paths.
    """
    if not devices:
        raise ParameterError("no ring devices")
    positive(stages, "stages")
    total = 0.0
    for name, (white, flicker, shared) in devices.items():
        sides = 1 if shared else 2
        total = total + sides * device_phase_noise(f, x, h, white, flicker, shared)
    return stages * total


def isf_gain(x, h, conductance, nodes):
    """K (Hz/V) of a dc control that moves the current into each of `nodes` alike ring nodes.

    conductance is d(current into the node)/dV at phase x (A/V, signed), so
    the mean frequency shift is nodes mean_x(h g) / (2 pi) a volt.
    """
    h = np.asarray(h, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if conductance.shape != h.shape or not np.all(np.isfinite(conductance)):
        raise ParameterError("need one finite conductance a phase")
    positive(nodes, "nodes")
    return nodes * float(cycle_mean(x, h * conductance)) / (2 * np.pi)


def bias_phase_noise(f, gains, densities):
    """S_phi(f) = sum over devices of (sum over lines |K_l| sqrt(S_l,d))^2 / f^2.

    gains holds K (Hz/V) of each bias line, and densities one array a line
    (devices x frequencies, V^2/Hz) of each device's noise on that line.
    Every line moves all four stages at once. A device upstream of both
    lines moves them the way that speeds the ring up on both, because the
    mirror between them inverts, so its lines add in amplitude, and the
    devices add in power.
    """
    f = np.asarray(f, dtype=float)
    if len(gains) != len(densities) or not gains:
        raise ParameterError(f"{len(gains)} gains for {len(densities)} lines")
    amplitude = 0.0
    for gain, density in zip(gains, densities):
        density = np.asarray(density, dtype=float)
        if density.ndim != 2:
            raise ParameterError("bias densities must be devices x frequencies")
        _spectrum(f, density, "bias noise")
        amplitude = amplitude + abs(finite(gain, "bias gain")) * np.sqrt(density)
    return np.sum(amplitude ** 2, axis=0) / f ** 2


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


def edge_jitter(f, noise_voltage, slope, low=None, high=None):
    """Timing variance (s^2) of an edge, sigma_v^2 / slope^2, from the node's noise density at its switching point."""
    f, noise_voltage = _spectrum(f, noise_voltage, "edge noise")
    slope = positive(slope, "slope")
    variance = integrate(f, noise_voltage, f[0] if low is None else low, f[-1] if high is None else high)
    return variance / slope ** 2


def sampled_edge_phase_noise(f, white_variance, flicker, f_sample):
    """S_phi(f) in rad^2/Hz of the sampling clock, for edges that come once a period of it (the PFD's and the fb edge).

    The white timing variance spreads over the Nyquist band of the sample
    rate and repeats in its images, which the loop's low-pass removes. The
    flicker timing density (s^2/Hz) is taken as it is. The reference
    transfer then multiplies the phase by N inside the loop's bandwidth.
    """
    f, flicker = _spectrum(f, flicker, "sampled edge flicker")
    if finite(white_variance, "white variance") < 0:
        raise ParameterError("white variance must not be negative")
    f_sample = positive(f_sample, "f_sample")
    return (2 * np.pi * f_sample) ** 2 * (white_variance / (f_sample / 2) + flicker)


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

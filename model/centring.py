"""OTA-C integrator that moves vcentre until vctrl sits at vdd/2."""

import math

import numpy as np

from model import ParameterError, finite, positive

# The two preset paths end on one level within this (V)
PRESET_MATCH = 1e-3


class Centring:
    """dvcentre/dt = I(vctrl - vdd/2) / C with I(x) = imax tanh(gm x / imax),
    clamped to [vcentre_low, vcentre_high].

    Preset moves vcentre along the measured preset path from the rail on its
    side, starting where the path passes vcentre, and hold freezes it. With no
    measured path the preset is immediate, to vdd/2. With en = 0 the OTA is off
    and vcentre droops at vcentre_droop_rate. The path is far slower than the
    loop, so it is stepped once a reference period with that period's mean
    vctrl.
    """

    def __init__(self, params, vcentre=None):
        self.gm = finite(params.centring_gm, "centring_gm")
        if self.gm < 0:
            raise ParameterError(f"centring_gm must not be negative, got {self.gm}")
        self.capacitance = positive(params.centring_c, "centring_c")
        self.imax = positive(params.centring_current, "centring_current")
        low, high = finite(params.vcentre_low, "vcentre_low"), finite(params.vcentre_high, "vcentre_high")
        if low == high == 0.0:
            # Range not measured: the supply bounds it
            self.low, self.high = 0.0, None
        elif low < high:
            self.low, self.high = low, high
        else:
            raise ParameterError(f"vcentre_low {low} must lie below vcentre_high {high}")
        self.vcentre = finite(params.vdd, "vdd") / 2 if vcentre is None else finite(vcentre, "vcentre")
        self.droop = finite(params.vcentre_droop_rate, "vcentre_droop_rate")
        self.preset_path = preset_path(params)
        self.supply = params.vdd

    def current(self, vctrl, vdd):
        x = vctrl - vdd / 2
        return self.imax * math.tanh(self.gm * x / self.imax)

    def step(self, mean_vctrl, duration, vdd, enabled=True, hold=False, preset=False):
        if preset:
            self.vcentre = self.preset(duration, vdd)
        elif enabled and not hold:
            self.vcentre += self.current(mean_vctrl, vdd) * duration / self.capacitance
            high = vdd if self.high is None else self.high
            self.vcentre = min(max(self.vcentre, self.low), high)
        elif not enabled:
            self.vcentre = min(max(self.vcentre + self.droop * duration, 0.0), vdd)
        return self.vcentre

    def preset(self, duration, vdd):
        """vcentre after duration on the preset path, whose levels scale with the supply."""
        if self.preset_path is None:
            return vdd / 2
        times, low, high = self.preset_path
        scale = vdd / self.supply
        level = self.vcentre / scale
        path = high if level > high[-1] else low
        # Both paths run toward their end, so each inverts over its own span
        order = np.argsort(path)
        start = float(np.interp(level, path[order], times[order]))
        return float(np.interp(start + duration, times, path)) * scale


def preset_path(params):
    """(times, from_low, from_high) as arrays, None where no path was measured."""
    times, low, high = params.preset_times, params.preset_from_low, params.preset_from_high
    if not (times or low or high):
        return None
    times, low, high = (np.asarray(values, dtype=float) for values in (times, low, high))
    if not (times.ndim == 1 and times.size >= 2 and times.shape == low.shape == high.shape):
        raise ParameterError("the preset path needs equal lists of at least two times and levels")
    if not (np.all(np.isfinite(times + low + high)) and np.all(np.diff(times) > 0) and times[0] == 0):
        raise ParameterError("the preset path's times must start at 0 and rise, and every level be a number")
    if np.any(np.diff(low) < 0) or np.any(np.diff(high) > 0) or low[-1] > high[-1] + PRESET_MATCH:
        raise ParameterError("the preset path from 0 V must rise and the one from vdd fall, toward one level")
    return times, low, high

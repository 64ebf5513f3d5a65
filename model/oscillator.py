"""Band-switched ring: frequency against band, vctrl, vcentre, supply and temperature."""

from bisect import bisect_right

import numpy as np

from model import ParameterError, finite, increasing, table


class Oscillator:
    """f = f_band(vctrl) (1 + centring(vcentre, vctrl)) (1 + drift_supply (vdd - vdd0) + drift_temp (temp - temp0))

    A measured band is a cubic fit through its points in vctrl, extended
    linearly beyond the outer points and never below 0. Between measured bands
    the period is linear in the band code, and beyond them it is extended from
    the nearest two.

    centring is the surface over (vcentre, vctrl) where one was measured,
    linear in both and held at its edges, so K_v follows vcentre. Without it
    the table at vctrl = vdd/2 stands for every vctrl.
    """

    def __init__(self, curves, vdd, temp, centring_points=(), centring_table=(), drift_supply=0.0, drift_temp=0.0,
                 surface_vctrl=(), centring_surface=()):
        if not curves:
            raise ParameterError("the oscillator has no measured band")
        self.curves = dict(curves)
        self.measured = sorted(self.curves)
        self.vdd = finite(vdd, "vdd")
        self.temp = finite(temp, "temp")
        self.drift_supply = finite(drift_supply, "drift_supply")
        self.drift_temp = finite(drift_temp, "drift_temp")
        self.centring_points = list(centring_points)
        self.centring_table = list(centring_table)
        self.surface_vctrl = list(surface_vctrl)
        self.centring_surface = [list(row) for row in centring_surface]
        self._band_cache = {}

    @classmethod
    def from_params(cls, params):
        points = increasing(params.vctrl_points, "vctrl_points")
        if not isinstance(params.bands, dict) or not params.bands:
            raise ParameterError("bands holds no measured band")
        curves = {}
        for band, frequencies in params.bands.items():
            band_code(band)
            values = table(frequencies, f"bands[{band}]", 2)
            if len(values) != len(points):
                raise ParameterError(f"bands[{band}] has {len(values)} values for {len(points)} vctrl points")
            if min(values) <= 0:
                raise ParameterError(f"bands[{band}] holds a frequency that is not positive")
            curves[band] = _fitted(points, values)
        centring_points, centring = _centring(params)
        surface = _surface(params, points, centring_points)
        return cls(curves, params.vdd, params.temp, centring_points, centring, params.drift_supply, params.drift_temp,
                   points if surface else (), surface)

    @classmethod
    def from_cubic(cls, coefficients, vmid, band=0, params=None):
        """One band with f = polyval(coefficients, vctrl - vmid), as the settling run's behavioural ring."""
        values = table(coefficients, "coefficients", 1)
        if len(values) > 4:
            raise ParameterError(f"a cubic has at most 4 coefficients, got {len(values)}")
        curve = _cubic(values, finite(vmid, "vmid"))
        if params is None:
            return cls({band_code(band): curve}, 0.0, 0.0)
        centring_points, centring = _centring(params)
        surface = _surface(params, params.vctrl_points, centring_points)
        return cls({band_code(band): curve}, params.vdd, params.temp, centring_points, centring,
                   params.drift_supply, params.drift_temp, params.vctrl_points if surface else (), surface)

    # Frequency

    def curve(self, band):
        """f_band(vctrl) at vcentre = vdd/2 and the nominal supply and temperature, as a function."""
        band = band_code(band)
        if band not in self._band_cache:
            self._band_cache[band] = self._interpolated(band)
        return self._band_cache[band]

    def _interpolated(self, band):
        if band in self.curves:
            return self.curves[band]
        if len(self.measured) < 2:
            raise ParameterError(f"band {band} is not measured and only band {self.measured[0]} is")
        at = min(max(bisect_right(self.measured, band), 1), len(self.measured) - 1)
        lower, upper = self.measured[at - 1], self.measured[at]
        weight = (band - lower) / (upper - lower)
        first, second = self.curves[lower], self.curves[upper]

        def frequency(vctrl):
            f_lower, f_upper = first(vctrl), second(vctrl)
            if f_lower <= 0 or f_upper <= 0:
                return 0.0
            period = (1 - weight) / f_lower + weight / f_upper
            if period <= 0:
                raise ParameterError(f"band {band} extends to a period that is not positive at vctrl {vctrl:.4g} V")
            return 1 / period

        return frequency

    def drift(self, vdd, temp):
        """1 + drift_supply (vdd - vdd0) + drift_temp (temp - temp0)"""
        return 1 + self.drift_supply * (vdd - self.vdd) + self.drift_temp * (temp - self.temp)

    def centring(self, vcentre, vctrl=None):
        """Relative frequency change at vcentre (and vctrl, where the surface was measured)."""
        return self.centring_row(vcentre)(self.vdd / 2 if vctrl is None else vctrl)

    def centring_row(self, vcentre):
        """centring(vcentre, vctrl) as a function of vctrl alone, for a vcentre held over a period."""
        if not self.centring_table:
            return _constant(0.0)
        if not self.centring_surface:
            return _constant(float(np.interp(vcentre, self.centring_points, self.centring_table)))
        column = [float(np.interp(vcentre, self.centring_points, [row[index] for row in self.centring_surface]))
                  for index in range(len(self.surface_vctrl))]
        return _linear(self.surface_vctrl, column)

    def frequency(self, band, vctrl, vcentre=None, vdd=None, temp=None):
        vdd = self.vdd if vdd is None else vdd
        temp = self.temp if temp is None else temp
        vcentre = vdd / 2 if vcentre is None else vcentre
        return self.curve(band)(vctrl) * (1 + self.centring(vcentre, vctrl)) * self.drift(vdd, temp)

    def kv(self, band, vctrl, vcentre=None, vdd=None, temp=None, step=1e-4):
        """K_v = df/dvctrl in Hz/V, by a central difference."""
        high = self.frequency(band, vctrl + step, vcentre, vdd, temp)
        low = self.frequency(band, vctrl - step, vcentre, vdd, temp)
        return (high - low) / (2 * step)


def band_code(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 31:
        raise ParameterError(f"band must be a code 0 to 31, got {band!r}")
    return int(band)


def _centring(params):
    if not params.centring_table:
        return [], []
    points = increasing(params.vcentre_points, "vcentre_points")
    values = table(params.centring_table, "centring_table", 2)
    if len(values) != len(points):
        raise ParameterError(f"centring_table has {len(values)} values for {len(points)} vcentre points")
    if min(values) <= -1:
        raise ParameterError("centring_table would stop the ring")
    return points, values


def _surface(params, vctrl_points, centring_points):
    if not params.centring_surface:
        return []
    if not params.centring_table:
        raise ParameterError("centring_surface needs the centring_table and its vcentre points")
    rows = params.centring_surface
    if not isinstance(rows, (list, tuple)) or len(rows) != len(centring_points):
        raise ParameterError(f"centring_surface needs a row for each of the {len(centring_points)} vcentre points")
    surface = [table(row, "centring_surface", len(vctrl_points)) for row in rows]
    if any(len(row) != len(vctrl_points) for row in surface):
        raise ParameterError(f"centring_surface rows need {len(vctrl_points)} values, one a vctrl point")
    if min(min(row) for row in surface) <= -1:
        raise ParameterError("centring_surface would stop the ring")
    return surface


def _constant(value):
    def row(vctrl):
        return value

    return row


def _linear(points, values):
    """Straight lines between the points, held beyond the ends."""
    low, high = points[0], points[-1]

    def row(vctrl):
        if vctrl <= low:
            return values[0]
        if vctrl >= high:
            return values[-1]
        at = bisect_right(points, vctrl)
        share = (vctrl - points[at - 1]) / (points[at] - points[at - 1])
        return values[at - 1] + share * (values[at] - values[at - 1])

    return row


def _cubic(coefficients, vmid):
    a = [0.0] * (4 - len(coefficients)) + list(coefficients)

    def frequency(vctrl):
        x = vctrl - vmid
        f = ((a[0] * x + a[1]) * x + a[2]) * x + a[3]
        return f if f > 0 else 0.0

    return frequency


def _fitted(points, frequencies):
    """Cubic least-squares fit about the middle of the sweep, straight lines beyond its ends."""
    vmid = sum(points) / len(points)
    degree = min(3, len(points) - 1)
    coefficients = [float(value) for value in np.polyfit(np.array(points) - vmid, frequencies, degree)]
    a = [0.0] * (4 - len(coefficients)) + coefficients
    low, high = points[0], points[-1]

    def inside(vctrl):
        x = vctrl - vmid
        return ((a[0] * x + a[1]) * x + a[2]) * x + a[3]

    def slope(vctrl):
        x = vctrl - vmid
        return (3 * a[0] * x + 2 * a[1]) * x + a[2]

    f_low, f_high = inside(low), inside(high)
    slope_low, slope_high = slope(low), slope(high)

    def frequency(vctrl):
        if vctrl < low:
            f = f_low + slope_low * (vctrl - low)
        elif vctrl > high:
            f = f_high + slope_high * (vctrl - high)
        else:
            f = inside(vctrl)
        return f if f > 0 else 0.0

    return frequency

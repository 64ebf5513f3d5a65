"""OTA-C integrator that moves vcentre until vctrl sits at vdd/2."""

import math

from model import ParameterError, finite, positive


class Centring:
    """dvcentre/dt = I(vctrl - vdd/2) / C with I(x) = imax tanh(gm x / imax),
    clamped to [vcentre_low, vcentre_high].

    Preset sets vcentre to vdd/2, and hold freezes it. With en = 0 the OTA is
    off and vcentre droops at vcentre_droop_rate. The path is far slower than
    the loop, so it is stepped once a reference period with that period's mean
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

    def current(self, vctrl, vdd):
        x = vctrl - vdd / 2
        return self.imax * math.tanh(self.gm * x / self.imax)

    def step(self, mean_vctrl, duration, vdd, enabled=True, hold=False, preset=False):
        if preset:
            self.vcentre = vdd / 2
        elif enabled and not hold:
            self.vcentre += self.current(mean_vctrl, vdd) * duration / self.capacitance
            high = vdd if self.high is None else self.high
            self.vcentre = min(max(self.vcentre, self.low), high)
        elif not enabled:
            self.vcentre = min(max(self.vcentre + self.droop * duration, 0.0), vdd)
        return self.vcentre

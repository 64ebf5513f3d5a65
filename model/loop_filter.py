"""R in series with C1, in parallel with C2, from vctrl to ground."""

import math

from model import positive


class LoopFilter:
    """State (vctrl, zero), zero being the node between R and C1.

    Under a constant current I into vctrl the total charge Q = C2 v + C1 z rises
    as I t, and d = v - z relaxes to d_inf = I R C1 / (C1 + C2) with
    tau = R C1 C2 / (C1 + C2). Droop moves both nodes by the same dv, so it
    adds to Q and leaves d alone.
    """

    def __init__(self, r, c1, c2, vctrl=0.0, zero=None):
        self.r = positive(r, "r")
        self.c1 = positive(c1, "c1")
        self.c2 = positive(c2, "c2")
        self.total = self.c1 + self.c2
        self.tau = self.r * self.c1 * self.c2 / self.total
        self.vctrl = float(vctrl)
        self.zero = self.vctrl if zero is None else float(zero)

    @property
    def charge(self):
        return self.c2 * self.vctrl + self.c1 * self.zero

    def path(self, current, droop=0.0):
        """(a, b, c) with vctrl(t) = a + b t + c exp(-t / tau) from the present state."""
        settled = current * self.r * self.c1 / self.total
        a = (self.charge + self.c1 * settled) / self.total
        b = current / self.total + droop
        c = self.c1 * (self.vctrl - self.zero - settled) / self.total
        return a, b, c

    def advance(self, current, duration, droop=0.0):
        """Exact state after duration under a constant current into vctrl."""
        settled = current * self.r * self.c1 / self.total
        charge = self.charge + (current + droop * self.total) * duration
        difference = settled + (self.vctrl - self.zero - settled) * math.exp(-duration / self.tau)
        self.vctrl = (charge + self.c1 * difference) / self.total
        self.zero = (charge - self.c2 * difference) / self.total

    def set_resistance(self, r):
        """The gear switch: R changes, the charge on C1 and C2 stays."""
        self.r = positive(r, "r")
        self.tau = self.r * self.c1 * self.c2 / self.total

    def inject(self, charge):
        """Charge put onto vctrl at once, such as a switch's at its opening."""
        self.vctrl += charge / self.c2

    def preset(self, level):
        self.vctrl = self.zero = float(level)

    def droop(self, volts):
        self.vctrl += volts
        self.zero += volts

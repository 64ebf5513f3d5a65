"""Tri-state phase-frequency detector with a short reset."""

import math

from model import finite, positive


class PhaseFrequencyDetector:
    """A ref edge sets UP and an fb edge sets DN. When both are high, both clear
    t_rst after the later edge, and an edge that arrives inside that reset is
    lost, which gives the range of +-(2 pi - Delta) with Delta = 2 pi t_rst f_ref.
    Disabled, the detector is held in reset and ignores its edges.

    The caller passes fb edge times as the detector sees them (skew included).
    """

    def __init__(self, t_rst):
        self.t_rst = positive(t_rst, "t_rst")
        self.enabled = False
        self.up = self.down = False
        self.reset_at = math.inf
        self.up_since = self.down_since = None
        self.up_intervals, self.down_intervals = [], []
        self.difference_since = None
        self.difference_widths = []
        self.lost = 0

    # Edges and reset

    def reference_edge(self, time):
        if self._blocked(time):
            return
        if not self.up:
            self.up, self.up_since = True, time
            self._changed(time)

    def feedback_edge(self, time):
        if self._blocked(time):
            return
        if not self.down:
            self.down, self.down_since = True, time
            self._changed(time)

    def _blocked(self, time):
        if not self.enabled:
            return True
        if self.reset_at < math.inf and time <= self.reset_at:
            self.lost += 1
            return True
        return False

    def _changed(self, time):
        if self.up and self.down:
            self.reset_at = time + self.t_rst
        self._difference(time)

    def next_event(self):
        return self.reset_at

    def reset(self, time):
        """Both outputs clear at the end of the reset pulse."""
        self._clear(time)

    def set_enabled(self, time, enabled):
        if not enabled:
            self._clear(time)
        self.enabled = bool(enabled)

    def _clear(self, time):
        if self.up:
            self.up_intervals.append((self.up_since, time))
        if self.down:
            self.down_intervals.append((self.down_since, time))
        self.up = self.down = False
        self.up_since = self.down_since = None
        self.reset_at = math.inf
        self._difference(time)

    # Difference pulse for the lock detector

    def _difference(self, time):
        if self.up != self.down and self.difference_since is None:
            self.difference_since = time
        elif self.up == self.down and self.difference_since is not None:
            self.difference_widths.append(time - self.difference_since)
            self.difference_since = None

    def take_period(self, time):
        """Up and down intervals and the widest difference pulse up to time, and start a new period.

        A pulse still open at time counts with its width so far, and stays open.
        """
        up, down = self.up_intervals, self.down_intervals
        if self.up:
            up.append((self.up_since, time))
            self.up_since = time
        if self.down:
            down.append((self.down_since, time))
            self.down_since = time
        widths = list(self.difference_widths)
        if self.difference_since is not None:
            widths.append(time - self.difference_since)
        self.up_intervals, self.down_intervals, self.difference_widths = [], [], []
        return up, down, max(widths, default=0.0)


def range_radians(t_rst, f_ref):
    """2 pi - Delta, with Delta = 2 pi t_rst f_ref"""
    return 2 * math.pi * (1 - finite(t_rst, "t_rst") * positive(f_ref, "f_ref"))

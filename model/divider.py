"""TSPC /2/3 prescaler and /6../8 program divider, N = 2P + S."""

import math

from model import ParameterError, finite


def split(n):
    """P = N // 2 and S = N % 2."""
    if isinstance(n, bool) or not isinstance(n, int) or not 12 <= n <= 16:
        raise ParameterError(f"N must be an integer 12 to 16, got {n!r}")
    return n // 2, n % 2


class Divider:
    """Counts ring cycles from release.

    fb edges come divider_delay after the ring phase since release reaches
    N + first_edge_cycles[N] + k N cycles (k = 0, 1, ...). Held in reset, it
    gives no fb edge.
    """

    def __init__(self, params, n):
        self.n = n
        self.p, self.s = split(n)
        if not isinstance(params.first_edge_cycles, dict):
            raise ParameterError("first_edge_cycles must map N to ring cycles")
        self.first_edge = finite(params.first_edge_cycles.get(n, 0.0), f"first_edge_cycles[{n}]")
        if self.n + self.first_edge <= 0:
            raise ParameterError(f"first_edge_cycles[{n}] puts the first fb edge before release")
        self.delay = finite(params.divider_delay, "divider_delay")
        self.running = False
        self.target = math.inf

    def release(self, ring_phase):
        self.running = True
        self.target = ring_phase + self.n + self.first_edge

    def hold(self):
        self.running = False
        self.target = math.inf

    def crossed(self):
        """The ring has reached the target: the next edge is N cycles on."""
        self.target += self.n

    def prescaler_rate(self):
        """Prescaler output edges per ring cycle: 1/2 in reset, P/N running."""
        return self.p / self.n if self.running else 0.5

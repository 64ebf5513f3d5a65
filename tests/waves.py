"""Test signals: levels with linear edges centred on given times."""

import numpy as np


def edges(time, rises, falls, edge, high):
    """0 to high with linear edges of the given length centred on the rise and fall times."""
    value = np.zeros_like(time)
    for at in rises:
        value += np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    for at in falls:
        value -= np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    return high * value

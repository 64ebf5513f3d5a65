"""Delay cells, duty trims and their detectors as the trim searches see them."""

import json

import numpy as np

from model import ParameterError

CELLS = 4
BITS = 6
MID_CODE = 32
PASSES = 4
OUTPUTS = 4


def code_bits(code):
    """Bits of a trim code, least significant first."""
    code = int(code)
    if not 0 <= code < 1 << BITS:
        raise ParameterError(f"trim code {code} is outside 0 to {(1 << BITS) - 1}")
    return np.array([(code >> bit) & 1 for bit in range(BITS)], dtype=float)


def full_steps(steps, name):
    """Steps of shape (4, 6, 4): one a code, bit and moved edge; a (4, 6) table moves each code's own edge alone."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape == (CELLS, BITS):
        full = np.zeros((CELLS, BITS, CELLS))
        for code in range(CELLS):
            full[code, :, code] = steps[code]
        steps = full
    if steps.shape != (CELLS, BITS, CELLS):
        raise ParameterError(f"{name} must have shape (4, 6) or (4, 6, 4), got {steps.shape}")
    return steps


class FigureFile:
    """A model kept as a JSON file of its figures: arguments() reads them, figures() writes them."""

    kind = ""

    @classmethod
    def from_figures(cls, figures):
        try:
            return cls(*cls.arguments(figures))
        except KeyError as missing:
            raise ParameterError(f"{cls.kind} figures lack {missing}") from None
        except TypeError as error:
            raise ParameterError(f"{cls.kind} figures are garbled: {error}") from None

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls.from_figures(json.load(handle))


class TrimModel(FigureFile):
    """Rising-edge times of the four phases against their codes, and the detector's decisions.

    Edge j (0, 90, 180, 270) sits at

        t_j = j T / 4 + offset_j + sum over cells k and bits b of (b_b(c_k) - b_b(32)) step[k, b, j]

    so offset_j is its error at mid code. A cell's own edge moves by step[k, b, k].
    The other entries hold what a code moves on the other edges (through the
    pair's cross-coupling), and may be zero.

    With P the interval from edge k-1 to edge k and Q from edge k to edge k+1,
    the straight decision at select k is high when P - Q exceeds the detector's
    offset for (k, straight), and the swapped one is high when P - Q lies below
    its offset for (k, swapped). Offsets are the flip points in P - Q.
    """

    def __init__(self, period, steps, offsets, detector_offsets):
        self.period = float(period)
        if not self.period > 0:
            raise ParameterError(f"period must be positive, got {period}")

        self.steps = full_steps(steps, "steps")

        self.offsets = np.asarray(offsets, dtype=float)
        if self.offsets.shape != (CELLS,):
            raise ParameterError(f"offsets must hold 4 values, got shape {self.offsets.shape}")
        self.detector_offsets = np.asarray(detector_offsets, dtype=float)
        if self.detector_offsets.shape != (CELLS, 2):
            raise ParameterError(f"detector offsets must have shape (4, 2), got {self.detector_offsets.shape}")
        for name, values in (("steps", self.steps), ("offsets", self.offsets),
                             ("detector offsets", self.detector_offsets)):
            if not np.all(np.isfinite(values)):
                raise ParameterError(f"{name} hold a non-number")

    # figures file, in picoseconds

    kind = "trim"

    @staticmethod
    def arguments(figures):
        return (
            figures["period_ps"] * 1e-12,
            np.asarray(figures["steps_ps"], dtype=float) * 1e-12,
            np.asarray(figures["offsets_ps"], dtype=float) * 1e-12,
            np.asarray(figures["detector_offsets_ps"], dtype=float) * 1e-12,
        )

    def figures(self):
        return {
            "period_ps": self.period * 1e12,
            "steps_ps": (self.steps * 1e12).tolist(),
            "offsets_ps": (self.offsets * 1e12).tolist(),
            "detector_offsets_ps": (self.detector_offsets * 1e12).tolist(),
        }

    # delay cells

    def edges(self, codes):
        if len(codes) != CELLS:
            raise ParameterError(f"need 4 codes, got {len(codes)}")
        moved = np.zeros(CELLS)
        for cell, code in enumerate(codes):
            moved += (code_bits(code) - code_bits(MID_CODE)) @ self.steps[cell]
        return np.arange(CELLS) * self.period / 4 + self.offsets + moved

    def intervals(self, codes):
        """Interval from edge j-1 to edge j, for j = 0 to 3."""
        edges = self.edges(codes)
        return edges - np.roll(edges, 1) + np.where(np.arange(CELLS) == 0, self.period, 0.0)

    def spacing_error_deg(self, codes):
        return float(np.max(np.abs(self.intervals(codes) / self.period * 360 - 90)))

    # detector

    def difference(self, codes, select):
        """P - Q at select k."""
        intervals = self.intervals(codes)
        return intervals[select] - intervals[(select + 1) % CELLS]

    def decision(self, codes, select, swap):
        difference = self.difference(codes, select) - self.detector_offsets[select, int(bool(swap))]
        return bool(difference < 0) if swap else bool(difference > 0)


class DutyModel(FigureFile):
    """Duty of the four outputs against their duty codes, and the duty sensors' decisions, in percent.

    Output j (out0, out90, out180, out270) has the duty

        d_j = 50 + base_j + sum over outputs k and bits b of (b_b(c_k) - b_b(32)) step[k, b, j]

    and a code step moves that output's falling edge, so step[j, b, j] is positive.
    Straight, the sensor's decision on output j is high when d_j - 50 exceeds
    offsets[j, 0]; swapped, it is high when d_j - 50 lies below offsets[j, 1].
    """

    def __init__(self, base, steps, offsets):
        self.base = np.asarray(base, dtype=float)
        if self.base.shape != (OUTPUTS,):
            raise ParameterError(f"duty base must hold 4 values, got shape {self.base.shape}")

        self.steps = full_steps(steps, "duty steps")

        self.offsets = np.asarray(offsets, dtype=float)
        if self.offsets.shape != (OUTPUTS, 2):
            raise ParameterError(f"sensor offsets must have shape (4, 2), got {self.offsets.shape}")
        for name, values in (("duty base", self.base), ("duty steps", self.steps), ("sensor offsets", self.offsets)):
            if not np.all(np.isfinite(values)):
                raise ParameterError(f"{name} hold a non-number")

    # figures file, in percent

    kind = "duty"

    @staticmethod
    def arguments(figures):
        return figures["duty_base_pct"], figures["duty_steps_pct"], figures["sensor_offsets_pct"]

    def figures(self):
        return {
            "duty_base_pct": self.base.tolist(),
            "duty_steps_pct": self.steps.tolist(),
            "sensor_offsets_pct": self.offsets.tolist(),
        }

    # outputs

    def duty(self, codes):
        """Duty of each output in percent."""
        if len(codes) != OUTPUTS:
            raise ParameterError(f"need 4 duty codes, got {len(codes)}")
        moved = np.zeros(OUTPUTS)
        for output, code in enumerate(codes):
            moved += (code_bits(code) - code_bits(MID_CODE)) @ self.steps[output]
        return 50 + self.base + moved

    def duty_error_pct(self, codes):
        """Worst |duty - 50 %| over the outputs."""
        return float(np.max(np.abs(self.duty(codes) - 50)))

    # sensors

    def decision(self, codes, select, swap):
        excess = self.duty(codes)[select] - 50 - self.offsets[select, int(bool(swap))]
        return bool(excess < 0) if swap else bool(excess > 0)


def approximate(decide, swap):
    """One 6-bit successive approximation; decide(code) gives the detector or sensor at that trial code."""
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | 1 << bit
        high = decide(trial)

        # Straight, high means the code is too high, so the bit goes.
        if high == bool(swap):
            code = trial
    return code


def trim_code(codes, index, decide):
    """Rounded mean of the straight and swapped approximations of code `index`.

    decide(codes, swap) gives the sensor's decision with those codes in place.
    """
    found = []
    for swap in (0, 1):
        def at(trial):
            trial_codes = list(codes)
            trial_codes[index] = trial
            return decide(trial_codes, swap)
        found.append(approximate(at, swap))
    return (found[0] + found[1] + 1) // 2


def at_end(codes):
    return any(code in (0, (1 << BITS) - 1) for code in codes)


def search(model):
    """The logic's spacing search in Python: codes, passes and whether a code sits at an end.

    Every run starts with the four spacing codes at mid code, as the logic does.
    """
    codes = [MID_CODE] * CELLS
    passes = 0
    while passes < PASSES:
        passes += 1
        changed = False
        for select in range(CELLS):
            mean = trim_code(codes, select, lambda trial, swap: model.decision(trial, select, swap))
            changed |= mean != codes[select]
            codes[select] = mean
        if not changed:
            break
    return codes, passes, at_end(codes)


def duty_search(model, codes=(MID_CODE,) * OUTPUTS):
    """The logic's duty search in Python, one pass over the outputs: codes and whether a code sits at an end."""
    codes = list(codes)
    for output in range(OUTPUTS):
        codes[output] = trim_code(codes, output, lambda trial, swap: model.decision(trial, output, swap))
    return codes, at_end(codes)

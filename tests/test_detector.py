import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import detector  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import Waves  # noqa: E402

VDD = 0.7


def synthetic(frames, inputs, highs, missing=None):
    """Strobe pulses after each reference edge, with the comparator input and decision they give."""
    time = np.arange(0, detector.stop_time(frames), 1e-12)
    strobe = np.zeros_like(time)
    difference = np.zeros_like(time)
    decision = np.zeros_like(time)
    for frame in range(frames):
        start = detector.window_end(frame) + 50e-12
        if frame != missing:
            strobe[(time >= start) & (time < start + 1.5e-9)] = VDD
        difference[time >= start - 1e-9] = inputs[frame]
        decision[time >= start + 0.1e-9] = VDD if highs[frame] else 0.0
    return Waves(time, {"v(xdut.strobe)": strobe, "v(xdut.vp)": difference, "v(xdut.vq)": 0 * time,
                        "v(decision)": decision})


def test_frames_known_answer():
    waves = synthetic(3, [-3e-3, 2e-3, -1e-3], [True, False, True])
    frames = detector.read_frames(waves, 3, VDD)
    assert [high for _, high in frames] == [True, False, True]
    assert [round(value * 1e3, 3) for value, _ in frames] == [-3.0, 2.0, -1.0]


def test_frames_missing_strobe_fails():
    with pytest.raises(MeasureError):
        detector.read_frames(synthetic(3, [1e-3] * 3, [False] * 3, missing=1), 3, VDD)


def test_frames_mid_rail_decision_fails():
    waves = synthetic(2, [1e-3, -1e-3], [False, True])
    waves = Waves(waves.time, {name: waves[name] for name in waves.names} | {"v(decision)": 0 * waves.time + VDD / 2})
    with pytest.raises(MeasureError):
        detector.read_frames(waves, 2, VDD)


def test_expected_polarity():
    assert detector.expected_high(1e-12, 0) and not detector.expected_high(-1e-12, 0)
    assert detector.expected_high(-1e-12, 1) and not detector.expected_high(1e-12, 1)


def test_offset_known_answer_both_orders():
    # 3 mV per ps of A - B, zero at +0.4 ps
    differences = np.array([-2, -1, 1, 2]) * 1e-12
    inputs = -3e9 * (differences - 0.4e-12)
    assert detector.offset_estimate(differences, inputs) == pytest.approx(0.4e-12, abs=1e-16)
    assert detector.offset_estimate(differences[::-1], inputs[::-1]) == pytest.approx(0.4e-12, abs=1e-16)


def test_offset_wrong_sign_or_short_input_fails():
    differences = np.array([-1, 0.5, 1]) * 1e-12
    with pytest.raises(MeasureError):
        detector.offset_estimate(differences, 3e9 * differences)
    with pytest.raises(MeasureError):
        detector.offset_estimate(differences[:2], -3e9 * differences[:2])


def test_stimulus_shifts_the_middle_pin_and_its_partner_alone():
    shifts = (0.5e-12, -2e-12)
    sources = detector.edge_list(2, shifts, detector.stop_time(len(shifts)))
    rises = [np.array([time for (time, level), (_, before) in zip(points[1:], points) if level == 1.0 and before == 0.0])
             for points in sources]
    edge = detector.window_end(1) - detector.REFERENCE_PERIOD / 4
    for pin, times in enumerate(rises):
        spacing = np.diff(times)
        if pin not in (0, 2):
            assert np.allclose(spacing, detector.PERIOD, atol=1e-16)
    reference = rises[1]
    for pin, quarters in ((2, 1), (0, -1)):
        moved = rises[pin]
        count = min(moved.size, reference.size)
        gap = moved[:count] - reference[:count]
        gap -= np.round((gap - quarters * detector.PERIOD / 4) / detector.PERIOD) * detector.PERIOD
        in_second = np.abs(reference[:count] + detector.EDGE_TIME / 2 - edge) < detector.PERIOD
        assert np.allclose(gap[in_second], quarters * detector.PERIOD / 4 - 2e-12, atol=1e-16)

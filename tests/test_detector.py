import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import detector  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import SimulationError, Waves  # noqa: E402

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


def deck():
    with open(detector.DECK) as handle:
        return handle.read()


def test_deck_stimulus_matches_the_shifts_and_windows():
    assert detector.check_stimulus(deck()) == pytest.approx(detector.SHIFTS, abs=1e-18)


def test_deck_moves_the_middle_pin_and_its_partner_alone():
    shifts, _, trains = detector.deck_stimulus(deck())
    for sel0 in (0, 1):
        edges = detector.rising_edges(trains, shifts, sel0)
        # the second frame's edges, from a quarter cycle before its window
        second = detector.window_end(1) - 0.75 * detector.REFERENCE_PERIOD
        for pin, times in edges.items():
            nominal = detector.FIRST_EDGE + detector.PHASE_OFFSET + pin * detector.PERIOD / 4 - detector.PERIOD
            offsets = times - nominal - detector.PERIOD * np.arange(times.size)
            in_second = (times > second + detector.PERIOD) & (times < second + detector.REFERENCE_PERIOD - detector.PERIOD)
            expected = shifts[1] if pin % 2 == sel0 else 0.0
            assert np.allclose(offsets[in_second], expected, atol=1e-16)


@pytest.mark.parametrize("old, new", [
    ("shift3=-1p", "shift3=-0.9p"),
    ("80p 200p 16)", "80p 200p 15)"),
    ("{4364e-12 + shift1", "{4364e-12 + shift2"),
    (".tran 1p 20.5n", ".tran 1p 19n"),
])
def test_garbled_deck_stimulus_fails(old, new):
    text = deck()
    assert old in text
    with pytest.raises(MeasureError):
        detector.check_stimulus(text.replace(old, new, 1))


def test_deck_body_sets_the_codes_and_marks_the_step():
    body = detector.deck_body(deck(), 3, 1)
    assert ".param sel1=1 sel0=1 swap=1" in body.splitlines()
    assert f".tran 1p 20.5n 0 {detector.decks.STEP_MARK} uic" in body.splitlines()
    assert ".end" not in body.splitlines() and "phase detector decisions" not in body


def test_deck_body_without_the_codes_line_fails():
    with pytest.raises(SimulationError):
        detector.deck_body(deck().replace(detector.CODES, ".param sel1=0"), 0, 0)


@pytest.mark.parametrize("corner, middle, wanted", [
    ("tt", 0, ("3p", "2p", "1.5p")),
    ("ss", 3, ("3p", "2p", "1.5p")),
    ("ff", 0, ("1.5p",)),
    ("ff", 2, ("1.5p",)),
    ("ff", 1, ("2p", "1.5p")),
    ("ff", 3, ("2p", "1.5p")),
])
def test_steps_start_where_the_coarser_ones_stop(corner, middle, wanted):
    assert detector.steps_for(corner, middle) == wanted

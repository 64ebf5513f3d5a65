import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import ParameterError  # noqa: E402
from model.trim import MID_CODE, TrimModel, approximate, search  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 200e-12
BINARY = [0.2e-12 * 2**bit for bit in range(6)]


def flat_model(offsets=(0, 0, 0, 0), detector=np.zeros((4, 2)), steps=None):
    return TrimModel(PERIOD, steps if steps is not None else [BINARY] * 4, np.asarray(offsets) * 1e-12, detector)


def test_edges_at_mid_code_sit_at_their_offsets():
    model = flat_model(offsets=(0, 3, -2, 1.5))
    edges = model.edges([MID_CODE] * 4)
    assert np.allclose(edges * 1e12, [0, 53, 98, 151.5])


def test_code_moves_its_own_edge_by_its_bits():
    model = flat_model()
    edges = model.edges([MID_CODE + 5, MID_CODE, 0, MID_CODE])
    assert edges[0] * 1e12 == pytest.approx(0.2 + 0.8)
    assert edges[1] * 1e12 == pytest.approx(50)
    assert edges[2] * 1e12 == pytest.approx(100 - 6.4)


def test_cross_steps_move_the_other_edge():
    steps = np.zeros((4, 6, 4))
    steps[0, 5, 0] = 6e-12
    steps[0, 5, 2] = -1e-12
    model = TrimModel(PERIOD, steps, np.zeros(4), np.zeros((4, 2)))
    edges = model.edges([0, MID_CODE, MID_CODE, MID_CODE])
    assert edges[0] * 1e12 == pytest.approx(-6)
    assert edges[2] * 1e12 == pytest.approx(101)


def test_intervals_wrap_round_the_period():
    model = flat_model(offsets=(0, 3, -2, 1.5))
    assert np.allclose(model.intervals([MID_CODE] * 4) * 1e12, [48.5, 53, 45, 53.5])
    assert model.spacing_error_deg([MID_CODE] * 4) == pytest.approx(9.0)


def test_late_edge_gives_a_high_straight_decision_and_a_low_swapped_one():
    model = flat_model(offsets=(0, 2, 0, 0))
    assert model.decision([MID_CODE] * 4, 1, 0) is True
    assert model.decision([MID_CODE] * 4, 1, 1) is False
    early = flat_model(offsets=(0, -2, 0, 0))
    assert early.decision([MID_CODE] * 4, 1, 0) is False
    assert early.decision([MID_CODE] * 4, 1, 1) is True


def test_detector_offset_moves_the_flip_point():
    detector = np.zeros((4, 2))
    detector[1, 0] = 5e-12
    model = flat_model(offsets=(0, 2, 0, 0), detector=detector)

    # P - Q is 4 ps, under the 5 ps flip point
    assert model.decision([MID_CODE] * 4, 1, 0) is False


def test_approximation_finds_the_last_early_code():
    assert approximate(lambda code: code > 20, swap=0) == 20
    assert approximate(lambda code: code <= 20, swap=1) == 20
    assert approximate(lambda code: True, swap=0) == 0
    assert approximate(lambda code: False, swap=0) == 63


def test_search_trims_four_cells_off_by_a_few_picoseconds():
    model = flat_model(offsets=(0, 3.2, -2.6, 1.4))
    assert model.spacing_error_deg([MID_CODE] * 4) > 5
    codes, passes, saturated = search(model)
    assert model.spacing_error_deg(codes) < 0.5
    assert passes >= 2
    assert not saturated


def test_search_cancels_an_opposite_detector_offset():
    detector = np.array([[1.2, -1.2], [-0.8, 0.8], [1.5, -1.5], [0.4, -0.4]]) * 1e-12
    plain = flat_model(offsets=(0, 3.2, -2.6, 1.4))
    offset = flat_model(offsets=(0, 3.2, -2.6, 1.4), detector=detector)
    assert offset.spacing_error_deg(search(offset)[0]) < 0.6
    assert np.max(np.abs(np.array(search(offset)[0]) - search(plain)[0])) <= 2


def test_search_reports_saturation():
    model = flat_model(offsets=(0, 30, 0, 0))
    codes, _, saturated = search(model)
    assert saturated
    assert 0 in codes


def test_figures_file_round_trip():
    model = TrimModel.load(os.path.join(CASES, "trim_figures_offsets.json"))
    again = TrimModel.from_figures(json.loads(json.dumps(model.figures())))
    assert np.allclose(again.steps, model.steps)
    assert np.allclose(again.detector_offsets, model.detector_offsets)


@pytest.mark.parametrize("change", [
    {"steps_ps": [[0.2] * 6] * 3},
    {"offsets_ps": [0, 1, 2]},
    {"detector_offsets_ps": [[0, 0]] * 4 + [[0, 0]]},
    {"offsets_ps": [0, "x", 0, 0]},
    {"period_ps": -200},
    {"steps_ps": [[0.2, 0.4, 0.8, 1.6, 3.2, float("nan")]] * 4},
])
def test_garbled_figures_fail(change):
    figures = flat_model().figures() | change
    with pytest.raises((ParameterError, ValueError)):
        TrimModel.from_figures(figures)


def test_missing_figure_fails():
    figures = flat_model().figures()
    del figures["detector_offsets_ps"]
    with pytest.raises(ParameterError):
        TrimModel.from_figures(figures)


def test_code_out_of_range_fails():
    with pytest.raises(ParameterError):
        flat_model().edges([64, 32, 32, 32])

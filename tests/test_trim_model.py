import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import ParameterError  # noqa: E402
from model.trim import MID_CODE, DutyModel, TrimModel, approximate, duty_search, search  # noqa: E402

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


# Duty

DUTY_LSB = 0.125
DUTY_BINARY = [DUTY_LSB * 2**bit for bit in range(6)]


def duty_model(base=(0, 0, 0, 0), offsets=np.zeros((4, 2)), steps=None):
    return DutyModel(base, steps if steps is not None else [DUTY_BINARY] * 4, offsets)


def test_duty_at_mid_code_is_50_plus_its_base():
    model = duty_model(base=(1.0, -0.5, 0, 2.25))
    assert np.allclose(model.duty([MID_CODE] * 4), [51.0, 49.5, 50.0, 52.25])


def test_duty_code_moves_its_own_output_by_its_bits():
    model = duty_model()
    duty = model.duty([MID_CODE + 5, MID_CODE, 0, MID_CODE])
    assert duty[0] == pytest.approx(50 + 5 * DUTY_LSB)
    assert duty[1] == pytest.approx(50)
    assert duty[2] == pytest.approx(50 - 32 * DUTY_LSB)


def test_duty_cross_steps_move_the_partner():
    steps = np.zeros((4, 6, 4))
    steps[1, 5, 1] = 4.0
    steps[1, 5, 3] = -1.5
    model = DutyModel(np.zeros(4), steps, np.zeros((4, 2)))
    duty = model.duty([MID_CODE, 0, MID_CODE, MID_CODE])
    assert duty[1] == pytest.approx(46.0)
    assert duty[3] == pytest.approx(51.5)


def test_high_duty_gives_a_high_straight_decision_and_a_low_swapped_one():
    high = duty_model(base=(0, 0.3, 0, 0))
    assert high.decision([MID_CODE] * 4, 1, 0) is True
    assert high.decision([MID_CODE] * 4, 1, 1) is False
    low = duty_model(base=(0, -0.3, 0, 0))
    assert low.decision([MID_CODE] * 4, 1, 0) is False
    assert low.decision([MID_CODE] * 4, 1, 1) is True


def test_sensor_offset_moves_the_flip_point():
    offsets = np.zeros((4, 2))
    offsets[2] = (0.5, 0.5)
    model = duty_model(base=(0, 0, 0.3, 0), offsets=offsets)
    assert model.decision([MID_CODE] * 4, 2, 0) is False
    assert model.decision([MID_CODE] * 4, 2, 1) is True


def test_duty_error_is_the_worst_magnitude_either_order():
    assert duty_model(base=(0.3, -0.7, 0.2, 0.1)).duty_error_pct([MID_CODE] * 4) == pytest.approx(0.7)
    assert duty_model(base=(0.7, -0.3, 0.2, 0.1)).duty_error_pct([MID_CODE] * 4) == pytest.approx(0.7)


def test_duty_search_known_answer():
    # 1 % high: the straight search keeps 24 (duty back at 50 %), the swapped one 23, and the mean rounds up.
    # 0.9 % low: both keep 39 (49.975 %). 0.3 % high: both keep 29.
    codes, saturated = duty_search(duty_model(base=(1.0, -0.9, 0, 0.3)))
    assert codes == [24, 39, 32, 29]
    assert not saturated


def test_duty_search_cancels_an_offset_that_flips_with_the_swap():
    plain = duty_model(base=(1.0, -0.9, 0.4, -1.6))
    offsets = np.array([[0.5, -0.5], [-0.375, 0.375], [0.25, -0.25], [-0.625, 0.625]])
    offset = duty_model(base=(1.0, -0.9, 0.4, -1.6), offsets=offsets)
    assert duty_search(offset)[0] == duty_search(plain)[0] == [24, 39, 28, 44]


def test_duty_search_keeps_half_an_offset_that_does_not_flip():
    offsets = np.array([[0.5, 0.5], [0, 0], [0, 0], [-0.25, -0.25]])
    codes, _ = duty_search(duty_model(offsets=offsets))
    assert codes == [36, 32, 32, 30]


def test_duty_search_follows_the_codes_already_found_with_coupled_outputs():
    steps = np.zeros((4, 6, 4))
    for output in range(4):
        steps[output, :, output] = DUTY_BINARY
    steps[0, :, 2] = -0.5 * np.array(DUTY_BINARY)
    model = DutyModel(np.array([1.0, 0, 0, 0]), steps, np.zeros((4, 2)))
    codes, _ = duty_search(model)
    assert codes[0] == 24
    assert model.duty(codes)[2] == pytest.approx(50, abs=DUTY_LSB)
    assert codes[2] == 28


def test_duty_search_reports_saturation():
    codes, saturated = duty_search(duty_model(base=(0, 5.0, 0, 0)))
    assert saturated
    assert codes[1] == 0
    codes, saturated = duty_search(duty_model(base=(0, 0, 0, -5.0)))
    assert saturated and codes[3] == 63


def test_duty_figures_round_trip_beside_the_trim_figures():
    figures = flat_model().figures() | duty_model(base=(0.2, -0.4, 0.6, -0.8)).figures()
    again = DutyModel.from_figures(json.loads(json.dumps(figures)))
    assert np.allclose(again.base, [0.2, -0.4, 0.6, -0.8])
    assert np.allclose(again.steps[2, :, 2], DUTY_BINARY) and again.steps[2, 0, 1] == 0
    assert np.allclose(TrimModel.from_figures(figures).steps, flat_model().steps)


@pytest.mark.parametrize("change", [
    {"duty_base_pct": [0, 0, 0]},
    {"duty_base_pct": [0, "x", 0, 0]},
    {"duty_steps_pct": [[0.1] * 6] * 3},
    {"duty_steps_pct": [[0.1] * 5] * 4},
    {"sensor_offsets_pct": [0, 0, 0, 0]},
    {"sensor_offsets_pct": [[0, 0]] * 3},
    {"duty_steps_pct": [[0.1, 0.2, 0.4, 0.8, 1.6, float("inf")]] * 4},
    {"duty_base_pct": None},
])
def test_garbled_duty_figures_fail(change):
    figures = duty_model().figures() | change
    with pytest.raises((ParameterError, ValueError)):
        DutyModel.from_figures(figures)


@pytest.mark.parametrize("key", ["duty_base_pct", "duty_steps_pct", "sensor_offsets_pct"])
def test_missing_duty_figure_fails(key):
    figures = flat_model().figures() | duty_model().figures()
    del figures[key]
    with pytest.raises(ParameterError):
        DutyModel.from_figures(figures)


def test_duty_code_out_of_range_fails():
    with pytest.raises(ParameterError):
        duty_model().duty([32, -1, 32, 32])
    with pytest.raises(ParameterError):
        duty_model().duty([32, 32, 32])

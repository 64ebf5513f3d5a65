import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tb"))
import trim_search  # noqa: E402
from model.trim import DutyModel, TrimModel, duty_search, search  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CASE = os.path.join(CASES, "trim_figures_offsets.json")
DUTY_STEPS = [[0.125 * 2**bit for bit in range(6)]] * 4


def figures_file(folder, case=CASE, base=(1.0, -0.9, 0.0, 0.3), steps=DUTY_STEPS, offsets=np.zeros((4, 2))):
    """A spacing case with duty figures added."""
    with open(case) as handle:
        figures = json.load(handle)
    figures |= DutyModel(base, steps, offsets).figures()
    path = folder / "figures.json"
    path.write_text(json.dumps(figures))
    return path


def test_logic_matches_both_searches_on_offset_cells_and_duty(tmp_path):
    path = figures_file(tmp_path)
    result = trim_search.run(path, tmp_path / "result.json", tmp_path / "build")
    codes, passes, saturated = search(TrimModel.load(path))
    assert result["codes"] == codes
    assert result["passes"] == passes
    assert result["duty_codes"] == [24, 39, 32, 29]
    assert not result["saturated"] and not saturated
    assert result["spacing_error_deg"] < 1
    assert result["duty_error_pct"] == pytest.approx(0.075)
    assert (result["settle"], result["duty_settle"]) == (4, 8)
    # 50 cycles a spacing code and pass, 98 a duty code, an idle cycle after each phase
    assert result["cycles"] == passes * 200 + 392 + 2 <= 2000


def test_logic_matches_the_searches_on_cross_coupled_pairs(tmp_path):
    # steps and offsets measured at tt, where a code moves the pair's other edge too
    steps = np.zeros((4, 6, 4))
    for output in range(4):
        steps[output, :, output] = DUTY_STEPS[0]
        steps[output, :, (output + 2) % 4] = -0.4 * np.array(DUTY_STEPS[0])
    offsets = np.array([[0.4, -0.1], [-0.3, 0.2], [0.1, 0.1], [-0.2, -0.5]])
    path = figures_file(tmp_path, os.path.join(CASES, "trim_figures_coupled.json"), (0.8, -1.1, -0.5, 0.6), steps,
                        offsets)
    result = trim_search.run(path, tmp_path / "result.json", tmp_path / "build")
    codes, passes, saturated = search(TrimModel.load(path))
    duty_codes, duty_saturated = duty_search(DutyModel.load(path))
    assert (result["codes"], result["passes"]) == (codes, passes)
    assert result["duty_codes"] == duty_codes
    assert result["saturated"] == (saturated or duty_saturated)
    assert result["second_run"]["duty_codes"] == duty_search(DutyModel.load(path), duty_codes)[0]


def test_second_run_searches_the_spacing_codes_from_mid_code_again(tmp_path):
    # from kept codes these cells would walk from [31, 3, 31, 28] to [15, 0, 31, 19] in the second run
    path = figures_file(tmp_path, os.path.join(CASES, "trim_figures_coupled.json"))
    result = trim_search.run(path, tmp_path / "result.json", tmp_path / "build")
    second = result["second_run"]
    assert result["codes"] != [32] * 4
    assert (second["codes"], second["passes"], second["cycles"]) == \
        (result["codes"], result["passes"], result["cycles"])
    assert not second["saturated"]


def test_duty_beyond_the_range_saturates(tmp_path):
    path = figures_file(tmp_path, base=(0.2, 0.0, -4.5, 0.0))
    result = trim_search.run(path, tmp_path / "result.json", tmp_path / "build")
    assert result["duty_codes"][2] == 63
    assert result["saturated"]
    assert result["duty_error_pct"] > 0.4


@pytest.mark.parametrize("key", ["steps_ps", "sensor_offsets_pct"])
def test_missing_figures_fail_the_run(tmp_path, key):
    figures = json.loads(figures_file(tmp_path).read_text())
    del figures[key]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(RuntimeError):
        trim_search.run(path, tmp_path / "result.json", tmp_path / "build")
    assert not (tmp_path / "result.json").exists()

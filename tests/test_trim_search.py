import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tb"))
import trim_search  # noqa: E402
from model.trim import TrimModel, search  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
CASE = os.path.join(CASES, "trim_figures_offsets.json")


def test_logic_matches_the_search_on_four_offset_cells(tmp_path):
    result = trim_search.run(CASE, tmp_path / "result.json", tmp_path / "build")
    codes, passes, saturated = search(TrimModel.load(CASE))
    assert result["codes"] == codes
    assert result["passes"] == passes
    assert result["saturated"] == saturated
    assert result["spacing_error_deg"] < 1
    assert 0 < result["cycles"] <= 2000


def test_logic_matches_the_search_on_cross_coupled_pairs(tmp_path):
    # steps and offsets measured at tt, where a code moves the pair's other edge too
    case = os.path.join(CASES, "trim_figures_coupled.json")
    result = trim_search.run(case, tmp_path / "result.json", tmp_path / "build")
    codes, passes, saturated = search(TrimModel.load(case))
    assert (result["codes"], result["passes"], result["saturated"]) == (codes, passes, saturated)
    assert result["second_run"]["passes"] == search(TrimModel.load(case), codes)[1]


def test_garbled_figures_fail_the_run(tmp_path):
    figures = json.load(open(CASE))
    del figures["steps_ps"]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(figures))
    with pytest.raises(RuntimeError):
        trim_search.run(path, tmp_path / "result.json", tmp_path / "build")
    assert not (tmp_path / "result.json").exists()

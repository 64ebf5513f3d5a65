import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import mismatch_table  # noqa: E402

SCRIPT = os.path.join(ROOT, "doc", "mismatch_table.py")
LIMITS = (2.0, 1.0)


def figures(seed, spacing, duty):
    values = {"spacing_before_deg": 9.5, "spacing_error_deg": spacing, "duty_before_pct": 3.25,
              "duty_error_pct": duty, "lsb_ps": 0.81, "range_ps": 7.26, "duty_lsb_pct": 0.22,
              "duty_range_pct": 2.31, "decision_disagreements": 1, "sensor_disagreements": 0}
    return "".join(f"seed{seed:02d}_{name} = {value}\n" for name, value in values.items())


def run_folder(tmp_path, log, comparators, offsets):
    (tmp_path / "command.log").write_text("detector frames\n" + log)
    for seed, (comparator, bracket) in comparators.items():
        folder = tmp_path / f"seed{seed:02d}"
        folder.mkdir()
        fit = {"comparator_offset_mv": comparator, "comparator_bracket_mv": bracket, "detector_offsets_ps": offsets}
        (folder / "figures_refit.json").write_text(json.dumps(fit))
        search = {"spacing_error_deg": 0.4, "codes": [33, 21, 33, 33], "duty_codes": [35, 24, 31, 29]}
        (folder / "search_refit.json").write_text(json.dumps(search))
    return str(tmp_path)


# Rows

def test_rows_carry_the_seed_figures_and_mark_the_misses(tmp_path):
    folder = run_folder(tmp_path, figures(1, 0.64, 0.21) + figures(2, 2.5, 1.2),
                        {1: (19.1, [19.0, 20.2]), 2: (-28.0, [-28.1, -26.0])}, [[-5.0, 5.4], [1.0, -2.0]])
    rows = mismatch_table.seed_rows(folder, LIMITS)
    assert rows[0] == ["1", "9.50, 0.64", "3.25, 0.21", "0.81, 7.26", "0.22, 2.31", "+19.1", "5.4", "0.40",
                       "[33, 21, 33, 33], [35, 24, 31, 29]", "1, 0"]
    assert rows[1][1] == "9.50, 2.50 (missed)"
    assert rows[1][2] == "3.25, 1.20 (missed)"
    assert rows[1][5] == "-28.0"


def test_limits_are_the_mismatch_rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert mismatch_table.row_limits() == (2.0, 1.0)


# Comparator and detector offsets

def test_an_open_bracket_gives_the_side():
    assert mismatch_table.comparator_text(19.08, [18.9, 19.3]) == "+19.1"
    assert mismatch_table.comparator_text(55.46, [55.46, None]) == "≥ +55.5"
    assert mismatch_table.comparator_text(-47.8, [None, -47.8]) == "≤ -47.8"
    with pytest.raises(mismatch_table.TableError):
        mismatch_table.comparator_text(0.0, [None, None])


@pytest.mark.parametrize("offsets", [[[-19.2, 3.0], [2.0, 18.7]], [[2.0, 18.7], [-19.2, 3.0]]])
def test_largest_offset_by_size_in_either_order(offsets):
    assert mismatch_table.largest_offset(offsets) == -19.2


# Broken input

def test_a_missing_log_fails(tmp_path):
    with pytest.raises(mismatch_table.TableError):
        mismatch_table.seed_rows(str(tmp_path), LIMITS)


def test_a_garbled_figure_fails(tmp_path):
    folder = run_folder(tmp_path, figures(1, 0.64, 0.21).replace("0.64", "nan"), {1: (1.5, [1.0, 2.0])}, [[1.0, 2.0]])
    with pytest.raises(mismatch_table.TableError):
        mismatch_table.seed_rows(folder, LIMITS)


def test_a_seed_without_a_figure_fails(tmp_path):
    log = "".join(line for line in figures(1, 0.64, 0.21).splitlines(True) if "duty_error" not in line)
    folder = run_folder(tmp_path, log, {1: (1.5, [1.0, 2.0])}, [[1.0, 2.0]])
    with pytest.raises(mismatch_table.TableError):
        mismatch_table.seed_rows(folder, LIMITS)


def test_a_missing_refit_file_fails(tmp_path):
    folder = run_folder(tmp_path, figures(1, 0.64, 0.21), {}, [[1.0, 2.0]])
    with pytest.raises(mismatch_table.TableError):
        mismatch_table.seed_rows(folder, LIMITS)


def test_the_script_prints_the_table_and_fails_on_no_folder(tmp_path):
    folder = run_folder(tmp_path, figures(3, 0.5, 0.2), {3: (-6.4, [-7.0, -5.8])}, [[1.4, -1.0]])
    done = subprocess.run([sys.executable, SCRIPT, folder, "abc1234"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "Trim over one mismatch seed at tt" in done.stdout
    assert "commit abc1234" in done.stdout
    assert "   * - 3\n     - 9.50, 0.50\n" in done.stdout
    failed = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none"), "abc1234"], cwd=ROOT,
                            capture_output=True, text=True)
    assert failed.returncode != 0
    assert "no such file" in failed.stderr

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "results_table.py")
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table(tmp_path, body):
    path = tmp_path / "table.md"
    path.write_text(HEADER + body)
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True, cwd=ROOT)


def test_rows_get_their_names_and_escaped_bars_stay_in_their_cell(tmp_path):
    body = ("| largest \\|oscillator cycles per reference cycle - N\\| over ten cycles in lock (transistors) "
            "| at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |\n"
            "| relock_stretch | at most 100 | 198.4 | ns | ss | 128 | 198.4 | missed on the schematic (stretch) |\n")
    result = table(tmp_path, body)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[2] == "| lock_count | at most 0 | 0 |  | tt | met on the schematic |"
    assert lines[3] == "| relock_stretch | at most 100 | 198.4 | ns | ss | missed on the schematic (stretch) |"


def test_a_row_in_no_configuration_fails(tmp_path):
    result = table(tmp_path, "| a row nobody wrote | at most 1 | 0 |  | tt | 0 | 0 | met |\n")
    assert result.returncode != 0 and "in no configuration" in result.stderr


@pytest.mark.parametrize("body", ["| relock_stretch | at most 100 | 198.4 |\n", "not a table line\n"])
def test_a_garbled_line_fails(tmp_path, body):
    result = table(tmp_path, body)
    assert result.returncode != 0 and "cannot read" in result.stderr

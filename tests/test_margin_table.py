import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import margin_table  # noqa: E402

SCRIPT = os.path.join(ROOT, "doc", "margin_table.py")
HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, name, body):
    path = tmp_path / name
    path.write_text(HEADER + body)
    return str(path)


# Margins

def test_margin_is_signed_distance_to_the_nearer_limit():
    assert margin_table.margin(3.0, None, 5.0) == pytest.approx(2.0)
    assert margin_table.margin(7.0, None, 5.0) == pytest.approx(-2.0)
    assert margin_table.margin(13.5, 13.0, None) == pytest.approx(0.5)
    assert margin_table.margin(12.0, 13.0, None) == pytest.approx(-1.0)
    assert margin_table.margin(35.0, 30.0, 60.0) == pytest.approx(5.0)
    assert margin_table.margin(58.0, 30.0, 60.0) == pytest.approx(2.0)


def test_a_row_without_limits_fails():
    with pytest.raises(margin_table.TableError):
        margin_table.margin(1.0, None, None)


@pytest.mark.parametrize("numbers", [[-4.0, 3.0], [3.0, -4.0]])
def test_worst_is_the_least_margin_in_either_order(numbers):
    assert margin_table.worst(numbers, -5.0, 5.0) == -4.0
    assert margin_table.worst(numbers, None, 5.0) == 3.0


# Reading runs

def test_values_are_grouped_by_row_and_corner_whatever_was_changed(tmp_path):
    path = values_file(tmp_path, "a.csv", "spur,tt wire_cap=3e-16,-60.5,dBc,schematic\n"
                                          "spur,ss wire_cap=3e-16,-58,dBc,schematic\n"
                                          "spur,ss wire_cap=3e-16,-57,dBc,schematic\n")
    values = margin_table.read_values(path)
    assert values == {("spur", "tt"): [-60.5], ("spur", "ss"): [-58.0, -57.0]}


@pytest.mark.parametrize("body", ["spur,tt,,dBc,schematic\n", "spur,tt,none,dBc,schematic\n",
                                  "spur,,1,dBc,schematic\n", ""])
def test_a_garbled_or_empty_run_fails(tmp_path, body):
    with pytest.raises(margin_table.TableError):
        margin_table.read_values(values_file(tmp_path, "a.csv", body))


def test_a_missing_run_or_a_foreign_file_fails(tmp_path):
    with pytest.raises(margin_table.TableError):
        margin_table.read_values(str(tmp_path / "absent.csv"))
    foreign = tmp_path / "b.csv"
    foreign.write_text("a,b\n1,2\n")
    with pytest.raises(margin_table.TableError):
        margin_table.read_values(str(foreign))


def test_a_row_in_two_joined_runs_fails(tmp_path):
    first = values_file(tmp_path, "a.csv", "spur,tt,-60,dBc,schematic\n")
    second = values_file(tmp_path, "b.csv", "spur,tt,-61,dBc,schematic\n")
    other = values_file(tmp_path, "c.csv", "power_standby,tt,0.03,mW,schematic\n")
    assert set(margin_table.read_runs(f"{first},{other}")) == {("spur", "tt"), ("power_standby", "tt")}
    with pytest.raises(margin_table.TableError):
        margin_table.read_runs(f"{first},{second}")


# Tables

ROWS = {"spur": (None, -30.0, False, "dBc", None), "window": (10.0, 40.0, False, "ps", None),
        "never": (0.0, None, False, "", None), "typical": (None, 5.0, False, "ps", ["tt"])}


def test_doubled_table_puts_each_load_under_its_corner():
    base = {("spur", "tt"): [-60.0], ("spur", "ss"): [-50.0], ("window", "tt"): [20.0], ("typical", "tt"): [1.0]}
    doubled = {("spur", "tt"): [-40.0], ("spur", "ss"): [-25.0], ("window", "tt"): [37.0, 12.0],
               ("typical", "ss"): [2.0]}
    lines = margin_table.doubled_rows(ROWS, base, doubled)
    assert [line[0] for line in lines] == ["spur", "window", "typical"]
    assert lines[2][2:] == ["1 (+4)", "not run", "not run", "not run", "not run", "not run"]
    assert lines[0] == ["spur", "≤ -30 dBc", "-60 (+30)", "-40 (+10)", "-50 (+20)", "-25 (-5)", "not run", "not run"]
    assert lines[1][2:4] == ["20 (+10)", "12 (+2)"]


def test_crossing_table_takes_the_worst_over_corners_and_leaves_out_rows_not_run():
    crossings = {"ss_cold": {("window", "ss"): [11.0]}, "ff_hot": {("window", "ff"): [39.5]}}
    lines = margin_table.crossing_rows(ROWS, crossings)
    assert lines == [["window", "10 to 40 ps", "11 (+1)", "39.5 (+0.5)"]]


def test_the_script_fails_on_a_missing_run(tmp_path):
    present = values_file(tmp_path, "a.csv", "spur,tt,-60,dBc,schematic\n")
    result = subprocess.run([sys.executable, SCRIPT, "doubled", present, str(tmp_path / "absent.csv")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "no such file" in result.stderr


def test_a_finished_run_log_gives_the_rows_of_its_bench(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("band = 0\nspur_dbc = -60.7127\npower_mw = 0.74545\nagreement_pct = 11.3895\n")
    values = margin_table.read_log(f"loop@ss:{log}")
    assert values[("reference_spur", "ss")] == [-60.7127]
    assert values[("model_agreement", "ss")] == [11.3895]
    assert ("power_active", "ss") in values and ("lock_typical", "ss") not in values


@pytest.mark.parametrize("text", ["nothing here\n", "spur_dbc = none\n"])
def test_a_log_without_a_readable_figure_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(margin_table.TableError):
        margin_table.read_log(f"loop@ss:{log}")
    with pytest.raises(margin_table.TableError):
        margin_table.read_log(str(log) + "@ss")


def test_a_row_named_in_place_of_its_bench_takes_that_row_alone(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("window_ps = 36.5\nfalse_toggles = 0\n")
    assert margin_table.read_log(f"lock_window@tt:{log}") == {("lock_window", "tt"): [36.5]}

import os

import pytest

import runcache
import spicerun
from test_spicerun import RC_BODY, bench_environment  # noqa: F401

CELLS = """* cells
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
.ends inv
.subckt buffer a y vdd vss
xfirst a mid vdd vss inv
xsecond mid y vdd vss
+ inv
.ends buffer
.subckt spare a y
r1 a y 1k
.ends spare
"""

DECK = """buffer_run
.include "{header}"
.include "{netlist}"
xdut in out vdd 0 buffer
.tran 1p 1n
.end
"""


def files(folder, cells=CELLS):
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice")
    with open(header, "w") as handle:
        handle.write(f"* tt\n.temp 25\nsetcs sourcepath = ( $sourcepath '{folder}' )\n")
    with open(netlist, "w") as handle:
        handle.write(cells)
    return header, netlist


def key_in(folder, cells=CELLS, deck=DECK):
    header, netlist = files(folder, cells)
    return runcache.key(deck.format(header=header, netlist=netlist), header, netlist, folder,
                        os.path.join(folder, "run"))


def test_same_run_in_another_copy_has_the_same_key(tmp_path):
    assert key_in(str(tmp_path / "one")) == key_in(str(tmp_path / "two"))


def test_reached_cell_changes_the_key(tmp_path):
    patched = CELLS.replace("nfin=2\nNp", "nfin=4\nNp")
    assert patched != CELLS
    assert key_in(str(tmp_path / "one")) != key_in(str(tmp_path / "two"), patched)


def test_cell_reached_through_a_continuation_changes_the_key(tmp_path):
    # inv is reached only through xsecond's '+' line once xfirst is gone
    cells = CELLS.replace("xfirst a mid vdd vss inv\n", "")
    patched = cells.replace("pmos_rvt", "pmos_lvt")
    assert key_in(str(tmp_path / "one"), cells) != key_in(str(tmp_path / "two"), patched)


def test_unreached_cell_keeps_the_key(tmp_path):
    patched = CELLS.replace("r1 a y 1k", "r1 a y 2k")
    assert key_in(str(tmp_path / "one")) == key_in(str(tmp_path / "two"), patched)


def test_deck_and_header_change_the_key(tmp_path):
    base = key_in(str(tmp_path / "one"))
    assert base != key_in(str(tmp_path / "two"), deck=DECK.replace("1n", "2n"))
    header, netlist = files(str(tmp_path / "three"))
    with open(header, "a") as handle:
        handle.write(".param vdd=0.665\n")
    deck = DECK.format(header=header, netlist=netlist)
    assert base != runcache.key(deck, header, netlist, str(tmp_path / "three"), str(tmp_path / "three" / "run"))


def test_named_file_content_changes_the_key(tmp_path):
    model = tmp_path / "model.sp"
    model.write_text(".subckt extra a\nr1 a 0 1k\n.ends extra\n")
    deck = DECK.replace("xdut", f'.include "{model}"\nxextra in extra\nxdut')
    first = key_in(str(tmp_path / "one"), deck=deck)
    model.write_text(".subckt extra a\nr1 a 0 2k\n.ends extra\n")
    assert first != key_in(str(tmp_path / "two"), deck=deck)


def test_undefined_cell_is_not_cached(tmp_path):
    with pytest.raises(runcache.Unresolved, match="nosuch"):
        key_in(str(tmp_path), deck=DECK.replace("0 buffer", "0 nosuch"))


def test_unclosed_cell_is_refused(tmp_path):
    with pytest.raises(runcache.Unresolved, match="no .ends"):
        key_in(str(tmp_path), cells=CELLS.replace(".ends spare\n", ""))


def test_store_and_fetch(tmp_path):
    cache, run = tmp_path / "cache", tmp_path / "run"
    run.mkdir()
    (run / "a.dat").write_text("1 2\n")
    (run / "a.log").write_text("done\n")
    assert runcache.fetch(str(cache), "ab" * 32, str(run)) is None
    runcache.store(str(cache), "ab" * 32, str(run), ["a.dat", "a.log"], 3)
    again = tmp_path / "again"
    again.mkdir()
    assert runcache.fetch(str(cache), "ab" * 32, str(again)) == 3
    assert (again / "a.dat").read_text() == "1 2\n"
    assert (again / "a.log").read_text() == "done\n"


def test_second_run_is_reused_with_the_same_waves(bench_environment, monkeypatch, capsys):
    monkeypatch.setenv("QUADCLOCK_RUN_CACHE", str(bench_environment / "cache"))
    first = spicerun.run("rc", RC_BODY, ["v(b)"])
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_environment / "second"))
    second = spicerun.run("rc", RC_BODY, ["v(b)"])
    assert "reused from the run cache" in capsys.readouterr().err
    assert list(second["v(b)"]) == list(first["v(b)"])


def test_reused_failure_fails_again(bench_environment, monkeypatch, capsys):
    monkeypatch.setenv("QUADCLOCK_RUN_CACHE", str(bench_environment / "cache"))
    broken = RC_BODY.replace("r1 a b 1k", "r1 a b {nosuchparam}")
    for folder in ("first", "second"):
        monkeypatch.setenv("SIGNOFF_DIR", str(bench_environment / folder))
        with pytest.raises(spicerun.SimulationError):
            spicerun.run("rc", broken, ["v(b)"])
    assert capsys.readouterr().err.count("reused from the run cache") == 1


def test_dc_table_is_reused(bench_environment, monkeypatch, capsys):
    import characterise
    monkeypatch.setenv("QUADCLOCK_RUN_CACHE", str(bench_environment / "cache"))
    body = "vin a 0 0\nr1 a b 1k\nr2 b 0 3k\n"
    control = "dc vin 0 0.8 0.2"
    tables = [characterise._table("divide", body, control, ["v(b)"], str(bench_environment / folder), "v-sweep", 0.8)
              for folder in ("first", "second")]
    assert capsys.readouterr().err.count("reused from the run cache") == 1
    assert list(tables[1]["v(b)"]) == pytest.approx([0.0, 0.15, 0.3, 0.45, 0.6])
    assert list(tables[0]["v(b)"]) == list(tables[1]["v(b)"])

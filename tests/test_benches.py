import math
import pathlib

import pytest

from benches import read, readout, search, spice_run


def test_other_method_switches_the_last_choice():
    deck = "t\n.option method=gear reltol=1e-4\nr1 a 0 1\n.end\n"
    switched, method = spice_run.other_method(deck)
    assert method == "trap"
    assert switched.splitlines()[-2:] == [".option method=trap", ".end"]
    again, method = spice_run.other_method(switched)
    assert method == "gear"


def test_other_method_without_an_option_is_gear():
    switched, method = spice_run.other_method("t\nr1 a 0 1\n.end\n")
    assert method == "gear"
    assert ".option method=gear" in switched


def test_other_method_reads_the_included_header(tmp_path):
    (tmp_path / "header.spice").write_text(".option seed=1 method=gear reltol=1e-4\n")
    deck = f"t\n.include {tmp_path / 'header.spice'}\nr1 a 0 1\n.end\n"
    switched, method = spice_run.other_method(deck)
    assert method == "trap"
    # a method named in the deck after the include wins over the header's
    later = "t\n.include header.spice\n.option method=trap\nr1 a 0 1\n.end\n"
    switched, method = spice_run.other_method(later, tmp_path)
    assert method == "gear"


def test_other_method_missing_include_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice_run.other_method("t\n.include nothere.spice\n.end\n", tmp_path)


def test_other_method_needs_an_end():
    with pytest.raises(ValueError):
        spice_run.other_method("t\nr1 a 0 1\n")


def test_inline_resolves_nested_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.inc").write_text("r2 b 0 {rf}\n")
    (tmp_path / "benches" / "outer.inc").write_text(".include $ROOT/benches/inner.inc\nr1 a b 1\n")
    text = search.inline("x\n.include $ROOT/benches/outer.inc\n* $ROOT here", tmp_path)
    assert text.splitlines() == ["x", "r2 b 0 {rf}", "", "r1 a b 1", "", f"* {tmp_path} here"]


def test_inline_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        search.inline(".include $ROOT/benches/none.inc", tmp_path)


def test_build_puts_header_after_title():
    deck = search.build("title line\nr1 a 0 1\n.end", pathlib.Path("/x"), "h.spice", "n.spice")
    assert deck.splitlines()[:3] == ["title line", ".include h.spice", ".include n.spice"]


def test_read_stops_once_done_is_high(tmp_path):
    (tmp_path / "benches").mkdir()
    for fixture in ("fixture_supply.inc", "fixture_column.inc", "fixture_dut.inc", "fixture_sequencer.inc"):
        (tmp_path / "benches" / fixture).write_text(f"* {fixture}\n")
    deck = read.read_deck(tmp_path, "h.spice", "n.spice", 2000.0, read.QUIET, 1.08)
    lines = deck.splitlines()
    stop = lines.index("stop when v(done) > 1.026")
    assert lines[stop + 1] == f"tran 0.5n {read.STOP}"
    restart = read.read_deck(tmp_path, "h.spice", "n.spice", 2000.0, read.QUIET, 1.32, read.RERUN_AT)
    assert "stop when v(done) > 1.254" in restart.splitlines()
    assert f"tran 0.5n {read.RERUN_STOP}" in restart.splitlines()
    whole = read.read_deck(tmp_path, "h.spice", "n.spice", 2000.0, read.BOUNCE, 1.2, to_done=False)
    assert not [line for line in whole.splitlines() if line.startswith("stop")]
    assert f"tran 0.5n {read.STOP}" in whole.splitlines()


def test_saved_runs_get_a_header_without_rshunt(tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n.option seed=1 method=gear reltol=1e-4 rshunt=1e12\n.temp 27\n")
    (tmp_path / "cells.spice").write_text("* cells\n.option rshunt = 1e9\n")
    (tmp_path / "plain.spice").write_text(".option method=gear\n")
    deck = (f"t\n.include {tmp_path / 'header.spice'}\n.include cells.spice\n.include plain.spice\n"
            ".option rshunt=1e12 method=trap\n.control\nsnload t.cir t.snap\n.endc\n.end\n")
    lines = spice_run.without_rshunt(deck, tmp_path, "t").splitlines()
    assert lines[4] == ".option method=trap"
    assert lines[1] == f".include {tmp_path / 't_include1.spice'}"
    assert lines[2] == f".include {tmp_path / 't_include2.spice'}"
    assert lines[3] == ".include plain.spice"
    assert (tmp_path / "t_include1.spice").read_text() == "* corner\n.option seed=1 method=gear reltol=1e-4\n.temp 27\n"
    assert "rshunt" not in (tmp_path / "t_include2.spice").read_text()


def test_saved_runs_need_their_includes(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice_run.without_rshunt("t\n.include nothere.spice\n.end\n", tmp_path, "t")


@pytest.mark.usefixtures("ngspice")
def test_run_continues_saved_runs_under_an_rshunt_header(tmp_path):
    # ngspice 45 crashes on resume when the saved circuit was set up with rshunt
    (tmp_path / "header.spice").write_text(".option reltol=1e-4 rshunt=1e12\n")
    deck = (f"t\n.include {tmp_path / 'header.spice'}\nv1 a 0 pulse(0 1 5n 1n 1n 10n 20n)\nr1 a b 1k\nc1 b 0 1p\n"
            ".control\nstop when time > 3n\ntran 0.1n 20n\nsnsave {$stem}_a.snap\nremcirc\ndestroy all\n"
            "snload {$stem}.cir {$stem}_a.snap\nresume\nmeas tran vb find v(b) at=10n\n.endc\n.end\n")
    text, retried = spice_run.run(deck, tmp_path, "t")
    assert retried is None
    # a 1 ns ramp to 1 V into 1 kOhm and 1 pF, 4 ns after the ramp ends
    assert readout.parse_figures(text, ["vb"])["vb"] == pytest.approx(1 - math.exp(-4) + math.exp(-5), abs=1e-3)
    assert not list(tmp_path.glob("t_*.snap"))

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

import pathlib

import pytest

from benches import readout, search, spice_run

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "search"

needs_ngspice = pytest.mark.usefixtures("ngspice")

THRESHOLD = """
let cases = 1
let bracket = 0.001
let rref_at = {rref_at}
let first_select = {first_select}
compose search_column values 1 1
compose slot0 values 150e-9 150e-9
compose other_fuse values 0.5 0.5
compose other_dout values (-1) (-1)
"""

TWO_CASES = """
let cases = 2
let bracket = 0.001
let rref_at = 0
let first_select = 100e-9
compose search_column values 1 1
compose slot0 values 150e-9 150e-9
compose other_fuse values 0.5 3
compose other_dout values {first_dout} {second_dout}
"""

REPORT = """
.control
let error_pct = trip[0]
let secant_pct = (estimate - 1) * 100
let held_pct = (estimate_held - 1) * 100
let found_all = found[0]
let before_bit_errors = other_errors[0] + other_errors[1]
let second_pct = trip[1]
echo "found_all = $&found_all"
echo "error_pct = $&error_pct"
echo "secant_pct = $&secant_pct"
echo "held_pct = $&held_pct"
echo "before_bit_errors = $&before_bit_errors"
echo "second_pct = $&second_pct"
echo "searched = $&transients"
echo "deck_retried = $&retried"
.endc
.end
"""

FIGURES = ["found_all", "error_pct", "secant_pct", "held_pct", "before_bit_errors", "second_pct",
           "searched", "deck_retried"]


def toy_deck(settings, circuit="", control=""):
    """A search deck on the stand-in read path, whose DOUT trips at 1.0009 Rref."""
    return "\n".join([
        "toy trip search",
        ".include $ROOT/tests/cases/search/toy_path.inc",
        circuit,
        ".control",
        control,
        settings,
        ".endc",
        ".include $ROOT/benches/trip_search.inc",
        REPORT,
    ])


def run_toy(tmp_path, text, name="toy"):
    (tmp_path / "header.spice").write_text("* corner\n.option reltol=1e-4\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    deck = search.build(text, ROOT, str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))
    output, method = spice_run.run(deck, tmp_path, name)
    return readout.parse_figures(output, FIGURES), output, method


@needs_ngspice
def test_search_finds_the_known_trip_point(tmp_path):
    figures, _, method = run_toy(tmp_path, toy_deck(THRESHOLD.format(rref_at=0, first_select=100e-9)))
    assert figures["found_all"] == 1
    assert figures["secant_pct"] == pytest.approx(-0.22, abs=0.005)
    assert figures["held_pct"] == pytest.approx(-0.22, abs=0.005)
    # DOUT trips at +0.09%, so the mid-point of a 0.1% bracket lies within 0.05% of it
    assert abs(figures["error_pct"] - 0.09) <= 0.05
    # two secant runs, two DOUT runs that miss, two that widen and one that halves
    assert figures["searched"] == 7
    assert figures["deck_retried"] == 0
    assert method is None


@needs_ngspice
def test_rref_from_a_transient_and_a_shared_branch_point(tmp_path):
    # Rref at 50 ns and the branch point of case 0 at the shared point (as the first-bit deck)
    figures, output, _ = run_toy(tmp_path, toy_deck(THRESHOLD.format(rref_at=50e-9, first_select=250e-9)))
    assert "rref_ohm = 2000" in output
    assert figures["found_all"] == 1
    assert abs(figures["error_pct"] - 0.09) <= 0.05
    assert figures["searched"] == 7


@needs_ngspice
def test_bit_before_is_checked_in_every_dout_run(tmp_path):
    right, _, _ = run_toy(tmp_path, toy_deck(TWO_CASES.format(first_dout=0, second_dout=1)), "right")
    assert right["before_bit_errors"] == 0
    assert right["second_pct"] == right["error_pct"]
    wrong, _, _ = run_toy(tmp_path, toy_deck(TWO_CASES.format(first_dout=1, second_dout=0)), "wrong")
    # five DOUT runs in case 0 and the two ends of its bracket in case 1
    assert wrong["before_bit_errors"] == 7


@needs_ngspice
@pytest.mark.parametrize("at", ["50n", "180n", "262n"])
def test_collapsed_run_is_rerun_in_the_deck(tmp_path, at):
    # the relay collapses the shared run, the case's run or the first secant run; only the
    # deck's own circuit has the trigger, so the rerun from a fresh copy passes
    clean, _, _ = run_toy(tmp_path, toy_deck(THRESHOLD.format(rref_at=0, first_select=100e-9)), "clean")
    text = toy_deck(THRESHOLD.format(rref_at=0, first_select=100e-9),
                    circuit=f".param collapse_at={at}", control="alter rtriggerpath = 1")
    figures, output, method = run_toy(tmp_path, text, "collapse")
    assert output.count(spice_run.COLLAPSE) == 1
    assert figures["deck_retried"] == 1
    assert spice_run.deck_retries(output) == 1
    assert method is None
    assert figures["error_pct"] == clean["error_pct"]
    assert figures["secant_pct"] == pytest.approx(clean["secant_pct"], abs=1e-6)
    assert figures["searched"] == clean["searched"]


@needs_ngspice
def test_collapse_by_both_methods_fails(tmp_path):
    text = toy_deck(THRESHOLD.format(rref_at=0, first_select=100e-9),
                    circuit=".param collapse_at=262n rtrigger=1")
    with pytest.raises(RuntimeError, match="both methods"):
        run_toy(tmp_path, text)
    log = (tmp_path / "toy.log").read_text()
    assert log.count(spice_run.COLLAPSE) == 2
    assert not list(tmp_path.glob("toy_*.sp")), "a search deck is never run again whole"


@needs_ngspice
@pytest.mark.parametrize("settings", [
    THRESHOLD.format(rref_at=120e-9, first_select=100e-9),
    THRESHOLD.format(rref_at=0, first_select=300e-9),
])
def test_search_timing_that_cannot_hold_fails(tmp_path, settings):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_toy(tmp_path, toy_deck(settings))


@needs_ngspice
def test_secant_run_without_a_strobe_fails(tmp_path):
    text = toy_deck(THRESHOLD.format(rref_at=0, first_select=100e-9), circuit=".param strobe_at=400n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_toy(tmp_path, text)
    assert "error: no strobe in the secant run" in (tmp_path / "toy.log").read_text()


@needs_ngspice
def test_snapshot_continues_a_run_exactly(continued_runs):
    # the search relies on snload giving back the run that snsave left, at the corner's
    # temperature once altermod has set the devices up again, and on alter working on the
    # loaded circuit
    circuit = "rc\n.temp -40\nv1 in 0 pwl(0 0 10n 1)\nr1 in a 1k tc1=0.01\nc1 a 0 1p\n"
    figures = continued_runs(circuit, "5n", "20n", "8n",
                             [("at_27c", ""), ("reloaded", "altermod r1 tc1=0.01\n"),
                              ("altered", "altermod r1 tc1=0.01\nalter r1 = 2k\n")],
                             first="run", settings="set numdgt=15\n")
    assert figures["reloaded"] == figures["run"]
    # 1 kOhm with 1 pF lags the 0.1 V/ns ramp by 0.33 ns at -40 C and by 1 ns at 27 C
    assert figures["run"] == pytest.approx(0.8 - 0.033, abs=2e-3)
    # the run reloaded at 5 ns has 3 ns to settle to the longer lag
    assert figures["at_27c"] == pytest.approx(0.8 - 0.1 + 0.0033, abs=1e-3)
    assert figures["altered"] == pytest.approx(0.8 - 0.066, abs=2e-3)


def test_circuit_only_drops_control_blocks():
    deck = "title\nr1 a 0 1\n.control\ntran 1n 2n\n.endc\nc1 a 0 1p\n.CONTROL\nop\n.ENDC\n.end"
    assert spice_run.circuit_only(deck).split("\n") == ["title", "r1 a 0 1", "c1 a 0 1p", ".end"]


@pytest.mark.parametrize("deck", ["t\n.control\nop\n.end", "t\n.endc\n.end", "t\n.control\n.control\n.endc\n.end"])
def test_circuit_only_unbalanced_blocks_fail(deck):
    with pytest.raises(ValueError):
        spice_run.circuit_only(deck)


def test_collapses_need_as_many_deck_reruns():
    once = f"doAnalyses: TRAN:  {spice_run.COLLAPSE}; time = 1e-9\nretry: time step collapsed\n"
    spice_run.check_collapses(once, "deck")
    with pytest.raises(RuntimeError, match="both methods"):
        spice_run.check_collapses(once + f"doAnalyses: TRAN:  {spice_run.COLLAPSE}\n", "deck")
    with pytest.raises(RuntimeError, match="reran 2"):
        spice_run.check_collapses(once + "retry: time step collapsed\n", "deck")
    assert spice_run.deck_retries("no retry: here\nretry: one\n") == 1


def fake_runs(monkeypatch, outputs):
    calls = []

    def once(deck, folder, name):
        calls.append(name)
        return outputs[len(calls) - 1]

    monkeypatch.setattr(spice_run, "_once", once)
    return calls


def test_deck_that_reran_itself_is_not_run_again(monkeypatch, tmp_path):
    text = f"{spice_run.COLLAPSE}\nretry: time step collapsed\nerror_pct = 0.1\n"
    calls = fake_runs(monkeypatch, [(text, 0)])
    output, method = spice_run.run("t\nsnload x y\n.end\n", tmp_path, "search")
    assert calls == ["search"] and method is None and output == text


def test_deck_without_own_reruns_is_run_by_the_other_method(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [(spice_run.COLLAPSE, 0), ("done", 0)])
    output, method = spice_run.run("t\n.option method=gear\n.end\n", tmp_path, "read")
    assert calls == ["read", "read_trap"] and method == "trap" and output == "done"


def test_snapshot_fault_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [("Error: Couldn't open \"x.snap\" for reading\n", 0)])
    with pytest.raises(RuntimeError, match="snapshot"):
        spice_run.run("t\nsnload x.cir x.snap\n.end\n", tmp_path, "search")


@needs_ngspice
def test_snapshot_files_are_removed_and_the_circuit_kept(tmp_path):
    deck = ("t\nr1 a 0 1\n.control\nop\n* snload is not reached\nif 0\nsnload x y\nend\n"
            "shell touch {$stem}_base.snap\necho \"stem = 1\"\n.endc\n.end\n")
    output, _ = spice_run.run(deck, tmp_path, "stemmed")
    assert "stem = 1" in output
    assert (tmp_path / "stemmed.cir").read_text().split("\n") == ["t", "r1 a 0 1", ".end", ""]
    assert not list(tmp_path.glob("*.snap"))

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import ReportError  # noqa: E402


def case(name):
    return run_flow.read_text(CASES / name)


# slack

def test_violated_slack_keeps_its_sign():
    slacks = run_flow.worst_slacks(case("sta_violated.rpt"))
    assert slacks["setup"] == pytest.approx(-0.4123, abs=1e-6)
    assert slacks["hold"] == pytest.approx(-0.0637, abs=1e-6)


@pytest.mark.parametrize("name", ["sta_worst_first.rpt", "sta_worst_last.rpt"])
def test_worst_slack_in_either_order(name):
    slacks = run_flow.worst_slacks(case(name))
    assert slacks["setup"] == pytest.approx(12.6056, abs=1e-6)
    assert slacks["hold"] == pytest.approx(0.1797, abs=1e-6)


@pytest.mark.parametrize("name", ["sta_no_hold.rpt", "sta_garbled.rpt"])
def test_incomplete_timing_report_fails(name):
    with pytest.raises(ReportError):
        run_flow.worst_slacks(case(name))


def test_status_against_sign_fails():
    text = case("sta_worst_first.rpt").replace("12.6056 (MET)", "-12.6056 (MET)")
    with pytest.raises(ReportError):
        run_flow.worst_slacks(text)


# routing

def test_route_violations_add_drc_and_antenna():
    assert run_flow.route_violations(case("route_violations.json")) == 5


@pytest.mark.parametrize("name", ["route_no_count.json", "route_truncated.json"])
def test_unreadable_route_metrics_fail(name):
    with pytest.raises(ReportError):
        run_flow.route_violations(case(name))


# power

@pytest.mark.parametrize("name", ["power_worst_first.rpt", "power_worst_last.rpt"])
def test_power_takes_larger_corner(name):
    assert run_flow.total_power_uw(case(name)) == pytest.approx(185.0, rel=1e-9)


def test_power_without_number_fails():
    with pytest.raises(ReportError):
        run_flow.total_power_uw(case("power_no_total.rpt"))


def test_power_without_section_fails():
    with pytest.raises(ReportError):
        run_flow.total_power_uw(case("sta_worst_first.rpt"))


# derate

def test_derate_read_from_sdc():
    assert run_flow.timing_derate(case("derate.sdc")) == (0.95, 1.05)


def test_missing_late_derate_fails():
    with pytest.raises(ReportError):
        run_flow.timing_derate(case("derate_early_only.sdc"))


# run

def test_missing_report_fails():
    with pytest.raises(ReportError):
        run_flow.read_text(CASES / "absent.rpt")


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert run_flow.main() != 0
    assert " = " not in capsys.readouterr().out

"""Flow report reader tests"""

from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).resolve().parent / "cases"


# Timing

def test_known_slacks_keep_their_sign():
    assert reports.read_slacks(CASES / "flow_sta_setup_worse.log") == (-0.1234, 0.0567)


def test_worst_is_setup_when_setup_is_worse():
    assert reports.worst_slack(CASES / "flow_sta_setup_worse.log") == -0.1234


def test_worst_is_hold_when_hold_is_worse():
    assert reports.worst_slack(CASES / "flow_sta_hold_worse.log") == 0.3553


@pytest.mark.parametrize("name", ["flow_sta_missing.log", "flow_sta_no_hold.log", "flow_sta_inf.log"])
def test_missing_or_garbled_timing_raises(name):
    with pytest.raises(reports.ReportError) as error:
        reports.worst_slack(CASES / name)
    print(name, error.value)


# Violations

def test_route_violations_are_counted():
    assert reports.count_route_violations(CASES / "flow_route_two.rpt") == 2
    assert reports.count_route_violations(CASES / "flow_route_clean.rpt") == 0


def test_drc_markers_are_counted():
    assert reports.count_drc_markers(CASES / "flow_drc_two.lyrdb") == 2


@pytest.mark.parametrize("reader, name", [
    (reports.count_route_violations, "flow_route_missing.rpt"),
    (reports.count_route_violations, "flow_route_truncated.rpt"),
    (reports.count_drc_markers, "flow_drc_missing.lyrdb"),
    (reports.count_drc_markers, "flow_drc_truncated.lyrdb"),
])
def test_missing_or_garbled_violations_raise(reader, name):
    with pytest.raises(reports.ReportError) as error:
        reader(CASES / name)
    print(name, error.value)


# Figures

def arguments(slow="flow_sta_hold_worse.log", drc="flow_drc_two.lyrdb"):
    return ["--slow", str(CASES / slow), "--fast", str(CASES / "flow_sta_setup_worse.log"),
            "--route", str(CASES / "flow_route_two.rpt"), "--drc", str(CASES / drc)]


def test_figures_are_printed_as_three_lines(capsys):
    assert reports.main(arguments()) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = 0.3553", "slack_fast_ns = -0.1234", "violations = 4"]


def test_no_figure_is_printed_when_a_report_fails(capsys):
    assert reports.main(arguments(drc="flow_drc_truncated.lyrdb")) == 1
    assert capsys.readouterr().out == ""

"""Flow report readers"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

# Load the readers by path, so flow/ stays off sys.path
_spec = importlib.util.spec_from_file_location("flow_reports", ROOT / "flow" / "reports.py")
reports = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(reports)


def case(name):
    return reports.read_text(CASES / name, allow_empty=True)


# Timer output

def test_known_corner():
    text = case("timing_known.log")
    assert reports.corner_slacks(text, "slow") == (0.7795, 0.0622)
    assert reports.clock_count(text, "slow") == 2
    assert reports.unannotated_drivers(text, "slow") == ["clkload0/Y", "clkload1/X"]
    assert reports.constraint_warnings(text, "slow") == []


def test_section_of_other_corner_is_missing():
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(case("timing_known.log"), "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_either_order(order):
    runs = {
        "slow": reports.corner_slacks(case("timing_setup_negative.log"), "slow"),
        "fast": reports.corner_slacks(case("timing_hold_negative.log"), "fast"),
    }
    setup = reports.worst_of(runs[corner][0] for corner in order)
    hold = reports.worst_of(runs[corner][1] for corner in order)
    assert setup == pytest.approx(-0.12)
    assert hold == pytest.approx(-0.02)


def test_partial_annotation_and_warnings_are_seen():
    text = case("timing_hold_negative.log")
    assert reports.unannotated_drivers(text, "fast") == ["_1234_/Y"]
    assert reports.constraint_warnings(text, "fast")[0].startswith("Warning: There is 1 unconstrained")


@pytest.mark.parametrize("name, corner", [("timing_truncated.log", "slow"), ("timing_no_paths.log", "fast")])
def test_unreadable_slack_raises(name, corner):
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(case(name), corner)


def test_missing_sections_raise():
    text = case("timing_truncated.log")
    with pytest.raises(reports.ReportError):
        reports.unannotated_drivers(text, "slow")
    with pytest.raises(reports.ReportError):
        reports.constraint_warnings(text, "slow")


def test_nothing_to_compare_raises():
    with pytest.raises(reports.ReportError):
        reports.worst_of([])


# Power

def test_known_power():
    assert reports.total_power_mw(case("power_known.log")) == pytest.approx(8.436417)


def test_power_that_does_not_add_up_raises():
    with pytest.raises(reports.ReportError):
        reports.total_power_mw(case("power_garbled.log"))


# Router

def test_route_violations_counted():
    assert reports.route_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


def test_clean_route():
    assert reports.route_violations(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    ("route_drc_clean.rpt", "route_two.log"),
    ("route_drc_two.rpt", "route_clean.log"),
    ("route_drc_clean.rpt", "route_unfinished.log"),
    ("route_drc_garbled.rpt", "route_clean.log"),
])
def test_route_reports_that_disagree_raise(report, log):
    with pytest.raises(reports.ReportError):
        reports.route_violations(case(report), case(log))


# Files and metrics

def test_known_metrics():
    text = case("metrics_known.json")
    assert reports.metric(text, "finish__design__instance__count__stdcell") == 2506
    assert reports.metric(text, "finish__design__instance__area__stdcell") == pytest.approx(45298.3)


def test_garbled_metrics_raise():
    with pytest.raises(reports.ReportError):
        reports.metric(case("metrics_garbled.json"), "finish__design__instance__count__stdcell")
    with pytest.raises(reports.ReportError):
        reports.metric(case("metrics_known.json"), "finish__design__instance__area__macros")


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.read_text(tmp_path / "6_report.json")
    with pytest.raises(reports.ReportError):
        reports.read_text(CASES / "route_drc_clean.rpt")

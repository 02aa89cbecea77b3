import os
import subprocess
import sys

import pytest

from flow import reports
from conftest import CASES


def case(name):
    return reports.read(os.path.join(CASES, name))


def test_slack_and_power_read():
    text = case("flow_sta_typical.rpt")
    assert reports.worst_slack(text, "max") == pytest.approx(37.89)
    assert reports.worst_slack(text, "min") == pytest.approx(0.4265)
    assert reports.total_power(text) == pytest.approx(7.849557e-05)


def test_violations_read():
    log = case("flow_route.log")
    assert reports.route_violations(case("flow_route_drc.rpt"), log) == 2
    assert reports.antenna_violations(log) == 3


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    slack = {"slow": 13.9806, "fast": 0.2509}
    assert reports.worst({corner: slack[corner] for corner in order}) == pytest.approx(0.2509)


def test_truncated_power_raises():
    with pytest.raises(reports.ReportError):
        reports.total_power(case("flow_sta_truncated.rpt"))


def test_garbled_slack_raises():
    with pytest.raises(reports.ReportError):
        reports.worst_slack(case("flow_sta_garbled.rpt"), "max")


def test_truncated_route_log_raises():
    log = case("flow_route_truncated.log")
    with pytest.raises(reports.ReportError):
        reports.route_violations(case("flow_route_drc.rpt"), log)
    with pytest.raises(reports.ReportError):
        reports.antenna_violations(log)


def test_report_disagreeing_with_log_raises():
    with pytest.raises(reports.ReportError):
        reports.route_violations("", case("flow_route.log"))


def test_missing_report_raises(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.read(str(tmp_path / "5_route_drc.rpt"))


def test_no_corner_raises():
    with pytest.raises(reports.ReportError):
        reports.worst({})


def test_activity_power_read():
    text = case("flow_power_activity.rpt")
    assert reports.total_power(text) == pytest.approx(3.719866e-05)
    groups = reports.power_groups(text)
    assert groups["sequential"] == pytest.approx(1.774246e-05)
    assert groups["combinational"] == pytest.approx(5.034723e-06)
    assert groups["clock"] == pytest.approx(1.442148e-05)
    assert reports.pin_annotation(text) == (866, 0)
    assert reports.register_annotation(text, 0.9) == (38, 38)


def test_sparse_annotation_raises():
    with pytest.raises(reports.ReportError):
        reports.register_annotation(case("flow_power_sparse.rpt"), 0.9)


def test_truncated_activity_power_raises():
    text = case("flow_power_truncated.rpt")
    for parse in (reports.total_power, reports.power_groups):
        with pytest.raises(reports.ReportError):
            parse(text)


@pytest.mark.parametrize("name", ["flow_power_annotation_truncated.rpt", "flow_power_garbled.rpt"])
def test_broken_annotation_raises(name):
    text = case(name)
    with pytest.raises(reports.ReportError):
        reports.pin_annotation(text)
    with pytest.raises(reports.ReportError):
        reports.register_annotation(text, 0.9)


def test_garbled_power_group_raises():
    with pytest.raises(reports.ReportError):
        reports.power_groups(case("flow_power_garbled.rpt"))


def test_activity_bench_read():
    assert reports.activity_failures(case("flow_activity_passed.log")) == 0
    assert reports.activity_failures(case("flow_activity_failed.log")) == 2


@pytest.mark.parametrize("name", ["flow_activity_truncated.log", "flow_activity_limit.log"])
def test_broken_activity_log_raises(name):
    with pytest.raises(reports.ReportError):
        reports.activity_failures(case(name))


def test_drc_markers_counted():
    assert reports.drc_violations(reports.read(f"{CASES}/flow_drc_two.lyrdb")) == 2


def test_clean_drc_report_reads_zero():
    text = reports.read(f"{CASES}/flow_drc_two.lyrdb")
    start, end = text.index("<items>"), text.index("</items>")
    assert reports.drc_violations(text[:start] + "<items>\n " + text[end:]) == 0


@pytest.mark.parametrize("text", ["", "<report-database><items/></report-database>"])
def test_empty_or_partial_drc_report_raises(text):
    with pytest.raises(reports.ReportError):
        reports.drc_violations(text)


def test_truncated_drc_report_raises():
    with pytest.raises(reports.ReportError):
        reports.drc_violations(reports.read(f"{CASES}/flow_drc_truncated.lyrdb"))


@pytest.mark.parametrize("name", ["PDK_ROOT", "FLOW_HOME"])
def test_unset_kit_or_flow_stops_the_flow(name, tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != name}
    environment.update(PDK_ROOT="/nokit", FLOW_HOME="/nokit/flow", SIGNOFF_DIR=str(tmp_path))
    del environment[name]
    script = os.path.join(os.path.dirname(CASES), "..", "flow", "run.py")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert f"{name} is not set" in result.stderr
    assert not os.listdir(tmp_path)

import os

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

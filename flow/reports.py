import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def worst_slack(text, side):
    """Worst slack in ns from report_worst_slack -max or -min."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        slack = float(found[0])
    except ValueError:
        raise ReportError(f"unreadable slack '{found[0]}'") from None
    if not math.isfinite(slack):
        raise ReportError(f"slack is {found[0]}, so some path is unconstrained or unreachable")
    return slack


def total_power(text):
    """Total power in W from the last row of report_power."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.MULTILINE):
        raise ReportError("no report_power table")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", text, re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"expected one total row in report_power, found {len(rows)}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-15:
        raise ReportError("report_power total is not the sum of its parts")
    return total


def route_violations(drc_text, log_text):
    """Violations left by the detailed router, from its report and its log."""
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("no violation count in the detailed routing log")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise ReportError("the detailed routing log does not reach its end")
    if int(counts[-1]) != listed:
        raise ReportError(f"the routing log counts {counts[-1]} violations and the report lists {listed}")
    return listed


def antenna_violations(log_text):
    """Nets that break the antenna rule at the last check_antennas of a log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log_text)
    if not nets or not pins:
        raise ReportError("no antenna check in the log")
    return int(nets[-1])


def worst(figures):
    """The least of the corners' figures, as {corner: value}."""
    if not figures:
        raise ReportError("no corner reported")
    return min(figures.values())

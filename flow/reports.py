import math
import re
import xml.etree.ElementTree as ElementTree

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


def drc_violations(lyrdb_text):
    """Markers in a KLayout report database, from the deck's run on the final GDS."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report does not parse: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise ReportError("the DRC report has no rule categories or no item list")
    return len(items.findall("item"))


def worst(figures):
    """The least of the corners' figures, as {corner: value}."""
    if not figures:
        raise ReportError("no corner reported")
    return min(figures.values())


def power_groups(text):
    """Sequential, combinational and clock power in W from report_power."""
    total = total_power(text)
    groups = {}
    for name in ("Sequential", "Combinational", "Clock", "Macro", "Pad"):
        rows = re.findall(rf"^{name}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$",
                          text, re.MULTILINE)
        if len(rows) != 1:
            raise ReportError(f"expected one {name} row in report_power, found {len(rows)}")
        groups[name.lower()] = float(rows[0][3])
    if abs(sum(groups.values()) - total) > 1e-3 * abs(total) + 1e-15:
        raise ReportError("report_power groups do not add up to the total")
    return {name: groups[name] for name in ("sequential", "combinational", "clock")}


def pin_annotation(text):
    """Pins given an activity by read_vcd, and pins left without one."""
    read = re.findall(r"^Annotated (\d+) pin activities\.\s*$", text, re.MULTILINE)
    dumped = re.findall(r"^vcd\s+(\d+)\s*$", text, re.MULTILINE)
    missing = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(read) != 1 or len(dumped) != 1 or len(missing) != 1:
        raise ReportError("no single read_vcd count and activity annotation table")
    if read[0] != dumped[0]:
        raise ReportError(f"read_vcd annotated {read[0]} pins and the annotation report lists {dumped[0]}")
    return int(dumped[0]), int(missing[0])


def register_annotation(text, least):
    """Register outputs whose activity came from the dump, and all register outputs.

    Fewer than the fraction least of the register outputs annotated is an error.
    """
    found = re.findall(r"^register outputs annotated (\d+) of (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one register annotation line, found {len(found)}")
    annotated, total = (int(value) for value in found[0])
    if total == 0 or annotated > total:
        raise ReportError(f"register annotation {annotated} of {total} is not a count")
    if annotated < least * total:
        raise ReportError(f"the dump gave an activity to {annotated} of {total} register outputs")
    return annotated, total


def activity_failures(text):
    """Failures from the activity bench's log, which must end with its summary."""
    listed = len(re.findall(r"^fail: ", text, re.MULTILINE))
    lines = re.findall(r"^activity bench: .*$", text, re.MULTILINE)
    if len(lines) != 1:
        raise ReportError(f"{len(lines)} summary lines in the activity bench log, expected 1")
    match = re.fullmatch(r"activity bench: (\d+) conversions, (\d+) failures\s*", lines[0])
    if not match:
        raise ReportError(f"activity bench stopped: {lines[0].strip()}")
    conversions, failures = (int(value) for value in match.groups())
    if conversions == 0:
        raise ReportError("activity bench ran no conversion")
    if failures != listed:
        raise ReportError(f"activity bench summary gives {failures} failures, the log lists {listed}")
    return failures

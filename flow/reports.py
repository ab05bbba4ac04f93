"""Readers for the flow's reports and the timer's output"""

import json
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    """A report is missing, incomplete or cannot be read."""


def read_text(path, allow_empty=False):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip() and not allow_empty:
        raise ReportError(f"{path} is empty")
    return text


def section(text, name):
    """Lines between the markers `== begin NAME` and `== end NAME`."""
    found = re.findall(rf"^== begin {re.escape(name)}\n(.*?)^== end {re.escape(name)}$",
                       text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise ReportError(f"section {name} is missing, repeated or not closed")
    return found[0]


def worst_slack(text, check):
    """Worst slack in ns from `report_worst_slack -max` (check "max") or `-min` ("min")."""
    found = re.findall(rf"^worst slack {check}\s+({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {check}' line, found {len(found)}")
    return float(found[0])


def corner_slacks(text, corner):
    """Setup and hold slack (ns) of one corner's timer run."""
    body = section(text, f"slack {corner}")
    return worst_slack(body, "max"), worst_slack(body, "min")


def worst_of(slacks):
    """The most negative of the corners' slacks."""
    values = list(slacks)
    if not values:
        raise ReportError("no slack to compare")
    return min(values)


def clock_count(text, corner):
    """Number of clocks the timer saw in one corner's run."""
    found = re.findall(r"^clocks\s+(\d+)\s*$", section(text, f"clocks {corner}"), re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"clock count of corner {corner} cannot be read")
    return int(found[0])


def unannotated_drivers(text, corner):
    """Driver pins that the parasitics left out, from report_parasitic_annotation."""
    body = section(text, f"annotation {corner}")
    pins = []
    for kind in ("unannotated", "partially unannotated"):
        match = re.search(rf"^Found (\d+) {kind} drivers\.\n((?: \S+\n)*)", body, re.MULTILINE)
        if match is None:
            raise ReportError(f"no count of {kind} drivers at {corner}")
        listed = match.group(2).split()
        if len(listed) != int(match.group(1)):
            raise ReportError(f"{kind} drivers at {corner}: {match.group(1)} counted, {len(listed)} listed")
        pins += listed
    return pins


def constraint_warnings(text, corner):
    """Lines that check_setup printed (none for a fully constrained design)."""
    return [line for line in section(text, f"constraints {corner}").splitlines() if line.strip()]


def total_power_mw(text):
    """Total power in mW from the `Total` row of report_power (figures in W)."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s",
                       section(text, "power"), re.MULTILINE)
    if len(found) != 1:
        raise ReportError("report_power has no single Total row")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError("report_power's Total row does not add up")
    return total * 1e3


def route_violations(report, log):
    """DRC violations left by the detailed router.

    report is the router's DRC report (empty when clean) and log its log. The
    entries in the report must agree with the count after the last iteration.
    """
    entries = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if report.strip() and entries == 0:
        raise ReportError("the route DRC report holds no violation entries but is not empty")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.MULTILINE):
        raise ReportError("the detailed route log does not show routing complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log, re.MULTILINE)
    if not counts:
        raise ReportError("the detailed route log has no violation count")
    if int(counts[-1]) != entries:
        raise ReportError(f"the route log counts {counts[-1]} violations, the report {entries}")
    return entries


def metric(metrics, key):
    """One number from an ORFS metrics file (JSON text)."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise ReportError(f"metrics cannot be read: {error}") from error
    if not isinstance(data, dict) or key not in data:
        raise ReportError(f"metric {key} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"metric {key} is not a number: {value!r}")
    return value

"""Figures of the controller's layout flow, read from OpenROAD's logs and reports."""

import json
import math
import re
from dataclasses import dataclass

# OpenSTA's time unit words, in ns
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}

# A slack this large means that no path was timed
UNTIMED_NS = 1e6


class ReportError(Exception):
    pass


@dataclass
class Timing:
    setup_ns: float
    hold_ns: float
    derate_pct: float


@dataclass
class Metrics:
    cells: int
    core_area_um2: float


def time_unit_ns(text):
    """The timer's time unit from report_units, as a line such as ' time 1ps'."""
    found = re.findall(r"^\s*time\s+(\d*\.?\d*)\s*(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one time unit line from report_units, found {len(found)}")
    scale, unit = found[0]
    return (float(scale) if scale else 1.0) * TIME_UNITS_NS[unit]


def worst_slack_ns(text, side):
    """The worst slack of report_worst_slack -max (setup) or -min (hold); the lowest where it was printed twice."""
    unit = time_unit_ns(text)
    values = []
    for value in re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, re.MULTILINE):
        try:
            slack = float(value) * unit
        except ValueError:
            raise ReportError(f"garbled worst {side} slack: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise ReportError(f"no path timed for the worst {side} slack ({value})")
        values.append(slack)
    if not values:
        raise ReportError(f"no worst {side} slack in the timing report")
    return min(values)


def read_timing(text):
    derate = re.findall(r"^derate_pct\s+(\S+)\s*$", text, re.MULTILINE)
    if len(derate) != 1:
        raise ReportError(f"expected one derate line in the timing report, found {len(derate)}")
    try:
        derate_pct = float(derate[0])
    except ValueError:
        raise ReportError(f"garbled derate: {derate[0]!r}") from None
    return Timing(worst_slack_ns(text, "max"), worst_slack_ns(text, "min"), derate_pct)


def read_power(text):
    """Total power in watts, the last figure of the Total row of report_power."""
    rows = re.findall(r"^Total\s+(.*)$", text, re.MULTILINE)
    if len(rows) != 1:
        raise ReportError(f"expected one Total row in the power report, found {len(rows)}")
    fields = rows[0].split()
    numbers = [field for field in fields if not field.endswith("%")]
    if len(numbers) != 4:
        raise ReportError(f"garbled Total row in the power report: {rows[0]!r}")
    try:
        internal, switching, leakage, total = (float(number) for number in numbers)
    except ValueError:
        raise ReportError(f"garbled Total row in the power report: {rows[0]!r}") from None
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-2):
        raise ReportError(f"the power report's Total row does not add up: {rows[0]!r}")
    return total


def read_route_violations(text):
    """DRC violations after the detailed router's last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if "Complete detail routing" not in text or not counts:
        raise ReportError("the detailed router's log has no final violation count")
    return int(counts[-1])


def read_metrics(text):
    """Standard-cell count (fill cells aside) and core area of the flow's final metrics."""
    try:
        metrics = json.loads(text)
        cells = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__core__area"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"the flow's final metrics lack the cell count or core area ({error})") from None
    if not isinstance(cells, int) or cells <= 0 or not isinstance(area, (int, float)) or not area > 0:
        raise ReportError(f"the flow's final metrics give {cells} cells and {area} um2 of core")
    return Metrics(cells, float(area))

import json

import pytest

from noscal7.flowreport import ReportError, read_metrics, read_power, read_route_violations, read_timing

UNITS = """\
 time 1ps
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1pW
 distance 1um
"""


def timing_log(setup, hold, units=UNITS, derate="5"):
    return f"{units}derate_pct {derate}\nworst slack max {setup}\nworst slack min {hold}\n"


POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             8.621e-05  2.153e-05  6.971e-07  1.084e-04   5.8%
Combinational          7.750e-04  9.270e-04  2.510e-06  1.705e-03  91.0%
----------------------------------------------------------------
Total                  8.920e-04  9.780e-04  3.370e-06  1.873e-03 100.0%
                          47.6%      52.2%       0.2%
"""


# timing
def test_slack_in_ps_reads_in_ns():
    timing = read_timing(timing_log("1960.1234", "-12.5000"))
    assert timing.setup_ns == pytest.approx(1.9601234)
    assert timing.hold_ns == pytest.approx(-0.0125)
    assert timing.derate_pct == 5


def test_slack_in_ns_units_is_not_scaled():
    units = UNITS.replace("1ps", "1ns")
    timing = read_timing(timing_log("1.9601", "0.0431", units=units))
    assert timing.setup_ns == pytest.approx(1.9601)
    assert timing.hold_ns == pytest.approx(0.0431)


def test_setup_and_hold_are_not_swapped():
    timing = read_timing(timing_log("300.0", "40.0"))
    assert (timing.setup_ns, timing.hold_ns) == (pytest.approx(0.3), pytest.approx(0.04))


def test_worst_of_two_reports_either_order():
    for first, second in (("250.0", "-75.0"), ("-75.0", "250.0")):
        text = timing_log(first, "10.0") + f"worst slack max {second}\n"
        assert read_timing(text).setup_ns == pytest.approx(-0.075)


@pytest.mark.parametrize("text", [
    "",
    timing_log("1960.1", "12.5", units=""),
    timing_log("1960.1", "12.5", derate=""),
    timing_log("19x0.1", "12.5"),
    timing_log("1e30", "12.5"),
    timing_log("1960.1", "INF"),
    UNITS + "derate_pct 5\nworst slack max 1960.1\n",
])
def test_timing_missing_or_garbled_fails(text):
    with pytest.raises(ReportError):
        read_timing(text)


# power
def test_power_total_in_watts():
    assert read_power(POWER) == pytest.approx(1.873e-3)


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("1.873e-03", "1.873e-06"),
    POWER.replace("Total                  8.920e-04", "Total                  8.9x0e-04"),
    POWER + POWER,
])
def test_power_missing_or_garbled_fails(text):
    with pytest.raises(ReportError):
        read_power(text)


# routing
ROUTE = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""


def test_route_violations_are_the_last_count():
    assert read_route_violations(ROUTE) == 3
    assert read_route_violations(ROUTE.replace("= 3.", "= 0.")) == 0


@pytest.mark.parametrize("text", [
    "",
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    "[INFO DRT-0198] Complete detail routing.\n",
])
def test_route_missing_or_unfinished_fails(text):
    with pytest.raises(ReportError):
        read_route_violations(text)


# metrics
def test_metrics_cells_and_core_area():
    text = json.dumps({"finish__design__instance__count__stdcell": 3147, "finish__design__core__area": 811.377})
    metrics = read_metrics(text)
    assert metrics.cells == 3147
    assert metrics.core_area_um2 == pytest.approx(811.377)


@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"finish__design__core__area": 811.4}),
    json.dumps({"finish__design__instance__count__stdcell": 3147, "finish__design__core__area": 0}),
])
def test_metrics_missing_or_garbled_fails(text):
    with pytest.raises(ReportError):
        read_metrics(text)

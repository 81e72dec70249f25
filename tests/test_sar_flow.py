# ----------------------------------------------------------------------------
# test_sar_flow.py   Slack, power and route figures of the logic flow
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))

import sar_flow  # noqa: E402


def session(setup_slow=7.75, hold_slow=0.43, setup_fast=9.12, hold_fast=0.16):
    return "\n".join(["OpenROAD 26Q2",
                      f"figure setup_slack_slow_ns {setup_slow}",
                      f"figure hold_slack_slow_ns {hold_slow}",
                      f"figure setup_slack_fast_ns {setup_fast}",
                      f"figure hold_slack_fast_ns {hold_fast}"]) + "\n"


POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.23e-07   1.73e-08   8.21e-08   4.23e-07  54.1%
Clock                  1.84e-07   1.13e-07   6.41e-11   2.97e-07  37.9%
----------------------------------------------------------------
Total                  5.33e-07   1.66e-07   8.27e-08   7.82e-07 100.0%
                          68.2%      21.2%      10.6%
"""

ROUTE = {"detailedroute__route__drc_errors__iter:0": 81,
         "detailedroute__route__drc_errors": 0,
         "detailedroute__antenna__violating__nets": 0}


# ============================================================================
# Known answers
# ============================================================================

def test_slack_by_corner():
    slack = sar_flow.parse_slack(session(setup_slow=7.75, hold_fast=-0.02))
    assert slack["setup_slack_slow_ns"] == pytest.approx(7.75)
    assert slack["hold_slack_fast_ns"] == pytest.approx(-0.02)
    assert slack["setup_slack_fast_ns"] == pytest.approx(9.12)


@pytest.mark.parametrize("slow, fast", [(0.4, 0.1), (0.1, 0.4)])
def test_slack_corners_kept_apart(slow, fast):
    slack = sar_flow.parse_slack(session(hold_slow=slow, hold_fast=fast))
    assert slack["hold_slack_slow_ns"] == pytest.approx(slow)
    assert slack["hold_slack_fast_ns"] == pytest.approx(fast)


def test_power_total_in_microwatts():
    assert sar_flow.parse_power_uw(POWER) == pytest.approx(0.782)


def test_power_takes_total_not_a_group():
    text = POWER.replace("7.82e-07 100.0%", "1.64e-06 100.0%")
    assert sar_flow.parse_power_uw(text) == pytest.approx(1.64)


def test_route_clean():
    assert sar_flow.route_violations(ROUTE) == 0


@pytest.mark.parametrize("drc, antenna, total", [(3, 0, 3), (0, 2, 2), (4, 1, 5)])
def test_route_violations_add_up(drc, antenna, total):
    metrics = dict(ROUTE, **{"detailedroute__route__drc_errors": drc,
                             "detailedroute__antenna__violating__nets": antenna})
    assert sar_flow.route_violations(metrics) == total


# ============================================================================
# Missing or garbled input
# ============================================================================

@pytest.mark.parametrize("name", ["setup_slack_slow_ns", "hold_slack_fast_ns"])
def test_missing_slack_fails(name):
    text = "\n".join(line for line in session().splitlines() if name not in line)
    with pytest.raises(sar_flow.FlowError, match="missing slack"):
        sar_flow.parse_slack(text)


@pytest.mark.parametrize("value", ["INF", "nan", "7.7ns", ""])
def test_garbled_slack_fails(value):
    with pytest.raises(sar_flow.FlowError, match="unparsed"):
        sar_flow.parse_slack(session(setup_slow=value))


def test_power_without_total_fails():
    text = "\n".join(line for line in POWER.splitlines() if not line.startswith("Total"))
    with pytest.raises(sar_flow.FlowError, match="no total"):
        sar_flow.parse_power_uw(text)


def test_garbled_power_fails():
    with pytest.raises(sar_flow.FlowError, match="unparsed power"):
        sar_flow.parse_power_uw(POWER.replace("7.82e-07", "-nan"))


@pytest.mark.parametrize("name", sar_flow.ROUTE_METRICS)
def test_missing_route_metric_fails(name):
    metrics = dict(ROUTE)
    del metrics[name]
    with pytest.raises(sar_flow.FlowError, match="missing metric"):
        sar_flow.route_violations(metrics)


@pytest.mark.parametrize("value", [None, "0", -1, 1.5, True])
def test_garbled_route_metric_fails(value):
    metrics = dict(ROUTE, detailedroute__route__drc_errors=value)
    with pytest.raises(sar_flow.FlowError, match="unparsed metric"):
        sar_flow.route_violations(metrics)

"""Parsers of the flow bench's slack report and route logs."""

import pytest

from spirec import flow

SLACK = """slow setup 87.9941
slow hold 1.4680
fast setup 98.7202
fast hold 0.2057
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_REPORT = """violation type: Short
\tsrcs: net:_12_ net:_30_
\tbbox = ( 10.12, 20.4 ) - ( 10.26, 20.54 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net:clk_a PIN/obs
\tbbox = ( 4.6, 8.1 ) - ( 4.75, 8.2 ) on Layer met2
"""


def test_slack_known_answer():
    slacks = flow.parse_slack(SLACK)
    assert slacks == {("slow", "setup"): 87.9941, ("slow", "hold"): 1.468,
                      ("fast", "setup"): 98.7202, ("fast", "hold"): 0.2057}


def test_slack_keeps_corner_and_sign():
    text = SLACK.replace("fast hold 0.2057", "fast hold -0.3100").replace(
        "slow hold 1.4680", "slow hold 0.0500")
    slacks = flow.parse_slack(text)
    assert slacks[("fast", "hold")] == -0.31
    assert slacks[("slow", "hold")] == 0.05


@pytest.mark.parametrize("text", [
    "",
    SLACK.replace("fast hold 0.2057\n", ""),
    SLACK + "fast hold 0.3000\n",
    SLACK.replace("87.9941", "INF"),
    SLACK.replace("87.9941", "nan"),
    SLACK.replace("0.2057", "1000000000000000019884624838656.0000"),
    SLACK.replace("slow setup", "typical setup"),
    SLACK + "worst slack max 3.0\n",
])
def test_slack_garbled_or_missing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


def test_route_violations_known_answer():
    assert flow.route_violations(ROUTE_LOG, DRC_REPORT) == (2, 0)


def test_route_violations_take_the_last_pass():
    log = ROUTE_LOG.replace("Found 0 net violations", "Found 4 net violations")
    assert flow.route_violations(log, DRC_REPORT) == (2, 4)
    clean = "[INFO DRT-0199]   Number of violations = 5.\n" \
            "[INFO DRT-0199]   Number of violations = 0.\n" \
            "[INFO ANT-0002] Found 0 net violations.\n"
    assert flow.route_violations(clean, "") == (0, 0)


@pytest.mark.parametrize("log, report", [
    ("", DRC_REPORT),
    (ROUTE_LOG, ""),
    (ROUTE_LOG, DRC_REPORT + DRC_REPORT),
    (ROUTE_LOG.replace("[INFO ANT-0002] Found 1 net violations.\n", "").replace(
        "[INFO ANT-0002] Found 0 net violations.\n", ""), DRC_REPORT),
    (ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = two."), DRC_REPORT),
])
def test_route_violations_garbled_or_missing_fails(log, report):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, report)

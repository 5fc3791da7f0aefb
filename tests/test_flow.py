"""Flow report tests"""
import pytest

from haadelta.flow import ReportError, corner_power, corner_slack, route_violations, worst

FINISH = """\
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.71e-05   1.30e-08   1.13e-07   3.73e-05  69.4%
----------------------------------------------------------------
Total                  4.68e-05   6.70e-06   2.00e-07   {slow}  100.0%
                          87.1%      12.5%       0.4%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  7.17e-05   1.00e-05   1.11e-07   {fast}  100.0%
                          87.6%      12.2%       0.1%
"""


@pytest.mark.parametrize("slow, fast", [(1.5, 0.25), (0.25, 1.5)])
def test_worst_slack_in_either_corner(slow, fast):
    slack = corner_slack(f"slow setup {slow}\nslow hold {fast}\nfast setup {fast}\nfast hold {slow}\n")
    assert worst(slack["setup"]) == (("fast", 0.25) if fast < slow else ("slow", 0.25))
    assert worst(slack["hold"])[1] == 0.25


@pytest.mark.parametrize("slow, fast", [("5.37e-05", "8.18e-05"), ("8.18e-05", "5.37e-05")])
def test_highest_power_in_either_corner(slow, fast):
    power = corner_power(FINISH.format(slow=slow, fast=fast))
    assert worst(power, max)[1] == 8.18e-05
    assert worst(power, max)[0] == ("fast" if fast > slow else "slow")


def test_negative_slack():
    slack = corner_slack("slow setup -0.0200\nslow hold 0.1\nfast setup 0.3\nfast hold -1.2\n")
    assert worst(slack["setup"]) == ("slow", -0.02)
    assert worst(slack["hold"]) == ("fast", -1.2)


def test_missing_corner():
    with pytest.raises(ReportError, match="no hold slack for corner fast"):
        corner_slack("slow setup 1\nslow hold 1\nfast setup 1\n")
    with pytest.raises(ReportError, match="no power table for corner slow"):
        corner_power(FINISH.format(slow="1e-6", fast="2e-6").replace("Corner: slow", "Corner: typ"))
    with pytest.raises(ReportError, match="no total in the power table for corner slow"):
        corner_power(FINISH.format(slow="-", fast="2e-6"))


def test_route_violations():
    text = ("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
            "violation type: Metal1.b\n\tsrcs: net3\n")
    assert route_violations(text) == 2
    assert route_violations("") == 0

import math

import pytest

from bugsizer import hypotheses


def test_zero_rule_one_percent_past_fails():
    rule = hypotheses.zero_rule(360.0, {"tt": 266.0, "ss": 1.01 * 360.0})
    assert rule.failed
    assert rule.margin == pytest.approx(-0.01)


def test_zero_rule_just_inside_holds():
    rule = hypotheses.zero_rule(360.0, {"tt": 266.0, "ss": 0.999 * 360.0})
    assert not rule.failed
    assert rule.margin == pytest.approx(0.001)


@pytest.mark.parametrize("order", [("ss", "sf_hot"), ("sf_hot", "ss")])
def test_zero_rule_takes_the_largest_inverse_gm5_in_either_order(order):
    values = dict(zip(order, (330.0, 340.0)))
    rule = hypotheses.zero_rule(335.0, values)
    assert rule.found == 340.0
    assert "at " + order[1] in rule.assumed
    assert rule.failed


@pytest.mark.parametrize("rc, inverse", [
    (math.nan, {"tt": 266.0}),
    (-1.0, {"tt": 266.0}),
    ("360", {"tt": 266.0}),
    (360.0, {}),
    (360.0, {"tt": None}),
    (360.0, {"tt": math.inf}),
    (360.0, None),
])
def test_zero_rule_refuses_missing_or_garbled_figures(rc, inverse):
    with pytest.raises(hypotheses.RuleError):
        hypotheses.zero_rule(rc, inverse)


def test_zero_at_corners_judges_each_corner_alone():
    rows = hypotheses.zero_at_corners({"tt": 400.0, "ss": 300.0}, {"tt": 266.0, "ss": 330.0})
    assert [(row.name, row.failed) for row in rows] == [("zero at tt", False), ("zero at ss", True)]


def test_zero_at_corners_refuses_unequal_corner_lists():
    with pytest.raises(hypotheses.RuleError, match="RC is given at tt"):
        hypotheses.zero_at_corners({"tt": 400.0}, {"tt": 266.0, "ss": 330.0})

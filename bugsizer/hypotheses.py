import math

from .walk import Hypothesis


class RuleError(ValueError):
    """Figures that a rule can't judge."""


def _figures(values, what):
    if not isinstance(values, dict) or not values:
        raise RuleError(f"no {what} given")
    checked = {}
    for corner, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{what} at {corner} is not a number: {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise RuleError(f"{what} at {corner} must be positive and finite, not {value!r}")
        checked[corner] = float(value)
    return checked


def zero_rule(rc_rule_ohm, inverse_gm5_ohm):
    """RC at its bcs value when hot against the largest 1/gm5 of the corners (design review R8, R9).

    A resistor under 1/gm5 puts the zero of RC and CC in the right half-plane, and the slowest
    gm5 (hot) meets the fastest rppd (bcs) at no single locked corner, so the two extremes
    are compared.
    """
    rule = _figures({"rule": rc_rule_ohm}, "RC")["rule"]
    inverse = _figures(inverse_gm5_ohm, "1/gm5")
    worst = max(inverse, key=inverse.get)
    return Hypothesis("zero rule", f"RC at bcs, hot, at least 1/gm5 at {worst}",
                      inverse[worst], rule, "10")


def zero_at_corners(rc_ohm, inverse_gm5_ohm):
    """RC against 1/gm5 at each corner, with the rppd at that corner's section and temperature."""
    rc = _figures(rc_ohm, "RC")
    inverse = _figures(inverse_gm5_ohm, "1/gm5")
    if set(rc) != set(inverse):
        raise RuleError(f"RC is given at {', '.join(rc)} but 1/gm5 at {', '.join(inverse)}")
    return [Hypothesis(f"zero at {corner}", "RC at least 1/gm5", inverse[corner], rc[corner], "10")
            for corner in inverse]

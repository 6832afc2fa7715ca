import pytest

from benches import trim
from sliq import measure

VDD = 0.7


def bisection_log(threshold, swapped_threshold, latch=None, sides=(0.0, 0.7)):
    """The deck's bisect lines for comparators with these thresholds (V)."""
    lines = []
    for chop, level in ((0, threshold), (1, swapped_threshold)):
        low, high = -trim.OFFSET_SPAN, trim.OFFSET_SPAN
        for step in range(trim.OFFSET_STEPS + 2):
            mid = low if step == 0 else high if step == 1 else (low + high) / 2
            high_out = mid > level if chop == 0 else mid < level
            decision = VDD if high_out else 0.0
            if latch is not None and step == latch:
                decision = VDD / 2
            lines.append(f"bisect {chop} {mid:.9f} {decision} {sides[0]} {sides[1]}")
            if step > 1:
                above, below = ("hi", "lo") if chop == 0 else ("lo", "hi")
                if high_out:
                    low, high = (mid, high) if above == "lo" else (low, mid)
                else:
                    low, high = (low, mid) if above == "lo" else (mid, high)
    return "\n".join(lines) + "\n"


def test_thresholds_of_both_orders():
    straight, swapped = trim.thresholds(bisection_log(0.0183, -0.0188), VDD)
    resolution = 2 * trim.OFFSET_SPAN / 2 ** trim.OFFSET_STEPS
    assert straight == pytest.approx(0.0183, abs=resolution)
    assert swapped == pytest.approx(-0.0188, abs=resolution)


def test_unresolved_comparator_fails():
    with pytest.raises(measure.MeasureError, match="did not resolve"):
        trim.thresholds(bisection_log(0.01, -0.01, sides=(0.2, 0.55)), VDD)


def test_latch_still_switching_fails():
    with pytest.raises(measure.MeasureError, match="still switching"):
        trim.thresholds(bisection_log(0.01, -0.01, latch=5), VDD)


def test_missing_steps_fail():
    log = bisection_log(0.01, -0.01).splitlines()
    with pytest.raises(measure.MeasureError):
        trim.thresholds("\n".join(log[:-1]) + "\n", VDD)

"""The loop bench's estimate of where vctrl settles after the ring's start-up kick."""

import math

import pytest

from benches.loop import settled_value


@pytest.mark.parametrize("level, kick", [(0.2823, -0.005), (0.35, 0.004)])
def test_a_first_order_relaxation_gives_its_level(level, kick):
    samples = [level + kick * math.exp(-t / 8.0) for t in (11.0, 15.0, 19.0)]
    assert settled_value(samples) == pytest.approx(level, abs=1e-9)


def test_samples_that_do_not_relax_give_the_last():
    assert settled_value([0.30, 0.31, 0.32]) == 0.32  # steps do not shrink
    assert settled_value([0.30, 0.31, 0.305]) == 0.305  # turns back
    assert settled_value([0.30, 0.30, 0.30]) == 0.30

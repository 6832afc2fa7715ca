import math

import pytest

from sliq import trim

STEP_MV = 4.0


def detector(null_code, offset_mv, swap_offset_mv=None):
    """Decisions of a linear detector: the averaged difference rises STEP_MV a code and is zero
    at null_code; the comparator adds its offset in each order."""
    swap_offset_mv = offset_mv if swap_offset_mv is None else swap_offset_mv
    seen = []

    def decide(code, chop):
        seen.append((code, chop))
        difference = STEP_MV * (code - null_code)
        if chop:
            return int(-difference + swap_offset_mv > 0)
        return int(difference + offset_mv > 0)

    decide.seen = seen
    return decide


def test_no_offset_settles_on_the_null():
    # either neighbour of a null between codes is one code off at most; the half rounds up
    result = trim.run(detector(4.3, 0.0))
    assert result.code == 5
    assert result.settled == (4.5, 4.5)
    assert not result.saturated
    assert result.trace[0] == (0, 0, 0)


def test_null_below_zero_steps_down():
    result = trim.run(detector(-6.2, 0.0))
    assert result.code == -6
    assert result.settled == (-6.5, -6.5)
    assert [code for _, code, _ in result.trace][:3] == [0, -1, -2]


def test_large_offset_cancels_at_the_midpoint():
    # 14 mV is 3.5 codes: each order alone settles 3.5 codes off, on opposite sides
    result = trim.run(detector(2.2, 14.0))
    assert result.settled == (-1.5, 5.5)
    assert result.code == 2
    assert not result.saturated


def test_offset_of_the_other_sign_cancels_too():
    result = trim.run(detector(2.2, -14.0))
    assert result.settled == (5.5, -1.5)
    assert result.code == 2


def test_second_order_starts_where_the_first_stopped():
    result = trim.run(detector(2.2, 14.0))
    first_swapped = next(entry for entry in result.trace if entry[0] == 1)
    last_straight = [entry for entry in result.trace if entry[0] == 0][-1]
    assert first_swapped[1] == last_straight[1] == -2
    assert result.cycles == len(result.trace) == 3 + 9


def test_midpoint_rounds_half_up():
    # settled sums 5 and 7 average to 3, sums 5 and 9 to 3.5, which rounds up
    assert trim.run(detector(3.0, 2.0, 2.0)).code == 3
    assert trim.run(detector(3.5, 4.0, 4.0)).code == 4


def test_saturates_at_the_top():
    result = trim.run(detector(20.0, 0.0))
    assert result.saturated
    assert result.code == 15
    assert result.settled == (15.0, 15.0)
    assert result.trace[-1] == (1, 15, 1)


def test_saturates_at_the_bottom():
    result = trim.run(detector(-40.0, 3.0))
    assert result.saturated
    assert result.code == -15
    assert result.settled == (-15.0, -15.0)


def test_one_order_saturated_is_flagged():
    # the null sits at 13 and an 11-code offset drives the swapped order past the top
    result = trim.run(detector(13.0, 44.0))
    assert result.saturated
    assert result.settled == (2.5, 15.0)
    assert result.code == 9


def test_start_code_is_honoured():
    decide = detector(-3.4, 0.0)
    result = trim.run(decide, start=10)
    assert decide.seen[0] == (10, 0)
    assert result.code == -3


@pytest.mark.parametrize("bad", [None, 2, -1, 0.5, 1.0, math.nan, "1"])
def test_garbled_decision_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.run(lambda code, chop: bad)


def test_garbled_decision_late_in_the_run_fails():
    good = detector(3.0, 0.0)
    with pytest.raises(trim.TrimError):
        trim.run(lambda code, chop: None if chop else good(code, chop))


@pytest.mark.parametrize("start", [16, -16, 2.0, True])
def test_start_outside_the_range_fails(start):
    with pytest.raises(trim.TrimError):
        trim.run(detector(0.0, 0.0), start=start)


def test_trim_words():
    assert trim.qa_qb(-15) == (0, 30)
    assert trim.qa_qb(4) == (19, 11)
    with pytest.raises(trim.TrimError):
        trim.qa_qb(16)

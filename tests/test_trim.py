import math
import random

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


def linear_loops(nulls, offset_mv=0.0, mismatch_mv=None, gain_mv=1.0):
    """decide() of five loops whose input moves gain_mv a code of their own word from the null,
    with the sign of each loop's straight_high_step turned (so the loop converges), a comparator
    offset in every order, and for the sensor's loops a mismatch that keeps its sign when the
    sensor's inputs are exchanged."""
    mismatch_mv = mismatch_mv or {}
    seen = []

    def decide(loop, codes, order):
        seen.append((loop.name, order, codes[loop.word]))
        signal = -loop.straight_high_step * gain_mv * (codes[loop.word] - nulls[loop.name])
        if order:
            signal = -signal
        return int(signal + offset_mv + mismatch_mv.get(loop.name, 0.0) > 0)

    decide.seen = seen
    return decide


NULLS = {"delay180": 7.3, "ring": -2.6, "delay270": -11.2, "duty180": 4.6, "wck": -3.4}


def test_calibration_runs_the_five_loops_in_order_to_their_nulls():
    found = trim.calibrate(linear_loops(NULLS, offset_mv=3.3, mismatch_mv={"ring": -2.1, "duty180": 1.4}))
    assert [decision.loop for decision in found.decisions][0] == "delay180"
    names = [decision.loop for decision in found.decisions]
    assert names == sorted(names, key=[loop.name for loop in trim.LOOPS].index)
    assert found.codes == {"t180": 8, "c": -2, "t270": -11, "u180": 5, "k": -3}
    assert not any(found.saturated.values())


def test_calibration_holds_later_words_at_mid_code_and_earlier_at_their_results():
    decide = linear_loops(NULLS)
    found = trim.calibrate(decide)
    for decision in found.decisions:
        codes = dict(decision.codes)
        index = trim.WORDS.index(decision.word)
        assert all(codes[word] == 0 for word in trim.WORDS[index + 1:])
        assert all(codes[word] == found.codes[word] for word in trim.WORDS[:index])


def test_each_order_has_its_first_decision_52_ns_after_a_change():
    found = trim.calibrate(linear_loops(NULLS, offset_mv=5.0))
    assert found.settle_ok()
    assert found.changes[0] == 0.0
    assert [decision.edge for decision in found.decisions] == list(range(found.edges))
    for decision in found.decisions:
        time = decision.time_ns
        assert time == 52.0 + 64.0 * decision.edge
        assert time - max(change for change in found.changes if change < time) in (52.0, 116.0)
    for loop in trim.LOOPS:
        for order in trim.ORDERS:
            first = next(decision for decision in found.decisions
                         if decision.loop == loop.name and decision.order == order)
            assert first.time_ns - max(change for change in found.changes if change < first.time_ns) == 52.0
    assert found.time_ns == found.edges * 64.0
    # a restart that moves the code 10 ns before a decision is what the rule forbids
    late = trim.Calibration(found.results, found.decisions, found.codes,
                            found.changes + (found.decisions[3].time_ns - 10.0,))
    assert not late.settle_ok()


def test_sensor_mismatch_cancels_but_its_sign_matters_to_each_order():
    # 6 mV of sensor mismatch is six codes: each order settles six codes off on opposite sides
    found = trim.calibrate(linear_loops(NULLS, mismatch_mv={"delay180": 6.0}))
    first = found.results[0]
    assert first.settled == pytest.approx((7.5 - 6.0, 7.5 + 6.0), abs=0.51)
    assert found.codes["t180"] == 8


def test_a_loop_saturates_on_its_own_range():
    found = trim.calibrate(linear_loops(NULLS | {"wck": 40.0, "delay270": -50.0}))
    assert found.saturated == {"delay180": False, "ring": False, "delay270": True, "duty180": False, "wck": True}
    assert found.codes["t270"] == -32
    assert found.codes["k"] == 15


def test_the_ring_loop_keeps_the_old_single_loop_sense():
    ring_loop = next(loop for loop in trim.LOOPS if loop.name == "ring")
    assert (ring_loop.lowest, ring_loop.highest, ring_loop.word) == (-15, 15, "c")
    assert ring_loop.straight_high_step == -trim.STRAIGHT_HIGH_STEP
    assert [loop.exchange for loop in trim.LOOPS] == ["swap"] * 4 + ["chop"]


def test_calibration_refuses_a_garbled_decision():
    with pytest.raises(trim.TrimError):
        trim.calibrate(lambda loop, codes, order: 0.5)


def chained(decide, start=None):
    """The five loops as five Steppers chained by hand, each from its word's code."""
    codes = {word: 0 for word in trim.WORDS} | dict(start or {})
    trace = []
    for loop in trim.LOOPS:
        stepper = trim.Stepper(codes[loop.word], loop.lowest, loop.highest, loop.straight_high_step)
        while not stepper.done:
            codes[loop.word] = stepper.code
            order = stepper.chop
            stepper.decide(decide(loop, dict(codes), order))
            trace.append((loop.name, order, stepper.trace[-1][1], stepper.trace[-1][2]))
        codes[loop.word] = stepper.result().code
    return codes, trace


@pytest.mark.parametrize("seed", range(40))
def test_calibrate_makes_the_moves_of_five_chained_steppers(seed):
    # a latch that remembers its last decision, as the trim bench's replay has it
    generator = random.Random(seed)
    nulls = {loop.name: generator.uniform(loop.lowest - 6, loop.highest + 6) for loop in trim.LOOPS}
    offsets = {(loop.name, order): generator.uniform(-8, 8) for loop in trim.LOOPS for order in (0, 1)}
    start = None if seed % 2 else {loop.word: generator.randint(loop.lowest, loop.highest) for loop in trim.LOOPS}

    def latch():
        state = [0]

        def decide(loop, codes, order):
            signal = -loop.straight_high_step * (codes[loop.word] - nulls[loop.name])
            value = (-signal if order else signal) + offsets[(loop.name, order)] + (0.7 if state[0] else -0.7)
            state[0] = int(value > 0)
            return state[0]
        return decide

    found = trim.calibrate(latch(), start)
    codes, trace = chained(latch(), start)
    assert found.codes == codes
    assert [(d.loop, d.order, d.code, d.decision) for d in found.decisions] == trace
    assert found.settle_ok()


def test_calibrator_reruns_one_loop_from_its_code():
    nulls = NULLS | {"duty180": -9.2}
    decide = linear_loops(nulls)
    before = {"t180": 7, "c": -3, "t270": -11, "u180": 5, "k": -3}
    rerun = trim.Calibrator(before, 3)
    assert rerun.loop.name == "duty180" and rerun.codes["u180"] == 5
    assert rerun.selector == trim.Selector(qs_en=1, qs_mode=3, qs_swap=0, det_sel=1, chop=0)
    while not rerun.done:
        rerun.decide(decide(rerun.loop, dict(rerun.codes), rerun.order))
    assert rerun.codes == before | {"u180": -9}
    assert list(rerun.results) == ["duty180"]
    assert rerun.selector == trim.IDLE
    assert decide.seen[0] == ("duty180", 0, 5)


def test_selectors_of_the_loops():
    wck = trim.LOOPS[4]
    assert trim.selector(wck, 1) == trim.Selector(qs_en=0, qs_mode=0, qs_swap=0, det_sel=0, chop=1)
    assert trim.selector(trim.LOOPS[2], 1) == trim.Selector(qs_en=1, qs_mode=2, qs_swap=1, det_sel=1, chop=0)
    with pytest.raises(trim.TrimError):
        trim.selector(wck, 2)


@pytest.mark.parametrize("codes, only", [({"t180": 32}, None), ({"c": -16}, None), ({"q": 1}, None),
                                         ({}, 5), ({}, True), ({}, -1)])
def test_calibrator_refuses_bad_codes_and_loops(codes, only):
    with pytest.raises(trim.TrimError):
        trim.Calibrator(codes, only)


def test_calibrator_refuses_a_decision_after_it_finished():
    calibrator = trim.Calibrator(only=4)
    while not calibrator.done:
        calibrator.decide(1)
    assert calibrator.saturated == {"wck": True}
    with pytest.raises(trim.TrimError):
        calibrator.decide(0)

import copy
import math

import pytest

from sliq import logic, trim
from sliq.logic import Address, Logic, LogicError, State

T_PS = 4000
HALF_PS = T_PS // 2
STEP_MV = 4.0
SENSOR_LOOPS = {loop.mode: loop for loop in trim.LOOPS if loop.mode is not None}
WCK_LOOP = trim.LOOPS[-1]
ZEROS = {word: 0 for word in trim.WORDS}


class StandIn:
    """Plant by edge counts. Each band's ring runs at a fixed ratio to channel 10's target, so
    fb edges fall at anchor + m * T / ratio on an absolute time grid. With the pump on and a
    band that can reach the target, fb sits on the reference grid at offset_ps. The comparator
    sees the loop the selector picks, STEP_MV a code of its word from nulls[word], with no lag,
    plus its offset."""

    def __init__(self, ratios, offset_ps=0, lock_bands=None, nulls=None, offset_mv=0.0):
        assert len(ratios) == 16
        self.ratios = list(ratios)
        self.offset_ps = offset_ps
        self.lock_bands = lock_bands
        self.nulls = {word: 0.0 for word in trim.WORDS} | dict(nulls or {})
        self.offset_mv = offset_mv
        self.k = 0
        self.last_edge = None
        self.pin = None
        self.dclk = 0
        self.latch = 0
        self.decisions = []

    def ratio(self, band, ndiv):
        return self.ratios[band] * 10 / (8 + ndiv)

    def pin_ring(self, cycle, share):
        """From plant cycle `cycle` on, the ring runs `share` off N * fref whatever the pump does."""
        self.pin = (cycle, share)

    def edges(self, controls):
        start, stop = self.k * T_PS, (self.k + 1) * T_PS
        if not controls.en:
            return []
        ratio = self.ratio(controls.band, controls.ndiv)
        reaches = (self.lock_bands is None and abs(ratio - 1) <= 0.09
                   or self.lock_bands is not None and controls.band in self.lock_bands)
        anchor, period = self.offset_ps, T_PS / ratio
        if self.pin is not None and self.k >= self.pin[0]:
            anchor, period = self.pin[0] * T_PS + self.offset_ps, T_PS / (1 + self.pin[1])
        elif controls.pump_en and reaches:
            period = T_PS
        times = []
        m = math.floor((start - anchor) / period) - 1
        while anchor + m * period < stop + 1:
            t = round(anchor + m * period)
            if start <= t < stop and (self.last_edge is None or t - self.last_edge >= 600):
                if t - start == HALF_PS:
                    t += 1
                times.append(t)
                self.last_edge = t
            m += 1
        return times

    def decide(self, loop, codes, order):
        signal = -loop.straight_high_step * STEP_MV * (codes[loop.word] - self.nulls[loop.word])
        return int((-signal if order else signal) + self.offset_mv > 0)

    def cycle(self, controls):
        times = self.edges(controls)
        if controls.dclk and not self.dclk:
            if controls.det_sel:
                assert controls.qs_en and not controls.chop
                loop, order = SENSOR_LOOPS[controls.qs_mode], controls.qs_swap
            else:
                assert not (controls.qs_en or controls.qs_swap)
                loop, order = WCK_LOOP, controls.chop
            self.latch = self.decide(loop, controls.codes, order)
            self.decisions.append((loop.name, order, controls.codes[loop.word], self.latch))
        self.dclk = controls.dclk
        start = self.k * T_PS
        self.k += 1
        return [(t - start) * 1e-12 for t in times], self.latch


class Bench:
    """Logic and stand-in plant in lockstep, with the pump_en rule checked on every edge."""

    def __init__(self, plant):
        self.logic = Logic()
        self.plant = plant
        self.states = []
        self.bands = []

    def write(self, addr, data):
        assert not self.logic.write(addr, data)

    def step(self, count=1):
        for _ in range(count):
            before = self.logic.outputs
            self.logic.step(*self.plant.cycle(before))
            after = self.logic.outputs
            if after.preset or after.band != before.band or after.ndiv != before.ndiv:
                assert not after.pump_en, f"pump on at step {self.logic.cycle}"
            self.states.append(self.logic.state)
            self.bands.append(after.band)

    def until(self, condition, limit):
        for _ in range(limit):
            self.step()
            if condition(self.logic):
                return self.logic.cycle
        raise AssertionError(f"condition not met in {limit} steps")

    def enable(self, ctrl=logic.ENABLE):
        self.write(Address.CTRL, ctrl)
        self.step()

    def entered(self, state):
        """Steps after which the logic first was in state."""
        return [i + 1 for i, s in enumerate(self.states)
                if s == state and (i == 0 or self.states[i - 1] != state)]


def through(band, slope=0.05):
    """Ratios that cross the target at band exactly."""
    return [1 + slope * (band - b) for b in range(16)]


# Cold start with the ENABLE write at step 1: PRESET after step 2, SEARCH after 102. The search
# takes 281 cycles with a final trial and 212 without. through(6) ends on the pair 5 and 6, which
# needs none, so ACQUIRE comes after 102 + 212 = 314 and four windows of 32 from step 315 qualify
# lock at step 442.
PRESET_AT, SEARCH_AT = 2, 102
LONG_SEARCH, SHORT_SEARCH = 281, 212
ACQUIRE_AT = SEARCH_AT + SHORT_SEARCH
LOCKED_AT = ACQUIRE_AT + 128


def cold(plant, ctrl=logic.ENABLE):
    bench = Bench(plant)
    bench.enable(ctrl)
    return bench


# band search


# through(band) counts exactly 64 on band, so c is band - 1: a final trial counts c when c ends
# in binary 00 (bands 1 and 9); the pair 5 and 6 and the pairs 13 and 14, 14 and 15 need none
@pytest.mark.parametrize("band, search", [(1, LONG_SEARCH), (6, SHORT_SEARCH), (9, LONG_SEARCH),
                                          (14, SHORT_SEARCH), (15, SHORT_SEARCH)])
def test_search_finds_the_band_on_target(band, search):
    bench = cold(StandIn(through(band)))
    bench.until(lambda x: x.state == State.ACQUIRE, 600)
    assert bench.logic.cycle == SEARCH_AT + search
    assert bench.logic.outputs.band == band
    assert bench.entered(State.PRESET) == [PRESET_AT]
    assert bench.entered(State.SEARCH) == [SEARCH_AT]


def test_search_ends_on_band_0_and_counts_it():
    # every band slow of the target: bits all dropped, then band 0 itself is counted
    bench = cold(StandIn([58 / 64 - 0.02 * b for b in range(16)]))
    bench.until(lambda x: x.state == State.ACQUIRE, 600)
    assert bench.logic.cycle == SEARCH_AT + LONG_SEARCH
    trials = bench.bands[SEARCH_AT - 1:SEARCH_AT + LONG_SEARCH - 1]
    assert trials == [8] * 37 + [4] * 37 + [2] * 69 + [1] * 69 + [0] * 69
    assert bench.logic.outputs.band == 0
    assert bench.logic.search.alternate == 1
    assert bench.logic.read(Address.COUNT) == 58


def test_search_ends_on_band_15_without_a_further_trial():
    bench = cold(StandIn([1.5 - 0.01 * b for b in range(16)]))
    bench.until(lambda x: x.state == State.ACQUIRE, 600)
    assert bench.logic.cycle == SEARCH_AT + 212
    trials = bench.bands[SEARCH_AT - 1:SEARCH_AT + 211]
    assert trials == [8] * 37 + [12] * 37 + [14] * 69 + [15] * 69
    assert bench.logic.outputs.band == 15
    assert bench.logic.search.alternate == 14


def test_search_final_trial_keeps_band_1_over_band_0():
    ratios = [1.06] + [0.99 - 0.03 * (b - 1) for b in range(1, 16)]
    bench = cold(StandIn(ratios))
    bench.until(lambda x: x.state == State.ACQUIRE, 600)
    assert bench.bands[SEARCH_AT + LONG_SEARCH - 2] == 0
    assert bench.logic.outputs.band == 1
    assert bench.logic.search.alternate == 0


@pytest.mark.parametrize("upper, band, alternate", [(62 / 64, 6, 7), (63 / 64, 7, 6)])
def test_search_compares_the_bit_1_and_bit_0_counts(upper, band, alternate):
    # c = 6 ends in binary 10: band 6 counted 66 of 64 in the bit 1 trial and band 7 counts 62 (a
    # tie, which keeps c) or 63 in the bit 0 trial, so there is no final trial
    ratios = through(5, slope=0.04)
    ratios[6], ratios[7] = 66 / 64, upper
    bench = cold(StandIn(ratios))
    bench.until(lambda x: x.state == State.ACQUIRE, 600)
    assert bench.logic.cycle == SEARCH_AT + SHORT_SEARCH
    trials = bench.bands[SEARCH_AT - 1:SEARCH_AT + SHORT_SEARCH - 1]
    assert trials == [8] * 37 + [4] * 37 + [6] * 69 + [7] * 69
    assert bench.logic.outputs.band == band
    assert bench.logic.search.alternate == alternate


@pytest.mark.parametrize("upper, band, alternate", [(62 / 64, 5, 4), (61 / 64, 4, 5)])
def test_search_final_trial_counts_c_when_c_ends_in_00(upper, band, alternate):
    # c = 4 was kept on a 32-cycle count of 33 (66 doubled), but its final 64-cycle count is 67.
    # Against band 5's 62 band 5 is nearer (the 32-cycle count alone gave a tie and kept band 4,
    # 5% fast, over band 5, 3% slow); against 61 band 4 stays nearer.
    ratios = [1.3 - 0.05 * b for b in range(4)] + [1.05, upper] + [0.9 - 0.02 * b for b in range(10)]
    bench = cold(StandIn(ratios))
    bench.until(lambda x: x.state == State.ACQUIRE, 600)
    assert bench.logic.cycle == SEARCH_AT + LONG_SEARCH
    trials = bench.bands[SEARCH_AT - 1:SEARCH_AT + LONG_SEARCH - 1]
    assert trials == [8] * 37 + [4] * 37 + [6] * 69 + [5] * 69 + [4] * 69
    assert bench.logic.read(Address.COUNT) == 67
    assert bench.logic.outputs.band == band
    assert bench.logic.search.alternate == alternate


@pytest.mark.parametrize("upper, band, alternate", [(63 / 64, 4, 3), (60 / 64, 3, 4)])
def test_search_final_trial_counts_c_plus_1_when_c_ends_in_11(upper, band, alternate):
    # band 4 was dropped on a 32-cycle count and c = 3 kept at 67 of 64; the final trial counts 4
    ratios = [1.3 - 0.05 * b for b in range(3)] + [67 / 64, upper] + [0.9 - 0.02 * b for b in range(11)]
    bench = cold(StandIn(ratios))
    bench.until(lambda x: x.state == State.ACQUIRE, 600)
    trials = bench.bands[SEARCH_AT - 1:SEARCH_AT + LONG_SEARCH - 1]
    assert trials == [8] * 37 + [4] * 37 + [2] * 69 + [3] * 69 + [4] * 69
    assert bench.logic.outputs.band == band
    assert bench.logic.search.alternate == alternate


# acquisition, retry and band fail


def test_lock_after_four_exact_windows():
    bench = cold(StandIn(through(6)))
    bench.until(lambda x: x.state == State.ACQUIRE, 600)
    bench.step(127)
    assert not bench.logic.locked
    bench.step()
    assert bench.logic.cycle == LOCKED_AT
    assert bench.logic.locked and bench.logic.outputs.pump_en
    assert bench.logic.state == State.TRIM
    assert bench.logic.read(Address.COUNT) == 32


def test_one_short_window_restarts_the_four():
    # with the pump off the ring on band 7, the bit 0 trial's band, is 0.5% fast, so the first
    # window of ACQUIRE, which counts edges from before the pump came on, reads 33; lock waits one
    # window more
    ratios = through(7)
    ratios[7] = 1.005
    bench = cold(StandIn(ratios, offset_ps=1900))
    bench.until(lambda x: x.locked, 800)
    assert bench.logic.cycle == LOCKED_AT + 32


def test_neighbour_retry_then_band_fail():
    # the ring at half speed: every band is slow, the search ends on band 0 and nothing locks
    bench = cold(StandIn([0.5 * (1.6 - 0.05 * b) for b in range(16)]))
    bench.until(lambda x: x.state == State.FAIL, 2000)
    acquire_at = SEARCH_AT + LONG_SEARCH
    assert bench.entered(State.ACQUIRE) == [acquire_at, acquire_at + 600]
    assert bench.entered(State.PRESET) == [PRESET_AT, acquire_at + 500]
    assert bench.logic.cycle == acquire_at + 1100
    assert bench.bands[acquire_at - 1] == 0
    assert bench.bands[acquire_at + 499] == 1
    outputs = bench.logic.outputs
    assert (outputs.en, outputs.preset, outputs.pump_en, outputs.band) == (1, 1, 0, 1)
    assert bench.logic.read(Address.STATUS) == logic.BAND_FAIL | State.FAIL << 8

    # FAIL holds until a CHANNEL write
    bench.step(1000)
    assert bench.logic.state == State.FAIL
    bench.plant.ratios = through(6)
    bench.write(Address.CHANNEL, 10)
    bench.step(2)
    assert bench.logic.state == State.PRESET
    assert not bench.logic.read(Address.STATUS) & logic.BAND_FAIL
    bench.until(lambda x: x.locked, 700)


def test_retry_locks_on_the_alternate_band():
    # band 6 counts 66 and band 7 60, so the search keeps 6, which cannot lock
    ratios = through(6)
    ratios[6], ratios[7] = 66 / 64, 60 / 64
    bench = cold(StandIn(ratios, lock_bands={7}))
    bench.until(lambda x: x.state == State.ACQUIRE, 600)
    assert bench.logic.outputs.band == 6
    locked_at = bench.until(lambda x: x.locked, 1000)
    assert bench.logic.outputs.band == 7
    assert locked_at == ACQUIRE_AT + 600 + 128
    assert not bench.logic.band_fail


def test_band_override_skips_the_search():
    bench = Bench(StandIn(through(6)))
    bench.write(Address.OVERRIDE, 6)
    bench.step()
    bench.enable(logic.ENABLE | logic.BAND_OVR | logic.TRIM_BYPASS)
    bench.until(lambda x: x.state == State.ACQUIRE, 200)
    assert bench.logic.cycle == SEARCH_AT + 1
    assert bench.logic.outputs.band == 6
    bench.until(lambda x: x.locked, 200)
    assert bench.logic.cycle == SEARCH_AT + 1 + 128
    assert bench.logic.state == State.LOCKED
    assert bench.logic.outputs.codes == ZEROS and not bench.logic.trim_done


def test_band_override_that_cannot_lock_fails_without_a_retry():
    bench = Bench(StandIn(through(6)))
    bench.write(Address.OVERRIDE, 12)
    bench.step()
    bench.enable(logic.ENABLE | logic.BAND_OVR)
    bench.until(lambda x: x.state == State.FAIL, 800)
    assert bench.logic.cycle == SEARCH_AT + 1 + 500
    assert bench.logic.outputs.band == 12


# loss of lock


def locked_bench(ctrl=logic.ENABLE | logic.TRIM_BYPASS, offset_ps=50, locked_at=LOCKED_AT):
    bench = cold(StandIn(through(6), offset_ps=offset_ps), ctrl)
    bench.until(lambda x: x.locked, 600)
    assert bench.logic.cycle == locked_at
    return bench


@pytest.mark.parametrize("share, lost_after", [(-0.018, 28), (0.018, 29), (-0.005, 98), (0.005, 104),
                                              (-0.03, 17), (0.03, 18)])
def test_loss_of_lock_on_a_one_cycle_drift(share, lost_after):
    # fb edges at 50 ps: 1.8% slow, the 27th edge passes the falling-edge sample, so the cycle
    # counted at step pin + 29 reads none; 1.8% fast, the 29th edge crosses back into the cycle
    # before and step pin + 30 reads two. Either way lock drops once fb has moved half a period.
    bench = locked_bench()
    bench.step(200)
    pin = bench.plant.k
    bench.plant.pin_ring(pin, share)
    lost_at = bench.until(lambda x: not x.locked, 200)
    assert lost_at == pin + 1 + lost_after
    assert lost_at - (pin + 1) <= (0.5 + 50 / T_PS) / abs(share) + 2
    assert bench.logic.read(Address.STATUS) == logic.LOSS_OF_LOCK | State.LOST << 8
    assert bench.logic.outputs.pump_en


def test_loss_then_requalify_keeps_the_trim():
    bench = cold(StandIn(through(6), offset_ps=50, nulls={"c": -4.4, "k": 2.3}))
    bench.until(lambda x: x.trim_done, 1500)
    code = bench.logic.outputs.codes
    assert code["c"] == -4 and abs(code["k"] - 2.3) <= 1
    bench.plant.pin_ring(bench.plant.k, 0.03)
    bench.until(lambda x: not x.locked, 100)
    assert bench.logic.state == State.LOST
    bench.plant.pin = None
    relocked = bench.until(lambda x: x.locked, 300)
    assert bench.logic.state == State.LOCKED
    assert bench.logic.outputs.codes == code and bench.logic.trim_done
    assert bench.states[relocked - 2] == State.LOST


def test_auto_relock_searches_again():
    bench = locked_bench(logic.ENABLE | logic.AUTO_RELOCK | logic.TRIM_BYPASS)
    bench.plant.pin_ring(bench.plant.k, 0.03)
    lost_at = bench.until(lambda x: not x.locked, 100)
    assert bench.logic.state == State.PRESET
    assert bench.logic.outputs.preset and not bench.logic.outputs.pump_en
    bench.plant.pin = None
    assert bench.until(lambda x: x.locked, 700) == lost_at + LOCKED_AT - PRESET_AT
    assert bench.logic.read(Address.STATUS) & logic.LOSS_OF_LOCK


def slip(bench, share=0.03, limit=100):
    """Pins the ring until lock drops, then lets it go; the step of the loss."""
    bench.plant.pin_ring(bench.plant.k, share)
    lost_at = bench.until(lambda x: not x.locked, limit)
    bench.plant.pin = None
    return lost_at


def test_second_loss_retries_the_alternate_and_the_third_fails():
    bench = locked_bench()
    assert (bench.logic.outputs.band, bench.logic.search.alternate) == (6, 5)
    slip(bench)
    assert bench.logic.state == State.LOST
    bench.until(lambda x: x.locked, 300)

    second = slip(bench)
    assert bench.logic.state == State.PRESET and bench.logic.retry
    assert bench.logic.outputs.band == 5 and not bench.logic.outputs.pump_en
    # the first window of ACQUIRE counts band 5's edges from before the pump came on
    assert bench.until(lambda x: x.locked, 400) == second + 100 + 128 + 32
    assert bench.entered(State.SEARCH) == [SEARCH_AT]

    slip(bench)
    assert bench.logic.state == State.FAIL
    assert bench.logic.read(Address.STATUS) == logic.LOSS_OF_LOCK | logic.BAND_FAIL | State.FAIL << 8
    outputs = bench.logic.outputs
    assert (outputs.en, outputs.preset, outputs.pump_en, outputs.band) == (1, 1, 0, 5)


def test_losses_count_across_auto_relock_restarts():
    bench = locked_bench(logic.ENABLE | logic.AUTO_RELOCK | logic.TRIM_BYPASS)
    slip(bench)
    assert bench.logic.state == State.PRESET and not bench.logic.retry
    bench.until(lambda x: x.locked, 700)
    assert len(bench.entered(State.SEARCH)) == 2

    slip(bench)
    assert bench.logic.state == State.PRESET and bench.logic.retry
    assert bench.logic.outputs.band == 5
    bench.until(lambda x: x.locked, 400)
    assert len(bench.entered(State.SEARCH)) == 2

    slip(bench)
    assert bench.logic.state == State.FAIL and bench.logic.band_fail


def test_second_loss_clears_the_trim_and_trims_again():
    bench = cold(StandIn(through(6), offset_ps=50, nulls={"c": -4.4}))
    bench.until(lambda x: x.trim_done, 3000)
    slip(bench)
    bench.until(lambda x: x.locked, 300)
    slip(bench)
    assert not bench.logic.read(Address.STATUS) & (logic.TRIM_DONE | logic.TRIM_SAT)
    bench.until(lambda x: x.state == State.TRIM, 400)
    bench.until(lambda x: x.trim_done, 3000)
    assert bench.logic.outputs.c == -4 and bench.logic.outputs.band == 5


@pytest.mark.parametrize("restart", ["channel", "enable"])
def test_channel_write_or_enable_starts_the_count_again(restart):
    bench = locked_bench()
    slip(bench)
    bench.until(lambda x: x.locked, 300)
    if restart == "channel":
        bench.write(Address.CHANNEL, 10)
        bench.step()
    else:
        bench.write(Address.CTRL, 0)
        bench.step(2)
        bench.enable(logic.ENABLE | logic.TRIM_BYPASS)
    bench.until(lambda x: x.locked, 700)
    slip(bench)
    assert bench.logic.state == State.LOST


def test_band_override_fails_on_the_second_loss():
    bench = Bench(StandIn(through(6), offset_ps=50))
    bench.write(Address.OVERRIDE, 6)
    bench.step()
    bench.enable(logic.ENABLE | logic.BAND_OVR | logic.TRIM_BYPASS)
    bench.until(lambda x: x.locked, 300)
    slip(bench)
    bench.until(lambda x: x.locked, 300)
    slip(bench)
    assert bench.logic.state == State.FAIL and bench.logic.band_fail
    assert bench.logic.outputs.band == 6


def test_second_loss_after_a_timeout_retry_fails():
    # the search keeps band 6, which cannot lock, and the retry locks on band 7, so there is no
    # neighbour left for the second loss
    ratios = through(6)
    ratios[6], ratios[7] = 66 / 64, 60 / 64
    bench = cold(StandIn(ratios, offset_ps=50, lock_bands={7}), logic.ENABLE | logic.TRIM_BYPASS)
    bench.until(lambda x: x.locked, 1200)
    assert bench.logic.outputs.band == 7 and bench.logic.retry
    slip(bench)
    assert bench.logic.state == State.LOST
    bench.until(lambda x: x.locked, 300)
    slip(bench)
    assert bench.logic.state == State.FAIL and bench.logic.band_fail


@pytest.mark.parametrize("auto", [False, True])
@pytest.mark.parametrize("share", [-0.001, -0.003])
def test_ring_short_at_the_rail_ends_in_band_fail(share, auto):
    # every band's ring held short of the target from ACQUIRE on, whatever the pump does
    ctrl = logic.ENABLE | logic.TRIM_BYPASS | (logic.AUTO_RELOCK if auto else 0)
    bench = cold(StandIn(through(6), offset_ps=50), ctrl)
    bench.until(lambda x: x.state == State.ACQUIRE, 600)
    bench.plant.pin_ring(bench.plant.k, share)
    locked = []
    for _ in range(8000):
        bench.step()
        locked.append(bench.logic.locked)
        if bench.logic.state == State.FAIL:
            break
    assert bench.logic.state == State.FAIL and bench.logic.band_fail
    losses = sum(1 for before, after in zip(locked, locked[1:]) if before and not after)
    assert losses == 3
    bench.step(2000)
    assert bench.logic.state == State.FAIL and not bench.logic.locked


# fb 50 ps ahead of the reference edge is counted a cycle later than the edges of band 5's bit 0
# trial, so the first window of ACQUIRE reads 33 and lock waits one window more
@pytest.mark.parametrize("offset_ps, locked_at", [(50, LOCKED_AT), (-50, LOCKED_AT + 32)])
def test_fb_beside_the_reference_edge_counts_exactly(offset_ps, locked_at):
    bench = locked_bench(offset_ps=offset_ps, locked_at=locked_at)
    for _ in range(100):
        bench.step(32)
        assert bench.logic.locked
        assert bench.logic.read(Address.COUNT) == 32
    assert bench.logic.loss_of_lock == 0


@pytest.mark.parametrize("t, counted", [(0.0, 2), (1.999e-9, 2), (2.001e-9, 3), (3.999e-9, 3)])
def test_fb_edge_mapping(t, counted):
    # an edge in the early half of the period closed by step 1 is counted at step 2, one in the
    # late half at step 3; fb.delta() after step j is the count that step j + 1 takes
    unit = Logic()
    unit.step([t], 0)
    seen = []
    for _ in range(3):
        seen.append(unit.fb.delta())
        unit.step([], 0)
    assert seen == [int(counted == step) for step in (2, 3, 4)]


# channel change


@pytest.mark.parametrize("new", [13, 10])
def test_channel_write_while_locked_reruns_the_sequence(new):
    ratios = through(6)
    bench = cold(StandIn(ratios))
    bench.until(lambda x: x.trim_done, 1500)
    # the plant's ratios are for channel 10; channel 13 needs a ring 1.3 times faster
    bench.plant.ratios = [r * new / 10 for r in ratios]
    bench.write(Address.CHANNEL, new)
    bench.step()
    assert bench.logic.locked and bench.logic.outputs.pump_en
    assert bench.logic.outputs.ndiv == 2
    write_at = bench.logic.cycle

    bench.step()
    outputs = bench.logic.outputs
    assert bench.logic.state == State.PRESET
    assert (outputs.pump_en, outputs.preset, outputs.ndiv) == (0, 1, new - 8)
    status = bench.logic.read(Address.STATUS)
    assert not status & (logic.LOCKED | logic.TRIM_DONE | logic.TRIM_SAT | logic.BAND_FAIL)

    bench.until(lambda x: x.trim_done, 1500)
    assert bench.entered(State.SEARCH)[-1] == write_at + 101
    assert bench.logic.outputs.band == 6


def test_channel_write_in_off_only_sets_ndiv():
    bench = Bench(StandIn(through(6)))
    bench.write(Address.CHANNEL, 12)
    bench.step()
    assert bench.logic.outputs.ndiv == 2
    bench.step()
    assert bench.logic.outputs.ndiv == 4 and bench.logic.state == State.OFF


def test_enable_low_turns_everything_off():
    bench = cold(StandIn(through(6)))
    bench.until(lambda x: x.state == State.TRIM, 600)
    bench.step(20)
    bench.write(Address.CTRL, 0)
    bench.step(2)
    assert bench.logic.state == State.OFF
    assert bench.logic.outputs == IDLE_OUTPUTS
    assert not bench.logic.locked


# trim


IDLE_OUTPUTS = logic.Controls(en=0, pump_en=0, preset=0, band=0, ndiv=2, **ZEROS, qs_en=0, qs_mode=0,
                              qs_swap=0, det_sel=0, chop=0, dclk=0)
NULLS = {"t180": 7.3, "c": -2.6, "t270": -11.2, "u180": 4.6, "k": -3.4}


def trim_run(bench):
    bench.until(lambda x: x.state == State.TRIM, 600)
    start = bench.logic.cycle
    bench.until(lambda x: x.trim_done, 6000)
    return start, bench.logic.cycle


def replayed(plant, start=None):
    return trim.calibrate(plant.decide, start)


@pytest.mark.parametrize("nulls, offset_mv", [(NULLS, 0.0), (NULLS, 14.0), (NULLS, -14.0), ({}, 0.0)])
def test_trim_makes_the_calibration_moves(nulls, offset_mv):
    plant = StandIn(through(6), nulls=nulls, offset_mv=offset_mv)
    bench = cold(plant)
    start, done = trim_run(bench)
    replay = replayed(StandIn(through(6), nulls=nulls, offset_mv=offset_mv))
    assert plant.decisions == [(d.loop, d.order, d.code, d.decision) for d in replay.decisions]
    assert done == start + round(replay.time_ns / 4)
    assert done == start + 16 * replay.edges
    assert bench.logic.outputs.codes == replay.codes
    assert all(abs(replay.codes[word] - null) <= 1 for word, null in nulls.items())
    assert bench.logic.state == State.LOCKED
    outputs = bench.logic.outputs
    assert (outputs.qs_en, outputs.det_sel, outputs.qs_swap, outputs.chop, outputs.dclk) == (0, 0, 0, 0, 0)
    assert bench.logic.read(Address.STATUS) & (logic.TRIM_DONE | logic.TRIM_SAT | 0x1F << 16) == logic.TRIM_DONE
    assert bench.logic.read(Address.CODES) == logic.pack_codes(replay.codes)


def test_trim_dclk_and_decision_timing():
    bench = cold(StandIn(through(6), nulls={"t180": 1.5}))
    bench.until(lambda x: x.state == State.TRIM, 600)
    dclk, codes, selectors = [], [], []
    for _ in range(34):
        outputs = bench.logic.outputs
        dclk.append(outputs.dclk)
        codes.append(outputs.t180)
        selectors.append((outputs.qs_en, outputs.qs_mode, outputs.det_sel))
        bench.step()
    # the start sets frame cycle 3: the strobe 13 edges later, the code moving 3 edges after it
    assert dclk == [0] * 13 + [1] * 4 + [0] * 12 + [1] * 4 + [0]
    assert codes == [0] * 16 + [1] * 16 + [2] * 2
    assert set(selectors) == {(1, 0, 1)}


def test_every_strobe_waits_after_a_change():
    bench = cold(StandIn(through(6), nulls=NULLS, offset_mv=6.0))
    bench.until(lambda x: x.state == State.TRIM, 600)
    steady, waits, before = 0, [], bench.logic.outputs
    while not bench.logic.trim_done:
        bench.step()
        now = bench.logic.outputs
        moved = now.codes != before.codes or (now.qs_en, now.qs_mode, now.qs_swap, now.det_sel, now.chop) != (
            before.qs_en, before.qs_mode, before.qs_swap, before.det_sel, before.chop)
        steady = 0 if moved else steady + 1
        if now.dclk and not before.dclk:
            waits.append(steady)
        before = now
    assert min(waits) == 13 and max(waits) <= 13 + 16
    assert len(waits) == len(bench.plant.decisions)


@pytest.mark.parametrize("index, null", [(0, 40.0), (1, -19.0), (2, -37.0), (3, 36.0), (4, 20.0)])
def test_each_loop_saturates_on_its_own(index, null):
    loop = trim.LOOPS[index]
    nulls = NULLS | {loop.word: null}
    bench = cold(StandIn(through(6), nulls=nulls, offset_mv=3.0))
    trim_run(bench)
    status = bench.logic.read(Address.STATUS)
    assert status & (logic.LOCKED | logic.TRIM_DONE | logic.TRIM_SAT) == (
        logic.LOCKED | logic.TRIM_DONE | logic.TRIM_SAT)
    assert status >> logic.SATURATED_SHIFT == 1 << index
    codes = bench.logic.outputs.codes
    assert codes[loop.word] == (loop.highest if null > 0 else loop.lowest)
    assert all(abs(codes[word] - nulls[word]) <= 1 for word in trim.WORDS if word != loop.word)


def test_trim_override_loads_five_codes():
    bench = Bench(StandIn(through(6)))
    wanted = {"t180": -32, "c": -5, "t270": 31, "u180": 9, "k": -16}
    bench.write(Address.OVERRIDE, 0x1B00)
    bench.step()
    bench.write(Address.OVERRIDE_CODES, logic.pack_codes(wanted))
    bench.step()
    assert bench.logic.read(Address.OVERRIDE_CODES) == 0x10091F20
    bench.enable(logic.ENABLE | logic.TRIM_OVR)
    bench.until(lambda x: x.locked, 600)
    assert bench.logic.state == State.LOCKED
    assert bench.logic.outputs.codes == wanted
    assert bench.logic.read(Address.TRIM) == 0x1B | 10 << 8 | 20 << 16
    assert bench.logic.read(Address.CODES) == 0x10091F20
    assert not bench.plant.decisions and not bench.logic.trim_done


def test_trim_override_of_minus_16_is_taken_as_minus_15():
    bench = Bench(StandIn(through(6)))
    bench.write(Address.OVERRIDE, 0x1000)
    bench.step()
    bench.enable(logic.ENABLE | logic.TRIM_OVR)
    bench.until(lambda x: x.locked, 600)
    assert bench.logic.outputs.codes == ZEROS | {"c": -15}
    assert bench.logic.read(Address.OVERRIDE) == 0x1000


def test_bypass_loads_every_code_0_even_with_override_codes_written():
    bench = Bench(StandIn(through(6), nulls=NULLS))
    bench.write(Address.OVERRIDE_CODES, 0x0F0F0F0F)
    bench.step()
    bench.enable(logic.ENABLE | logic.TRIM_OVR)
    bench.until(lambda x: x.locked, 600)
    assert bench.logic.outputs.codes == ZEROS | {"t180": 15, "t270": 15, "u180": 15, "k": 15}
    bench.write(Address.CTRL, logic.ENABLE | logic.TRIM_BYPASS)
    bench.step()
    bench.write(Address.CHANNEL, 10)
    bench.step()
    bench.until(lambda x: x.locked, 700)
    assert bench.logic.outputs.codes == ZEROS
    assert not bench.plant.decisions


def locked_and_trimmed(nulls=NULLS):
    bench = cold(StandIn(through(6), nulls=nulls))
    trim_run(bench)
    return bench


@pytest.mark.parametrize("index", range(5))
def test_rerun_of_one_loop_starts_from_its_code(index):
    bench = locked_and_trimmed()
    loop = trim.LOOPS[index]
    before = bench.logic.outputs.codes
    bench.plant.nulls[loop.word] += 2.6
    bench.plant.decisions.clear()
    bench.write(Address.RERUN, index)
    bench.step()
    assert bench.logic.state == State.LOCKED
    bench.step()
    start = bench.logic.cycle
    assert bench.logic.state == State.TRIM
    assert not bench.logic.read(Address.STATUS) & logic.TRIM_DONE
    bench.until(lambda x: x.trim_done, 2000)
    rerun = trim.Calibrator(before, index)
    while not rerun.done:
        rerun.decide(bench.plant.decide(rerun.loop, dict(rerun.codes), rerun.order))
    assert bench.plant.decisions[0][2] == before[loop.word]
    assert {name for name, *_ in bench.plant.decisions} == {loop.name}
    assert bench.logic.outputs.codes == rerun.codes
    assert bench.logic.cycle == start + 16 * len(bench.plant.decisions)
    assert all(bench.logic.outputs.codes[word] == before[word] for word in trim.WORDS if word != loop.word)
    assert abs(bench.logic.outputs.codes[loop.word] - bench.plant.nulls[loop.word]) <= 1
    assert bench.logic.state == State.LOCKED


def test_rerun_clears_only_its_own_saturated_flag():
    bench = locked_and_trimmed(NULLS | {"t180": 40.0, "k": -30.0})
    assert bench.logic.read(Address.STATUS) >> logic.SATURATED_SHIFT == 0b10001
    bench.plant.nulls["k"] = 1.2
    bench.write(Address.RERUN, 4)
    bench.step(2)
    assert bench.logic.read(Address.STATUS) >> logic.SATURATED_SHIFT == 0b00001
    bench.until(lambda x: x.trim_done, 2000)
    status = bench.logic.read(Address.STATUS)
    assert status >> logic.SATURATED_SHIFT == 0b00001 and status & logic.TRIM_SAT
    assert abs(bench.logic.outputs.k - 1.2) <= 1


def test_rerun_refused_outside_locked_or_with_an_override():
    bench = Bench(StandIn(through(6)))
    assert bench.logic.write(Address.RERUN, 0)
    bench.logic.step([], 0)
    assert bench.logic.state == State.OFF and bench.logic.rerun_written == 0
    bench = cold(StandIn(through(6), nulls=NULLS))
    bench.until(lambda x: x.state == State.TRIM, 600)
    assert bench.logic.write(Address.RERUN, 1)
    bench.step()
    trim_run(bench)
    for data in (5, 7, 0x100):
        assert bench.logic.write(Address.RERUN, data)
        bench.step()
    bench.write(Address.CTRL, logic.ENABLE | logic.TRIM_BYPASS)
    bench.step()
    assert bench.logic.write(Address.RERUN, 0)
    bench.step(3)
    assert bench.logic.state == State.LOCKED


def test_rerun_taken_as_the_lock_drops_is_dropped():
    # a RERUN write accepted at the edge where lock drops reaches the sequencer in LOST
    bench = locked_and_trimmed()
    bench.plant.pin_ring(bench.plant.k, 0.03)
    bench.plant.decisions.clear()
    probe = copy.deepcopy(bench)
    steps = 0
    while probe.logic.state == State.LOCKED:
        probe.step()
        steps += 1
    bench.step(steps - 1)
    assert not bench.logic.write(Address.RERUN, 2)
    bench.step()
    assert bench.logic.state == State.LOST and bench.logic.rerun_written
    bench.step(20)
    assert bench.logic.state == State.LOST and not bench.plant.decisions


def test_channel_write_restarts_every_word_from_0():
    bench = locked_and_trimmed()
    assert bench.logic.outputs.codes != ZEROS
    bench.write(Address.CHANNEL, 10)
    bench.step()
    kept = bench.logic.outputs.codes
    bench.until(lambda x: x.state == State.TRIM, 700)
    assert bench.logic.outputs.codes == ZEROS
    assert bench.states[-2] == State.ACQUIRE
    # the codes are held through the relock and jump to 0 only at the trim's start
    assert kept != ZEROS
    bench.plant.decisions.clear()
    trim_run(bench)
    assert bench.logic.outputs.codes == replayed(StandIn(through(6), nulls=NULLS)).codes


# APB


RESET_VALUES = {
    Address.CTRL: 0, Address.CHANNEL: 10, Address.STATUS: 0, Address.BAND: 0,
    Address.TRIM: 0x000F0F00, Address.COUNT: 0, Address.OVERRIDE: 0, Address.ID: 0x534C4951,
    Address.CODES: 0, Address.OVERRIDE_CODES: 0, Address.RERUN: 0,
}


def test_reset_values():
    unit = Logic()
    assert {addr: unit.read(addr) for addr in Address} == RESET_VALUES
    assert unit.outputs == IDLE_OUTPUTS
    unit.write(Address.CTRL, 0x1F)
    unit.step([], 0)
    unit.write(Address.CHANNEL, 12)
    unit.step([], 0)
    unit.reset()
    assert {addr: unit.read(addr) for addr in Address} == RESET_VALUES


def test_read_back_of_every_register():
    unit = Logic()
    for addr, data in ((Address.CTRL, 0xFFFFFFFE), (Address.CHANNEL, 13), (Address.OVERRIDE, 0xFFFFFFFF),
                       (Address.OVERRIDE_CODES, 0xFFFFFFFF)):
        assert not unit.write(addr, data)
        unit.step([], 0)
    assert unit.read(Address.CTRL) == 0x1E
    assert unit.read(Address.CHANNEL) == 13
    assert unit.read(Address.OVERRIDE) == 0x1F0F
    assert unit.read(Address.OVERRIDE_CODES) == 0x1F3F3F3F
    assert logic.unpack_codes(unit.read(Address.OVERRIDE_CODES)) == {"t180": -1, "t270": -1, "u180": -1, "k": -1}
    assert unit.read(Address.ID) == 0x534C4951

    # read-only registers ignore writes
    for addr in (Address.BAND, Address.TRIM, Address.COUNT, Address.ID, Address.CODES):
        assert not unit.write(addr, 0x5A5A5A5A)
        unit.step([], 0)
    assert unit.read(Address.BAND) == 0
    assert unit.read(Address.TRIM) == 0x000F0F00
    assert unit.read(Address.COUNT) == 0
    assert unit.read(Address.ID) == 0x534C4951
    assert unit.read(Address.CODES) == 0


def test_status_and_band_read_while_searching():
    ratios = through(6)
    ratios[8] = 30 / 32
    bench = cold(StandIn(ratios))
    bench.step(SEARCH_AT - 1)
    assert bench.logic.read(Address.STATUS) == State.SEARCH << 8
    assert bench.logic.read(Address.BAND) == 8
    bench.step(37)
    assert bench.logic.read(Address.BAND) == 4
    assert bench.logic.read(Address.COUNT) == 30


@pytest.mark.parametrize("addr", [0x01, 0x02, 0x03, 0x22, 0x2C, 0x30, 0x80, 0xFC, 0xFF])
def test_pslverr_on_unmapped_addresses(addr):
    unit = Logic()
    assert unit.pslverr(addr)
    assert unit.read(addr) == 0
    assert unit.write(addr, 0xFFFFFFFF)
    unit.step([], 0)
    assert {a: unit.read(a) for a in Address} == RESET_VALUES


@pytest.mark.parametrize("data", [0, 9, 14, 15, 0x10A, 0x8000000B])
def test_pslverr_on_channel_outside_10_to_13(data):
    unit = Logic()
    assert unit.write(Address.CHANNEL, data)
    unit.step([], 0)
    assert unit.read(Address.CHANNEL) == 10
    assert unit.channel_written == 0


@pytest.mark.parametrize("data", [10, 11, 12, 13])
def test_channel_writes_in_range(data):
    unit = Logic()
    assert not unit.write(Address.CHANNEL, data)
    unit.step([], 0)
    assert unit.read(Address.CHANNEL) == data


def test_loss_of_lock_is_write_one_to_clear():
    unit = Logic()
    unit.loss_of_lock = 1
    unit.write(Address.STATUS, 0xFFFFFFFD)
    unit.step([], 0)
    assert unit.read(Address.STATUS) == logic.LOSS_OF_LOCK
    unit.write(Address.STATUS, logic.LOSS_OF_LOCK)
    unit.step([], 0)
    assert unit.read(Address.STATUS) == 0


def test_new_loss_wins_over_its_clear():
    bench = locked_bench()
    bench.plant.pin_ring(bench.plant.k, 0.03)
    for _ in range(200):
        before = bench.logic.locked
        bench.write(Address.STATUS, logic.LOSS_OF_LOCK)
        bench.step()
        if before and not bench.logic.locked:
            break
    assert not bench.logic.locked
    assert bench.logic.read(Address.STATUS) & logic.LOSS_OF_LOCK


# garbled inputs


@pytest.mark.parametrize("times", [[4e-9], [-1e-12], [math.nan], [2e-9, 1e-9], [math.inf]])
def test_garbled_fb_times_fail(times):
    with pytest.raises(LogicError):
        Logic().step(times, 0)


@pytest.mark.parametrize("dout", [None, 2, -1, 0.5, 1.0, "1"])
def test_garbled_dout_fails(dout):
    with pytest.raises(LogicError):
        Logic().step([], dout)


@pytest.mark.parametrize("addr, data", [(-4, 0), (0x100, 0), (0.0, 0), (0, -1), (0, 1 << 32), (0, 1.0)])
def test_garbled_transfers_fail(addr, data):
    with pytest.raises(LogicError):
        Logic().write(addr, data)


def test_one_write_a_cycle():
    unit = Logic()
    unit.write(Address.CTRL, 1)
    with pytest.raises(LogicError):
        unit.write(Address.CHANNEL, 11)

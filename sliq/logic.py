"""Register-level model of the SLIQ logic (rtl/sliq_logic.sv), one step() a rising edge of clk.

Every register of the SystemVerilog has its twin here, and step() computes each one's next
value from the values before the edge, in the order of the RTL's dependencies. After step k the
outputs and registers equal the RTL's after its rising edge k, given the same fb edge times,
dout levels and APB transfers.

Edges of fb. step() takes the fb rising edges of the period that this clk edge closes, as times
t from the previous rising edge, 0 <= t < T. The Gray counter on fb is sampled on the falling
edge of clk (t = T/2), then again on the rising edge, and the per-cycle count is the difference
of two successive rising-edge samples. So an edge with t < T/2 in the period closed by step k
is first counted at step k + 1, and an edge with T/2 <= t < T at step k + 2. An edge exactly at
T/2 meets the falling-edge sample, which is a race in the RTL, so a testbench must keep edges
off it. In lock the fb edges sit near t = 0 (or just below T), half a period from the sample,
and every cycle counts exactly one.

dout. step(fb_times, dout) takes dout's level at this rising edge, where the first of two
synchroniser flops takes it. dclk rises after the edge that starts a frame (frame 0) and stays
high for DCLK_CYCLES, and the trim uses the second flop at the edge that ends frame cycle 2, so
the codes and the selector a decision gives are output after the third edge from dclk's rise. A
start or rerun sets frame cycle 3 as a decision does, so the first strobe comes 13 cycles later.

APB. write() and read() stand for the access phase of a transfer that ends at the next step().
read() returns prdata as it is before that edge, and write() returns pslverr and takes effect at
that edge. The sequencer sees CTRL and a CHANNEL write one edge later, so a CHANNEL write that
lands at edge k restarts the sequence at edge k + 1, where ndiv also changes.
"""

import math
from dataclasses import dataclass
from enum import IntEnum

from sliq import trim

T_REF = 4e-9
T_PRESET = 100
T_SETTLE = 5
T_ACQUIRE = 500
WINDOW = 32
LOCK_WINDOWS = 4
FRAME = trim.FRAME_CYCLES
DCLK_CYCLES = 4
DECIDE_FRAME = trim.ACT_CYCLES - 1
GRAY_BITS = 7

ID = 0x534C4951


class State(IntEnum):
    OFF = 0
    PRESET = 1
    SEARCH = 2
    ACQUIRE = 3
    TRIM = 4
    LOCKED = 5
    LOST = 6
    FAIL = 7


LOOP_STATES = (State.ACQUIRE, State.TRIM, State.LOCKED, State.LOST)
PRESET_STATES = (State.PRESET, State.SEARCH, State.FAIL)


class Address(IntEnum):
    CTRL = 0x00
    CHANNEL = 0x04
    STATUS = 0x08
    BAND = 0x0C
    TRIM = 0x10
    COUNT = 0x14
    OVERRIDE = 0x18
    ID = 0x1C
    CODES = 0x20
    OVERRIDE_CODES = 0x24
    RERUN = 0x28


# CTRL bits
ENABLE = 1 << 0
AUTO_RELOCK = 1 << 1
TRIM_BYPASS = 1 << 2
BAND_OVR = 1 << 3
TRIM_OVR = 1 << 4

# STATUS bits
LOCKED = 1 << 0
LOSS_OF_LOCK = 1 << 1
BAND_FAIL = 1 << 2
TRIM_SAT = 1 << 3
TRIM_DONE = 1 << 4
SATURATED_SHIFT = 16

CHANNELS = range(10, 14)

# fields of CODES and OVERRIDE_CODES: word, lowest bit, width
CODE_FIELDS = (("t180", 0, 6), ("t270", 8, 6), ("u180", 16, 6), ("k", 24, 5))
CODE_MASK = sum(((1 << width) - 1) << shift for _, shift, width in CODE_FIELDS)


@dataclass(frozen=True)
class Controls:
    """The logic's outputs to the analog side, the calibration words as signed codes."""
    en: int
    pump_en: int
    preset: int
    band: int
    ndiv: int       # N - 8
    t180: int
    c: int
    t270: int
    u180: int
    k: int
    qs_en: int
    qs_mode: int
    qs_swap: int
    det_sel: int
    chop: int
    dclk: int

    @property
    def codes(self):
        return {word: getattr(self, word) for word in trim.WORDS}


class LogicError(ValueError):
    pass


def _bit(value, what):
    if isinstance(value, bool) or type(value) is int:
        if value in (0, 1):
            return int(value)
    elif getattr(value, "shape", None) == () and getattr(value, "dtype", None) is not None:
        if value.dtype.kind in "biu" and value in (0, 1):
            return int(value)
    raise LogicError(f"{what} {value!r} is not 0 or 1")


def _word(value, bits, what):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << bits:
        raise LogicError(f"{what} {value!r} is not a {bits}-bit whole number")
    return value


def _signed(field, width):
    return field - (1 << width) if field >> (width - 1) & 1 else field


def pack_codes(codes):
    """The CODES word of {word: code}."""
    return sum((codes[word] & ((1 << width) - 1)) << shift for word, shift, width in CODE_FIELDS)


def unpack_codes(data):
    return {word: _signed(data >> shift & ((1 << width) - 1), width) for word, shift, width in CODE_FIELDS}


class FbCounter:
    """Gray counter on fb, its falling-edge sample, the rising-edge sample and the last count."""

    MODULUS = 1 << GRAY_BITS

    def __init__(self):
        self.count = 0
        self.fall = 0
        self.sync = 0
        self.last = 0

    def delta(self):
        return (self.sync - self.last) % self.MODULUS

    def clock(self, early, late):
        self.fall = (self.count + early) % self.MODULUS
        self.last = self.sync
        self.sync = self.fall
        self.count = (self.count + early + late) % self.MODULUS


class BandSearch:
    """Band register and the binary search, ending on the pair c and c+1 with 64-cycle counts."""

    FINAL = -1

    def __init__(self):
        self.band = 0
        self.alternate = 0
        self.bit = 3
        self.kept = 0
        self.pair_count = 0
        self.other_count = 0
        self.timer = 0
        self.total = 0

    def start(self):
        self.band = 1 << 3
        self.bit = 3
        self.kept = 0
        self.pair_count = 0
        self.other_count = 0
        self.timer = 0
        self.total = 0

    def load(self, band):
        self.band = band

    def window(self):
        return WINDOW if self.bit >= 2 else 2 * WINDOW

    def advance(self, delta):
        """One cycle of a trial. Returns (finished trial's raw count or None, search done)."""
        width = self.window()
        counting = self.timer >= T_SETTLE
        if self.timer < T_SETTLE + width - 1:
            self.timer += 1
            if counting:
                self.total = min(self.total + delta, 255)
            return None, False

        count = min(self.total + delta, 255)
        self.timer = 0
        self.total = 0
        scaled = 2 * count if width == WINDOW else count

        if self.bit == self.FINAL:
            # the final trial counted c (c ends in 00) or c + 1 (c ends in 11)
            if self.kept & 1:
                self._choose(self.other_count, scaled)
            else:
                self._choose(scaled, self.other_count)
            return count, True

        bit = self.bit
        if scaled > 2 * WINDOW:
            self.kept |= 1 << bit
        self.other_count = scaled
        if bit == 1:
            self.pair_count = scaled
        if bit > 0:
            self.bit = bit - 1
            self.band = self.kept | 1 << (bit - 1)
            return count, False
        if self.kept == 15:
            self.band = 15
            self.alternate = 14
            return count, True

        # c ending in 01 or 10: the bit 1 and bit 0 trials counted both bands of the pair
        low_bits = self.kept & 3
        if low_bits == 1:
            self._choose(scaled, self.pair_count)
            return count, True
        if low_bits == 2:
            self._choose(self.pair_count, scaled)
            return count, True
        self.bit = self.FINAL
        self.band = self.kept + 1 if low_bits == 3 else self.kept
        return count, False

    def _choose(self, lower_count, upper_count):
        """Band c or c + 1, whichever count is nearer the target; c on a tie."""
        target = 2 * WINDOW
        lower, upper = self.kept, self.kept + 1
        if abs(lower_count - target) <= abs(upper_count - target):
            self.band, self.alternate = lower, upper
        else:
            self.band, self.alternate = upper, lower


class LockDetector:
    """Four exact 32-cycle windows qualify lock, then any cycle that counts other than one edge loses it."""

    def __init__(self):
        self.clear()

    def clear(self):
        self.tracking = False
        self.cycle = 0
        self.total = 0
        self.good = 0

    def advance(self, delta):
        """One cycle. Returns (finished window's count or None, qualified, lost)."""
        total = min(self.total + delta, 255)
        count = total if self.cycle == WINDOW - 1 else None
        if self.tracking and delta != 1:
            self.clear()
            return count, False, True

        qualified = False
        if count is not None:
            self.cycle = 0
            self.total = 0
            if not self.tracking:
                if count != WINDOW:
                    self.good = 0
                elif self.good == LOCK_WINDOWS - 1:
                    qualified = True
                    self.tracking = True
                    self.good = 0
                else:
                    self.good += 1
        else:
            self.cycle += 1
            self.total = total
        return count, qualified, False


class TrimLoop:
    """dout's synchroniser, the comparator frame and the trim words, chop and sensor registers
    around trim.Calibrator."""

    def __init__(self):
        self.codes = {word: 0 for word in trim.WORDS}
        self.selector = trim.IDLE
        self.dclk = 0
        self.frame = 0
        self.sync = (0, 0)
        self.calibrator = None

    def start(self, only=None):
        """A full calibration from code 0, or a rerun of loop only from its present code."""
        self.calibrator = trim.Calibrator(None if only is None else self.codes, only)
        self.codes = dict(self.calibrator.codes)
        self.selector = self.calibrator.selector
        self.frame = DECIDE_FRAME + 1
        self.dclk = 0

    def load(self, codes):
        self.calibrator = None
        self.codes = dict(codes)
        self.selector = trim.IDLE
        self.dclk = 0

    def stop(self):
        self.calibrator = None
        self.selector = trim.IDLE
        self.dclk = 0

    def clock(self, dout):
        self.sync = (dout, self.sync[0])

    def advance(self):
        """One cycle of a frame. Returns (loop number, Result) when a loop finished here."""
        decide = self.frame == DECIDE_FRAME
        self.frame = (self.frame + 1) % FRAME
        self.dclk = int(self.frame < DCLK_CYCLES)
        if not decide:
            return None
        calibrator = self.calibrator
        index = calibrator.index
        result = calibrator.decide(self.sync[1])
        self.codes = dict(calibrator.codes)
        self.selector = calibrator.selector
        if calibrator.done:
            self.stop()
        return None if result is None else (index, result)

    @property
    def done(self):
        return self.calibrator is None


class Logic:
    """The logic at reset. step() is one rising edge of clk."""

    def __init__(self, t_ref=T_REF):
        if not (isinstance(t_ref, float) and math.isfinite(t_ref) and t_ref > 0):
            raise LogicError(f"reference period {t_ref!r} is not a positive finite number of seconds")
        self.t_ref = t_ref
        self.reset()

    def reset(self):
        """rst_n asserted: every register to its reset value."""
        self.cycle = 0
        self.fb = FbCounter()
        self.search = BandSearch()
        self.detector = LockDetector()
        self.trim = TrimLoop()
        self._pending = None

        # registers of the APB block
        self.ctrl = 0
        self.channel = 10
        self.override = 0
        self.override_codes = 0
        self.count = 0
        self.loss_of_lock = 0
        self.channel_written = 0
        self.rerun_written = 0
        self.rerun_loop = 0

        # sequencer
        self.state = State.OFF
        self.timer = 0
        self.retry = 0
        self.losses = 0
        self.locked = 0
        self.band_fail = 0
        self.trim_sat = 0
        self.trim_done = 0
        self.ndiv = self.channel - 8
        self.en = 0
        self.preset = 0
        self.pump_en = 0

    # APB

    def _mapped(self, addr):
        return addr & 3 == 0 and addr <= Address.RERUN

    def pslverr(self, addr, data=None):
        """pslverr of an access to addr, a write of data or a read when data is None."""
        _word(addr, 8, "address")
        if not self._mapped(addr):
            return True
        if data is None:
            return False
        _word(data, 32, "write data")
        if addr == Address.CHANNEL:
            return data not in CHANNELS
        if addr == Address.RERUN:
            return not self.rerun_allowed(data)
        return False

    def rerun_allowed(self, data):
        """A RERUN write is taken only in LOCKED with neither trim override set."""
        return (data < len(trim.LOOPS) and self.state == State.LOCKED
                and not self.ctrl & (TRIM_BYPASS | TRIM_OVR))

    def read(self, addr):
        """prdata of a read of addr before the next edge (0 where unmapped)."""
        if self.pslverr(addr):
            return 0
        if addr == Address.CTRL:
            return self.ctrl
        if addr == Address.CHANNEL:
            return self.channel
        if addr == Address.STATUS:
            return self.status()
        if addr == Address.BAND:
            return self.search.band
        if addr == Address.TRIM:
            code = self.trim.codes["c"]
            return (code & 0x1F) | (15 + code) << 8 | (15 - code) << 16
        if addr == Address.COUNT:
            return self.count
        if addr == Address.OVERRIDE:
            return self.override
        if addr == Address.ID:
            return ID
        if addr == Address.CODES:
            return pack_codes(self.trim.codes)
        if addr == Address.OVERRIDE_CODES:
            return self.override_codes
        return 0

    def write(self, addr, data):
        """A write whose access phase ends at the next step(). Returns pslverr."""
        if self._pending is not None:
            raise LogicError("one APB transfer a cycle: a write is already waiting for step()")
        error = self.pslverr(addr, data)
        self._pending = (addr, data, error)
        return error

    def status(self):
        return (self.locked * LOCKED | self.loss_of_lock * LOSS_OF_LOCK | self.band_fail * BAND_FAIL
                | bool(self.trim_sat) * TRIM_SAT | self.trim_done * TRIM_DONE | int(self.state) << 8
                | self.trim_sat << SATURATED_SHIFT)

    @property
    def outputs(self):
        selector = self.trim.selector
        return Controls(en=self.en, pump_en=self.pump_en, preset=self.preset, band=self.search.band,
                        ndiv=self.ndiv, **self.trim.codes, qs_en=selector.qs_en, qs_mode=selector.qs_mode,
                        qs_swap=selector.qs_swap, det_sel=selector.det_sel, chop=selector.chop,
                        dclk=self.trim.dclk)

    # one rising edge

    def _split(self, fb_times):
        early = late = 0
        previous = 0.0
        for value in fb_times:
            t = float(value)
            if not (math.isfinite(t) and 0.0 <= t < self.t_ref):
                raise LogicError(f"fb edge at {value!r} s is outside [0, {self.t_ref}) s")
            if t < previous:
                raise LogicError("fb edge times are not in order")
            previous = t
            if t < self.t_ref / 2:
                early += 1
            else:
                late += 1
        return early, late

    def step(self, fb_times, dout):
        early, late = self._split(fb_times)
        dout = _bit(dout, "dout")
        state = self.state
        enable = bool(self.ctrl & ENABLE)
        restart = bool(self.channel_written) and state != State.OFF
        rerun = self.rerun_loop if self.rerun_written else None
        running = enable and not restart

        # fb count of the cycle, then the falling and rising samples of this period
        delta = self.fb.delta()
        self.fb.clock(early, late)

        # band search
        trial_count, search_done = None, False
        if running and state == State.SEARCH:
            trial_count, search_done = self.search.advance(delta)

        # lock detector
        window_count, qualified, lost = None, False, False
        if running and state in LOOP_STATES:
            window_count, qualified, lost = self.detector.advance(delta)
        else:
            self.detector.clear()

        # trim loop, then dout's synchroniser
        trim_result = None
        if running and state == State.TRIM and not lost:
            trim_result = self.trim.advance()
        self.trim.clock(dout)

        # sequencer
        self._sequence(state, enable, restart, search_done, qualified, lost, trim_result, rerun)

        # APB registers
        self.channel_written = 0
        self.rerun_written = 0
        if self._pending is not None:
            addr, data, error = self._pending
            self._pending = None
            if not error:
                self._register_write(addr, data)
        if lost:
            self.loss_of_lock = 1
        for count in (trial_count, window_count):
            if count is not None:
                self.count = count
        self.cycle += 1

    def _register_write(self, addr, data):
        if addr == Address.CTRL:
            self.ctrl = data & 0x1F
        elif addr == Address.CHANNEL:
            self.channel = data
            self.channel_written = 1
        elif addr == Address.STATUS and data & LOSS_OF_LOCK:
            self.loss_of_lock = 0
        elif addr == Address.OVERRIDE:
            self.override = data & 0x1F0F
        elif addr == Address.OVERRIDE_CODES:
            self.override_codes = data & CODE_MASK
        elif addr == Address.RERUN:
            self.rerun_loop = data
            self.rerun_written = 1

    def override_codes_now(self):
        """The five codes TRIM_OVR loads; a ring code of -16 is taken as -15."""
        codes = unpack_codes(self.override_codes)
        codes["c"] = max(_signed(self.override >> 8 & 0x1F, 5), trim.LOWEST)
        return codes

    def _sequence(self, state, enable, restart, search_done, qualified, lost, trim_result, rerun=None):
        ctrl = self.ctrl
        trim_wanted = not ctrl & (TRIM_BYPASS | TRIM_OVR)
        override_band = self.override & 0xF
        zeros = {word: 0 for word in trim.WORDS}
        following = state
        entered = True

        if not enable:
            following = State.OFF
            self.locked = 0
            self.search.load(0)
            self.search.alternate = 0
            self.trim.load(zeros)
        elif restart or state == State.OFF:
            following = self._preset()
            if state == State.TRIM:
                self.trim.stop()
        elif state == State.PRESET:
            if ctrl & BAND_OVR and not self.retry:
                self.search.load(override_band)
            if self.timer < T_PRESET - 1:
                entered = False
            elif self.retry or ctrl & BAND_OVR:
                following = State.ACQUIRE
            else:
                following = State.SEARCH
                self.search.start()
        elif state == State.SEARCH:
            if search_done:
                following = State.ACQUIRE
            else:
                entered = False
        elif state == State.ACQUIRE:
            if qualified:
                self.locked = 1
                if trim_wanted:
                    following = State.TRIM
                    self.trim.start()
                    self.trim_sat = 0
                else:
                    following = State.LOCKED
                    self.trim.load(self.override_codes_now() if ctrl & TRIM_OVR else zeros)
            elif self.timer < T_ACQUIRE - 1:
                entered = False
            elif self.retry or ctrl & BAND_OVR:
                following = State.FAIL
                self.band_fail = 1
            else:
                following = State.PRESET
                self.retry = 1
                self.search.load(self.search.alternate)
        elif state in (State.TRIM, State.LOCKED) and lost:
            # losses are counted across relocks and retries, and the alternate is tried once
            self.locked = 0
            if state == State.TRIM:
                self.trim.stop()
            losses = self.losses
            if losses == 0:
                following = self._preset(keep_losses=True) if ctrl & AUTO_RELOCK else State.LOST
            else:
                self.trim_sat = 0
                self.trim_done = 0
                if losses == 1 and not self.retry and not ctrl & BAND_OVR:
                    following = State.PRESET
                    self.retry = 1
                    self.search.load(self.search.alternate)
                else:
                    following = State.FAIL
                    self.band_fail = 1
            self.losses = losses + 1
        elif state == State.TRIM and trim_result is not None:
            index, result = trim_result
            self.trim_sat = self.trim_sat & ~(1 << index) | int(result.saturated) << index
            if self.trim.done:
                following = State.LOCKED
                self.trim_done = 1
            else:
                entered = False
        elif state == State.LOCKED and rerun is not None:
            following = State.TRIM
            self.trim.start(rerun)
            self.trim_done = 0
            self.trim_sat &= ~(1 << rerun)
        elif state == State.LOST and qualified:
            self.locked = 1
            if trim_wanted and not self.trim_done:
                following = State.TRIM
                self.trim.start()
                self.trim_sat = 0
            else:
                following = State.LOCKED
        else:
            entered = False

        if following == State.OFF:
            self.ndiv = self.channel - 8
        self.timer = 0 if entered else min(self.timer + 1, T_ACQUIRE - 1)
        self.pump_en = int(following in (State.TRIM, State.LOCKED, State.LOST)
                           or following == State.ACQUIRE and not entered)
        self.en = int(following != State.OFF)
        self.preset = int(following in PRESET_STATES)
        self.state = following

    def _preset(self, keep_losses=False):
        """A start at PRESET: flags of the last run cleared, ndiv from CHANNEL, and the loss
        count cleared unless the start is a relock."""
        if not keep_losses:
            self.losses = 0
        self.locked = 0
        self.band_fail = 0
        self.trim_sat = 0
        self.trim_done = 0
        self.retry = 0
        self.ndiv = self.channel - 8
        return State.PRESET

"""Analog side of SLIQ at one corner, one reference period a call, for the logic to close its loops around."""

import math
from dataclasses import dataclass

from . import trim
from .logic import BAND_FAIL, ENABLE, LOCKED, TRIM_DONE, TRIM_SAT, Address, Logic, State
from .model import BANDS, Engine, ModelError, Tuning, _modulus, _number

NDIV_CODES = range(8)
CYCLE_LIMIT = 2500
# lock plus the longest calibration, five loops each crossing its whole range in both orders
TRIM_CYCLE_LIMIT = CYCLE_LIMIT + 5 * 2 * 64 * 16

# Each loop's comparator input a code of its own word, straight order, in mV: the design's
# figures at 3.25 GHz (delay trims 0.17 ps a code at 4.5 mV/ps, the ring trim 0.57 deg a code
# read on both of its spacings, the duty trims 0.12% and 0.13% a code at 7 and 14 mV per %).
GAINS_MV = {"delay180": 0.8, "ring": 2.2, "delay270": 0.8, "duty180": 0.8, "wck": 1.8}
AVERAGER_TAU_S = 2e-9
LOOPS_BY_WORD = {loop.word: loop for loop in trim.LOOPS}
SENSOR_LOOPS = {loop.mode: loop for loop in trim.LOOPS if loop.mode is not None}
WCK_LOOP = next(loop for loop in trim.LOOPS if loop.mode is None)


class Averagers:
    """Two RC sections of time constant tau on each side's difference, the input held over a step."""

    def __init__(self, tau_s):
        self.tau_s = tau_s
        self.first = 0.0
        self.second = 0.0

    def advance(self, target, seconds):
        if self.tau_s == 0:
            self.first = self.second = target
            return
        ratio = seconds / self.tau_s
        decay = math.exp(-ratio)
        first, second = self.first - target, self.second - target
        self.first = target + first * decay
        self.second = target + (second + ratio * first) * decay

    @property
    def value(self):
        return self.second


class Plant:
    """The time-domain loop of sliq.model with the duty detector, and hooks for the logic's tests.

    frequency_scale multiplies every band's frequency. From cycle pinned_from on, a pinned_share
    other than None holds the ring at (1 + pinned_share) N f_ref whatever vctrl does. From cycle
    fb_offset_from on, an fb_offset_s other than None puts every fb edge that far after the
    reference edge (negative before it).

    The calibration's detector: each loop's input moves gains_mv a code of its own word and is
    zero at nulls[word] (a fraction of a code allowed), with the sign that makes the loop step
    towards it. The sensor adds sensor_offsets_mv[(mode, swap)] to the pair pa, pb, which carries
    the input of the loop of its mode, turned over when swapped, and 0 with the sensor off. The
    write-clock pair carries the wck loop's input. Each pair's difference passes two RC sections
    of averager_tau_s each, stepped exactly over a reference period. det_sel picks the pair, chop
    turns it over at the comparator, and the comparator adds comparator_offset_mv and latches on
    dclk's rising edge what the averagers hold at that edge.
    """

    def __init__(self, params, frequency_scale=1.0, pinned_share=None, pinned_from=0, fb_offset_s=None,
                 fb_offset_from=0, nulls=None, gains_mv=None, sensor_offsets_mv=None, comparator_offset_mv=0.0,
                 averager_tau_s=AVERAGER_TAU_S):
        params.check_bands()
        self.params = params
        self.frequency_scale = _number(frequency_scale, "frequency_scale")
        self.pinned_share = None if pinned_share is None else _number(pinned_share, "pinned_share", positive=False)
        self.pinned_from = _cycle(pinned_from, "pinned_from")
        self.fb_offset_s = None if fb_offset_s is None else _number(fb_offset_s, "fb_offset_s", positive=False)
        self.fb_offset_from = _cycle(fb_offset_from, "fb_offset_from")
        if self.pinned_share is not None and not self.pinned_share > -1:
            raise ModelError(f"pinned_share {self.pinned_share:g} stops the ring")
        self.nulls = {word: 0.0 for word in trim.WORDS}
        for word, value in (nulls or {}).items():
            if word not in self.nulls:
                raise ModelError(f"no calibration word {word!r}")
            self.nulls[word] = _number(value, f"null of {word}", positive=False)
        self.gains_mv = dict(GAINS_MV)
        for name, value in (gains_mv or {}).items():
            if name not in self.gains_mv:
                raise ModelError(f"no calibration loop {name!r}")
            self.gains_mv[name] = _number(value, f"gain of {name}")
        self.sensor_offsets_mv = {(mode, swap): 0.0 for mode in SENSOR_LOOPS for swap in trim.ORDERS}
        for key, value in (sensor_offsets_mv or {}).items():
            if key not in self.sensor_offsets_mv:
                raise ModelError(f"the sensor has no setting {key!r} (mode, swap)")
            self.sensor_offsets_mv[key] = _number(value, f"sensor offset {key}", positive=False)
        self.comparator_offset_mv = _number(comparator_offset_mv, "comparator_offset_mv", positive=False)
        tau = float(averager_tau_s) if isinstance(averager_tau_s, (int, float)) else math.nan
        if not (math.isfinite(tau) and tau >= 0):
            raise ModelError(f"averager_tau_s {averager_tau_s!r} is not a time of 0 or more")
        self.sensor_pair = Averagers(tau)
        self.wck_pair = Averagers(tau)
        self.decisions = []

        self.engine = Engine(params)
        self.set_frequency_scale(self.frequency_scale)
        self.cycles = 0
        self.dout = 0
        self.dclk = 0

    def set_frequency_scale(self, scale):
        """Every band's frequency times scale from the next period on."""
        self.frequency_scale = _number(scale, "frequency_scale")
        self.tunings = {band: self.params.tuning(band, self.frequency_scale) for band in range(BANDS)}

    @property
    def vctrl(self):
        return self.engine.vctrl

    @property
    def vc1(self):
        """Voltage on the filter's C1."""
        return self.engine.vc1

    def frequency_hz(self, band=None):
        """Ring frequency at the present vctrl on band (the last band set when None)."""
        tuning = self.engine.tuning if band is None else self.tunings[band]
        if tuning is None:
            raise ModelError("no band has been set yet")
        return tuning.value(self.vctrl)

    def loop_input_mv(self, loop, code):
        """loop's input in the straight order at its word's code, in mV."""
        return -loop.straight_high_step * self.gains_mv[loop.name] * (code - self.nulls[loop.word])

    def sensor_mv(self, controls):
        """The sensor's output difference, pa minus pb, under controls."""
        if not controls.qs_en:
            return 0.0
        loop = SENSOR_LOOPS[controls.qs_mode]
        value = self.loop_input_mv(loop, getattr(controls, loop.word))
        return (-value if controls.qs_swap else value) + self.sensor_offsets_mv[(controls.qs_mode, controls.qs_swap)]

    def comparator_input_mv(self, controls):
        """What the comparator compares with zero: the selected pair's averaged difference, turned
        over by chop, plus the comparator's offset."""
        pair = self.sensor_pair if controls.det_sel else self.wck_pair
        return (-pair.value if controls.chop else pair.value) + self.comparator_offset_mv

    def cycle(self, controls):
        """Advances one reference period under controls: (fb edge times in it, dout after it)."""
        _check(controls)
        period = self.params.t_ref
        n = 8 + controls.ndiv
        tuning = self.tunings[controls.band]
        if self.pinned_share is not None and self.cycles >= self.pinned_from:
            tuning = Tuning.constant((1 + self.pinned_share) * n * self.params.f_ref)
        forced = None
        if self.fb_offset_s is not None and self.cycles >= self.fb_offset_from:
            forced = self.fb_offset_s % period
        self.engine.set(controls.en, controls.pump_en, controls.preset, tuning, n, forced)
        fb_times = self.engine.run(period)

        # the comparator latches what the averagers held at the edge; the new codes move them after
        sensor = self.sensor_mv(controls)
        wck = self.loop_input_mv(WCK_LOOP, controls.k)
        if self.sensor_pair.tau_s == 0:
            self.sensor_pair.advance(sensor, period)
            self.wck_pair.advance(wck, period)
        if controls.dclk and not self.dclk:
            value = self.comparator_input_mv(controls)
            self.dout = int(value > 0)
            self.decisions.append((self.cycles, value, self.dout))
        self.sensor_pair.advance(sensor, period)
        self.wck_pair.advance(wck, period)
        self.dclk = controls.dclk
        self.cycles += 1
        return fb_times, self.dout


def _cycle(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ModelError(f"{where} {value!r} is not a cycle number")
    return value


def _check(controls):
    ranges = {"en": (0, 1), "pump_en": (0, 1), "preset": (0, 1), "band": (0, BANDS - 1),
              "ndiv": (NDIV_CODES[0], NDIV_CODES[-1]), "qs_en": (0, 1), "qs_mode": (0, 3), "qs_swap": (0, 1),
              "det_sel": (0, 1), "chop": (0, 1), "dclk": (0, 1)}
    ranges |= {word: (loop.lowest, loop.highest) for word, loop in LOOPS_BY_WORD.items()}
    for name, (low, high) in ranges.items():
        value = getattr(controls, name)
        if not isinstance(value, int) or not low <= value <= high:
            raise ModelError(f"control {name} is {value!r}, not a whole number from {low} to {high}")


# Cold start

@dataclass(frozen=True)
class ColdStart:
    locked: bool
    lock_time_s: float      # CTRL.ENABLE write to LOCKED; inf when it never came
    band: int
    vctrl_at_lock: float
    retried: bool
    band_fail: bool
    cycles: int             # reference cycles from the write to the stop
    trim_time_s: float = math.nan   # CTRL.ENABLE write to TRIM_DONE, when the start ran to it
    trim_saturated: bool = False
    codes: tuple = ()


def cold_start(params, channel, cycle_limit=CYCLE_LIMIT, trimmed=False, **plant_hooks):
    """Logic and plant from reset: CHANNEL, then CTRL.ENABLE, then cycle by cycle to LOCKED, or on
    to TRIM_DONE when trimmed is set.

    A stop at BAND_FAIL or after cycle_limit reference cycles is a failed start.
    """
    _modulus(channel)
    plant = Plant(params, **plant_hooks)
    logic = Logic(params.t_ref)
    for address, data in ((Address.CHANNEL, channel), (Address.CTRL, ENABLE)):
        fb_times, dout = plant.cycle(logic.outputs)
        if logic.write(address, data):
            raise ModelError(f"the logic refused the write of {data} to 0x{address:02X}")
        logic.step(fb_times, dout)

    # cycles count from the clock edge that took CTRL.ENABLE
    acquired = retried = False
    cycles = 0
    lock = None
    while True:
        status = logic.read(Address.STATUS)
        state = (status >> 8) & 0xF
        retried |= acquired and state == State.PRESET
        acquired |= state == State.ACQUIRE
        if lock is None and status & LOCKED:
            lock = (cycles, plant.vctrl)
        finished = status & TRIM_DONE if trimmed else lock is not None
        if finished or status & BAND_FAIL or cycles >= cycle_limit:
            locked = lock is not None and bool(status & LOCKED)
            outputs = logic.outputs
            return ColdStart(locked=locked, lock_time_s=lock[0] * params.t_ref if locked else math.inf,
                             band=logic.read(Address.BAND) & 0xF, vctrl_at_lock=lock[1] if locked else math.nan,
                             retried=retried, band_fail=bool(status & BAND_FAIL), cycles=cycles,
                             trim_time_s=cycles * params.t_ref if trimmed and finished else math.nan,
                             trim_saturated=bool(status & TRIM_SAT),
                             codes=tuple((word, getattr(outputs, word)) for word in trim.WORDS))
        fb_times, dout = plant.cycle(logic.outputs)
        logic.step(fb_times, dout)
        cycles += 1

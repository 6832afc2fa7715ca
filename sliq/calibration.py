"""The calibration's comparator inputs from measured windows, and the replay of its five loops."""

import numpy as np

from . import trim
from .measure import MeasureError

# the sensor's ideal reading in each mode and its unit: mV a ps of the edge a loop moves, or mV a
# percent of duty for mode 3
SPACING_MODES = (0, 1, 2)
# A knob's three points may bend by this share of their half-span before the replay's
# piecewise-linear reading of them is no longer trusted.
BEND_LIMIT = 0.25
# The sensor's gain against the phase outputs' own crossings is fitted on two straight readings
# this far apart (about two picoseconds of spacing), and must lie within GAIN_LIMITS, which catch
# a sensor that reads the wrong edges or none. In the duty mode every edge of ph0 comes
# with one of ph180 (ph0 rises as ph180 falls), so the two latches' pulses fire together and the
# one's path delay moves with the other's timing. The trim bench of 2026-12-23 read 1.36 to 1.44
# in the duty mode at slow (seed 1) and 0.65 in mode 10 at fast (seed 8), where 0.7 to 1.3 had
# been assumed.
MIN_SPAN_MV = 8.0
GAIN_LIMITS = {mode: (0.5, 2.0) for mode in range(4)}


def vector(figures):
    """The figures a window gives, as one array: four spacings (deg), four phase duties (%),
    the averaged wck minus wckb (mV) and the ring period (ps)."""
    try:
        spacing = [float(value) for value in figures["spacing_deg"]]
        duty = [float(value) for value in figures["phase_duty_pct"]]
        found = np.array([*spacing, *duty, float(figures["difference_mv"]), float(figures["period_ps"])])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"a window's figures are incomplete: {error}") from error
    if len(spacing) != 4 or len(duty) != 4 or not np.all(np.isfinite(found)):
        raise MeasureError("a window needs four finite spacings and duties, a difference and a period")
    return found


def unpack(values):
    return {"spacing_deg": list(values[0:4]), "phase_duty_pct": list(values[4:8]),
            "difference_mv": float(values[8]), "period_ps": float(values[9])}


def ideal_mv(mode, figures, vdd):
    """avg(pa) - avg(pb) of a perfect sensor in mode 0 to 3 with its inputs straight, in mV."""
    spacing, duty = figures["spacing_deg"], figures["phase_duty_pct"]
    scale = 1e3 * vdd
    if mode == 0:
        return scale * (2 * (spacing[0] + spacing[1]) / 360 - 1)
    if mode == 1:
        return scale * (spacing[0] - spacing[1]) / 360
    if mode == 2:
        return scale * (2 * (spacing[1] + spacing[2]) / 360 - 1)
    if mode == 3:
        return scale * (duty[0] - duty[2]) / 100
    raise MeasureError(f"the sensor has no mode {mode!r}")


def sensor_gain(mode, period_ps, vdd):
    """The ideal reading's slope: mV a ps of the edge the loop moves (modes 0 to 2), or mV a
    percent of duty (mode 3)."""
    if mode in SPACING_MODES:
        return 2e3 * vdd / period_ps
    if mode == 3:
        return 1e3 * vdd / 100
    raise MeasureError(f"the sensor has no mode {mode!r}")


class Plant:
    """The chain of one mismatch seed as the replay sees it.

    base holds the figures at every code 0, knobs {word: {code: figures}} each knob's windows at
    two more codes with the others at 0. A figure at any codes is the base plus each knob's own
    change, read piecewise linear through its three points and along the outer segments beyond
    them: each knob moves its own edges (ph180's, the ring's crossings at 90 and 270, ph270's,
    ph180's falling edge, the write clock's falling edge), so the changes add.
    """

    def __init__(self, base, knobs, vdd):
        self.vdd = vdd
        self.base = vector(base)
        self.points = {}
        for word, windows in knobs.items():
            codes = sorted(windows)
            if len(codes) != 2 or not codes[0] < 0 < codes[1]:
                raise MeasureError(f"knob {word} needs one window below and one above code 0, got {codes}")
            self.points[word] = (np.array([codes[0], 0, codes[1]]),
                                 np.array([vector(windows[codes[0]]), self.base, vector(windows[codes[1]])]))

    def figures(self, codes):
        total = self.base.copy()
        for word, code in codes.items():
            if code == 0:
                continue
            if word not in self.points:
                raise MeasureError(f"no windows were measured for knob {word}")
            where, values = self.points[word]
            pair = 0 if code < 0 else 1
            slope = (values[pair + 1] - values[pair]) / (where[pair + 1] - where[pair])
            total += values[pair] + slope * (code - where[pair]) - self.base
        return unpack(total)

    def loop_input_mv(self, loop, codes):
        """What loop's comparator input moves with, straight order, sensor or detector ideal."""
        figures = self.figures(codes)
        if loop.mode is None:
            return figures["difference_mv"]
        return ideal_mv(loop.mode, figures, self.vdd)

    def bend(self, loop):
        """How far the middle of loop's own three points sits off the line through its outer two,
        as a share of their half-span."""
        where, _ = self.points[loop.word]
        low, middle, high = (self.loop_input_mv(loop, {loop.word: int(code)}) for code in where)
        half = (high - low) / 2
        if half == 0:
            raise MeasureError(f"knob {loop.word} does not move loop {loop.name}'s input")
        return abs(middle - (low + high) / 2) / abs(half)

    def step(self, loop, code):
        """loop's input change a code of its own knob at code, in mV."""
        return self.loop_input_mv(loop, {loop.word: code + 1}) - self.loop_input_mv(loop, {loop.word: code})

    def check(self):
        """Every loop's knob is near linear between its points and moves the input the way the
        loop steps: a high decision's step must lower the input."""
        for loop in trim.LOOPS:
            bend = self.bend(loop)
            if bend > BEND_LIMIT:
                raise MeasureError(f"loop {loop.name}: the input bends {bend:.2f} of its half-span between "
                                   f"the three codes, past {BEND_LIMIT}")
            where, _ = self.points[loop.word]
            for low, high in zip(where[:-1], where[1:]):
                change = self.loop_input_mv(loop, {loop.word: int(high)}) - self.loop_input_mv(loop, {loop.word: int(low)})
                if change * loop.straight_high_step >= 0:
                    raise MeasureError(f"loop {loop.name}: the input moves the wrong way between codes {low} "
                                       f"and {high}, so the loop would run away")


def sensor_errors(readings, vdd):
    """({(mode, swap): offset in mV}, {mode: gain}) from [(mode, swap, real_mv, figures)] of the
    windows.

    The sensor reads G times the ideal reading of the phase outputs' vdd/2 crossings, plus an
    offset of each setting: straight, real = G * ideal + e0; swapped, real = -G * ideal + e1. Each
    mode must be read straight at two codes whose ideal readings lie at least MIN_SPAN_MV apart,
    which give G and e0, and swapped at least once, which gives e1. G must lie within the mode's GAIN_LIMITS.
    """
    found = {}
    for mode, swap, real, figures in readings:
        found.setdefault((mode, swap), []).append((ideal_mv(mode, figures, vdd), real))
    missing = [(mode, swap) for mode in range(4) for swap in (0, 1) if (mode, swap) not in found]
    if missing:
        raise MeasureError(f"the sensor was not read in settings {missing}")
    errors, gains = {}, {}
    for mode in range(4):
        straight = np.array(found[(mode, 0)])
        if straight.shape[0] < 2 or np.ptp(straight[:, 0]) < MIN_SPAN_MV:
            raise MeasureError(f"mode {mode} needs two straight readings {MIN_SPAN_MV} mV apart in the ideal")
        gain, offset = np.polyfit(straight[:, 0], straight[:, 1], 1)
        low, high = GAIN_LIMITS[mode]
        if not low <= gain <= high:
            raise MeasureError(f"the sensor's gain in mode {mode} is {gain:.3f}, outside ({low}, {high})")
        gains[mode] = float(gain)
        errors[(mode, 0)] = float(offset)
        errors[(mode, 1)] = float(np.mean([real + gain * ideal for ideal, real in found[(mode, 1)]]))
    return errors, gains


class Replay:
    """The five loops on one seed's plant, sensor errors and comparator thresholds.

    thresholds is {(sel, chop, state): mV}: sel 1 reads pa against pb, 0 wck against wckb; state is
    the output latch's state before the decision, which starts low.
    """

    def __init__(self, plant, errors, thresholds, gains=None):
        self.plant, self.errors, self.thresholds = plant, errors, thresholds
        self.gains = gains or {mode: 1.0 for mode in range(4)}
        self.state = 0
        self.margins = []

    def comparator_input_mv(self, loop, codes, order):
        """(sel, chop, the averaged difference at the comparator's selected pair) in mV."""
        value = self.plant.loop_input_mv(loop, codes)
        if loop.mode is None:
            return 0, order, value
        value *= self.gains[loop.mode]
        return 1, 0, (-value if order else value) + self.errors[(loop.mode, order)]

    def margin_mv(self, loop, codes, order, state):
        """Input past the threshold, in mV; positive gives a high decision."""
        sel, chop, value = self.comparator_input_mv(loop, codes, order)
        past = value - self.thresholds[(sel, chop, state)]
        return -past if chop else past

    def decide(self, loop, codes, order):
        margin = self.margin_mv(loop, codes, order, self.state)
        self.margins.append((loop.name, order, dict(codes), self.state, margin))
        self.state = int(margin > 0)
        return self.state

    def run(self):
        return trim.calibrate(self.decide)

    def sensor_error(self, loop):
        """The spacing (ps) or duty (%) the sensor's two-order midpoint nulls against the phase
        outputs' own, from its errors in the two settings."""
        if loop.mode is None:
            raise MeasureError("the write-clock loop does not read the sensor")
        offset = (self.errors[(loop.mode, 1)] - self.errors[(loop.mode, 0)]) / 2 / self.gains[loop.mode]
        return offset / sensor_gain(loop.mode, self.plant.base[9], self.plant.vdd)

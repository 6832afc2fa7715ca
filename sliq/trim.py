"""Register-level model of the calibration's trim loops, one step a comparator clock (fref/16).

Each loop steps its code one count a comparator decision until the decision reverses, first with
its input in the straight order and then exchanged, and keeps the code midway between the two
reversals, so the comparator's offset (and, for the sensor's loops, the sensor's own mismatch)
cancels. Stepper is one loop and Calibrator the five in order, one decision a call. calibrate()
and the logic model (sliq.logic) both drive Calibrator, and the SystemVerilog trim logic must
make the same moves on the same decisions.
"""

from dataclasses import dataclass

LOWEST = -15
HIGHEST = 15
ORDERS = (0, 1)
REFERENCE_NS = 4.0
FRAME_CYCLES = 16
COMPARATOR_PERIOD_NS = FRAME_CYCLES * REFERENCE_NS
# The averagers need this long after a code or selector change before a decision reads them.
SETTLE_NS = 32.0
# dout passes two synchroniser flops, so a decision moves the codes and the selector three
# reference cycles after its comparator edge. A start moves them as a decision would, so every
# comparator edge comes 52 ns after the change before it.
ACT_CYCLES = 3
ACT_NS = ACT_CYCLES * REFERENCE_NS
FIRST_EDGE_NS = COMPARATOR_PERIOD_NS - ACT_NS

# A high decision with the inputs straight means the averaged wck sits above wckb, so the write
# clock's duty is high and the 0-to-90 spacing short. A higher code takes load off stages 1 and 2
# (qa = 15 + c) and shortens that spacing further, so the loop steps down. With the inputs
# swapped the same decision means the opposite.
STRAIGHT_HIGH_STEP = -1


@dataclass(frozen=True)
class Loop:
    """One calibration loop: the word it drives, its range, and how its input is read.

    mode is the quad_sensor's mode (0 to 3) for the loops read through the sensor, whose second
    order exchanges the sensor's inputs (swap); None for the write-clock loop, read on wck against
    wckb, whose second order swaps the comparator's inputs (chop). straight_high_step is the code
    step after a high decision in the first order.
    """
    name: str
    word: str
    lowest: int
    highest: int
    straight_high_step: int
    mode: object

    @property
    def exchange(self):
        return "chop" if self.mode is None else "swap"


# The plan's order. A high decision means avg(pa) above avg(pb) (or wck above wckb):
#   delay180  ph180 late against half a period after ph0, so its delay trim steps down
#   ring      0-to-90 longer than 90-to-180, so the ring trim shortens 0-to-90 (steps up)
#   delay270  ph270 late against half a period after ph90, so its delay trim steps down
#   duty180   ph0's duty above ph180's, so ph180's duty trim steps up
#   wck       wck's duty above wckb's, so the write clock's duty trim steps down
LOOPS = (
    Loop("delay180", "t180", -32, 31, -1, 0),
    Loop("ring", "c", LOWEST, HIGHEST, -STRAIGHT_HIGH_STEP, 1),
    Loop("delay270", "t270", -32, 31, -1, 2),
    Loop("duty180", "u180", -32, 31, 1, 3),
    Loop("wck", "k", -16, 15, -1, None),
)
WORDS = tuple(loop.word for loop in LOOPS)


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    code: int
    saturated: bool
    # twice the code at which each order settled: the sum of the two codes around its reversal,
    # or twice the end code where that order saturated
    settled_twice: tuple
    # (chop, code, decision) of every comparator cycle, in order
    trace: tuple

    @property
    def settled(self):
        return tuple(value / 2 for value in self.settled_twice)

    @property
    def cycles(self):
        return len(self.trace)


def qa_qb(code):
    """The two 5-bit trim words for code c: qa = 15 + c, qb = 15 - c."""
    check_code(code)
    return 15 + code, 15 - code


def check_code(code, lowest=LOWEST, highest=HIGHEST):
    if isinstance(code, bool) or not isinstance(code, int) or not lowest <= code <= highest:
        raise TrimError(f"trim code {code!r} is not a whole number from {lowest} to {highest}")


def _decision(value, code, chop):
    # Only a clean bit is taken: a float, None or a level would hide a measurement that failed.
    if isinstance(value, bool):
        return int(value)
    if type(value) is int and value in (0, 1):
        return value
    raise TrimError(f"decision {value!r} at code {code}, chop {chop} is not 0 or 1")


class Stepper:
    """The trim loop one comparator decision at a time, as the logic makes it.

    code and chop are what the next decision is taken at. Each order starts where the last one
    stopped, the first one at start. An order ends at the first decision that reverses the
    previous step, or at an end code whose decision asks to go further, which sets saturated.
    The final code is (sum of the two settled sums + 2) // 4, the midpoint rounded half up,
    which the logic forms with one add and a shift.
    """

    def __init__(self, start=0, lowest=LOWEST, highest=HIGHEST, straight_high_step=STRAIGHT_HIGH_STEP):
        check_code(start, lowest, highest)
        if straight_high_step not in (-1, 1):
            raise TrimError(f"a step of {straight_high_step!r} after a high decision is not one code")
        self.lowest, self.highest, self.straight_high_step = lowest, highest, straight_high_step
        self.code = start
        self.chop = ORDERS[0]
        self.previous = None
        self.settled_twice = []
        self.saturated = False
        self.trace = []
        self.final = None

    @property
    def done(self):
        return self.final is not None

    def decide(self, value):
        """Takes one latched comparator decision at (code, chop) and moves the loop on."""
        if self.done:
            raise TrimError("the trim loop has already finished")
        code, chop = self.code, self.chop
        decision = _decision(value, code, chop)
        self.trace.append((chop, code, decision))

        step = self.straight_high_step if decision else -self.straight_high_step
        if chop:
            step = -step
        if self.previous is not None and step != self.previous:
            self._settle(2 * code - self.previous)
        elif not self.lowest <= code + step <= self.highest:
            self.saturated = True
            self._settle(2 * code)
        else:
            self.code = code + step
            self.previous = step

    def _settle(self, twice):
        self.settled_twice.append(twice)
        self.previous = None
        if len(self.settled_twice) < len(ORDERS):
            self.chop = ORDERS[len(self.settled_twice)]
            return
        self.final = (sum(self.settled_twice) + 2) // 4
        self.code = self.final

    def result(self):
        if not self.done:
            raise TrimError("the trim loop has not finished")
        return Result(code=self.final, saturated=self.saturated,
                      settled_twice=tuple(self.settled_twice), trace=tuple(self.trace))


def run(decide, start=0):
    """Runs the trim loop on decide(code, chop) -> 0 or 1, the latched comparator output."""
    stepper = Stepper(start)
    while not stepper.done:
        stepper.decide(decide(stepper.code, stepper.chop))
    return stepper.result()


@dataclass(frozen=True)
class Selector:
    """The sensor and comparator settings that one loop reads its input with, in one order."""
    qs_en: int
    qs_mode: int
    qs_swap: int
    det_sel: int
    chop: int


IDLE = Selector(qs_en=0, qs_mode=0, qs_swap=0, det_sel=0, chop=0)


def selector(loop, order):
    """The settings of loop in order 0 (straight) or 1 (exchanged)."""
    if order not in ORDERS:
        raise TrimError(f"order {order!r} is neither 0 nor 1")
    if loop.mode is None:
        return Selector(qs_en=0, qs_mode=0, qs_swap=0, det_sel=0, chop=order)
    return Selector(qs_en=1, qs_mode=loop.mode, qs_swap=order, det_sel=1, chop=0)


def check_codes(codes):
    """Every word's code within its loop's range; returns a full {word: code} dictionary."""
    unknown = set(codes) - set(WORDS)
    if unknown:
        raise TrimError(f"no calibration word {sorted(unknown)[0]!r}")
    found = {word: 0 for word in WORDS} | dict(codes)
    for loop in LOOPS:
        check_code(found[loop.word], loop.lowest, loop.highest)
    return found


class Calibrator:
    """The calibration's loops one comparator decision at a time, as the logic runs them.

    All five run in order, or only the loop numbered only (a rerun). Every loop starts from its
    word's code in codes, which a full calibration takes as 0 everywhere, and the words of the
    loops that do not run keep their codes. codes always holds what the logic drives: the running
    loop's word at the code of the next decision, the loops before at their results.
    """

    def __init__(self, codes=None, only=None):
        self.codes = check_codes(codes or {})
        if only is None:
            self.order_of_loops = tuple(range(len(LOOPS)))
        elif isinstance(only, bool) or only not in range(len(LOOPS)):
            raise TrimError(f"loop {only!r} is not a loop number from 0 to {len(LOOPS) - 1}")
        else:
            self.order_of_loops = (only,)
        self.position = 0
        self.results = {}
        self.stepper = None
        self.last_decision = None
        self._begin()

    def _begin(self):
        loop = self.loop
        self.stepper = Stepper(self.codes[loop.word], loop.lowest, loop.highest, loop.straight_high_step)

    @property
    def done(self):
        return self.position == len(self.order_of_loops)

    @property
    def index(self):
        """Number of the running loop, or of the last one once done."""
        return self.order_of_loops[min(self.position, len(self.order_of_loops) - 1)]

    @property
    def loop(self):
        return LOOPS[self.index]

    @property
    def order(self):
        return self.stepper.chop

    @property
    def selector(self):
        return IDLE if self.done else selector(self.loop, self.order)

    def decide(self, value):
        """Takes one latched decision of the running loop. Returns that loop's Result when the
        decision finished it, else None."""
        if self.done:
            raise TrimError("the calibration has already finished")
        loop = self.loop
        self.stepper.decide(value)
        self.last_decision = self.stepper.trace[-1][2]
        self.codes[loop.word] = self.stepper.code
        if not self.stepper.done:
            return None
        result = self.stepper.result()
        self.results[loop.name] = result
        self.position += 1
        if not self.done:
            self._begin()
        return result

    @property
    def saturated(self):
        return {name: result.saturated for name, result in self.results.items()}


def edge_time_ns(edge):
    """Time of comparator edge number edge from the start of a calibration."""
    return FIRST_EDGE_NS + edge * COMPARATOR_PERIOD_NS


@dataclass(frozen=True)
class Decision:
    """One comparator decision of the calibration, at the comparator edge numbered edge."""
    edge: int
    loop: str
    word: str
    order: int
    codes: tuple
    decision: int

    @property
    def code(self):
        return dict(self.codes)[self.word]

    @property
    def time_ns(self):
        return edge_time_ns(self.edge)


@dataclass(frozen=True)
class Calibration:
    """The loops' results in order, every decision, the final codes and the times in ns at which
    the codes or the selector changed."""
    results: tuple
    decisions: tuple
    codes: dict
    changes: tuple

    @property
    def saturated(self):
        return {loop.name: result.saturated for loop, result in zip(LOOPS, self.results)}

    @property
    def edges(self):
        return self.decisions[-1].edge + 1 if self.decisions else 0

    @property
    def time_ns(self):
        """Start to the last change, which the last decision makes."""
        return self.changes[-1] if self.decisions else 0.0

    def settle_ok(self):
        """Every decision comes at least SETTLE_NS after the last change before it."""
        for decision in self.decisions:
            time = decision.time_ns
            before = [change for change in self.changes if change <= time]
            if before and time - max(before) < SETTLE_NS:
                return False
        return True


def calibrate(decide, start=None):
    """Runs the five loops in order on decide(loop, codes, order) -> 0 or 1.

    codes holds every word's code at the decision (the loops before at their results, the ones
    after at their start codes, 0 unless start gives one) and order is 0 straight, 1 exchanged.
    The codes and the selector change at the start and ACT_NS after every decision that moves
    them, and the comparator edges follow every FRAME_CYCLES reference cycles, the first
    FIRST_EDGE_NS after the start, as the logic runs them.
    """
    calibrator = Calibrator(start)
    decisions, changes = [], [0.0]
    edge = 0
    while not calibrator.done:
        loop, order, codes = calibrator.loop, calibrator.order, dict(calibrator.codes)
        calibrator.decide(decide(loop, dict(codes), order))
        decisions.append(Decision(edge, loop.name, loop.word, order, tuple(sorted(codes.items())),
                                  calibrator.last_decision))
        if calibrator.done or calibrator.codes != codes or calibrator.selector != selector(loop, order):
            changes.append(edge_time_ns(edge) + ACT_NS)
        edge += 1
    results = tuple(calibrator.results[loop.name] for loop in LOOPS)
    return Calibration(results=results, decisions=tuple(decisions), codes=dict(calibrator.codes),
                       changes=tuple(changes))

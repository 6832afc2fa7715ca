"""Register-level model of the calibration's trim loops, one step a comparator clock (fref/16).

Each loop steps its code one count a comparator decision until the decision reverses, first with
its input in the straight order and then exchanged, and keeps the code midway between the two
reversals, so the comparator's offset (and, for the sensor's loops, the sensor's own mismatch)
cancels. Stepper makes one decision a call; run(), calibrate() and the logic model (sliq.logic)
drive it, and the SystemVerilog trim logic must make the same moves on the same decisions.
"""

from dataclasses import dataclass

LOWEST = -15
HIGHEST = 15
ORDERS = (0, 1)
COMPARATOR_PERIOD_NS = 64.0
# The averagers need this long after a code or selector change before a decision reads them.
SETTLE_NS = 32.0
# A decision is synchronised and acted on one reference cycle after its comparator edge.
ACT_NS = 4.0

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


@dataclass(frozen=True)
class Calibration:
    """The five loops' results in order, every decision, and the final codes."""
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
        return self.edges * COMPARATOR_PERIOD_NS

    def settle_ok(self):
        """Every decision comes at least SETTLE_NS after the last change of a code, the selector or
        the exchange before it (changes are times in ns, decisions at their edges)."""
        for decision in self.decisions:
            time = decision.edge * COMPARATOR_PERIOD_NS
            before = [change for change in self.changes if change <= time]
            if before and time - max(before) < SETTLE_NS:
                return False
        return True


def calibrate(decide, start=None):
    """Runs the five loops in order on decide(loop, codes, order) -> 0 or 1.

    codes holds every word's code at the decision (the loops before at their results, the ones
    after at mid-code) and order is 0 straight, 1 exchanged. Codes and the selector change one
    reference cycle after a comparator edge's decision, so the next decision reads the averagers
    60 ns later, and the first edge after a loop starts decides nothing: the logic gives the
    selector and the code a whole period before the first decision of a loop.
    """
    codes = {word: 0 for word in WORDS} | dict(start or {})
    results, decisions, changes = [], [], []
    edge = 0
    for loop in LOOPS:
        stepper = Stepper(codes[loop.word], loop.lowest, loop.highest, loop.straight_high_step)
        changes.append(edge * COMPARATOR_PERIOD_NS + ACT_NS)
        edge += 1
        while not stepper.done:
            codes[loop.word] = stepper.code
            order = stepper.chop
            value = decide(loop, dict(codes), order)
            stepper.decide(value)
            decisions.append(Decision(edge, loop.name, loop.word, order, tuple(sorted(codes.items())),
                                       stepper.trace[-1][2]))
            if stepper.done or stepper.code != codes[loop.word] or stepper.chop != order:
                changes.append(edge * COMPARATOR_PERIOD_NS + ACT_NS)
            edge += 1
        result = stepper.result()
        codes[loop.word] = result.code
        results.append(result)
    return Calibration(results=tuple(results), decisions=tuple(decisions), codes=dict(codes),
                       changes=tuple(changes))

"""Register-level model of the quadrature trim loop, one step a comparator clock (fref/16).

The loop steps the code c one count a comparator decision until the decision reverses, first
with the comparator inputs straight (chop low) and then swapped, and keeps the code midway
between the two reversals, so the comparator's own offset cancels. Stepper makes one decision
a call; run() and the logic model (sliq.logic) both drive it, and the SystemVerilog trim logic
must make the same moves on the same decisions.
"""

from dataclasses import dataclass

LOWEST = -15
HIGHEST = 15
ORDERS = (0, 1)

# A high decision with the inputs straight means the averaged wck sits above wckb, so the write
# clock's duty is high and the 0-to-90 spacing short. A higher code takes load off stages 1 and 2
# (qa = 15 + c) and shortens that spacing further, so the loop steps down. With the inputs
# swapped the same decision means the opposite.
STRAIGHT_HIGH_STEP = -1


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


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not LOWEST <= code <= HIGHEST:
        raise TrimError(f"trim code {code!r} is not a whole number from {LOWEST} to {HIGHEST}")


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

    def __init__(self, start=0):
        check_code(start)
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

        step = STRAIGHT_HIGH_STEP if decision else -STRAIGHT_HIGH_STEP
        if chop:
            step = -step
        if self.previous is not None and step != self.previous:
            self._settle(2 * code - self.previous)
        elif not LOWEST <= code + step <= HIGHEST:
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

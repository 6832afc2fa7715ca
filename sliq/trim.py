"""Register-level model of the quadrature trim loop, one step a comparator clock (fref/16).

The loop steps the code c one count a comparator decision until the decision reverses, first
with the comparator inputs straight (chop low) and then swapped, and keeps the code midway
between the two reversals, so the comparator's own offset cancels. The SystemVerilog trim
logic must make the same moves as run() on the same decisions.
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


def run(decide, start=0):
    """Runs the trim loop on decide(code, chop) -> 0 or 1, the latched comparator output.

    Each order starts where the last one stopped, the first one at start. An order ends at the
    first decision that reverses the previous step, or at an end code whose decision asks to go
    further, which sets saturated. The final code is (sum of the two settled sums + 2) // 4,
    the midpoint rounded half up, which the logic forms with one add and a shift.
    """
    check_code(start)
    code, settled, trace, saturated = start, [], [], False
    for chop in ORDERS:
        previous = None
        while True:
            decision = _decision(decide(code, chop), code, chop)
            trace.append((chop, code, decision))
            step = STRAIGHT_HIGH_STEP if decision else -STRAIGHT_HIGH_STEP
            if chop:
                step = -step
            if previous is not None and step != previous:
                settled.append(2 * code - previous)
                break
            if not LOWEST <= code + step <= HIGHEST:
                settled.append(2 * code)
                saturated = True
                break
            code += step
            previous = step
    final = (settled[0] + settled[1] + 2) // 4
    return Result(code=final, saturated=saturated, settled_twice=tuple(settled), trace=tuple(trace))

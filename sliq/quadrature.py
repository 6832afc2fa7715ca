"""Quadrature and write-clock figures from simulated waveforms: spacings, duties, averaged difference."""

import numpy as np

from .measure import MeasureError, as_trace, crossings, cycle_duties, duty


def window_mean(t, v, start, stop):
    """Mean of v over exactly [start, stop], integrating the piecewise-linear waveform.

    The ends are interpolated, so a window of whole periods gives the period average whatever the
    sample spacing. The RC averagers of the duty detector settle to this value, being linear.
    """
    t, v = as_trace(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is not inside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.trapezoid(values, times) / (stop - start))


def periods(t, reference, level, start, count):
    """The first count + 1 rising edges of reference after start: count whole periods."""
    edges = crossings(t, reference, level)
    edges = edges[edges >= start]
    if edges.size < count + 1:
        raise MeasureError(f"{max(edges.size - 1, 0)} whole periods after {start:.4g} s, {count} needed")
    return edges[:count + 1]


def spacings_deg(t, phases, level, start, count):
    """Rising-edge spacing of each phase to the next, 0 to 90, 90 to 180, 180 to 270 and 270 to 360,
    in degrees of the period, averaged over count periods of the first phase from its first rising
    edge after start.

    phases holds the four waveforms in phase order. Each spacing runs from a rising edge of one
    phase to the first rising edge of the next after it, so the four add up to 360.
    """
    if len(phases) != 4:
        raise MeasureError("four phase outputs are needed")
    first = periods(t, phases[0], level, start, count)
    edges = [crossings(t, phase, level) for phase in phases]
    found = np.zeros(4)
    for begin, end in zip(first[:-1], first[1:]):
        chain = [begin]
        for index in (1, 2, 3):
            later = edges[index][edges[index] > chain[-1]]
            if later.size == 0 or later[0] >= end:
                raise MeasureError(f"phase {index} has no rising edge in its place in the period from {begin:.4g} s")
            chain.append(later[0])
        chain.append(end)
        found += 360.0 * np.diff(chain) / (end - begin)
    return found / count


def phase_duties_pct(t, phases, level, start, count):
    """Duty of each phase output over count whole periods from its own first rising edge after start,
    in percent."""
    found = []
    for phase in phases:
        edges = periods(t, phase, level, start, count)
        found.append(100.0 * duty(t, phase, level, edges[0], edges[-1]))
    return found


def cycle_duties_pct(t, clock, level, start, count):
    """Duty of each of count whole cycles of a clock from its first rising edge after start, in
    percent, in time order."""
    edges = periods(t, clock, level, start, count)
    return 100.0 * cycle_duties(t, clock, level, edges[0], edges[-1])


def worst_from(values, centre):
    """The value farthest from centre, with its sign kept (the first of equals)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values - centre))])


def window_figures(t, phases, level, start, stop):
    """Rising-edge spacings (deg), duties (%) and the period (s) of the four phase outputs from the
    edges in exactly two periods after start, a time that need not sit on an edge.

    The period is the mean spacing of successive rising edges of every phase in [start, stop].
    Every edge of a quadrature clock sits near a multiple of a quarter period from the others, so
    the window opens an eighth of a period before the first edge that comes at least that late
    after start, and a boundary never falls near an edge: every phase then has exactly two rising
    and two falling edges in it, and the alternation of the phase loads from period to period
    averages out. Each edge's place in the period is taken from ph0's first rising edge. Returns
    the figures and the window's (begin, end).
    """
    if len(phases) != 4:
        raise MeasureError("four phase outputs are needed")
    rising = [crossings(t, phase, level) for phase in phases]
    falling = [crossings(t, phase, level, rising=False) for phase in phases]
    steps = [np.diff(edges[(edges >= start) & (edges <= stop)]) for edges in rising]
    if any(step.size < 1 for step in steps):
        raise MeasureError(f"a phase has no whole period in {start:.4g} to {stop:.4g} s")
    period = float(np.mean(np.concatenate(steps)))
    later = [edges[edges >= start + period / 8] for edges in (*rising, *falling)]
    if any(edges.size == 0 for edges in later):
        raise MeasureError(f"a phase has no edge in {start:.4g} to {stop:.4g} s")
    begin = min(float(edges[0]) for edges in later) - period / 8
    end = begin + 2 * period
    if end > stop:
        raise MeasureError(f"two periods from {begin:.4g} s run past the window's end at {stop:.4g} s")

    def inside(edges):
        found = edges[(edges >= begin) & (edges < end)]
        if found.size != 2:
            raise MeasureError(f"{found.size} edges of a phase in two periods from {begin:.4g} s")
        return found

    reference = inside(rising[0])[0]

    def place(edges):
        return float(np.mean((inside(edges) - reference + period / 8) % period - period / 8))

    rise = [place(edges) for edges in rising]
    fall = [place(edges) for edges in falling]
    marks = [*rise, rise[0] + period]
    spacing = [360.0 * (later - earlier) / period for earlier, later in zip(marks[:-1], marks[1:])]
    duty = [100.0 * ((down - up) % period) / period for up, down in zip(rise, fall)]
    return {"spacing_deg": spacing, "phase_duty_pct": duty, "period_s": period}, (begin, end)

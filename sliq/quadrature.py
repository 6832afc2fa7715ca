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

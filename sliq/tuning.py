"""Ring tuning figures: tap order, tap spacing, relative gain, lock points and trim shift."""

import numpy as np

from .measure import MeasureError, as_trace, crossings


def tap_order_ok(t, taps, level, start, stop, tolerance=22.5):
    """True when, in every whole period inside [start, stop], the taps rise in list order.

    taps holds the waveforms of the eight taps in phase order (0, 45, ... 315 degrees).
    Each tap must rise within tolerance degrees of its own 45-degree slot after the first.
    """
    if len(taps) < 2:
        raise MeasureError("two taps or more are needed")
    edges = [crossings(t, v, level) for v in taps]
    first = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
    if first.size < 2:
        raise MeasureError("fewer than two rising edges of the first tap in the window")
    slot = 360.0 / len(taps)
    for begin, end in zip(first[:-1], first[1:]):
        period = end - begin
        for index, tap in enumerate(edges[1:], start=1):
            inside = tap[(tap > begin) & (tap < end)]
            if inside.size != 1:
                return False
            phase = (inside[0] - begin) / period * 360.0
            if abs(phase - index * slot) > tolerance:
                return False
    return True


def spacing_deg(t, early, late, level, start, stop):
    """Mean delay from each rising edge of early to the next rising edge of late, in degrees of its period."""
    first = crossings(t, early, level)
    first = first[(first >= start) & (first <= stop)]
    second = crossings(t, late, level)
    if first.size < 2:
        raise MeasureError("fewer than two rising edges of the early tap in the window")
    phases = []
    for begin, end in zip(first[:-1], first[1:]):
        inside = second[(second >= begin) & (second < end)]
        if inside.size != 1:
            raise MeasureError("a period of the early tap without exactly one edge of the late tap")
        phases.append((inside[0] - begin) / (end - begin))
    return 360.0 * float(np.mean(phases))


def _curve(vctrl, frequency):
    v, f = as_trace(vctrl, frequency)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must be positive and rise with vctrl")
    return v, f


def relative_gain(vctrl, frequency, at):
    """(df/dvctrl)/f at vctrl = at, from the two staircase points either side, per volt."""
    v, f = _curve(vctrl, frequency)
    if not v[0] < at < v[-1]:
        raise MeasureError(f"vctrl {at} is not inside the curve")
    below = np.flatnonzero(v < at)[-1]
    above = np.flatnonzero(v > at)[0]
    slope = (f[above] - f[below]) / (v[above] - v[below])
    return float(slope / np.interp(at, v, f))


def vctrl_at(vctrl, frequency, target):
    """vctrl at which the curve reaches target, linear between points and beyond the ends."""
    v, f = _curve(vctrl, frequency)
    if target <= f[0]:
        pair = 0
    elif target >= f[-1]:
        pair = v.size - 2
    else:
        pair = int(np.flatnonzero(f <= target)[-1])
    slope = (v[pair + 1] - v[pair]) / (f[pair + 1] - f[pair])
    return float(v[pair] + (target - f[pair]) * slope)


def lock_point(curves, target, middle):
    """(band, vctrl) for a target frequency: the band whose curve puts it nearest to vctrl = middle.

    curves maps band code to (vctrl points, frequencies). The vctrl is interpolated on that
    band's curve and may lie outside the curve when no band reaches the target.
    """
    if not curves:
        raise MeasureError("no tuning curves")
    best = None
    for band in sorted(curves):
        v = vctrl_at(*curves[band], target)
        if best is None or abs(v - middle) < abs(best[1] - middle):
            best = (band, v)
    return best


def trim_shift_pct(codes, frequencies):
    """Largest frequency shift per trim code between any two of the runs, in percent."""
    c = np.asarray(codes, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    if c.ndim != 1 or c.shape != f.shape or c.size < 2:
        raise MeasureError("two trim codes or more are needed, each with its frequency")
    if not (np.all(np.isfinite(f)) and np.all(f > 0)) or len(set(c.tolist())) != c.size:
        raise MeasureError("frequencies must be positive and the codes distinct")
    worst = 0.0
    for i in range(c.size):
        for j in range(i + 1, c.size):
            shift = abs(f[j] - f[i]) / min(f[i], f[j]) / abs(c[j] - c[i])
            worst = max(worst, shift)
    return 100.0 * worst


def code_edges(t, reference, output, level, windows, pulses=2):
    """Rise delay, high time and period of output in each code's window, averaged over whole pulses.

    In each (start, stop) window the last pulses whole high pulses of output are taken. The
    rise delay runs from the reference's last rising edge before each rising edge of output,
    and the period is the reference's mean period over the same number of its own periods,
    counted from the edge before the first pulse. Returns three arrays, one value a window.
    """
    references = crossings(t, reference, level, True)
    rises = crossings(t, output, level, True)
    falls = crossings(t, output, level, False)
    delay, high, period = [], [], []
    for start, stop in windows:
        inside = rises[(rises >= start) & (rises < stop)]
        whole = [(rise, falls[falls > rise][0]) for rise in inside
                 if np.any(falls > rise) and falls[falls > rise][0] < stop]
        if len(whole) < pulses:
            raise MeasureError(f"{len(whole)} whole pulses of the output in the window from {start:.4g} s, "
                               f"{pulses} needed")
        whole = whole[-pulses:]
        before = np.flatnonzero(references < whole[0][0])
        if before.size == 0 or before[-1] + pulses >= references.size:
            raise MeasureError(f"the reference has no {pulses} whole periods around the window from {start:.4g} s")
        first = before[-1]
        delay.append(np.mean([rise - references[references < rise][-1] for rise, _ in whole]))
        high.append(np.mean([fall - rise for rise, fall in whole]))
        period.append((references[first + pulses] - references[first]) / pulses)
    return np.array(delay), np.array(high), np.array(period)


def trim_curve(codes, values):
    """Step and range figures of a trim swept over rising codes that include 0 and its ends.

    Steps are taken between neighbouring codes one apart (every code, or the pairs around each
    bit's carry). Returns (smallest step, largest step, value at the lowest code less value at 0,
    value at the highest code less value at 0, True when every step rises).
    """
    c = np.asarray(codes, dtype=float)
    v = np.asarray(values, dtype=float)
    if c.ndim != 1 or c.shape != v.shape or c.size < 2:
        raise MeasureError("two codes or more are needed, each with its value")
    if not np.all(np.isfinite(v)) or np.any(np.diff(c) <= 0) or 0 not in c:
        raise MeasureError("codes must rise and include 0, and every value finite")
    pairs = np.flatnonzero(np.diff(c) == 1)
    if pairs.size == 0:
        raise MeasureError("no two codes one apart")
    steps = v[pairs + 1] - v[pairs]
    zero = v[np.flatnonzero(c == 0)[0]]
    return float(steps.min()), float(steps.max()), float(v[0] - zero), float(v[-1] - zero), bool(np.all(steps > 0))


def worst_shift(codes, values):
    """Largest change of values between neighbouring codes, per code, either sign."""
    c = np.asarray(codes, dtype=float)
    v = np.asarray(values, dtype=float)
    if c.ndim != 1 or c.shape != v.shape or c.size < 2:
        raise MeasureError("two codes or more are needed, each with its value")
    if not np.all(np.isfinite(v)) or np.any(np.diff(c) == 0):
        raise MeasureError("codes must be distinct and every value finite")
    return float(np.max(np.abs(np.diff(v) / np.diff(c))))

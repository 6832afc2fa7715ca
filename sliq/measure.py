"""Measurements on simulated waveforms: edges, frequency, duty, phase error, lock and band overlap."""

import numpy as np


class MeasureError(ValueError):
    pass


def as_trace(t, v):
    """A waveform as float vectors, checked: equal lengths, finite values, time rising strictly."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a NaN or an infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated between samples."""
    t, v = as_trace(t, v)
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency from the rising crossings inside [start, stop]."""
    edges = _window(crossings(t, v, level), start, stop)
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges in the window, three needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, start=None, stop=None):
    """High time over period, averaged over the whole periods inside [start, stop]."""
    rises, highs = _cycles(t, v, level, start, stop)
    return float(np.sum(highs) / (rises[-1] - rises[0]))


def _cycles(t, v, level, start, stop):
    """Rising edges inside [start, stop] and the high time of each whole cycle between them."""
    rises = _window(crossings(t, v, level, True), start, stop)
    falls = _window(crossings(t, v, level, False), start, stop)
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges in the window")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError("a period without exactly one falling edge")
        highs.append(fall[0] - first)
    return rises, np.array(highs)


def _window(edges, start, stop):
    lower = -np.inf if start is None else start
    upper = np.inf if stop is None else stop
    return edges[(edges >= lower) & (edges <= upper)]


def phase_errors(ref_edges, fb_edges):
    """Feedback edge minus the nearest reference edge, one value per reference edge.

    Positive means the feedback lags the reference. Reference edges with no feedback
    edge within half a reference period are left out.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 2 or fb.size < 1:
        raise MeasureError("two reference edges and one feedback edge are needed")
    half = 0.5 * float(np.median(np.diff(ref)))
    times, errors = [], []
    for edge in ref:
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) < half:
            times.append(edge)
            errors.append(nearest - edge)
    return np.array(times), np.array(errors)


def held_cycles(ref_edges, fb_edges, period, phase_limit, ppm_limit):
    """Reference cycles at the end of a run in which the loop holds lock.

    A cycle holds when |phase error| <= phase_limit and the feedback period lies
    within ppm_limit of the reference period. Counting stops at the first cycle
    from the end that fails either test.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if period <= 0 or phase_limit <= 0 or ppm_limit <= 0:
        raise MeasureError("period and limits must be positive")
    if ref.size < 2 or fb.size < 2:
        raise MeasureError("two reference and two feedback edges are needed")
    times, errors = phase_errors(ref, fb)
    if times.size < 2:
        raise MeasureError("no feedback edge near the reference")
    pairs = {time: error for time, error in zip(times, errors)}
    held = 0
    for edge_now, edge_before in zip(ref[::-1][:-1], ref[::-1][1:]):
        if edge_now not in pairs or edge_before not in pairs:
            break
        fb_period = (edge_now + pairs[edge_now]) - (edge_before + pairs[edge_before])
        if abs(pairs[edge_now]) > phase_limit or abs(fb_period - period) > ppm_limit * 1e-6 * period:
            break
        held += 1
    return held


def band_overlap(bands):
    """Overlap of each adjacent pair of bands, as a share of the narrower band's span, in percent.

    bands holds (f_low, f_high) at the two ends of the control window, in band-code order.
    Returns the list of the pairs' overlaps; its minimum is the worst pair.
    """
    spans = [(float(low), float(high)) for low, high in bands]
    if len(spans) < 2:
        raise MeasureError("two bands or more are needed")
    for low, high in spans:
        if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
            raise MeasureError(f"band ({low}, {high}) does not rise over the window")
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(spans[:-1], spans[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        overlaps.append(100.0 * shared / narrower)
    return overlaps


def cycle_duties(t, v, level, start=None, stop=None):
    """Duty of each whole cycle inside [start, stop], rising edge to rising edge, in time order.

    The doubled clock alternates between two kinds of cycle, so the extremes of this
    list are the per-cycle duties that an averaged duty hides.
    """
    rises, highs = _cycles(t, v, level, start, stop)
    return highs / np.diff(rises)


def duty_error(duties):
    """The duty furthest from one half, less one half, so a short high time is negative."""
    values = np.asarray(duties, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("one duty or more is needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or np.any(values >= 1):
        raise MeasureError("a duty must lie between 0 and 1")
    error = values - 0.5
    return float(error[np.argmax(np.abs(error))])


def period_split(t, v, level, start=None, stop=None):
    """Largest difference between two consecutive periods inside [start, stop], always positive."""
    rises = _window(crossings(t, v, level, True), start, stop)
    if rises.size < 3:
        raise MeasureError(f"only {rises.size} rising edges in the window, three needed")
    return float(np.max(np.abs(np.diff(np.diff(rises)))))


def duty_skew(t, v, level, start=None, stop=None, group=1):
    """Error of the averaged duty as a time: (duty - 1/2) times the mean period.

    Positive when the high phase is the longer one. The average runs over whole groups of
    cycles (group = 2 for a doubled clock, whose cycles alternate) so that an odd cycle left
    at the end of the window does not bias it. On a doubled clock fed with exact quadrature
    this is the rise/fall skew that a duty trim would turn into quadrature error.
    """
    if group < 1 or int(group) != group:
        raise MeasureError("group must be a whole number of cycles")
    rises = _window(crossings(t, v, level, True), start, stop)
    falls = _window(crossings(t, v, level, False), start, stop)
    cycles = (rises.size - 1) // group * group
    if cycles < 1:
        raise MeasureError(f"fewer than {group} whole cycles in the window")
    rises = rises[:cycles + 1]
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError("a period without exactly one falling edge")
        high += fall[0] - first
    period = (rises[-1] - rises[0]) / cycles
    return float(high / cycles - period / 2)


def complement_skew(t, true, complement, level, start=None, stop=None):
    """Worst time from an edge of a clock to the opposite edge of its complement.

    Each rising edge of true is paired with the nearest falling edge of complement and each
    falling edge with the nearest rising one. Returns the pairing of largest magnitude,
    signed (complement minus true), so positive means the complement lags.
    """
    t, true = as_trace(t, true)
    t, complement = as_trace(t, complement)
    rises = _window(crossings(t, true, level, True), start, stop)
    falls = _window(crossings(t, true, level, False), start, stop)
    if rises.size < 2 or falls.size < 1:
        raise MeasureError("the clock has fewer than two rising edges or no falling edge in the window")
    quarter = 0.25 * float(np.mean(np.diff(rises)))
    worst = 0.0
    for edges, rising in ((rises, False), (falls, True)):
        opposite = crossings(t, complement, level, rising)
        for edge in edges:
            if opposite.size == 0:
                raise MeasureError("the complement has no edge to pair")
            gap = opposite[np.argmin(np.abs(opposite - edge))] - edge
            if abs(gap) > quarter:
                raise MeasureError(f"no complement edge within a quarter period of the edge at {edge:.4g} s")
            if abs(gap) > abs(worst):
                worst = gap
    return float(worst)


def ideal_doubler(t, b, d, level, bbar=None, dbar=None, ramp=1e-15):
    """The doubler's logic at zero delay, (b and d) or (bbar and dbar), on the inputs' crossings of level.

    The complements default to not b and not d. Returns a trace (time, value) swinging 0 to
    2 * level whose crossings of level fall exactly on the input crossings that switch it, so
    the clock measurements above give what the inputs alone would make of each cycle.
    """
    t, b = as_trace(t, b)
    inputs = {"b": b, "d": as_trace(t, d)[1]}
    for name, wave in (("bbar", bbar), ("dbar", dbar)):
        if wave is not None:
            inputs[name] = as_trace(t, wave)[1]
    state = {name: bool(wave[0] > level) for name, wave in inputs.items()}
    events = []
    for name, wave in inputs.items():
        for rising in (True, False):
            events += [(time, name, rising) for time in crossings(t, wave, level, rising)]
    if not all(any(name == which for _, which, _ in events) for name in inputs):
        raise MeasureError("an input of the doubler never switches")

    def output():
        b_high, d_high = state["b"], state["d"]
        b_low = state["bbar"] if "bbar" in state else not b_high
        d_low = state["dbar"] if "dbar" in state else not d_high
        return (b_high and d_high) or (b_low and d_low)

    high = 2.0 * level
    value = output()
    times, values = [t[0]], [high if value else 0.0]
    for time, name, rising in sorted(events):
        state[name] = rising
        if output() != value:
            times += [time - ramp / 2, time + ramp / 2]
            values += [values[-1], 0.0 if value else high]
            value = not value
    times.append(t[-1])
    values.append(values[-1])
    return as_trace(times, values)


def trim_shift(t, source, out, level, rising_window, falling_window):
    """How much longer a non-inverting stage makes the high phase: falling-edge delay less rising-edge delay.

    The first rising edge of source inside rising_window (start, stop) and the first falling edge
    inside falling_window are each paired with the next edge of out in the same direction, so the
    stage's delay must be shorter than a period of source. Choosing the edges where they enter
    the stage lets a bench read a trim code that was held only briefly.
    """
    t, source = as_trace(t, source)
    t, out = as_trace(t, out)
    rises = crossings(t, source, level, True)
    if rises.size < 2:
        raise MeasureError("the source has fewer than two rising edges")
    period = float(np.mean(np.diff(rises)))
    delays = {}
    for rising, (start, stop) in ((True, rising_window), (False, falling_window)):
        kind = "rising" if rising else "falling"
        edges = _refined(t, source, level, _window(crossings(t, source, level, rising), start, stop))
        if edges.size == 0:
            raise MeasureError(f"no {kind} edge of the source in its window")
        following = crossings(t, out, level, rising)
        following = _refined(t, out, level, following[following > edges[0]][:1])
        if following.size == 0 or following[0] - edges[0] > period:
            raise MeasureError(f"no {kind} output edge within a period of the source edge at {edges[0]:.4g} s")
        delays[rising] = following[0] - edges[0]
    return float(delays[False] - delays[True])


def _refined(t, v, level, edges):
    """Crossing times moved onto a cubic through the two samples either side of each.

    At a 2 ps time step the straight line between samples reads a fast edge up to about
    0.03 ps off, which is a tenth of a trim step. Near either end of the trace, or where the
    cubic has no root between the two samples, the straight-line time is kept.
    """
    refined = []
    for edge in edges:
        index = int(np.searchsorted(t, edge))
        if index < 2 or index + 2 > t.size:
            refined.append(edge)
            continue
        near = slice(index - 2, index + 2)
        scale = t[index] - t[index - 1]
        roots = np.roots(np.polyfit((t[near] - edge) / scale, v[near] - level, 3))
        roots = roots[np.isreal(roots)].real * scale + edge
        roots = roots[(roots >= t[index - 1]) & (roots <= t[index])]
        refined.append(roots[np.argmin(np.abs(roots - edge))] if roots.size else edge)
    return np.array(refined, dtype=float)


def divide_counts(clock_edges, out_edges):
    """Clock edges inside each output cycle, [out edge, next out edge), one count per cycle."""
    clock = np.asarray(clock_edges, dtype=float)
    out = np.asarray(out_edges, dtype=float)
    if out.ndim != 1 or out.size < 2:
        raise MeasureError("two output edges or more are needed")
    if clock.ndim != 1 or clock.size == 0 or not np.all(np.isfinite(clock)) or not np.all(np.isfinite(out)):
        raise MeasureError("the clock edges are missing or not finite")
    if np.any(np.diff(out) <= 0):
        raise MeasureError("output edges must rise in time")
    return [int(np.count_nonzero((clock >= a) & (clock < b))) for a, b in zip(out[:-1], out[1:])]

"""Jitter estimate of the write clock: impulse sensitivity, device noise, loop shaping and integration."""

import math

import numpy as np

from sliq.measure import MeasureError

# phase points on which the sensitivity and the noise of one ring period are combined
PHASE_POINTS = 720


def _vector(values, what, least=1):
    found = np.asarray(values, dtype=float)
    if found.ndim != 1 or found.size < least:
        raise MeasureError(f"{what} needs {least} value(s) or more in one list")
    if not np.all(np.isfinite(found)):
        raise MeasureError(f"{what} holds a value that is not finite")
    return found


def _positive(value, what):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{what} is {value!r}, not a positive number")
    return value


def _spectrum(frequency, psd, what):
    f = _vector(frequency, f"{what}: frequency", 2)
    s = _vector(psd, what, 2)
    if f.shape != s.shape:
        raise MeasureError(f"{what}: {s.size} values for {f.size} frequencies")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{what}: the frequencies must be positive and rising")
    if np.any(s < 0):
        raise MeasureError(f"{what}: a density is negative")
    return f, s


# Kicks

def kick_offsets(reference, kicked, start, stop, period):
    """Kicked minus kick-free edge times over every kick-free edge in [start, stop).

    reference and kicked hold one array of edge times for each tap and direction. Each edge is
    paired with the nearest kicked edge of the same list, which must lie within a quarter period.
    Returns the mean offset and the spread (largest less smallest) of the offsets.
    """
    if len(reference) != len(kicked) or not reference:
        raise MeasureError("the kicked and kick-free runs need the same lists of edges")
    offsets = []
    for ref, kick in zip(reference, kicked):
        ref = _vector(ref, "kick-free edges", 0)
        kick = _vector(kick, "kicked edges", 0)
        for edge in ref[(ref >= start) & (ref < stop)]:
            if kick.size == 0:
                raise MeasureError("a list of kicked edges is empty")
            nearest = kick[np.argmin(np.abs(kick - edge))]
            if abs(nearest - edge) > period / 4:
                raise MeasureError(f"no kicked edge within a quarter period of the edge at {edge * 1e9:.4f} ns")
            offsets.append(nearest - edge)
    if len(offsets) < 2:
        raise MeasureError(f"{len(offsets)} edges between {start * 1e9:.4f} and {stop * 1e9:.4f} ns, two needed")
    offsets = np.array(offsets)
    return float(np.mean(offsets)), float(np.ptp(offsets))


def kick_response(reference, kicked, origin, kicks, settle):
    """Phase and edge shift of each kick.

    The offset after a kick is read over the kick-free period that ends settle after it, and the
    offset before the first kick over the period before it. origin holds the kick-free run's
    rising edges of the tap that sets phase zero. A kick's phase is its time, less the offset
    already built up, measured from the last origin edge before it, as a share of that period.
    Returns phases (0 to 1), shifts (s, positive when the edges come later) and the spread of
    the offsets in each window after a kick.
    """
    origin = _vector(origin, "origin edges", 3)
    kicks = _vector(kicks, "kick times", 1)
    settle = _positive(settle, "settle time")
    if np.any(np.diff(origin) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("edge and kick times must rise")
    period = float(np.median(np.diff(origin)))
    if settle < period:
        raise MeasureError("the window after a kick needs a whole period before it ends")
    if np.any(np.diff(kicks) < settle * (1 - 1e-6)):
        raise MeasureError("a kick comes before the window of the previous one has closed")

    before, _ = kick_offsets(reference, kicked, kicks[0] - period, kicks[0], period)
    phases, shifts, spreads = [], [], []
    for kick in kicks:
        moved = kick - before
        index = np.searchsorted(origin, moved, side="right") - 1
        if index < 0 or index + 1 >= origin.size:
            raise MeasureError(f"the kick at {kick * 1e9:.4f} ns lies outside the origin edges")
        phases.append((moved - origin[index]) / (origin[index + 1] - origin[index]))
        after, spread = kick_offsets(reference, kicked, kick + settle - period, kick + settle, period)
        shifts.append(after - before)
        spreads.append(spread)
        before = after
    return np.array(phases), np.array(shifts), np.array(spreads)


def periodic(phase, values, grid):
    """values, given at phases of one period (0 to 1, any order), linear between them around the circle."""
    phase = _vector(phase, "phases", 2)
    values = np.asarray(values, dtype=float)
    if values.shape[-1] != phase.size or not np.all(np.isfinite(values)):
        raise MeasureError("a value is missing or not finite at a phase")
    wrapped = np.mod(phase, 1.0)
    if np.unique(wrapped).size != wrapped.size:
        raise MeasureError("two points share a phase")
    flat = values.reshape(-1, phase.size)
    found = np.array([np.interp(grid, wrapped, row, period=1.0) for row in flat])
    return found.reshape(values.shape[:-1] + (len(grid),))


# Ring phase noise

def ring_drift(isf_phase, sensitivity, noise_phase, thermal, flicker, nodes):
    """One-sided density of the ring's timing drift rate (1/Hz), white and flicker parts.

    sensitivity is the edge shift per injected charge (s/C) at isf_phase. thermal (A^2/Hz) is the
    white noise current into the node at each of noise_phase, and flicker (A^2/Hz) holds each
    device's flicker current into the node, shaped (devices, instants, frequencies). Every one of
    the ring's nodes is taken to carry the same sensitivity and noise a phase apart, uncorrelated.
    White noise enters as the cycle mean of h^2 S; each device's flicker moves slowly against the
    period, so it enters through the square of the cycle mean of h times its current's amplitude.
    The timing density is the drift rate's over (2 pi f)^2.
    """
    if int(nodes) != nodes or nodes < 1:
        raise MeasureError(f"{nodes!r} is not a count of ring nodes")
    grid = np.arange(PHASE_POINTS) / PHASE_POINTS
    h = periodic(isf_phase, sensitivity, grid)
    thermal = _vector(thermal, "thermal noise current")
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim != 3 or flicker.shape[1] != thermal.size or flicker.shape[0] < 1 or flicker.shape[2] < 1:
        raise MeasureError("flicker must be shaped (devices, instants, frequencies) with one instant a thermal value")
    if not np.all(np.isfinite(flicker)) or np.any(flicker < 0) or np.any(thermal < 0):
        raise MeasureError("a noise density is negative or not finite")
    white = nodes * float(np.mean(h ** 2 * periodic(noise_phase, thermal, grid)))
    amplitude = periodic(noise_phase, np.sqrt(np.moveaxis(flicker, 1, 2)), grid)
    slow = nodes * np.sum(np.mean(h * amplitude, axis=-1) ** 2, axis=0)
    return white, slow


def timing(frequency, drift):
    """Timing density (s^2/Hz) from the density of the drift rate."""
    f = _vector(frequency, "frequency")
    return np.asarray(drift, dtype=float) / (2 * math.pi * f) ** 2


def ssb_dbc(timing_psd, carrier):
    """Single-sideband phase noise (dBc/Hz) of a carrier with this timing density."""
    carrier = _positive(carrier, "carrier")
    s = np.asarray(timing_psd, dtype=float)
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise MeasureError("a timing density is not positive")
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * s / 2)


# Spectra and integration

def loglog(frequency, psd, at):
    """psd at the frequencies at, straight between points on log-log axes and held at the ends."""
    f, s = _spectrum(frequency, psd, "spectrum")
    if np.any(s <= 0):
        raise MeasureError("a density to interpolate on log axes is not positive")
    return np.exp(np.interp(np.log(np.asarray(at, dtype=float)), np.log(f), np.log(s)))


def semilog(frequency, values, at):
    """values at the frequencies at, straight between points against log frequency and held at the
    ends; for densities that may be zero."""
    f, s = _spectrum(frequency, values, "spectrum")
    return np.interp(np.log(np.asarray(at, dtype=float)), np.log(f), s)


def thermal_part(total, flicker):
    """Total density less its flicker part. A difference below zero by more than rounding fails."""
    total = np.asarray(total, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if total.shape != flicker.shape or total.size == 0:
        raise MeasureError("the total and flicker densities differ in length or are empty")
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))) or np.any(flicker < 0):
        raise MeasureError("a total or flicker density is not finite, or the flicker is negative")
    white = total - flicker
    if np.any(white < -1e-6 * np.abs(total)):
        raise MeasureError("a flicker density exceeds the total")
    return np.maximum(white, 0.0)


def integrate(frequency, psd, low, high):
    """Integral of a density from low to high, each segment a power law between its points."""
    f, s = _spectrum(frequency, psd, "spectrum")
    low, high = _positive(low, "lower limit"), _positive(high, "upper limit")
    if not f[0] * (1 - 1e-9) <= low < high <= f[-1] * (1 + 1e-9):
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the spectrum's {f[0]:g} to {f[-1]:g} Hz")
    low, high = max(low, f[0]), min(high, f[-1])
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a:
            continue
        if s1 > 0 and s2 > 0:
            slope = math.log(s2 / s1) / math.log(f2 / f1)
            start = s1 * (a / f1) ** slope
            if abs(slope + 1) < 1e-9:
                total += start * a * math.log(b / a)
            else:
                total += start * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
        else:
            sa = s1 + (s2 - s1) * (a - f1) / (f2 - f1)
            sb = s1 + (s2 - s1) * (b - f1) / (f2 - f1)
            total += (sa + sb) / 2 * (b - a)
    return total


def rms(frequency, psd, low, high):
    return math.sqrt(integrate(frequency, psd, low, high))


# Loop shaping

def loop_shaping(open_loop):
    """|L/(1 + L)|^2 for sources at the loop's input, |1/(1 + L)|^2 for sources at the ring."""
    gain = np.asarray(open_loop, dtype=complex)
    if gain.ndim != 1 or gain.size < 1 or not np.all(np.isfinite(gain)):
        raise MeasureError("the open-loop gain is missing or not finite")
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


def filter_impedance(frequency, r, c1, c2):
    """Impedance at vctrl of R in series with C1, with C2 across."""
    s = 2j * math.pi * _vector(frequency, "frequency")
    r, c1, c2 = (_positive(value, name) for value, name in ((r, "R"), (c1, "C1"), (c2, "C2")))
    series = r + 1 / (s * c1)
    return series / (1 + s * c2 * series)


def vctrl_timing(frequency, vctrl_psd, kvco, carrier):
    """Open-loop timing density of the ring from noise on vctrl (V^2/Hz), kvco in Hz/V."""
    f = _vector(frequency, "frequency")
    return np.asarray(vctrl_psd, dtype=float) * (_positive(kvco, "kvco") / _positive(carrier, "carrier")) ** 2 \
        / (2 * math.pi * f) ** 2


def gated(thermal, flicker, duty):
    """Noise of a current that reaches vctrl for a share duty of each period: white noise folds
    in as duty, slow noise as duty squared."""
    if not 0 < duty <= 1:
        raise MeasureError(f"duty {duty!r} is not within 0 and 1")
    return np.asarray(thermal, dtype=float) * duty + np.asarray(flicker, dtype=float) * duty ** 2


def input_timing(current_psd, icp, t_ref):
    """Timing density at the phase detector's input that gives this pump current noise."""
    return np.asarray(current_psd, dtype=float) * (_positive(t_ref, "reference period") / _positive(icp, "Icp")) ** 2


# Edge noise

def node_voltage(frequency, current_psd, admittance, capacitance, transition):
    """Voltage noise of a switching node from its short-circuit noise current and its admittance.

    Below 1/transition the node has no time to integrate the noise, and a regenerative node can
    show a small or negative conductance, so the admittance is taken as at least C/transition.
    """
    f, s = _spectrum(frequency, current_psd, "node noise current")
    y = np.abs(np.asarray(admittance, dtype=complex))
    if y.shape != f.shape or not np.all(np.isfinite(y)):
        raise MeasureError("the node admittance is missing or not finite")
    floor = _positive(capacitance, "node capacitance") / _positive(transition, "transition time")
    return s / np.maximum(y, floor) ** 2


def edge_jitter(frequency, thermal_voltage, slew):
    """rms time error of an edge from the white voltage noise at its switching instant, over the slew."""
    f, s = _spectrum(frequency, thermal_voltage, "node voltage noise")
    return math.sqrt(integrate(f, s, f[0], f[-1])) / _positive(slew, "slew")


def white_edges(sigma, rate):
    """One-sided timing density of independent edge errors of rms sigma at rate edges a second."""
    if not math.isfinite(sigma) or sigma < 0:
        raise MeasureError(f"edge jitter {sigma!r} is not a finite number of at least zero")
    return 2 * sigma ** 2 / _positive(rate, "edge rate")


# Time-domain check

BOLTZMANN = 1.380649e-23
# Ideal ring's phase noise, L(df) = RING_BOUND kT/P (f0/df)^2 (Abidi, "Phase noise and jitter
# in CMOS ring oscillators", IEEE JSSC, 2006)
RING_BOUND = 7.33


def period_jitter(white, period):
    """rms period jitter of a free-running ring whose timing drift rate has the one-sided white
    density white (1/Hz): the drift accumulates white/2 of timing variance a second."""
    if not math.isfinite(white) or white < 0:
        raise MeasureError(f"drift density {white!r} is not a finite number of at least zero")
    return math.sqrt(white / 2 * _positive(period, "period"))


def held_sigma(density, hold):
    """rms of the held samples of a current that is white with the one-sided density (A^2/Hz) well
    below 1/hold."""
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("a noise density is negative or not finite")
    return np.sqrt(density / (2 * _positive(hold, "hold time")))


def periods(edges, start, least=20):
    """Periods between the edges after start, less their straight-line drift over the run."""
    edges = _vector(edges, "edges", 0)
    edges = edges[edges >= start]
    if edges.size < least + 1 or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{edges.size} rising edges after {start * 1e9:.3f} ns, {least + 1} needed")
    found = np.diff(edges)
    count = np.arange(found.size)
    return found - np.polyval(np.polyfit(count, found, 1), count) + np.mean(found)


def accumulated_jitter(edges, start, spans):
    """rms spread of the time over each span of whole cycles, after the run's straight-line drift
    in period, for each count in spans."""
    found = periods(edges, start, least=2 * max(spans))
    walk = np.concatenate([[0.0], np.cumsum(found - np.mean(found))])
    return [float(np.std(walk[span:] - walk[:-span])) for span in spans]


def figure_of_merit(l_dbc, offset, carrier, power):
    """Oscillator figure of merit (dB): -L + 20 log(f0/df) - 10 log(P/1 mW)."""
    return -l_dbc + 20 * math.log10(_positive(carrier, "carrier") / _positive(offset, "offset")) \
        - 10 * math.log10(_positive(power, "power") / 1e-3)


def ring_bound(temp_c):
    """The ideal ring's figure of merit (dB) at temp_c."""
    return -10 * math.log10(RING_BOUND * BOLTZMANN * (float(temp_c) + 273.15) / 1e-3)


def measured_scale(ratio, error):
    """Scale on a white density from a measured over predicted jitter ratio and its standard error:
    1 within twice the error of agreement, else the ratio's square."""
    if not (math.isfinite(ratio) and math.isfinite(error)) or ratio <= 0 or error < 0:
        raise MeasureError(f"the ratio {ratio!r} +- {error!r} is not a measured figure")
    return 1.0 if abs(ratio - 1) <= 2 * error else ratio ** 2


def walk(edges, reference, start):
    """Timing error of each edge after start against the same edge of a noiseless run."""
    edges, reference = _vector(edges, "edges", 2), _vector(reference, "reference edges", 2)
    count = min(edges.size, reference.size)
    if abs(edges[0] - reference[0]) > 0.25 * (reference[1] - reference[0]):
        raise MeasureError("the noisy and noiseless runs' first edges do not pair")
    inside = reference[:count] > start
    return edges[:count][inside] - reference[:count][inside]


def span_variance(error, spans):
    """Mean square change of a timing error over each span of cycles."""
    error = _vector(error, "timing error", 2 * max(spans) + 1)
    return np.array([np.mean((error[span:] - error[:-span]) ** 2) for span in spans])


def walk_fit(spans, variance):
    """Least-squares a and b of variance = a span + b: the walk's variance a cycle, and twice the
    variance of the part of each edge's error that does not build up."""
    spans = _vector(spans, "spans", 2)
    fit = np.linalg.lstsq(np.column_stack([spans, np.ones(spans.size)]), _vector(variance, "variances", 2),
                          rcond=None)[0]
    return float(fit[0]), float(fit[1])

"""PFD and charge pump figures: charge per reference cycle, zero-charge offset, pump gain and spur."""

import math

import numpy as np

from .measure import MeasureError, as_trace


def edge_offsets(ref_edges, fb_edges, window):
    """For each reference edge, the feedback edge within window of it, as fb minus ref.

    Exactly one feedback edge must fall within window, so a missing or doubled edge raises.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    offsets = []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < window]
        if near.size != 1:
            raise MeasureError(f"{near.size} feedback edges within {window * 1e12:g} ps of the reference edge at "
                               f"{edge * 1e9:.4f} ns")
        offsets.append(near[0] - edge)
    return np.array(offsets)


def cycle_charge(t, current, start, stop, c1=0.0, c1_voltage=None):
    """Net charge into the filter over [start, stop] while vctrl is held by a source.

    current is the holding source's current, positive when charge leaves vctrl into it. The
    filter's C1 sits behind its resistor and moves while vctrl is held, so its charge
    (c1 times the change of c1_voltage) is added back: in lock it would stay on the filter.
    """
    t, current = as_trace(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns is outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, current)
    charge = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))
    if c1:
        if c1_voltage is None:
            raise MeasureError("c1 needs its node voltage")
        _, c1_voltage = as_trace(t, c1_voltage)
        charge += c1 * float(np.interp(stop, t, c1_voltage) - np.interp(start, t, c1_voltage))
    return charge


def _sorted(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasureError("offsets and charges must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or a charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two charges were measured at the same offset")
    return offsets, charges


def zero_offset(offsets, charges):
    """Offset (fb minus ref) at which the net charge per cycle is zero, piecewise linear.

    The charge must rise with the offset (a late feedback edge pumps up). Past the measured
    range the end segment is extended.
    """
    offsets, charges = _sorted(offsets, charges)
    slopes = np.diff(charges) / np.diff(offsets)
    if np.any(slopes <= 0):
        raise MeasureError("the charge per cycle does not rise with the offset")
    index = int(np.clip(np.searchsorted(charges, 0.0) - 1, 0, offsets.size - 2))
    return float(offsets[index] - charges[index] / slopes[index])


def zero_from_currents(offset, charge, up, down):
    """Zero-charge offset from one cycle's charge at offset and the pump's UP and DN currents.

    A positive charge is undone at smaller offsets, where the DN pulse grows at the DN current,
    and a negative one at larger offsets at the UP current.
    """
    if up <= 0 or down <= 0:
        raise MeasureError("the UP and DN currents must be positive")
    if not (math.isfinite(offset) and math.isfinite(charge)):
        raise MeasureError("the offset or the charge is not finite")
    return offset - charge / (down if charge > 0 else up)


def slope(offsets, charges, first, second):
    """Charge per unit offset between the cycles at indices first and second."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("offsets and charges must be finite vectors of equal length")
    span = offsets[second] - offsets[first]
    if span == 0:
        raise MeasureError("two cycles at the same offset give no slope")
    return float((charges[second] - charges[first]) / span)


def pump_currents(offsets, charges, up_pair, down_pair):
    """UP and DN currents from the slopes between the two cycles of each pair.

    A later feedback edge lengthens only the UP pulse, so the slope between two positive
    offsets is the UP current, and between two negative ones the DN current.
    """
    return slope(offsets, charges, *up_pair), slope(offsets, charges, *down_pair)


def gain_ratio(offsets, charges, small_pair, large_pair):
    """Gain between the small pair of offsets over the gain between the large pair; below 1
    where a dead zone flattens the middle."""
    big = slope(offsets, charges, *large_pair)
    if big <= 0:
        raise MeasureError("the charge per cycle does not rise across the large offsets")
    return slope(offsets, charges, *small_pair) / big


def lock_waveform(t, current, starts, weights, period, points=2000):
    """The holding source's current over one period in lock, as a weighted sum of measured cycles.

    starts are the window starts of the cycles and weights their shares; cycles measured either
    side of the zero-charge offset, weighted by how near each lies, stand for the locked cycle.
    """
    t, current = as_trace(t, current)
    grid = np.linspace(0.0, period, points, endpoint=False)
    total = np.zeros(points)
    for start, weight in zip(starts, weights):
        if start < t[0] or start + period > t[-1]:
            raise MeasureError("a cycle for the lock waveform is outside the run")
        total += weight * np.interp(start + grid, t, current)
    return grid, total


def zero_weights(offsets, target):
    """Weights of the two offsets either side of target (or the nearest two) that interpolate it."""
    offsets = np.asarray(offsets, dtype=float)
    order = np.argsort(offsets)
    index = int(np.clip(np.searchsorted(offsets[order], target) - 1, 0, offsets.size - 2))
    low, high = order[index], order[index + 1]
    share = (target - offsets[low]) / (offsets[high] - offsets[low])
    weights = np.zeros(offsets.size)
    weights[low], weights[high] = 1 - share, share
    return weights


def harmonic(grid, current, period, order=1, charge=0.0, at=0.0):
    """Amplitude of one harmonic of a periodic current sampled on grid (one period, uniform),
    with a narrow pulse of charge at time at added."""
    grid, current = as_trace(grid, current)
    step = period / grid.size
    if abs(grid[1] - grid[0] - step) > 1e-6 * step:
        raise MeasureError("the grid must cover exactly one period in uniform steps")
    phasor = np.sum(current * np.exp(-2j * math.pi * order * grid / period)) * step
    phasor += charge * np.exp(-2j * math.pi * order * at / period)
    return 2 * abs(phasor) / period


def filter_impedance(frequency, r, c1, c2):
    """|Z| of R in series with C1, with C2 across, seen from vctrl."""
    omega = 2 * math.pi * frequency
    series = r + 1 / (1j * omega * c1)
    return abs(1 / (1j * omega * c2 + 1 / series))


def spur_dbc(ripple, kvco, f_ref, multiply=1):
    """Sideband at f_ref offset from a carrier that a vctrl ripple of this amplitude frequency-modulates.

    kvco is in Hz/V at the oscillator; multiply is how many times the output multiplies its phase.
    """
    if ripple < 0 or kvco <= 0 or f_ref <= 0:
        raise MeasureError("ripple, gain and reference frequency must be positive")
    index = multiply * kvco * ripple / f_ref
    if index == 0:
        return -math.inf
    return 20 * math.log10(index / 2)

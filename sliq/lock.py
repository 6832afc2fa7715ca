"""Lock figures of a closed-loop run: phase error per reference cycle, cycles held, supply power."""

import numpy as np

from .measure import MeasureError, crossings, held_cycles, phase_errors

PHASE_LIMIT = 40e-12
PPM_LIMIT = 100.0


def analyse(t, ref, fb, vdd, period, supply_current=None, start=0.0):
    """Figures of a loop run from the reference and feedback waveforms (volts) and the core's supply current.

    supply_current is the current delivered by the core's supply (positive out of the supply).
    Power is averaged over the held cycles, or over the last 20 cycles when none are held.
    Reference edges before start are left out.
    """
    t = np.asarray(t, dtype=float)
    ref_edges = crossings(t, ref, vdd / 2)
    fb_edges = crossings(t, fb, vdd / 2)
    # a last reference edge whose feedback edge falls past the end of the run is left out
    ref_edges = ref_edges[(ref_edges >= start) & (ref_edges < t[-1] - period / 2)]
    if ref_edges.size < 3 or fb_edges.size < 3:
        raise MeasureError("the run has fewer than three reference or feedback edges")
    times, errors = phase_errors(ref_edges, fb_edges)
    held = held_cycles(ref_edges, fb_edges, period, PHASE_LIMIT, PPM_LIMIT)
    figures = {
        "held_cycles": held,
        "initial_phase_error_ps": errors[0] * 1e12,
        "final_phase_error_ps": float(np.mean(errors[-10:])) * 1e12,
        "settle_ns": _settle(times, errors) * 1e9,
    }
    if supply_current is not None:
        cycles = held if held >= 1 else 20
        start = ref_edges[-1 - cycles] if ref_edges.size > cycles else ref_edges[0]
        figures["power_mw"] = power(t, supply_current, vdd, start, ref_edges[-1]) * 1e3
    return figures, times, errors


def power(t, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the supply's delivered current."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.shape != current.shape or not stop > start:
        raise MeasureError("power needs matching vectors and a window that rises")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the power window holds fewer than two samples")
    return vdd * float(np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def _settle(times, errors):
    """Time of the first reference edge after which |phase error| stays within the lock limit."""
    outside = np.flatnonzero(np.abs(errors) > PHASE_LIMIT)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] + 1 >= times.size:
        return float("nan")
    return float(times[outside[-1] + 1])


def correction_ok(errors, vctrl_change):
    """True when a run's correction has the right sign.

    A late feedback (positive phase error) must raise vctrl and an early one lower it, and
    the last error must be smaller in size than the first.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)) or not np.isfinite(vctrl_change):
        raise MeasureError("two finite phase errors and a finite vctrl change are needed")
    if errors[0] == 0 or vctrl_change == 0:
        return False
    return bool((vctrl_change > 0) == (errors[0] > 0) and abs(errors[-1]) < abs(errors[0]))

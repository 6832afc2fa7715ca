"""Lock figures of a closed-loop run: phase error per reference cycle, cycles held, supply power."""

import csv

import numpy as np

from .measure import MeasureError, as_trace, crossings, cycle_duties, held_cycles, period_split, phase_errors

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


def cycle_trace(t, vctrl, times, period):
    """vctrl at each reference edge in times, and its mean over the reference cycle that ends there.

    The mean leaves out the pump's ripple, which a sampled loop model does not carry.
    """
    t, vctrl = as_trace(t, vctrl)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)) or not period > 0:
        raise MeasureError("reference edges and a positive period are needed")
    if times[0] - period < t[0] or times[-1] > t[-1]:
        raise MeasureError("a reference cycle of the trace lies outside the run")
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (vctrl[1:] + vctrl[:-1]) / 2)])
    mean = (np.interp(times, t, area) - np.interp(times - period, t, area)) / period
    return np.interp(times, t, vctrl), mean


def write_trace(path, times, errors, vctrl, vctrl_mean):
    """One row a reference cycle: time (ns), phase error (ps), vctrl at the edge and its cycle mean (V)."""
    columns = [np.asarray(column, dtype=float) for column in (times, errors, vctrl, vctrl_mean)]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1 or columns[0].size == 0:
        raise MeasureError("the trace needs four equal-length columns")
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_ns", "phase_error_ps", "vctrl_v", "vctrl_mean_v"])
        for time, error, volts, mean in zip(*columns):
            writer.writerow([f"{time * 1e9:.4f}", f"{error * 1e12:.3f}", f"{volts:.6f}", f"{mean:.6f}"])


def write_clock(t, wck, vdd, start, stop):
    """Single-cycle duty extremes (%) and period split (ps) of the write clock inside [start, stop].

    The doubled clock's cycles alternate, so at least two whole ring periods are asked for.
    """
    duties = cycle_duties(t, wck, vdd / 2, start, stop)
    if duties.size < 4:
        raise MeasureError(f"only {duties.size} write-clock cycles in the window, four needed")
    return {
        "wck_duty_min_pct": 100 * float(duties.min()),
        "wck_duty_max_pct": 100 * float(duties.max()),
        "wck_split_ps": 1e12 * period_split(t, wck, vdd / 2, start, stop),
    }

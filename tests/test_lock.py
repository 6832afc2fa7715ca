import numpy as np
import pytest

from sliq import lock
from sliq.measure import MeasureError

PERIOD = 4e-9


def trapezoid(t, edge=20e-12):
    """Clock of PERIOD that rises through 0.35 V at each multiple of PERIOD, with linear edges."""
    phase = (t + PERIOD / 4) % PERIOD - PERIOD / 4
    rise = np.clip(phase / edge + 0.5, 0.0, 1.0)
    fall = np.clip((PERIOD / 2 - phase) / edge + 0.5, 0.0, 1.0)
    return 0.7 * np.minimum(rise, fall)


def clocks(cycles, delays, points=400):
    t = np.linspace(0.0, cycles * PERIOD, cycles * points + 1)
    shift = np.interp(t, np.arange(len(delays)) * PERIOD, delays)
    return t, trapezoid(t), trapezoid(t - shift)


def test_settled_loop_holds_every_late_cycle():
    delays = np.concatenate([np.linspace(500e-12, 10e-12, 20), np.full(40, 10e-12)])
    t, ref, fb = clocks(60, delays)
    figures, _, errors = lock.analyse(t, ref, fb, 0.7, PERIOD)
    assert errors[0] == pytest.approx(delays[0], abs=5e-12)
    assert figures["final_phase_error_ps"] == pytest.approx(10.0, abs=1.0)
    assert 35 <= figures["held_cycles"] <= 40


def test_lagging_reference_gives_negative_error():
    t, ref, fb = clocks(30, np.full(30, -200e-12))
    figures, _, _ = lock.analyse(t, ref, fb, 0.7, PERIOD)
    assert figures["final_phase_error_ps"] == pytest.approx(-200.0, abs=3.0)
    assert figures["held_cycles"] == 0


def test_power_of_a_known_current():
    t = np.linspace(0.0, 100e-9, 1001)
    current = np.where(t < 50e-9, 2e-3, 10e-3)
    assert lock.power(t, current, 0.7, 60e-9, 100e-9) == pytest.approx(7e-3)
    assert lock.power(t, current, 0.7, 0.0, 40e-9) == pytest.approx(1.4e-3)


def test_power_rejects_a_bad_window():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError):
        lock.power(t, np.ones(11), 0.7, 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        lock.power(t, np.ones(10), 0.7, 0.0, 5e-9)


def test_missing_feedback_fails():
    t, ref, _ = clocks(10, np.zeros(10))
    with pytest.raises(MeasureError):
        lock.analyse(t, ref, np.zeros_like(t), 0.7, PERIOD)


def test_start_drops_early_edges():
    t, ref, fb = clocks(30, np.full(30, 100e-12))
    _, times, _ = lock.analyse(t, ref, fb, 0.7, PERIOD, start=10 * PERIOD - 1e-12)
    assert times[0] == pytest.approx(10 * PERIOD, abs=1e-12)


def test_correction_sign_late_feedback_must_raise_vctrl():
    assert lock.correction_ok([100e-12, 60e-12, 30e-12], 2e-3)
    assert not lock.correction_ok([100e-12, 60e-12, 30e-12], -2e-3)


def test_correction_sign_early_feedback_must_lower_vctrl():
    assert lock.correction_ok([-100e-12, -40e-12], -1e-3)
    assert not lock.correction_ok([-100e-12, -40e-12], 1e-3)


def test_correction_must_shrink_the_error():
    assert not lock.correction_ok([100e-12, 120e-12], 1e-3)
    assert not lock.correction_ok([30e-12, -40e-12], 1e-3)


def test_correction_with_garbled_input_fails():
    with pytest.raises(MeasureError):
        lock.correction_ok([100e-12], 1e-3)
    with pytest.raises(MeasureError):
        lock.correction_ok([100e-12, float("nan")], 1e-3)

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


def test_cycle_trace_of_a_ramp():
    t = np.linspace(0.0, 40e-9, 4001)
    vctrl = 0.3 + 1e6 * t
    at, mean = lock.cycle_trace(t, vctrl, [8e-9, 20e-9], PERIOD)
    assert at == pytest.approx([0.308, 0.320], abs=1e-6)
    assert mean == pytest.approx([0.306, 0.318], abs=1e-6)


def test_cycle_trace_mean_removes_a_ripple():
    t = np.linspace(0.0, 40e-9, 8001)
    vctrl = 0.35 + 0.01 * np.sin(2 * np.pi * t / PERIOD + 1.0)
    at, mean = lock.cycle_trace(t, vctrl, [12e-9], PERIOD)
    assert at[0] == pytest.approx(0.35 + 0.01 * np.sin(1.0), abs=1e-5)
    assert mean[0] == pytest.approx(0.35, abs=1e-5)


def test_cycle_trace_refuses_a_cycle_outside_the_run():
    t = np.linspace(0.0, 40e-9, 401)
    with pytest.raises(MeasureError):
        lock.cycle_trace(t, np.full(401, 0.3), [2e-9], PERIOD)
    with pytest.raises(MeasureError):
        lock.cycle_trace(t, np.full(401, 0.3), [41e-9], PERIOD)
    with pytest.raises(MeasureError):
        lock.cycle_trace(t, np.full(400, 0.3), [8e-9], PERIOD)


def test_write_trace_rows(tmp_path):
    path = tmp_path / "trace.csv"
    lock.write_trace(path, [4e-9, 8e-9], [500e-12, -20e-12], [0.31, 0.32], [0.305, 0.318])
    rows = path.read_text().splitlines()
    assert rows[0] == "time_ns,phase_error_ps,vctrl_v,vctrl_mean_v"
    assert rows[2] == "8.0000,-20.000,0.320000,0.318000"


def test_write_trace_refuses_unequal_columns(tmp_path):
    with pytest.raises(MeasureError):
        lock.write_trace(tmp_path / "trace.csv", [4e-9, 8e-9], [1e-12], [0.3, 0.3], [0.3, 0.3])


def doubled(periods, high, ramp=1e-12):
    """Write clock with the given periods in turn and a fixed high time, linear edges."""
    rises = np.concatenate([[0.0], np.cumsum(periods)])
    t, v = [-10e-12], [0.0]
    for rise in rises[:-1]:
        t += [rise - ramp / 2, rise + ramp / 2, rise + high - ramp / 2, rise + high + ramp / 2]
        v += [0.0, 0.7, 0.7, 0.0]
    t += [rises[-1] - ramp / 2, rises[-1] + ramp / 2, rises[-1] + 20e-12]
    v += [0.0, 0.7, 0.7]
    return np.array(t), np.array(v)


@pytest.mark.parametrize("periods", [[160e-12, 140e-12] * 4, [140e-12, 160e-12] * 4])
def test_write_clock_extremes_in_either_order(periods):
    t, v = doubled(periods, 70e-12)
    figures = lock.write_clock(t, v, 0.7, None, None)
    assert figures["wck_duty_min_pct"] == pytest.approx(100 * 70 / 160, abs=0.01)
    assert figures["wck_duty_max_pct"] == pytest.approx(100 * 70 / 140, abs=0.01)
    assert figures["wck_split_ps"] == pytest.approx(20.0, abs=0.01)


def test_write_clock_needs_two_ring_periods():
    t, v = doubled([160e-12, 140e-12, 160e-12], 70e-12)
    with pytest.raises(MeasureError):
        lock.write_clock(t, v, 0.7, None, None)


def test_write_clock_with_a_garbled_trace_fails():
    t, v = doubled([160e-12, 140e-12] * 4, 70e-12)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        lock.write_clock(t, v, 0.7, None, None)

import numpy as np
import pytest

from sliq import quadrature
from sliq.measure import MeasureError

VDD = 0.7
PERIOD = 300e-12
EDGE = 10e-12
T = np.arange(0, 3e-9, 0.5e-12)


def clock(delay, duty=0.5, period=PERIOD, t=T):
    """Trapezoid clock rising through vdd/2 at delay + k period, high for duty of the period at vdd/2."""
    phase = np.mod(t - delay + EDGE / 2, period)
    high = duty * period
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    return VDD * (rise - fall)


def phases(degrees):
    return [clock(PERIOD * angle / 360) for angle in degrees]


def test_window_mean_of_a_clock_is_its_duty():
    wave = clock(0, duty=0.4)
    assert quadrature.window_mean(T, wave, 0.5e-9, 0.5e-9 + 3 * PERIOD) == pytest.approx(0.4 * VDD, abs=1e-4)


def test_window_mean_does_not_depend_on_the_sampling():
    coarse = T[::8]
    mean = quadrature.window_mean(coarse, clock(0, 0.6, t=coarse), 0.5e-9 + 1e-12, 0.5e-9 + 1e-12 + 2 * PERIOD)
    assert mean == pytest.approx(0.6 * VDD, abs=2e-3)


def test_window_mean_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        quadrature.window_mean(T, clock(0), 2e-9, 4e-9)
    with pytest.raises(MeasureError):
        quadrature.window_mean(T, clock(0), 1e-9, 1e-9)


def test_periods_counts_whole_periods():
    edges = quadrature.periods(T, clock(20e-12), VDD / 2, 0.1e-9, 2)
    assert edges == pytest.approx([320e-12, 620e-12, 920e-12], abs=0.1e-12)
    with pytest.raises(MeasureError):
        quadrature.periods(T, clock(0), VDD / 2, 2.5e-9, 2)


def test_spacings_of_exact_quadrature():
    found = quadrature.spacings_deg(T, phases([0, 90, 180, 270]), VDD / 2, 0.2e-9, 3)
    assert found == pytest.approx([90, 90, 90, 90], abs=0.01)


def test_spacings_in_phase_order():
    # 90 degrees phase 5 late: 0 to 90 is long, 90 to 180 short
    found = quadrature.spacings_deg(T, phases([0, 95, 180, 262]), VDD / 2, 0.2e-9, 3)
    assert found == pytest.approx([95, 85, 82, 98], abs=0.01)
    found = quadrature.spacings_deg(T, phases([0, 88, 185, 270]), VDD / 2, 0.2e-9, 3)
    assert found == pytest.approx([88, 97, 85, 90], abs=0.01)


def test_spacings_with_phases_out_of_order_fail():
    with pytest.raises(MeasureError):
        quadrature.spacings_deg(T, phases([0, 270, 180, 90]), VDD / 2, 0.2e-9, 3)
    with pytest.raises(MeasureError):
        quadrature.spacings_deg(T, phases([0, 90, 180]), VDD / 2, 0.2e-9, 3)


def test_spacings_with_a_dead_phase_fail():
    dead = phases([0, 90, 180, 270])
    dead[2] = np.zeros_like(T)
    with pytest.raises(MeasureError):
        quadrature.spacings_deg(T, dead, VDD / 2, 0.2e-9, 3)


def test_phase_duties():
    waves = [clock(0, 0.45), clock(PERIOD / 4, 0.55), clock(PERIOD / 2, 0.5), clock(3 * PERIOD / 4, 0.52)]
    found = quadrature.phase_duties_pct(T, waves, VDD / 2, 0.2e-9, 3)
    assert found == pytest.approx([45, 55, 50, 52], abs=0.01)


def test_cycle_duties_of_a_doubled_clock():
    # cycles of 140 and 160 ps, high 70 ps each: 50% then 43.75%
    first = clock(0, 70 / 300)
    second = clock(140e-12, 70 / 300)
    doubled = np.maximum(first, second)
    found = quadrature.cycle_duties_pct(T, doubled, VDD / 2, 0.2e-9, 4)
    assert found == pytest.approx([50, 43.75, 50, 43.75], abs=0.01)


def test_cycle_duties_need_enough_cycles():
    with pytest.raises(MeasureError):
        quadrature.cycle_duties_pct(T, clock(0), VDD / 2, 2.3e-9, 4)


def test_worst_from_keeps_the_sign_in_both_orders():
    assert quadrature.worst_from([49.0, 52.5, 50.0], 50.0) == 52.5
    assert quadrature.worst_from([52.5, 49.0, 47.0], 50.0) == 47.0
    assert quadrature.worst_from([47.0, 52.5], 50.0) == 47.0
    assert quadrature.worst_from([52.5, 47.0], 50.0) == 47.0


def test_worst_from_nothing_fails():
    with pytest.raises(MeasureError):
        quadrature.worst_from([], 50.0)
    with pytest.raises(MeasureError):
        quadrature.worst_from([49.0, np.nan], 50.0)

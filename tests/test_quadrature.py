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


def phase_waves(period, delays, duties, stop, step=0.5e-12, vdd=0.7, edge=10e-12):
    """Four square waves crossing vdd/2 upwards at the delays (s) after each multiple of the period
    and downwards the duty's share of a period later, with straight 10 ps edges."""
    t = np.arange(0, stop, step)
    waves = []
    for delay, duty in zip(delays, duties):
        times, levels = [-1.0], [0.0]
        for start in np.arange(delay - period, stop + period, period):
            for crossing, level in ((start, vdd), (start + duty * period, 0.0)):
                times += [crossing - edge / 2, crossing + edge / 2]
                levels += [vdd - level, level]
        waves.append(np.interp(t, times, levels))
    return t, waves


def test_window_figures_from_a_window_off_the_edges():
    period = 307.7e-12
    delays = [20e-12, 20e-12 + 78e-12, 20e-12 + 152e-12, 20e-12 + 232e-12]
    t, waves = phase_waves(period, delays, [0.52, 0.49, 0.50, 0.47], 3e-9)
    found, (begin, end) = quadrature.window_figures(t, waves, 0.35, 0.513e-9, 1.3e-9)
    # the first edge an eighth of a period after 0.513 ns is ph90's fall at 0.6535 ns
    assert begin == pytest.approx(20e-12 + 78e-12 + 0.49 * period + period - period / 8, rel=1e-4)
    assert end == pytest.approx(begin + 2 * period, rel=1e-4)
    assert found["period_s"] == pytest.approx(period, rel=1e-4)
    expected = [78, 74, 80, 307.7 - 232]
    assert found["spacing_deg"] == pytest.approx([360 * ps / 307.7 for ps in expected], abs=0.02)
    assert found["phase_duty_pct"] == pytest.approx([52, 49, 50, 47], abs=0.02)


def test_window_figures_average_two_unequal_periods():
    # ph90 alternates 2 ps either side of its place, as the dividers' loads do
    period = 300e-12
    t, waves = phase_waves(2 * period, [0, 75e-12 - 2e-12, 150e-12, 225e-12], [0.25, 0.25, 0.25, 0.25], 3e-9)
    _, second = phase_waves(2 * period, [period, period + 75e-12 + 2e-12, period + 150e-12, period + 225e-12],
                            [0.25, 0.25, 0.25, 0.25], 3e-9)
    both = [np.maximum(one, two) for one, two in zip(waves, second)]
    assert quadrature.window_figures(t, both, 0.35, 0.41e-9, 1.5e-9)[0]["period_s"] == pytest.approx(period)
    for start in (0.41e-9, 0.56e-9):
        found, _ = quadrature.window_figures(t, both, 0.35, start, 1.5e-9)
        assert found["spacing_deg"][0] == pytest.approx(90.0, abs=0.01)


def test_window_figures_fail_on_a_short_window_or_a_dead_phase():
    period = 307.7e-12
    t, waves = phase_waves(period, [0, 77e-12, 154e-12, 231e-12], [0.5] * 4, 2e-9)
    with pytest.raises(MeasureError):
        quadrature.window_figures(t, waves, 0.35, 0.5e-9, 0.5e-9 + 2 * period)
    waves[2] = np.zeros_like(waves[2])
    with pytest.raises(MeasureError):
        quadrature.window_figures(t, waves, 0.35, 0.5e-9, 1.4e-9)
    with pytest.raises(MeasureError):
        quadrature.window_figures(t, waves[:3], 0.35, 0.5e-9, 1.4e-9)


def test_window_figures_hold_two_edges_of_each_phase_from_any_start():
    # ph90 alternates 2 ps either side of its place, as the dividers' loads make it; counted in two
    # periods straight from start, a start near one of its edges gave it three edges or one (the
    # window of before 2026-12-23 failed at 11 of these starts)
    period = 300e-12
    t, waves = phase_waves(2 * period, [0, 75e-12 - 2e-12, 150e-12, 225e-12], [0.25] * 4, 3e-9)
    _, second = phase_waves(2 * period, [period, period + 75e-12 + 2e-12, period + 150e-12, period + 225e-12],
                            [0.25] * 4, 3e-9)
    both = [np.maximum(one, two) for one, two in zip(waves, second)]
    for start in np.arange(0.5e-9, 0.5e-9 + 2 * period, 1e-12):
        found, (begin, end) = quadrature.window_figures(t, both, 0.35, start, start + 2.3 * period)
        assert start <= begin < start + period / 4 + 1e-12
        # window_figures raises unless every phase has exactly two rising and two falling edges in
        # [begin, end); the spacings themselves are checked in the tests above
        assert end == pytest.approx(begin + 2 * found["period_s"])

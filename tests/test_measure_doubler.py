import numpy as np
import pytest

from sliq import measure

PS = 1e-12


def clock(rises, falls, ramp=1 * PS, high=0.7, grid=None):
    """Clock with linear edges whose half-swing crossings fall exactly on the given times.

    Sampled at its corners, or on grid when two clocks must share one time axis.
    """
    events = sorted([(edge, True) for edge in rises] + [(edge, False) for edge in falls])
    level = 0.0 if events[0][1] else high
    t, v = [events[0][0] - 10 * PS], [level]
    for edge, rising in events:
        t += [edge - ramp / 2, edge + ramp / 2]
        v += [level, high if rising else 0.0]
        level = v[-1]
    t.append(events[-1][0] + 10 * PS)
    v.append(level)
    if grid is None:
        return np.array(t), np.array(v)
    return grid, np.interp(grid, t, v)


def alternating(first, second, high, cycles=8):
    """Doubled clock whose periods alternate first, second, ... with a fixed high time."""
    periods = [first, second] * (cycles // 2)
    rises = np.concatenate([[0.0], np.cumsum(periods)])
    return clock(rises, rises[:-1] + high)


def test_cycle_duties_alternate_with_the_periods():
    t, v = alternating(160 * PS, 140 * PS, 60 * PS)
    duties = measure.cycle_duties(t, v, 0.35)
    assert duties[0::2] == pytest.approx(np.full(4, 60 / 160), abs=1e-4)
    assert duties[1::2] == pytest.approx(np.full(4, 60 / 140), abs=1e-4)


def test_cycle_duties_of_the_complement_are_the_low_times():
    t, v = alternating(160 * PS, 140 * PS, 60 * PS)
    duties = measure.cycle_duties(t, 0.7 - v, 0.35)
    assert sorted(set(np.round(duties, 4))) == pytest.approx([1 - 60 / 140, 1 - 60 / 160], abs=1e-4)


def test_period_split_of_alternating_periods():
    t, v = alternating(160 * PS, 140 * PS, 60 * PS)
    assert measure.period_split(t, v, 0.35) == pytest.approx(20 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("periods", [[150, 150, 170, 150, 152], [152, 150, 170, 150, 150]])
def test_period_split_picks_the_worst_pair_in_either_order(periods):
    rises = np.concatenate([[0.0], np.cumsum(periods)]) * PS
    t, v = clock(rises, rises[:-1] + 70 * PS)
    assert measure.period_split(t, v, 0.35) == pytest.approx(20 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("high, skew", [(78.5, 2.0), (75.0, -1.5)])
def test_duty_skew_sign_and_size(high, skew):
    rises = np.arange(9) * 153 * PS
    t, v = clock(rises, rises[:-1] + high * PS)
    assert measure.duty_skew(t, v, 0.35) == pytest.approx(skew * PS, abs=0.01 * PS)


def test_duty_skew_of_alternating_cycles_is_the_mean():
    t, v = alternating(160 * PS, 140 * PS, 75 * PS)
    assert measure.duty_skew(t, v, 0.35, group=2) == pytest.approx(0.0, abs=0.01 * PS)


def test_duty_skew_drops_an_odd_cycle_at_the_end():
    # seven cycles: 160, 140, ... 160 ps; over all seven the mean period is 151.4 ps, not 150
    t, v = alternating(160 * PS, 140 * PS, 75 * PS, cycles=8)
    stop = 1060 * PS + 1 * PS
    assert measure.duty_skew(t, v, 0.35, stop=stop, group=2) == pytest.approx(0.0, abs=0.01 * PS)
    assert measure.duty_skew(t, v, 0.35, stop=stop) == pytest.approx((75 - 1060 / 14) * PS, abs=0.01 * PS)


def test_duty_skew_needs_a_whole_group():
    t, v = clock([0.0, 150 * PS], [75 * PS])
    with pytest.raises(measure.MeasureError):
        measure.duty_skew(t, v, 0.35, group=2)
    with pytest.raises(measure.MeasureError):
        measure.duty_skew(t, v, 0.35, group=0)


@pytest.mark.parametrize("late_fall, late_rise, worst", [(2.0, -5.0, -5.0), (5.0, -2.0, 5.0)])
def test_complement_skew_picks_the_worst_edge_in_either_order(late_fall, late_rise, worst):
    rises = np.arange(6) * 150 * PS
    falls = rises[:-1] + 75 * PS
    grid = np.arange(-20.0, 800.0, 0.1) * PS
    t, true = clock(rises, falls, grid=grid)
    _, complement = clock(falls + late_rise * PS, rises + late_fall * PS, grid=grid)
    assert measure.complement_skew(t, true, complement, 0.35) == pytest.approx(worst * PS, abs=0.05 * PS)


def test_complement_skew_of_the_same_clock_fails():
    rises = np.arange(6) * 150 * PS
    t, v = clock(rises, rises[:-1] + 75 * PS)
    with pytest.raises(measure.MeasureError):
        measure.complement_skew(t, v, v, 0.35)


@pytest.mark.parametrize("function", [measure.cycle_duties, measure.period_split, measure.duty_skew])
def test_flat_or_garbled_waveform_raises(function):
    t = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        function(t, np.full(101, 0.7), 0.35)
    with pytest.raises(measure.MeasureError):
        function(t, np.where(t > 0.5e-9, np.nan, 0.0), 0.35)
    with pytest.raises(measure.MeasureError):
        function(t[:-1], np.zeros(101), 0.35)


def test_period_split_needs_three_edges():
    t, v = clock([0.0, 150 * PS], [75 * PS])
    with pytest.raises(measure.MeasureError):
        measure.period_split(t, v, 0.35)


def test_complement_skew_rejects_a_missing_complement():
    rises = np.arange(6) * 150 * PS
    t, v = clock(rises, rises[:-1] + 75 * PS)
    with pytest.raises(measure.MeasureError):
        measure.complement_skew(t, v, np.zeros_like(v), 0.35)
    with pytest.raises(measure.MeasureError):
        measure.complement_skew(t, v, v[:-1], 0.35)


def quadrature(spacing, high=150.0, period=300.0, periods=4, late_bbar_fall=None):
    """Taps b and d on one time axis, d later by spacing; all times in ps."""
    grid = np.arange(-20.0, periods * period + 200.0, 0.1) * PS
    rises = np.arange(periods + 1) * period
    b = clock(rises * PS, (rises + high) * PS, grid=grid)[1]
    d = clock((rises + spacing) * PS, (rises + spacing + period / 2) * PS, grid=grid)[1]
    if late_bbar_fall is None:
        return grid, b, d
    bbar = clock((rises + high) * PS, (rises + late_bbar_fall) * PS, grid=grid)[1]
    return grid, b, d, bbar


def test_ideal_doubler_of_late_d_is_short_by_twice_the_error():
    t, b, d = quadrature(80.0)
    t_out, v_out = measure.ideal_doubler(t, b, d, 0.35)
    window = dict(start=50 * PS, stop=1050 * PS)
    assert measure.cycle_duties(t_out, v_out, 0.35, **window) == pytest.approx(np.full(6, 70 / 150), abs=1e-4)
    assert measure.duty_skew(t_out, v_out, 0.35, group=2, **window) == pytest.approx(-5 * PS, abs=0.01 * PS)


def test_ideal_doubler_splits_the_cycles_by_the_tap_duty():
    t, b, d = quadrature(80.0, high=156.0)
    t_out, v_out = measure.ideal_doubler(t, b, d, 0.35)
    duties = measure.cycle_duties(t_out, v_out, 0.35, start=50 * PS, stop=1050 * PS)
    assert duties[0::2] == pytest.approx(np.full(3, 76 / 150), abs=1e-4)
    assert duties[1::2] == pytest.approx(np.full(3, 70 / 150), abs=1e-4)


@pytest.mark.parametrize("shift", [3.0, -2.0])
def test_ideal_doubler_follows_a_separate_complement(shift):
    # bbar falls shift ps after b rises, so the write-clock cycle that starts at d's fall ends high later
    t, b, d, bbar = quadrature(75.0, late_bbar_fall=shift)
    t_out, v_out = measure.ideal_doubler(t, b, d, 0.35, bbar=bbar, dbar=0.7 - d)
    duties = measure.cycle_duties(t_out, v_out, 0.35, start=50 * PS, stop=1050 * PS)
    assert duties[0::2] == pytest.approx(np.full(3, 75 / 150), abs=1e-4)
    assert duties[1::2] == pytest.approx(np.full(3, (75 + shift) / 150), abs=1e-4)


def test_ideal_doubler_rejects_a_stuck_or_garbled_input():
    t, b, d = quadrature(75.0)
    with pytest.raises(measure.MeasureError):
        measure.ideal_doubler(t, b, np.zeros_like(d), 0.35)
    with pytest.raises(measure.MeasureError):
        measure.ideal_doubler(t, b, np.where(t > 500 * PS, np.nan, d), 0.35)
    with pytest.raises(measure.MeasureError):
        measure.ideal_doubler(t, b, d[:-1], 0.35)


def test_duty_error_of_a_known_set():
    assert measure.duty_error([0.499, 0.503, 0.5]) == pytest.approx(0.003)
    assert measure.duty_error([0.496, 0.503]) == pytest.approx(-0.004)


@pytest.mark.parametrize("duties, worst", [([0.52, 0.49], 0.02), ([0.49, 0.52], 0.02),
                                           ([0.47, 0.51], -0.03), ([0.51, 0.47], -0.03)])
def test_duty_error_picks_the_worst_in_either_order(duties, worst):
    assert measure.duty_error(duties) == pytest.approx(worst)


def test_duty_error_of_measured_clocks():
    period = 300 * PS
    rises = np.arange(10) * period
    grid = np.linspace(-20 * PS, 10 * period, 20001)
    _, short = clock(rises, rises + 0.48 * period, grid=grid)
    _, long = clock(rises, rises + 0.51 * period, grid=grid)
    duties = [measure.duty(grid, v, 0.35) for v in (long, short)]
    assert measure.duty_error(duties) == pytest.approx(-0.02, abs=1e-4)


@pytest.mark.parametrize("duties", [[], [0.5, float("nan")], [0.5, 1.2], [0.0], [[0.5, 0.5]]])
def test_duty_error_rejects_garbled_input(duties):
    with pytest.raises(measure.MeasureError):
        measure.duty_error(duties)


# holds the source's rising edge at 308 ps and its falling edge at 385 ps
WINDOW = (300 * PS, 460 * PS)


def stage(delay_rise, delay_fall, cycles=6, period=154.0, high=77.0):
    """A source clock and a stage output with the given edge delays, on one grid; times in ps."""
    grid = np.arange(-20.0, cycles * period + 200.0, 0.1) * PS
    rises = np.arange(cycles + 1) * period
    falls = rises[:-1] + high
    _, source = clock(rises * PS, falls * PS, grid=grid)
    _, out = clock((rises + delay_rise) * PS, (falls + delay_fall) * PS, grid=grid)
    return grid, source, out


@pytest.mark.parametrize("delay_rise, delay_fall", [(50.0, 53.0), (55.0, 52.0), (40.0, 40.25)])
def test_trim_shift_is_the_fall_delay_less_the_rise_delay(delay_rise, delay_fall):
    t, source, out = stage(delay_rise, delay_fall)
    shift = measure.trim_shift(t, source, out, 0.35, WINDOW, WINDOW)
    assert shift == pytest.approx((delay_fall - delay_rise) * PS, abs=0.01 * PS)


def test_trim_shift_takes_the_edges_that_enter_the_window():
    # the output's fourth falling edge is 2 ps late; only a window holding the source's
    # fourth falling edge (at 539 ps) must see it
    grid = np.arange(-20.0, 1200.0, 0.1) * PS
    rises = np.arange(7) * 154.0
    falls = rises[:-1] + 77.0
    late = np.where(np.arange(6) == 3, 2.0, 0.0)
    _, source = clock(rises * PS, falls * PS, grid=grid)
    _, out = clock((rises + 50.0) * PS, (falls + 50.0 + late) * PS, grid=grid)
    first, second = (480 * PS, 640 * PS), (560 * PS, 720 * PS)
    assert measure.trim_shift(grid, source, out, 0.35, first, first) == pytest.approx(2 * PS, abs=0.01 * PS)
    assert measure.trim_shift(grid, source, out, 0.35, second, second) == pytest.approx(0.0, abs=0.01 * PS)


def test_trim_shift_reads_each_edge_in_its_own_window():
    # rising edges at 308 and 462 ps, falling edges at 385 and 539 ps; the late fall is the fourth
    grid = np.arange(-20.0, 1200.0, 0.1) * PS
    rises = np.arange(7) * 154.0
    falls = rises[:-1] + 77.0
    late = np.where(np.arange(6) == 3, 2.0, 0.0)
    _, source = clock(rises * PS, falls * PS, grid=grid)
    _, out = clock((rises + 50.0) * PS, (falls + 50.0 + late) * PS, grid=grid)
    shift = measure.trim_shift(grid, source, out, 0.35, (300 * PS, 320 * PS), (530 * PS, 550 * PS))
    assert shift == pytest.approx(2 * PS, abs=0.01 * PS)


def test_trim_shift_rejects_a_missing_or_garbled_output():
    t, source, out = stage(50.0, 50.0)
    with pytest.raises(measure.MeasureError):
        measure.trim_shift(t, source, np.zeros_like(out), 0.35, WINDOW, WINDOW)
    with pytest.raises(measure.MeasureError):
        measure.trim_shift(t, source, out[:-1], 0.35, WINDOW, WINDOW)
    with pytest.raises(measure.MeasureError):
        measure.trim_shift(t, source, np.where(t > 500 * PS, np.nan, out), 0.35, WINDOW, WINDOW)


def test_trim_shift_rejects_an_output_that_stopped():
    t, source, out = stage(50.0, 50.0)
    stuck = np.where(t > 250 * PS, 0.0, out)
    with pytest.raises(measure.MeasureError):
        measure.trim_shift(t, source, stuck, 0.35, WINDOW, WINDOW)


def test_trim_shift_needs_both_edges_in_the_window():
    t, source, out = stage(50.0, 53.0)
    # no source edge between 390 and 450 ps, and only a rising one between 300 and 320 ps
    with pytest.raises(measure.MeasureError):
        measure.trim_shift(t, source, out, 0.35, (390 * PS, 450 * PS), WINDOW)
    with pytest.raises(measure.MeasureError):
        measure.trim_shift(t, source, out, 0.35, WINDOW, (300 * PS, 320 * PS))


def smooth_stage(delay_rise, delay_fall, step=2.0, cycles=6, period=154.0, high=77.0, edge=12.0):
    """Source and output with tanh edges, both sampled every step ps from an offset grid; times in ps."""
    grid = np.arange(-20.0 + 0.37 * step, cycles * period + 200.0, step)
    rises = np.arange(cycles + 1) * period
    falls = rises[:-1] + high

    def wave(rise_times, fall_times):
        v = np.zeros_like(grid)
        for rise, fall in zip(rise_times, fall_times):
            v += 0.5 * (np.tanh((grid - rise) / (edge / 4)) - np.tanh((grid - fall) / (edge / 4)))
        return 0.7 * v

    return grid * PS, wave(rises, falls), wave(rises + delay_rise, falls + delay_fall)


def test_trim_shift_reads_coarsely_sampled_edges_closely():
    # straight lines between the 2 ps samples read this shift 0.045 ps short
    t, source, out = smooth_stage(49.1, 50.9, edge=16.0)
    assert measure.trim_shift(t, source, out, 0.35, WINDOW, WINDOW) == pytest.approx(1.8 * PS, abs=0.02 * PS)

import numpy as np
import pytest

from sliq import tuning
from sliq.measure import MeasureError


def taps(frequency, phases, stop, points=400):
    """Square waves of one frequency, each delayed by its phase in degrees."""
    t = np.linspace(0.0, stop, int(stop * frequency * points) + 1)
    waves = [np.where(((t * frequency - phase / 360.0) % 1.0) < 0.5, 0.7, 0.0) for phase in phases]
    return t, waves


def test_tap_order_accepts_the_wanted_mode():
    t, waves = taps(3e9, [45 * k for k in range(8)], 5e-9)
    assert tuning.tap_order_ok(t, waves, 0.35, 1e-9, 4e-9)


def test_tap_order_rejects_the_135_degree_mode():
    t, waves = taps(3e9, [(135 * k) % 360 for k in range(8)], 5e-9)
    assert not tuning.tap_order_ok(t, waves, 0.35, 1e-9, 4e-9)


def test_tap_order_rejects_a_reversed_ring():
    t, waves = taps(3e9, [(-45 * k) % 360 for k in range(8)], 5e-9)
    assert not tuning.tap_order_ok(t, waves, 0.35, 1e-9, 4e-9)


def test_tap_order_rejects_a_slot_off_by_a_third():
    phases = [45 * k for k in range(8)]
    phases[3] += 25
    t, waves = taps(3e9, phases, 5e-9)
    assert not tuning.tap_order_ok(t, waves, 0.35, 1e-9, 4e-9)


def test_tap_order_rejects_a_stopped_ring():
    t = np.linspace(0.0, 5e-9, 2001)
    waves = [np.full_like(t, 0.7) if k % 2 else np.zeros_like(t) for k in range(8)]
    with pytest.raises(MeasureError):
        tuning.tap_order_ok(t, waves, 0.35, 1e-9, 4e-9)


def test_tap_order_needs_taps():
    t, waves = taps(3e9, [0], 5e-9)
    with pytest.raises(MeasureError):
        tuning.tap_order_ok(t, waves, 0.35, 1e-9, 4e-9)


@pytest.mark.parametrize("phase", [90.0, 84.0, 97.5])
def test_spacing_of_known_delays(phase):
    t, (early, late) = taps(3.25e9, [0.0, phase], 5e-9, points=2000)
    assert tuning.spacing_deg(t, early, late, 0.35, 1e-9, 4e-9) == pytest.approx(phase, abs=0.2)


def test_spacing_is_measured_from_early_to_late():
    t, (early, late) = taps(3.25e9, [0.0, 90.0], 5e-9, points=2000)
    assert tuning.spacing_deg(t, late, early, 0.35, 1e-9, 4e-9) == pytest.approx(270.0, abs=0.2)


def test_spacing_needs_edges_of_both_taps():
    t, (early,) = taps(3e9, [0.0], 5e-9)
    with pytest.raises(MeasureError):
        tuning.spacing_deg(t, early, np.zeros_like(t), 0.35, 1e-9, 4e-9)


VCTRL = [0.21, 0.28, 0.35, 0.42, 0.49]


def linear_curve(f_middle, gain):
    return [f_middle * (1 + gain * (v - 0.35)) for v in VCTRL]


def test_relative_gain_of_a_known_curve():
    assert tuning.relative_gain(VCTRL, linear_curve(3e9, 0.64), 0.35) == pytest.approx(0.64, rel=1e-9)
    assert tuning.relative_gain(VCTRL, linear_curve(3e9, 1.28), 0.35) == pytest.approx(1.28, rel=1e-9)


def test_relative_gain_rejects_a_falling_curve():
    with pytest.raises(MeasureError):
        tuning.relative_gain(VCTRL, linear_curve(3e9, -0.64), 0.35)


@pytest.mark.parametrize("frequency", [[3e9, 3.1e9, float("nan"), 3.3e9, 3.4e9], [3e9, 3.1e9]])
def test_relative_gain_rejects_a_garbled_curve(frequency):
    with pytest.raises(MeasureError):
        tuning.relative_gain(VCTRL, frequency, 0.35)


def test_relative_gain_needs_the_point_inside():
    with pytest.raises(MeasureError):
        tuning.relative_gain(VCTRL, linear_curve(3e9, 0.64), 0.60)


def test_vctrl_at_inside_and_beyond_the_curve():
    curve = linear_curve(3e9, 0.64)
    assert tuning.vctrl_at(VCTRL, curve, 3e9) == pytest.approx(0.35)
    assert tuning.vctrl_at(VCTRL, curve, curve[1]) == pytest.approx(0.28)
    below = 3e9 * (1 + 0.64 * (0.15 - 0.35))
    assert tuning.vctrl_at(VCTRL, curve, below) == pytest.approx(0.15)


def test_lock_point_takes_the_band_nearest_mid_window():
    fast = linear_curve(3.3e9, 0.64)
    slow = linear_curve(2.9e9, 0.64)
    for curves in ({4: (VCTRL, fast), 5: (VCTRL, slow)}, {5: (VCTRL, slow), 4: (VCTRL, fast)}):
        band, vctrl = tuning.lock_point(curves, 2.95e9, 0.35)
        assert band == 5
        assert vctrl == pytest.approx(0.35 + (2.95 / 2.9 - 1) / 0.64)
        band, vctrl = tuning.lock_point(curves, 3.25e9, 0.35)
        assert band == 4
        assert vctrl == pytest.approx(0.35 + (3.25 / 3.3 - 1) / 0.64)


def test_lock_point_needs_curves():
    with pytest.raises(MeasureError):
        tuning.lock_point({}, 3e9, 0.35)


def test_trim_shift_picks_the_worst_pair_in_either_order():
    codes = [-15, 0, 15]
    assert tuning.trim_shift_pct(codes, [3.0e9, 3.003e9, 3.0e9]) == pytest.approx(0.1 / 15, rel=1e-3)
    assert tuning.trim_shift_pct(codes, [3.0e9, 3.0e9, 3.009e9]) == pytest.approx(0.3 / 15, rel=1e-3)
    assert tuning.trim_shift_pct(codes, [3.009e9, 3.0e9, 3.0e9]) == pytest.approx(0.3 / 15, rel=1e-3)


@pytest.mark.parametrize("codes, frequency", [
    ([-15, 0, 15], [3e9, float("nan"), 3e9]),
    ([-15, 0, 15], [3e9, 3e9]),
    ([0, 0, 15], [3e9, 3e9, 3e9]),
    ([0], [3e9]),
])
def test_trim_shift_rejects_garbled_input(codes, frequency):
    with pytest.raises(MeasureError):
        tuning.trim_shift_pct(codes, frequency)


def pulses(frequency, rise_phase, high_share, stop, points=4000):
    """A square wave of one frequency rising at rise_phase degrees and high for high_share of a period."""
    t = np.linspace(0.0, stop, int(stop * frequency * points) + 1)
    cycle = (t * frequency - rise_phase / 360.0) % 1.0
    return t, np.where(cycle < high_share, 0.7, 0.0)


def test_code_edges_read_a_known_delay_and_duty_in_each_window():
    frequency = 3.25e9
    t, reference = pulses(frequency, 0.0, 0.5, 4e-9)
    _, output = pulses(frequency, 190.0, 0.47, 4e-9)
    windows = [(0.2e-9, 1.2e-9), (1.2e-9, 2.2e-9), (2.2e-9, 3.2e-9)]
    delay, high, period = tuning.code_edges(t, reference, output, 0.35, windows)
    assert delay == pytest.approx([190.0 / 360.0 / frequency] * 3, abs=0.2e-12)
    assert high == pytest.approx([0.47 / frequency] * 3, abs=0.2e-12)
    assert period == pytest.approx([1 / frequency] * 3, abs=0.2e-12)


def test_code_edges_take_rising_edges_and_need_whole_pulses():
    frequency = 3.25e9
    t, reference = pulses(frequency, 0.0, 0.5, 4e-9)
    _, output = pulses(frequency, 190.0, 0.4, 4e-9)
    delay, high, _ = tuning.code_edges(t, reference, 0.7 - output, 0.35, [(0.2e-9, 1.2e-9)])
    assert delay[0] == pytest.approx((190.0 + 0.4 * 360.0) / 360.0 / frequency, abs=0.2e-12)
    assert high[0] == pytest.approx(0.6 / frequency, abs=0.2e-12)
    with pytest.raises(MeasureError):
        tuning.code_edges(t, reference, output, 0.35, [(0.2e-9, 0.6e-9)])
    with pytest.raises(MeasureError):
        tuning.code_edges(t, reference, np.zeros_like(t), 0.35, [(0.2e-9, 1.2e-9)])


def test_trim_curve_of_a_known_staircase():
    codes = list(range(-4, 4))
    values = [0.2 * code for code in codes]
    values[6] += 0.05
    low, high, below, above, rising = tuning.trim_curve(codes, values)
    assert (low, high) == (pytest.approx(0.15), pytest.approx(0.25))
    assert (below, above) == (pytest.approx(-0.8), pytest.approx(0.6))
    assert rising
    values[3] = values[4] + 0.01
    assert not tuning.trim_curve(codes, values)[4]


def test_trim_curve_on_the_carries_only():
    # a 3-bit trim whose middle bit is 0.05 light: the carry from word 3 to 4 is the smallest step
    weights = [0.2, 0.4, 0.75]
    codes = [-4, -3, -2, -1, 0, 3]
    values = [sum(weight for bit, weight in enumerate(weights) if (code + 4) >> bit & 1) for code in codes]
    low, high, below, above, rising = tuning.trim_curve(codes, values)
    assert low == pytest.approx(0.15) and high == pytest.approx(0.2)
    assert (below, above) == (pytest.approx(-0.75), pytest.approx(0.6))
    assert rising


@pytest.mark.parametrize("codes, values", [
    ([0, 2, 4], [0.0, 0.2, 0.6]),
    ([0, 1, 1], [0.0, 0.2, 0.6]),
    ([1, 2, 3], [0.2, 0.4, 0.6]),
    ([-1, 0, 1], [-0.2, float("nan"), 0.2]),
    ([-1, 0], [0.0]),
])
def test_trim_curve_rejects_garbled_input(codes, values):
    with pytest.raises(MeasureError):
        tuning.trim_curve(codes, values)


def test_worst_shift_takes_either_sign_per_code():
    assert tuning.worst_shift([0, 1, 2, 3], [0.0, 0.01, -0.02, -0.02]) == pytest.approx(0.03)
    assert tuning.worst_shift([0, 2], [0.0, 0.1]) == pytest.approx(0.05)
    with pytest.raises(MeasureError):
        tuning.worst_shift([0, 0], [0.0, 0.1])
    with pytest.raises(MeasureError):
        tuning.worst_shift([0, 1], [0.0, float("inf")])

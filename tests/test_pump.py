import math

import numpy as np
import pytest

from sliq import pump
from sliq.measure import MeasureError

UP, DOWN = 22e-6, 18e-6


def charge_curve(zero, offsets, up=UP, down=DOWN):
    """Charge per cycle of an ideal pump: the UP pulse grows at positive offsets and the DN pulse
    at negative ones, with a constant that puts the zero at zero."""
    offsets = np.asarray(offsets, dtype=float)
    constant = -(up if zero > 0 else down) * zero
    return constant + np.where(offsets > 0, up, down) * offsets


def test_zero_offset_on_either_side():
    offsets = np.array([-20, -2, 2, 20]) * 1e-12
    for zero in (-7e-12, 5e-12):
        assert pump.zero_offset(offsets, charge_curve(zero, offsets)) == pytest.approx(zero, abs=1e-16)


def test_zero_offset_ignores_the_order_of_points():
    offsets = np.array([20, -2, -20, 2]) * 1e-12
    assert pump.zero_offset(offsets, charge_curve(3e-12, offsets)) == pytest.approx(3e-12, abs=1e-16)


def test_zero_offset_past_the_range_extends_the_end_segment():
    offsets = np.array([-2, 2]) * 1e-12
    assert pump.zero_offset(offsets, UP * (offsets + 30e-12)) == pytest.approx(-30e-12)


def test_charge_falling_with_offset_fails():
    offsets = np.array([-20, 20]) * 1e-12
    with pytest.raises(MeasureError):
        pump.zero_offset(offsets, -charge_curve(0.0, offsets))


@pytest.mark.parametrize("offsets, charges", [
    ([1e-12], [1e-16]),
    ([1e-12, 1e-12], [1e-16, 2e-16]),
    ([0.0, float("nan")], [0.0, 1e-16]),
    ([0.0, 1e-12, 2e-12], [0.0, 1e-16]),
])
def test_garbled_points_fail(offsets, charges):
    with pytest.raises(MeasureError):
        pump.zero_offset(offsets, charges)


def test_zero_from_currents_takes_the_side_of_the_charge():
    # a positive charge at 1 ps is undone by the DN current, a negative one by the UP current
    assert pump.zero_from_currents(1e-12, 0.18e-15, UP, DOWN) == pytest.approx(-9e-12)
    assert pump.zero_from_currents(1e-12, -0.22e-15, UP, DOWN) == pytest.approx(11e-12)
    with pytest.raises(MeasureError):
        pump.zero_from_currents(0.0, 1e-16, UP, 0.0)


def test_currents_come_from_their_own_side():
    offsets = np.array([-2, 2, -20, 20]) * 1e-12
    up, down = pump.pump_currents(offsets, charge_curve(0.0, offsets), (1, 3), (2, 0))
    assert up == pytest.approx(UP)
    assert down == pytest.approx(DOWN)
    up, down = pump.pump_currents(offsets, charge_curve(0.0, offsets, up=DOWN, down=UP), (1, 3), (2, 0))
    assert (up, down) == pytest.approx((DOWN, UP))


def test_gain_ratio_sees_a_dead_zone():
    offsets = np.array([-2, 2, -20, 20]) * 1e-12
    assert pump.gain_ratio(offsets, charge_curve(0.0, offsets, up=20e-6, down=20e-6), (0, 1), (2, 3)) == \
        pytest.approx(1.0)
    flat = 20e-6 * np.array([0, 0, -18, 18]) * 1e-12  # nothing pumped within 2 ps of zero
    assert pump.gain_ratio(offsets, flat, (0, 1), (2, 3)) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        pump.gain_ratio(offsets, -flat, (0, 1), (2, 3))
    with pytest.raises(MeasureError):
        pump.slope(np.zeros(4), flat, 0, 1)


def test_cycle_charge_of_a_known_pulse_and_the_c1_term():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where((t > 1e-9) & (t < 1.05e-9), 20e-6, 0.0)
    assert pump.cycle_charge(t, current, 0.5e-9, 2e-9) == pytest.approx(1e-15, rel=2e-2)
    # C1 charging through the held vctrl shows as current into the source; it is added back
    relax = -1e-6 * np.ones_like(t)
    c1_voltage = 1e-6 * t / 18e-12
    assert pump.cycle_charge(t, relax, 0.0, 4e-9, 18e-12, c1_voltage) == pytest.approx(0.0, abs=1e-21)
    with pytest.raises(MeasureError):
        pump.cycle_charge(t, current, 3e-9, 5e-9)
    with pytest.raises(MeasureError):
        pump.cycle_charge(t, current, 0.0, 1e-9, 18e-12)


def test_edge_offsets_are_fb_minus_ref_and_need_one_edge():
    ref = np.array([1e-9, 5e-9])
    offsets = pump.edge_offsets(ref, ref + np.array([3e-12, -4e-12]), 200e-12)
    assert offsets == pytest.approx([3e-12, -4e-12])
    with pytest.raises(MeasureError):
        pump.edge_offsets(ref, np.array([1e-9]), 200e-12)


def test_harmonic_of_a_sine_and_a_point_charge():
    period = 4e-9
    grid = np.linspace(0, period, 4000, endpoint=False)
    assert pump.harmonic(grid, 3e-6 * np.sin(2 * math.pi * grid / period), period) == pytest.approx(3e-6)
    assert pump.harmonic(grid, 3e-6 * np.sin(4 * math.pi * grid / period), period, order=2) == pytest.approx(3e-6)
    # a narrow pulse of charge q has a first harmonic of 2q/T
    assert pump.harmonic(grid, np.zeros_like(grid), period, charge=1e-15, at=1e-9) == pytest.approx(0.5e-6)
    with pytest.raises(MeasureError):
        pump.harmonic(grid[::2][:1500], np.zeros(1500), period)


def test_lock_waveform_weights_cycles():
    t = np.linspace(0, 12e-9, 12001)
    current = np.where(t < 4e-9, 1.0, np.where(t < 8e-9, 3.0, 0.0))
    grid, locked = pump.lock_waveform(t, current, [0.0, 4e-9], [0.25, 0.75], 4e-9, points=100)
    assert locked[10:90] == pytest.approx(np.full(80, 2.5))
    assert pump.zero_weights(np.array([-2e-12, 2e-12]), 1e-12) == pytest.approx([0.25, 0.75])
    with pytest.raises(MeasureError):
        pump.lock_waveform(t, current, [10e-9], [1.0], 4e-9)


def test_filter_impedance_limits():
    # far below the zero C1 and C2 act together, far above only C2 with R to C1
    low = pump.filter_impedance(1e3, 7e3, 18e-12, 0.88e-12)
    assert low == pytest.approx(1 / (2 * math.pi * 1e3 * 18.88e-12), rel=1e-3)
    high = pump.filter_impedance(10e9, 7e3, 18e-12, 0.88e-12)
    assert high == pytest.approx(1 / (2 * math.pi * 10e9 * 0.88e-12), rel=1e-2)


def test_spur_of_a_known_modulation():
    # 1 mV at 250 MHz on 3 GHz/V: index 0.012, sidebands at -44.4 dBc, 6 dB more when doubled
    assert pump.spur_dbc(1e-3, 3e9, 250e6) == pytest.approx(20 * math.log10(0.006), abs=1e-9)
    assert pump.spur_dbc(1e-3, 3e9, 250e6, multiply=2) == pytest.approx(20 * math.log10(0.012), abs=1e-9)
    with pytest.raises(MeasureError):
        pump.spur_dbc(1e-3, -3e9, 250e6)

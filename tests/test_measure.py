import numpy as np
import pytest

from sliq import measure


def square(frequency, duty, stop, delay=0.0, points=200):
    t = np.linspace(0.0, stop, int(stop * frequency * points) + 1)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 0.7, 0.0)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75])


def test_frequency_of_a_known_clock():
    t, v = square(3.0e9, 0.5, 10e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(3.0e9, rel=1e-3)


def test_frequency_window_needs_three_edges():
    t, v = square(1.0e9, 0.5, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0.35, start=1.1e-9, stop=2.9e-9)


def test_duty_tells_high_from_low():
    t, v = square(1.0e9, 0.3, 20e-9)
    assert measure.duty(t, v, 0.35) == pytest.approx(0.3, abs=2e-3)
    assert measure.duty(t, 0.7 - v, 0.35) == pytest.approx(0.7, abs=2e-3)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([], []),
])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


def test_phase_error_sign_follows_the_lagging_edge():
    ref = np.arange(10) * 4e-9
    _, late = measure.phase_errors(ref, ref + 100e-12)
    _, early = measure.phase_errors(ref, ref - 100e-12)
    assert late == pytest.approx(np.full(10, 100e-12))
    assert early == pytest.approx(np.full(10, -100e-12))


def test_held_cycles_counts_only_the_settled_tail():
    period = 4e-9
    ref = np.arange(40) * period
    error = np.where(np.arange(40) < 25, 200e-12, 10e-12)
    held = measure.held_cycles(ref, ref + error, period, 40e-12, 100)
    assert held == 14


def test_held_cycles_sees_a_frequency_offset():
    period = 4e-9
    ref = np.arange(40) * period
    slip = np.arange(40) * 1e-12  # 250 ppm slow, yet inside 40 ps for all 40 cycles
    assert measure.held_cycles(ref, ref + slip, period, 40e-12, 100) == 0
    assert measure.held_cycles(ref, ref + slip, period, 40e-12, 300) == 39


def test_held_cycles_rejects_missing_edges():
    with pytest.raises(measure.MeasureError):
        measure.held_cycles([0.0], [0.0, 4e-9], 4e-9, 40e-12, 100)
    with pytest.raises(measure.MeasureError):
        measure.held_cycles([0.0, 4e-9, 8e-9], [2e-9], 4e-9, 40e-12, 100)


def test_band_overlap_of_known_bands():
    bands = [(3.0, 4.0), (2.5, 3.5), (2.0, 3.2)]
    assert measure.band_overlap(bands) == pytest.approx([50.0, 70.0])


def test_band_overlap_worst_pair_in_both_orders():
    bands = [(3.0, 4.0), (2.9, 3.8), (2.0, 3.2)]
    forward = measure.band_overlap(bands)
    backward = measure.band_overlap(bands[::-1])
    assert min(forward) == pytest.approx(min(backward)) == pytest.approx(100.0 * 0.3 / 0.9)


def test_band_overlap_gap_is_negative():
    assert measure.band_overlap([(3.0, 3.5), (2.0, 2.5)]) == pytest.approx([-100.0])


@pytest.mark.parametrize("bands", [[(3.0, 4.0)], [(3.0, 4.0), (3.0, 2.0)], [(3.0, float("nan")), (2.0, 3.0)]])
def test_band_overlap_rejects_bad_input(bands):
    with pytest.raises(measure.MeasureError):
        measure.band_overlap(bands)


def test_divide_counts_of_a_divide_by_12():
    clock = np.arange(0, 100) * 1e-9 / 3 + 0.1e-9
    out = np.arange(0, 8) * 4e-9
    assert measure.divide_counts(clock, out) == [12] * 7


def test_divide_counts_sees_a_lost_edge_in_either_cycle():
    clock = np.arange(0, 100) * 1e-9 / 3 + 0.1e-9
    out = np.arange(0, 4) * 4e-9
    assert measure.divide_counts(np.delete(clock, 5), out) == [11, 12, 12]
    assert measure.divide_counts(np.delete(clock, 30), out) == [12, 12, 11]


def test_divide_counts_with_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.divide_counts([1e-9], [0.0])
    with pytest.raises(measure.MeasureError):
        measure.divide_counts([], [0.0, 4e-9])
    with pytest.raises(measure.MeasureError):
        measure.divide_counts([1e-9], [4e-9, 0.0])

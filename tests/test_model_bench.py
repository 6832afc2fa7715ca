"""The model bench's measurement helpers and the loop bench's model comparison, on known answers."""

import math

import numpy as np
import pytest

from benches import loop, model
from sliq import lock
from sliq import model as loop_model
from sliq.measure import MeasureError


def admittance(f, r, c1, c2):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return s * c2 + 1 / (r + 1 / (s * c1))


FREQUENCIES = np.logspace(5, 8, 10)


@pytest.mark.parametrize("network", [(7e3, 18e-12, 0.88e-12), (5e3, 20e-12, 1e-12), (20e3, 4e-12, 2e-12)])
def test_filter_values_give_a_known_network(network):
    found = model.filter_values(FREQUENCIES, admittance(FREQUENCIES, *network))
    assert found == pytest.approx(network, rel=1e-6)


def test_filter_values_tell_c1_from_c2():
    r, c1, c2 = model.filter_values(FREQUENCIES, admittance(FREQUENCIES, 7e3, 0.88e-12, 18e-12))
    assert (c1, c2) == pytest.approx((0.88e-12, 18e-12), rel=1e-6)


def test_filter_values_reject_what_the_network_cannot_give():
    good = admittance(FREQUENCIES, 7e3, 18e-12, 0.88e-12)
    with pytest.raises(MeasureError):
        model.filter_values(FREQUENCIES, good + 1e-4)  # a large shunt conductance
    with pytest.raises(MeasureError):
        model.filter_values(FREQUENCIES, np.conj(good))  # wrong sign of the current
    broken = good.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        model.filter_values(FREQUENCIES, broken)
    with pytest.raises(MeasureError):
        model.filter_values(FREQUENCIES[:2], good[:2])
    with pytest.raises(MeasureError):
        model.filter_values(FREQUENCIES, good[:-1])


def test_pump_currents_from_the_three_sweeps():
    idle = np.array([1e-9, 2e-9, 3e-9])
    up, down = model.pump_currents(idle, idle + [20e-6, 21e-6, 22e-6], idle - [19e-6, 18e-6, 17e-6])
    assert up == pytest.approx([20e-6, 21e-6, 22e-6])
    assert down == pytest.approx([19e-6, 18e-6, 17e-6])


def test_pump_currents_with_the_sweeps_swapped_fail():
    idle = np.zeros(3)
    with pytest.raises(MeasureError):
        model.pump_currents(idle, idle - 20e-6, idle + 20e-6)
    with pytest.raises(MeasureError):
        model.pump_currents(idle, idle + 20e-6, idle[:2] - 20e-6)
    with pytest.raises(MeasureError):
        model.pump_currents(idle, [20e-6, np.nan, 20e-6], idle - 20e-6)


def preset_trace(tau, vmid, start=1e-9, stop=800e-9, delay=0.0):
    t = np.linspace(0, stop, 4001)
    rise = 1 - np.exp(-np.clip(t - start - delay, 0, None) / tau)
    return t, vmid * rise


@pytest.mark.parametrize("tau, vmid", [(36e-9, 0.35), (80e-9, 0.3325)])
def test_preset_fit_gives_level_and_time_constant(tau, vmid):
    t, v = preset_trace(tau, vmid)
    found_vmid, found_tau = model.preset_fit(t, v, 1e-9)
    assert found_vmid == pytest.approx(vmid, rel=1e-4)
    assert found_tau == pytest.approx(tau, rel=1e-3)


def test_preset_fit_fails_when_unsettled_or_falling():
    t, v = preset_trace(300e-9, 0.35)
    with pytest.raises(MeasureError):
        model.preset_fit(t, v, 1e-9)
    t, v = preset_trace(36e-9, 0.35)
    with pytest.raises(MeasureError):
        model.preset_fit(t, 0.35 - v, 1e-9)
    with pytest.raises(MeasureError):
        model.preset_fit(t, v, 2e-6)


def pulse(t, rise, fall, vdd=0.7, edge=10e-12):
    return vdd * np.clip((t - rise) / edge + 0.5, 0, 1) * np.clip((fall - t) / edge + 0.5, 0, 1)


def test_both_on_is_the_overlap_of_the_pulses_in_either_order():
    t = np.linspace(0, 4e-9, 40001)
    up, dn = pulse(t, 1.00e-9, 1.10e-9), pulse(t, 1.02e-9, 1.08e-9)
    assert model.both_on(t, up, dn, 0.35, 0, 4e-9) == pytest.approx(60e-12, abs=0.2e-12)
    assert model.both_on(t, dn, up, 0.35, 0, 4e-9) == pytest.approx(60e-12, abs=0.2e-12)
    late = pulse(t, 1.04e-9, 1.20e-9)
    assert model.both_on(t, up, late, 0.35, 0, 4e-9) == pytest.approx(60e-12, abs=0.2e-12)


def test_both_on_fails_without_one_overlapping_pulse_each():
    t = np.linspace(0, 4e-9, 40001)
    up = pulse(t, 1.00e-9, 1.10e-9)
    with pytest.raises(MeasureError):
        model.both_on(t, up, pulse(t, 1.2e-9, 1.3e-9), 0.35, 0, 4e-9)
    with pytest.raises(MeasureError):
        model.both_on(t, up, np.zeros_like(t), 0.35, 0, 4e-9)
    with pytest.raises(MeasureError):
        model.both_on(t, up, pulse(t, 1.0e-9, 1.1e-9) + pulse(t, 2.0e-9, 2.1e-9), 0.35, 0, 4e-9)


def square(t, period, delay, vdd=0.7, edge=5e-12):
    phase = np.mod(t - delay, period) / period
    return vdd * np.clip(np.minimum(phase * period, (0.5 - phase) * period) / edge + 0.5, 0, 1)


def test_divider_delays_from_the_clock_edge_before():
    t = np.linspace(0, 10e-9, 200001)
    clock = square(t, 1 / 3e9, 0.1e-9)
    out = square(t, 12 / 3e9, 0.1e-9 + 25e-12)
    delays = model.divider_delays(t, clock, out, 0.35, 0.5e-9)
    assert len(delays) == 2
    assert delays == pytest.approx([25e-12, 25e-12], abs=0.1e-12)


def test_divider_delays_fail_on_an_edge_without_clock_before():
    t = np.linspace(0, 10e-9, 200001)
    out = square(t, 12 / 3e9, 0.1e-9 + 25e-12)
    with pytest.raises(MeasureError):
        model.divider_delays(t, np.zeros_like(t), out, 0.35, 0.0)


def test_channel_bands_pick_the_nearest_band_at_vmid():
    frequencies = {band: 4.6e9 / (1 + 0.1 * band) for band in range(16)}
    bands = model.channel_bands(frequencies)
    for channel, band in bands.items():
        target = channel * 250e6
        assert all(abs(frequencies[band] - target) <= abs(f - target) for f in frequencies.values())
    assert bands[10] > bands[13]
    del frequencies[7]
    with pytest.raises(MeasureError):
        model.channel_bands(frequencies)


def figures(lock, bandwidth, margin):
    found = {}
    for channel, values in zip(model.CHANNELS, zip(lock, bandwidth, margin)):
        found |= {f"lock_time_us_n{channel}": values[0], f"bandwidth_mhz_n{channel}": values[1],
                  f"phase_margin_deg_n{channel}": values[2]}
    return found


def test_summary_picks_the_worst_in_either_order():
    first = model.summary(figures([1.0, 2.5, 1.5, 1.2], [9.0, 15.0, 8.0, 5.5], [60.0, 55.0, 58.0, 61.0]))
    second = model.summary(figures([2.5, 1.0, 1.2, 1.5], [5.5, 8.0, 15.0, 9.0], [55.0, 60.0, 61.0, 58.0]))
    for found in (first, second):
        assert found["lock_time_us"] == 2.5
        assert found["bandwidth_mhz"] == 15.0  # 1 MHz from 16, against 1.5 from 4
        assert found["phase_margin_deg"] == 55.0
    assert model.summary(figures([1] * 4, [3.0, 15.0, 8.0, 8.0], [60] * 4))["bandwidth_mhz"] == 3.0
    assert model.summary(figures([1] * 4, [8.0, 17.0, 4.5, 8.0], [60] * 4))["bandwidth_mhz"] == 17.0


def test_halves_balance_the_weights():
    parts = model.halves([1, 2, 3, 4, 5, 6], float)
    assert sorted(sum(part) for part in parts) == [10, 11]
    assert model.halves([3], float) == [[3]]


def test_between_bands_keeps_the_ends():
    guesses = model.between_bands(4.5e9, 1.5e9)
    assert guesses[0] == pytest.approx(4.5e9)
    assert guesses[15] == pytest.approx(1.5e9)
    assert 1 / guesses[5] == pytest.approx((10 / 15) / 4.5e9 + (5 / 15) / 1.5e9)


def test_check_finite_fails_on_anything_but_numbers():
    model.check_finite({"a": 1.0, "b": [1, 2.5], "c": {"d": "text"}})
    for broken in ({"a": math.nan}, {"a": [1.0, math.inf]}, {"a": []}, {"a": None}, {"a": True}):
        with pytest.raises(MeasureError):
            model.check_finite(broken)


# loop bench's comparison

VOLTS = (0.21, 0.28, 0.35, 0.42, 0.49)
HERTZ = (2.70e9, 2.85e9, 3.07e9, 3.26e9, 3.40e9)


def params():
    return loop_model.Params(
        corner="typical", vdd=0.7, f_ref=250e6, vmid=0.35, band_vmid={4: 3.07e9}, curves={4: (VOLTS, HERTZ)},
        trim_step_deg=math.nan, pump_vctrl=(0.07, 0.35, 0.63), pump_up=(20e-6, 20e-6, 19e-6),
        pump_dn=(18e-6, 20e-6, 20e-6), r=7e3, c1=18e-12, c2=0.9e-12, divider_delay=24e-12, overlap=34e-12,
        preset_vmid=0.35, preset_tau=math.nan)


def write(path, errors, start=60e-9):
    times = start + 4e-9 * np.arange(len(errors))
    lock.write_trace(path, times, errors, np.full(len(errors), 0.33), np.full(len(errors), 0.33))


def test_model_error_is_nil_on_the_models_own_step(tmp_path):
    vctrl = loop_model.lock_point(params(), 12, 4)
    errors = loop_model.phase_step(params(), 12, 4, vctrl, 500e-12, 30)
    write(tmp_path / "settle.csv", errors)
    assert loop.model_error(params(), 12, 4, vctrl, tmp_path / "settle.csv", 31) == pytest.approx(0, abs=0.05)


def test_model_error_is_the_largest_miss_over_the_step(tmp_path):
    vctrl = loop_model.lock_point(params(), 12, 4)
    errors = loop_model.phase_step(params(), 12, 4, vctrl, 100e-12, 10)
    errors[6] += 10e-12
    errors[3] -= 4e-12
    write(tmp_path / "transistor.csv", errors)
    assert loop.model_error(params(), 12, 4, vctrl, tmp_path / "transistor.csv", 10) == pytest.approx(10, abs=0.1)


def test_read_trace_gives_seconds(tmp_path):
    write(tmp_path / "loop.csv", [500e-12, 450e-12, 380e-12])
    times, errors = loop.read_trace(tmp_path / "loop.csv", 3)
    assert times == pytest.approx([60e-9, 64e-9, 68e-9], rel=1e-6)
    assert errors == pytest.approx([500e-12, 450e-12, 380e-12], rel=1e-6)


def test_read_trace_fails_on_a_missing_short_or_garbled_trace(tmp_path):
    path = tmp_path / "loop.csv"
    with pytest.raises(MeasureError):
        loop.read_trace(path, 3)
    write(path, [500e-12, 450e-12, 380e-12, 300e-12])
    with pytest.raises(MeasureError):
        loop.read_trace(path, 5)
    lines = path.read_text().splitlines()
    for broken in (lines[1:],                                   # no header
                   lines[:2] + lines[3:],                       # an edge left out
                   lines[:2] + [lines[2].replace(",", ";")] + lines[3:],
                   lines[:2] + ["64.0000,nan,0.33,0.33"] + lines[3:],
                   lines[:2] + ["64.0000,abc,0.33,0.33"] + lines[3:]):
        path.write_text("\n".join(broken) + "\n")
        with pytest.raises(MeasureError):
            loop.read_trace(path, 3)


def test_edge_nulls_leave_each_order_a_code_inside_its_range():
    for loop in model.trim.LOOPS:
        reach = abs(model.edge_nulls(9.0)[loop.word]) + 9.0 / model.plant.GAINS_MV[loop.name]
        assert reach == pytest.approx(min(-loop.lowest, loop.highest) - 1)


def test_calibration_time_from_a_cold_start_at_typical():
    params = loop_model.Params.load(model.ROOT / "verif" / "params" / "typical.json")
    figures = model.calibration_figures(params, 12)
    start = model.plant.cold_start(params, 12)
    assert start.lock_time_s * 1e6 < figures["calibration_us_zero_n12"] < figures["calibration_us_edge_n12"]
    assert figures["calibration_us_edge_n12"] < model.plant.TRIM_CYCLE_LIMIT * 4e-3


def test_a_cold_start_that_saturates_a_loop_is_not_a_calibration_time():
    params = loop_model.Params.load(model.ROOT / "verif" / "params" / "typical.json")
    start = model.plant.cold_start(params, 12, model.plant.TRIM_CYCLE_LIMIT, trimmed=True, nulls={"k": 40.0})
    assert start.trim_saturated and math.isfinite(start.trim_time_s)

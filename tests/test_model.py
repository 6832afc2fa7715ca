import json
import math
from pathlib import Path

import numpy as np
import pytest

from sliq import loop, model
from sliq.logic import Controls
from sliq.model import Engine, LinearLoop, ModelError, Params, Tuning
from sliq.plant import Plant

EXAMPLE = Path(__file__).parent / "cases" / "model_params_example.json"
T = 4e-9


def example():
    return json.loads(EXAMPLE.read_text())


def flat(up=20e-6, dn=20e-6, curve_gain=0.9):
    """The example with constant pump currents and a straight band-4 curve (relative gain
    curve_gain per volt at 3 GHz)."""
    found = example()
    found["pump"] = {"vctrl_v": [0.07, 0.63], "up_a": [up, up], "dn_a": [dn, dn]}
    volts = [0.21, 0.28, 0.35, 0.42, 0.49]
    found["ring"]["curves"]["4"]["frequency_hz"] = [3e9 * (1 + curve_gain * (v - 0.35)) for v in volts]
    return Params.from_dict(found)


def running(band=4, ndiv=4, pump_en=1, preset=0, en=1):
    return Controls(en=en, pump_en=pump_en, preset=preset, band=band, ndiv=ndiv, t180=0, c=0, t270=0, u180=0, k=0,
                    qs_en=0, qs_mode=0, qs_swap=0, det_sel=0, chop=0, dclk=0)


def phase_error(fb_times):
    (t,) = fb_times
    return t if t < T / 2 else t - T


# parameter file

def test_example_loads():
    params = Params.load(EXAMPLE)
    assert params.corner == "typical"
    assert sorted(params.band_vmid) == list(range(16))
    assert sorted(params.curves) == [3, 4, 5, 6]
    assert params.t_ref == pytest.approx(4e-9)


def _drop(found, *path):
    table = found
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]


def _set(found, value, *path):
    table = found
    for key in path[:-1]:
        table = table[key]
    table[path[-1]] = value


GARBLED = [
    ("missing ring", lambda d: _drop(d, "ring")),
    ("missing vdd", lambda d: _drop(d, "vdd")),
    ("missing corner", lambda d: _drop(d, "corner")),
    ("missing c2", lambda d: _drop(d, "filter", "c2_f")),
    ("missing overlap", lambda d: _drop(d, "pfd", "overlap_s")),
    ("missing preset tau", lambda d: _drop(d, "preset", "tau_s")),
    ("missing curve frequencies", lambda d: _drop(d, "ring", "curves", "4", "frequency_hz")),
    ("short curve", lambda d: _set(d, [2.7e9, 2.9e9, 3.1e9, 3.3e9], "ring", "curves", "4", "frequency_hz")),
    ("long curve", lambda d: _set(d, [0.2, 0.21, 0.28, 0.35, 0.42, 0.49], "ring", "curves", "4", "vctrl_v")),
    ("pump lists unequal", lambda d: _set(d, [20e-6] * 8, "pump", "up_a")),
    ("nan resistor", lambda d: _set(d, math.nan, "filter", "r_ohm")),
    ("infinite c1", lambda d: _set(d, math.inf, "filter", "c1_f")),
    ("zero delay", lambda d: _set(d, 0.0, "divider", "delay_s")),
    ("negative pump current", lambda d: _set(d, -1e-6, "pump", "dn_a", 3)),
    ("text for a number", lambda d: _set(d, "7k", "filter", "r_ohm")),
    ("true for a number", lambda d: _set(d, True, "ring", "vmid_v")),
    ("band 16", lambda d: _set(d, 1e9, "ring", "band_vmid_hz", "16")),
    ("falling curve", lambda d: _set(d, [3.4e9, 3.2e9, 3.0e9, 2.9e9, 2.7e9], "ring", "curves", "4", "frequency_hz")),
    ("delay past half a period", lambda d: _set(d, 2.5e-9, "divider", "delay_s")),
]


@pytest.mark.parametrize("mutate", [case for _, case in GARBLED], ids=[name for name, _ in GARBLED])
def test_garbled_parameters_fail(mutate):
    found = example()
    mutate(found)
    with pytest.raises(ModelError):
        Params.from_dict(found)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(EXAMPLE.read_text()[:-40])
    with pytest.raises(ModelError):
        Params.load(path)
    with pytest.raises(FileNotFoundError):
        Params.load(tmp_path / "absent.json")


def test_plant_needs_every_band():
    found = example()
    del found["ring"]["band_vmid_hz"]["9"]
    params = Params.from_dict(found)
    assert model.lock_point(params, 12, 4) == pytest.approx(0.3342, abs=1e-4)
    with pytest.raises(ModelError):
        Plant(params)


# ring and pump curves

def test_ring_between_and_beyond_the_points():
    params = Params.load(EXAMPLE)
    f = params.band_vmid[4]
    assert params.frequency(4, 0.35) == pytest.approx(1.00 * f, rel=1e-3)
    assert params.frequency(4, 0.315) == pytest.approx(0.965 * f, rel=1e-3)
    # on at the end slopes, 0.05 of f per 0.07 V at either end
    assert params.frequency(4, 0.56) == pytest.approx((1.11 + 0.05) * f, rel=1e-3)
    assert params.frequency(4, 0.14) == pytest.approx((0.88 - 0.05) * f, rel=1e-3)
    assert params.frequency(4, -5.0) == model.FLOOR_HZ
    assert params.frequency(4, -0.01) > model.FLOOR_HZ


def test_unmeasured_band_takes_the_nearest_shape():
    found = example()
    found["ring"]["curves"]["6"]["frequency_hz"] = [2.0e9, 2.4e9, 2.5e9, 2.6e9, 3.0e9]
    params = Params.from_dict(found)
    f7 = params.band_vmid[7]
    assert params.frequency(7, 0.35) == pytest.approx(f7)
    assert params.frequency(7, 0.21) == pytest.approx(f7 * 2.0 / 2.5)
    assert params.frequency(7, 0.49) == pytest.approx(f7 * 3.0 / 2.5)
    # band 2 is nearest band 3, band 9 nearest band 6
    assert params.frequency(2, 0.21) == pytest.approx(params.band_vmid[2] * 0.88, rel=1e-3)
    assert params.frequency(9, 0.21) == pytest.approx(params.band_vmid[9] * 0.8)


@pytest.mark.parametrize("order", [("3", "5"), ("5", "3")])
def test_a_tie_takes_the_lower_band_in_either_order(order):
    found = example()
    shapes = {"3": [2.9e9, 3.1e9, 3.3e9, 3.5e9, 3.7e9], "5": [2.0e9, 2.6e9, 2.8e9, 2.9e9, 3.0e9]}
    curves = {key: {"vctrl_v": [0.21, 0.28, 0.35, 0.42, 0.49], "frequency_hz": shapes[key]} for key in order}
    found["ring"]["curves"] = curves
    params = Params.from_dict(found)
    assert params.frequency(4, 0.21) == pytest.approx(params.band_vmid[4] * 2.9 / 3.3)


def test_pump_linear_between_points_and_held_to_the_rails():
    params = Params.load(EXAMPLE)
    up, dn = params.pump(0.385)
    assert up == pytest.approx(19.55e-6)
    assert dn == pytest.approx(19.5e-6)
    assert params.pump(0.66) == pytest.approx((16.5e-6 * 0.04 / 0.07, 20.2e-6))
    assert params.pump(0.03) == pytest.approx((20.6e-6, 16.0e-6 * 0.03 / 0.07))
    assert params.pump(0.0) == (20.6e-6, 0.0)
    assert params.pump(0.75) == (0.0, 20.2e-6)


def test_lock_point_inside_the_measured_curve_only():
    params = flat()
    assert model.lock_point(params, 12, 4) == pytest.approx(0.35)
    assert model.lock_point(params, 13, 4) == pytest.approx(0.35 + (13 / 12 - 1) / 0.9)
    with pytest.raises(ModelError):
        model.lock_point(params, 10, 4)  # 2.5 GHz, below the curve's 2.62
    with pytest.raises(ModelError):
        model.lock_point(Params.load(EXAMPLE), 13, 6)  # above it
    with pytest.raises(ModelError):
        model.lock_point(params, 14, 4)


def test_linear_loop_takes_the_slope_and_mean_current_at_vctrl():
    params = Params.load(EXAMPLE)
    _, f = params.curves[4]
    between = model.linear_loop(params, 12, 4, 0.32)
    assert between.kvco == pytest.approx((f[2] - f[1]) / 0.07)
    assert between.icp == pytest.approx((20.0e-6 - 0.3e-6 * 4 / 7 + 19.2e-6 + 0.2e-6 * 4 / 7) / 2)
    at_knot = model.linear_loop(params, 12, 4, 0.35)
    assert at_knot.kvco == pytest.approx((f[3] - f[1]) / 0.14)
    assert (at_knot.n, at_knot.r, at_knot.delay) == (12, 7000.0, 27e-12)


# linear sampled loop

def _alias_sum(loop_, f, terms):
    m = np.arange(-terms, terms + 1)
    s = 2j * np.pi * (np.asarray(f)[:, None] + m[None, :] / loop_.t_ref)
    z = (1 + s * loop_.r * loop_.c1) / (s * (loop_.c1 + loop_.c2) * (1 + s * loop_.tau))
    return np.sum(loop_.icp * z * loop_.kvco / (loop_.n * s) * np.exp(-s * loop_.delay), axis=1)


def test_closed_form_is_the_converged_alias_sum():
    params = Params.load(EXAMPLE)
    loop_ = model.linear_loop(params, 12, 4, model.lock_point(params, 12, 4))
    f = np.array([1e6, 8e6, 60e6, 120e6])
    exact = loop_.open_loop(f)
    misses = [np.max(np.abs(_alias_sum(loop_, f, terms) / exact - 1)) for terms in (10, 100, 1000, 10000)]
    # the terms fall as 1/m^2, so each tenfold more terms takes the miss down about tenfold or more
    assert all(later < earlier / 8 for earlier, later in zip(misses, misses[1:]))
    assert misses[-1] < 1e-8


def test_tends_to_the_continuous_model_well_below_the_reference():
    params = Params.load(EXAMPLE)
    found = model.linear_loop(params, 12, 4, model.lock_point(params, 12, 4))
    sampled = LinearLoop(found.icp, found.r, found.c1, found.c2, found.kvco, found.n, 0.0, found.t_ref)
    continuous = loop.Loop(found.icp, found.r, found.c1, found.c2, found.kvco, found.n)
    misses = [abs(sampled.open_loop(f) / continuous.open_loop(f) - 1) for f in (1e4, 1e5, 1e6)]
    assert misses[0] < 2e-4
    assert misses[1] == pytest.approx(10 * misses[0], rel=0.1)
    assert misses[2] == pytest.approx(10 * misses[1], rel=0.1)


def test_first_order_loop_matches_its_z_domain_answer():
    # C1 huge and C2 tiny leave the resistor alone: L(z) = a / (z - 1), a = icp r kvco t_ref / n
    first = LinearLoop(icp=20e-6, r=7e3, c1=1.0, c2=1e-18, kvco=3e9, n=12, delay=0.0, t_ref=T)
    a = 20e-6 * 7e3 * 3e9 * T / 12
    pole = 1 - a
    bandwidth = math.acos((1 + pole**2 - 2 * a**2) / (2 * pole)) / (2 * math.pi * T)
    crossover = 2 * math.asin(a / 2) / (2 * math.pi * T)
    assert first.bandwidth_hz() == pytest.approx(bandwidth, rel=1e-5)
    assert first.crossover_hz() == pytest.approx(crossover, rel=1e-5)
    assert first.phase_margin_deg() == pytest.approx(90 - math.degrees(math.pi * crossover * T), abs=1e-3)
    assert min(abs(first.poles() - pole)) < 1e-9
    errors = first.phase_step(1.0, 5)
    assert errors == pytest.approx([pole**k for k in range(6)], abs=1e-12)


def test_example_meets_the_loop_rows_on_every_channel():
    params = Params.load(EXAMPLE)
    for channel, band in ((10, 7), (11, 5), (12, 4), (13, 3)):
        found = model.linear_loop(params, channel, band, model.lock_point(params, channel, band))
        assert 4e6 <= found.bandwidth_hz() <= 16e6
        assert found.phase_margin_deg() >= 50
        assert np.all(np.abs(found.poles()) < 1)


# time-domain engine

def _crossing(cycles, length, target):
    low, high = 0.0, length
    for _ in range(200):
        middle = (low + high) / 2
        if cycles(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@pytest.mark.parametrize("start", [0.10, 0.60])
def test_ring_count_against_an_analytic_case(start):
    """vctrl relaxes to vmid under preset; on a straight curve the cycle count is analytic."""
    params = flat(curve_gain=0.9)
    engine = Engine(params)
    engine.vctrl = engine.vc1 = start
    engine.set(en=1, pump_en=0, preset=1, tuning=Tuning([0.0, 1.0], [3e9 * 0.685, 3e9 * 1.585]), modulus=12)
    edges = engine.run(6e-9, ref_edge=False)

    tau, vmid = params.preset_tau, params.preset_vmid

    def cycles(t):
        return 3e9 * (t + 0.9 * (start - vmid) * tau * (1 - math.exp(-t / tau)))

    expected = _crossing(cycles, 6e-9, 12) + params.divider_delay
    assert edges[0] == pytest.approx(expected, abs=1e-16)


@pytest.mark.parametrize("current", [20e-6, -20e-6])
def test_ring_count_across_the_curve_points(current, monkeypatch):
    """A pump current held for 12 ns moves vctrl across two points of the curve."""
    params = Params.load(EXAMPLE)
    tuning = params.tuning(4)
    engine = Engine(params)
    engine.vctrl = engine.vc1 = 0.35
    engine.set(en=1, pump_en=1, preset=0, tuning=tuning, modulus=24)
    engine.up, engine.dn = current > 0, current < 0

    # the engine takes the pump current at vctrl at the start of each step, so one long step
    # holds it at its starting value like the reference below
    monkeypatch.setattr(model, "PUMP_STEP_S", 1.0)
    edges = engine.run(12e-9, ref_edge=False)

    # the same current integrated on a 10 fs grid
    up, dn = params.pump(0.35)
    held = up if current > 0 else -dn
    c1, c2, r = params.c1, params.c2, params.r
    t = np.linspace(0, 12e-9, 1_200_001)
    settled = held * r * c1 / (c1 + c2)
    vctrl = 0.35 + (held * t + c1 * settled * (1 - np.exp(-t * (c1 + c2) / (r * c1 * c2)))) / (c1 + c2)
    assert abs(vctrl[-1] - 0.35) > 0.08
    region = np.searchsorted(tuning.knots, vctrl, side="right")
    frequency = np.array(tuning.intercepts)[region] + np.array(tuning.slopes)[region] * vctrl
    cycles = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))])
    expected = np.interp(24, cycles, t) + params.divider_delay
    assert edges[0] == pytest.approx(expected, abs=0.1e-12)


@pytest.mark.parametrize("step", [20e-12, -20e-12])
def test_phase_step_decays_with_the_closed_loop_poles(step):
    params = flat()
    vctrl = model.lock_point(params, 12, 4)
    found = model.phase_step(params, 12, 4, vctrl, step, 150)
    linear = model.linear_loop(params, 12, 4, vctrl)
    assert found[0] == pytest.approx(step, abs=1e-18)
    assert np.max(np.abs(found - linear.phase_step(step, 150))) < 0.02 * abs(step)
    # the slowest pole sets the tail
    slowest = max(abs(linear.poles()))
    assert abs(found[150]) < 3 * slowest**150 * abs(step) + 0.01e-12


def test_large_step_stays_near_the_linear_loop():
    params = Params.load(EXAMPLE)
    vctrl = model.lock_point(params, 12, 4)
    found = model.phase_step(params, 12, 4, vctrl, 500e-12, 100)
    linear = model.linear_loop(params, 12, 4, vctrl).phase_step(500e-12, 100)
    assert model.model_error_pct(found, linear, 500e-12) < 2
    assert found[1] < found[0] and found[20] < 0


@pytest.mark.parametrize("scale, sign", [(1.1, -1), (0.9, +1)])
def test_frequency_detection(scale, sign):
    """A ring 10% fast pulls vctrl down and one 10% slow pulls it up, from vmid on."""
    plant = Plant(Params.load(EXAMPLE), frequency_scale=scale)
    for _ in range(120):
        plant.cycle(running(pump_en=0, preset=1))
    assert plant.vctrl == pytest.approx(0.35, abs=1e-4)
    for _ in range(30):
        plant.cycle(running())
    assert sign * (plant.vctrl - 0.35) > 0.03


@pytest.mark.parametrize("up, dn", [(20e-6, 21e-6), (21e-6, 20e-6)])
def test_overlap_with_unequal_currents_gives_the_static_offset(up, dn):
    params = flat(up=up, dn=dn)
    errors = model.phase_step(params, 12, 4, model.lock_point(params, 12, 4), 0.0, 400)
    # The charges balance when the longer pulse is UP's (fb lags) or DN's (fb leads), so the
    # current of the longer pulse divides.
    expected = (dn - up) * params.overlap / (up if dn > up else dn)
    assert np.sign(errors[-1]) == np.sign(dn - up)
    assert errors[-1] == pytest.approx(expected, rel=2e-3)


# plant

def test_enable_low_holds_vctrl_at_zero_and_stops_the_ring():
    plant = Plant(Params.load(EXAMPLE))
    for _ in range(20):
        plant.cycle(running(pump_en=0, preset=1))
    fb_times, _ = plant.cycle(running(en=0, pump_en=0))
    assert plant.vctrl == 0.0
    assert plant.cycle(running(en=0))[0] == []


def test_preset_approaches_vmid_with_its_time_constant():
    params = Params.load(EXAMPLE)
    plant = Plant(params)
    plant.cycle(running(pump_en=0, preset=1))
    assert plant.vctrl == pytest.approx(0.35 * (1 - math.exp(-T / params.preset_tau)), rel=1e-9)
    assert plant.vc1 == pytest.approx(plant.vctrl)


def test_pump_off_leaves_vctrl_alone():
    plant = Plant(Params.load(EXAMPLE), frequency_scale=1.1)
    for _ in range(150):
        plant.cycle(running(pump_en=0, preset=1))
    held = plant.vctrl
    for _ in range(20):
        plant.cycle(running(pump_en=0))
    assert plant.vctrl == pytest.approx(held, abs=1e-12)


def _settled_at_vmid(params):
    plant = Plant(params)
    for _ in range(300):
        plant.cycle(running(pump_en=0, preset=1))
    return plant


@pytest.mark.parametrize("change", [{"band": 0}, {"band": 9}, {"ndiv": 0}, {"ndiv": 7}])
def test_band_and_divider_changes_take_effect_at_once(change):
    params = Params.load(EXAMPLE)
    plant = _settled_at_vmid(params)
    edges = [k * T + t for k in range(3) for t in plant.cycle(running(pump_en=0, preset=1))[0]]
    after = [3 * T + t for t in plant.cycle(running(pump_en=0, preset=1, **change))[0]]
    after += [4 * T + t for t in plant.cycle(running(pump_en=0, preset=1, **change))[0]]

    # ring cycles still to go at the change, then counted at the new frequency to the new modulus
    old, new = params.frequency(4, 0.35), params.frequency(change.get("band", 4), 0.35)
    n = 8 + change.get("ndiv", 4)
    done = (3 * T - edges[-1] + params.divider_delay) * old
    assert after[0] == pytest.approx(3 * T + (n - done) / new + params.divider_delay, rel=1e-6)


def test_pinned_ring_and_forced_feedback():
    params = Params.load(EXAMPLE)
    plant = Plant(params, pinned_share=0.01, pinned_from=10)
    for _ in range(150):
        plant.cycle(running(pump_en=0, preset=1))
    edges = [k * T + t for k in range(6) for t in plant.cycle(running())[0]]
    assert np.diff(edges) == pytest.approx(T / 1.01, rel=1e-9)

    forced = Plant(params, fb_offset_s=-150e-12, fb_offset_from=3)
    found = [forced.cycle(running(en=0 if k < 2 else 1))[0] for k in range(6)]
    assert found[:3] == [[], [], []]
    assert all(times == [pytest.approx(T - 150e-12)] for times in found[3:])


# agreement figure

def test_model_error_known_answer():
    step = 100e-12
    model_errors = np.array([100, 80, 50, 20]) * 1e-12
    measured = np.array([60, 78, 56, 19]) * 1e-12
    assert model.model_error_pct(model_errors, measured, step) == pytest.approx(6.0)
    assert model.model_error_pct(measured, model_errors, step) == pytest.approx(6.0)
    assert model.model_error_pct(model_errors, measured, -step) == pytest.approx(6.0)


@pytest.mark.parametrize("measured, step", [
    (np.array([1.0, 2.0]), 1.0),
    (np.array([1.0, 2.0, math.nan]), 1.0),
    (np.array([1.0, 2.0, 3.0]), 0.0),
])
def test_model_error_rejects_bad_input(measured, step):
    with pytest.raises(ModelError):
        model.model_error_pct(np.array([1.0, 2.0, 3.0]), measured, step)

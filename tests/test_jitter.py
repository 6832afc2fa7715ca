import math

import numpy as np
import pytest

from sliq import jitter
from sliq import model as loop_model
from sliq.measure import MeasureError

CARRIER = 3.25e9
OMEGA = 2 * math.pi * CARRIER


def isf_points(gamma, count=240):
    """Phases and edge shift per charge (s/C) of an ISF gamma(x) on a node of swing charge 50 fC."""
    phase = np.arange(count) / count
    return phase, gamma(phase) / (50e-15 * OMEGA)


def test_sinusoidal_isf_and_white_current_give_hajimiri():
    phase, h = isf_points(lambda x: 0.8 * np.cos(2 * np.pi * x))
    white, _ = jitter.ring_drift(phase, h, phase[:8] * 5, np.full(8, 1e-22), np.zeros((1, 8, 1)), nodes=1)
    found = jitter.ssb_dbc(jitter.timing([1e6], white), CARRIER)[0]
    expected = 10 * math.log10((0.8 ** 2 / 2) * 1e-22 / (8 * math.pi ** 2 * 1e6 ** 2 * (50e-15) ** 2))
    assert found == pytest.approx(expected, abs=0.01)

    eight, _ = jitter.ring_drift(phase, h, phase[:8] * 5, np.full(8, 1e-22), np.zeros((1, 8, 1)), nodes=8)
    assert 10 * math.log10(eight / white) == pytest.approx(10 * math.log10(8), abs=1e-9)


def test_flicker_enters_through_the_mean_of_the_isf():
    phase, h = isf_points(lambda x: 0.3 + 0.8 * np.cos(2 * np.pi * x))
    instants = np.arange(10) / 10
    flicker = np.full((1, 10, 2), 1e-20) * np.array([1.0, 0.1])
    white, slow = jitter.ring_drift(phase, h, instants, np.zeros(10), flicker, nodes=1)
    assert white == 0
    # c0 = 2 mean(gamma) = 0.6; L = c0^2 S / (32 pi^2 f^2 q^2)
    found = jitter.ssb_dbc(jitter.timing([1e5, 1e6], slow), CARRIER)
    expected = [10 * math.log10(0.6 ** 2 * s / (32 * math.pi ** 2 * f ** 2 * (50e-15) ** 2))
                for f, s in ((1e5, 1e-20), (1e6, 1e-21))]
    assert found == pytest.approx(expected, abs=0.01)


def test_flicker_of_two_devices_adds_in_power_and_a_modulated_one_is_weighted():
    phase, h = isf_points(lambda x: np.cos(2 * np.pi * x))
    instants = np.arange(20) / 20
    # Current only in the first half of the period, where the ISF is mostly positive.
    shape = np.where(instants < 0.5, 1.0, 0.0)
    one = np.zeros((1, 20, 1))
    one[0, :, 0] = 4e-20 * shape ** 2
    _, single = jitter.ring_drift(phase, h, instants, np.zeros(20), one, nodes=1)
    _, double = jitter.ring_drift(phase, h, instants, np.zeros(20), np.concatenate([one, one]), nodes=1)
    assert double[0] == pytest.approx(2 * single[0], rel=1e-12)
    grid = np.arange(jitter.PHASE_POINTS) / jitter.PHASE_POINTS
    weight = np.mean(np.interp(grid, phase, h, period=1) * np.interp(grid, instants, 2e-10 * shape, period=1))
    assert single[0] == pytest.approx(weight ** 2, rel=1e-9)


def test_flat_and_falling_spectra_integrate_to_known_values():
    f = np.logspace(3, 9, 61)
    assert jitter.integrate(f, np.full(f.size, 2e-30), 1e4, 125e6) == pytest.approx(2e-30 * (125e6 - 1e4), rel=1e-9)
    falling = 1e-18 / f ** 2
    assert jitter.integrate(f, falling, 1e4, 125e6) == pytest.approx(1e-18 * (1 / 1e4 - 1 / 125e6), rel=1e-9)
    inverse = 1e-22 / f
    assert jitter.integrate(f, inverse, 1e4, 1e8) == pytest.approx(1e-22 * math.log(1e4), rel=1e-9)
    assert jitter.rms(f, np.full(f.size, 4e-30), 1e4, 1e8) == pytest.approx(math.sqrt(4e-30 * (1e8 - 1e4)))


def test_transfers_at_low_and_high_offset():
    loop = loop_model.LinearLoop(icp=20e-6, r=7e3, c1=18e-12, c2=0.9e-12, kvco=2.5e9, n=13, delay=24e-12, t_ref=4e-9)
    closed, error = jitter.loop_shaping(loop.open_loop(np.array([1e4, 100e6])))
    assert closed[0] == pytest.approx(1, abs=1e-3)
    assert error[0] < 1e-4
    assert error[1] == pytest.approx(1, abs=0.1)
    assert closed[1] < 0.01


def test_filter_resistor_noise_through_the_loop_matches_the_input_referred_form():
    # a current noise on vctrl, taken as VCO-side noise high-passed by 1/(1 + L), equals the
    # same current referred to the phase detector and low-passed by L/(1 + L), in the continuous loop
    f = np.logspace(4, 7, 7)
    r, c1, c2, icp, kvco, n, t_ref = 7e3, 18e-12, 0.9e-12, 20e-6, 2.5e9, 13, 4e-9
    z = jitter.filter_impedance(f, r, c1, c2)
    s = 2j * np.pi * f
    gain = icp * z * kvco / (n * s)
    closed, error = jitter.loop_shaping(gain)
    current = np.full(f.size, 1e-24)
    carrier = n / t_ref
    ring_side = jitter.vctrl_timing(f, current * np.abs(z) ** 2, kvco, carrier) * error
    detector_side = jitter.input_timing(current, icp, t_ref) * closed
    assert ring_side == pytest.approx(detector_side, rel=1e-9)


def test_gating_folds_white_noise_by_duty_and_slow_noise_by_its_square():
    assert jitter.gated(1.0, 0.0, 0.01) == pytest.approx(0.01)
    assert jitter.gated(0.0, 1.0, 0.01) == pytest.approx(1e-4)
    with pytest.raises(MeasureError):
        jitter.gated(1.0, 1.0, 0.0)


def test_white_node_noise_over_slew_gives_kt_over_c_like_jitter():
    f = np.logspace(4, 14, 201)
    g, c = 1e-3, 2e-15
    y = g + 2j * np.pi * f * c
    current = np.full(f.size, 4 * 1.380649e-23 * 300 * g)
    voltage = jitter.node_voltage(f, current, y, c, transition=1e-12)
    assert jitter.edge_jitter(f, voltage, slew=1e10) == pytest.approx(math.sqrt(1.380649e-23 * 300 / c) / 1e10, rel=0.01)
    # a slow node is limited to the transition
    slow = jitter.node_voltage(f, current, 1e-9 + 2j * np.pi * f * c, c, transition=10e-12)
    assert slow[0] == pytest.approx(current[0] / (c / 10e-12) ** 2)


def test_white_edges_spread_to_half_the_edge_rate():
    psd = jitter.white_edges(1e-12, 250e6)
    assert psd * 125e6 == pytest.approx(1e-24)


def edges(period, count, shifts_at, start=0.0):
    """Edge times of a clock with steps in timing: shifts_at holds (time, shift) pairs."""
    times = start + period * np.arange(count)
    for when, shift in shifts_at:
        times = np.where(times > when, times + shift, times)
    return times


def test_kick_response_recovers_phase_and_sign_of_each_shift():
    period = 300e-12
    kicks = np.array([3.1e-9, 3.6e-9, 4.1e-9])
    shifts = [0.4e-12, -0.25e-12, 0.1e-12]
    reference = [edges(period, 40, []), edges(period, 40, [], start=period / 2)]
    kicked = [edges(period, 40, zip(kicks, shifts)), edges(period, 40, zip(kicks, shifts), start=period / 2)]
    origin = reference[0]
    phases, found, spreads = jitter.kick_response(reference, kicked, origin, kicks, settle=1.5 * period)
    assert found == pytest.approx(shifts, abs=1e-16)
    expected = [(3.1e-9 % period) / period, ((3.6e-9 - 0.4e-12) % period) / period,
                ((4.1e-9 - 0.15e-12) % period) / period]
    assert phases == pytest.approx(expected, abs=1e-9)
    assert np.all(spreads < 1e-16)


def test_kick_response_refuses_overlapping_windows_and_lost_edges():
    period = 300e-12
    reference = [edges(period, 40, [])]
    with pytest.raises(MeasureError):
        jitter.kick_response(reference, reference, reference[0], [3.0e-9, 3.2e-9], settle=1.5 * period)
    lost = [np.delete(reference[0], 12)]
    with pytest.raises(MeasureError):
        jitter.kick_response(reference, lost, reference[0], [3.0e-9], settle=1.5 * period)


def test_missing_or_non_finite_inputs_fail():
    phase, h = isf_points(lambda x: np.cos(2 * np.pi * x))
    with pytest.raises(MeasureError):
        jitter.ring_drift(phase, h, phase[:8], [1e-22] * 7 + [np.nan], np.zeros((1, 8, 1)), nodes=1)
    with pytest.raises(MeasureError):
        jitter.ring_drift(phase, h, phase[:8], np.full(8, 1e-22), np.zeros((1, 7, 1)), nodes=1)
    with pytest.raises(MeasureError):
        jitter.ring_drift(phase, np.where(phase > 0.5, np.inf, h), phase[:8], np.full(8, 1e-22),
                          np.zeros((1, 8, 1)), nodes=1)
    with pytest.raises(MeasureError):
        jitter.integrate([1e3, 1e6], [1.0, np.nan], 1e4, 1e5)
    with pytest.raises(MeasureError):
        jitter.integrate([1e5, 1e6], [1.0, 1.0], 1e4, 1e5)
    with pytest.raises(MeasureError):
        jitter.integrate([], [], 1e4, 1e5)
    with pytest.raises(MeasureError):
        jitter.loop_shaping([1 + 1j, complex(np.nan, 0)])
    with pytest.raises(MeasureError):
        jitter.ssb_dbc([0.0], CARRIER)
    with pytest.raises(MeasureError):
        jitter.kick_response([], [], [1e-9, 2e-9, 3e-9], [1.5e-9], settle=1.5e-9)


# The bench's own helpers

def test_timing_noise_takes_out_a_slow_drift_and_keeps_the_worst_list():
    from benches import jitter as bench

    count = np.arange(40)
    drifting = 1e-9 + 300e-12 * count + 2e-17 * count ** 2
    quiet = drifting + 1e-16 * (-1.0) ** count
    noisy = drifting + 4e-16 * (-1.0) ** count
    assert bench.timing_noise([drifting], 0, 1) == pytest.approx(0, abs=1e-20)
    assert bench.timing_noise([quiet, noisy], 0, 1) == pytest.approx(4e-16, rel=0.05)
    assert bench.timing_noise([noisy, quiet], 0, 1) == pytest.approx(4e-16, rel=0.05)
    with pytest.raises(MeasureError):
        bench.timing_noise([drifting[:5]], 0, 1)


def test_repeated_kicks_fall_two_whole_periods_after_their_kick_at_twice_the_charge():
    from benches import jitter as bench

    period = 307e-12
    kicks, charges, pairs = bench.kick_schedule(1e-9, period)
    assert len(kicks) == bench.KICKS + len(bench.REPEATED)
    assert [charge for charge in charges if charge != bench.KICK_CHARGE] == [2 * bench.KICK_CHARGE] * 2
    for kick, repeat in pairs:
        assert kicks[repeat] - kicks[kick] == pytest.approx(2 * period, abs=1e-15)
    phases = [(time - kicks[0]) / period % 1 for time, charge in zip(kicks, charges) if charge == bench.KICK_CHARGE]
    assert len({round(phase, 6) % 1 for phase in phases}) == bench.KICKS
    assert min(np.diff(kicks)) >= bench.SPACING_PERIODS * period - 1e-15  # kick times are rounded to 1 fs


def test_held_nets_leave_out_driven_nets_and_the_ring_inner_nodes():
    from benches import jitter as bench

    netlist = "\n".join([
        "* test",
        "vp p0 0 0.3",
        "Xtap0 p0 p180 0 0 0 0 0 vdd 0 0 0 0 0 vdd ph0 vdd 0 tap_buffer",
        "Xring vctrl en b0 b1 b2 b3 qa0 qa1 qa2 qa3 qa4 qb0 qb1 qb2 qb3 qb4",
        "+ p0 p45 p90 p135 p180 p225 p270 p315 vdd 0 ring_vco",
        "vdd vdd 0 0.7",
    ])
    nets = bench.held_nets(netlist)
    assert "p0" not in nets and "vdd" not in nets
    assert {"p180", "ph0", "xtap0.a", "xtap0.b", "xtap0.c", "xtap0.d", "p315"} <= set(nets)
    assert not any(net.startswith("xring.") for net in nets)


def crossing_wave(times, directions, vdd=0.7, edge=20e-12, stop=3e-9):
    """A waveform through vdd/2 at each time in the given direction, turning back between them."""
    points = [(0.0, 0.0 if directions[0] > 0 else vdd)]
    marks = []
    for when, direction in zip(times, directions):
        if marks and marks[-1][1] == direction:
            middle = (marks[-1][0] + when) / 2
            marks.append((middle, -direction))
        marks.append((when, direction))
    for when, direction in marks:
        low, high = (0.0, vdd) if direction > 0 else (vdd, 0.0)
        points += [(when - edge / 2, low), (when + edge / 2, high)]
    points.append((stop, points[-1][1]))
    t = np.linspace(0, stop, 30001)
    return t, np.interp(t, [p[0] for p in points], [p[1] for p in points])


def test_edge_events_follow_each_path_back_from_its_last_output_edge():
    from benches import jitter as bench

    required = {}
    starts = {"ph90": [0.40e-9, 1.00e-9, 1.60e-9], "ph270": [0.70e-9, 1.30e-9, 1.90e-9], "fb": [1.10e-9]}
    for name, path in [*bench.WCK_PATHS.items(), ("fb", bench.FB_PATH)]:
        for start in starts[name]:
            for stage, (net, direction) in enumerate(path):
                required.setdefault(net, []).append((start + 10e-12 * stage, direction))
    frozen = {}
    for net, marks in required.items():
        marks.sort()
        t, frozen[net] = crossing_wave([when for when, _ in marks], [direction for _, direction in marks])
    frozen["time"] = t
    events = bench.edge_events(frozen, 0.7)
    last = 10e-12 * (len(bench.WCK_PATHS["ph90"]) - 1)
    nand = [net for net, _ in bench.WCK_PATHS["ph90"]].index("xdoubler.nand_true")
    assert events["ph90"][-1]["time"] == pytest.approx(1.60e-9 + last, abs=1e-13)
    assert events["ph90"][nand]["net"] == "xdoubler.nand_true"
    assert events["ph270"][nand]["net"] == "xdoubler.nand_comp"
    assert events["ph270"][-1]["time"] == pytest.approx(1.90e-9 + last, abs=1e-13)
    assert events["fb"][0]["time"] == pytest.approx(1.10e-9, abs=1e-13)
    assert events["fb"][0]["slew"] == pytest.approx(0.7 / 20e-12, rel=0.02)

    # with the true NAND never falling, no ph90 path reaches wck
    frozen["xdoubler.nand_true"] = np.full(t.size, 0.7)
    with pytest.raises(MeasureError):
        bench.edge_events(frozen, 0.7)


def test_noise_columns_read_flicker_by_device_and_refuse_bad_files(tmp_path):
    from benches import jitter as bench

    path = tmp_path / "noise.txt"
    header = "frequency onoise_n.x1_1overf onoise_n.x1_id onoise_n.x2_1overf inoise_spectrum onoise_spectrum"
    path.write_text(header + "\n1e4 2e-20 1e-23 1e-20 1e-10 3.1e-20\n1e5 2e-21 1e-23 1e-21 1e-11 3.1e-21\n")
    f, total, voltage, flicker = bench.noise_columns(path)
    assert f.tolist() == [1e4, 1e5]
    assert set(flicker) == {"n.x1", "n.x2"}
    assert flicker["n.x2"][1] == pytest.approx(1e-21)
    assert not path.exists()

    with pytest.raises(MeasureError):
        bench.noise_columns(path)
    path.write_text(header + "\n1e4 2e-20 1e-23 1e-20 1e-10 nan\n1e5 2e-21 1e-23 1e-21 1e-11 3.1e-21\n")
    with pytest.raises(MeasureError):
        bench.noise_columns(path)
    path.write_text("frequency inoise_spectrum onoise_spectrum\n1e4 1 1\n1e5 1 1\n")
    with pytest.raises(MeasureError):
        bench.noise_columns(path)


# Time-domain check

def test_period_jitter_of_a_sinusoidal_isf_is_hajimiri_jitter():
    gamma_rms, swing, density = 0.8 / math.sqrt(2), 50e-15, 1e-22
    phase, h = isf_points(lambda x: 0.8 * np.cos(2 * np.pi * x))
    white, _ = jitter.ring_drift(phase, h, phase[:8] * 5, np.full(8, density), np.zeros((1, 8, 1)), nodes=1)
    period = 1 / CARRIER
    expected = math.sqrt(gamma_rms ** 2 * density / 2 * period / (swing ** 2 * OMEGA ** 2))
    assert jitter.period_jitter(white, period) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError):
        jitter.period_jitter(-1.0, period)


def test_held_samples_carry_the_density_below_the_hold_rate():
    density, hold = 4e-22, 6e-12
    sigma = float(jitter.held_sigma(density, hold))
    rng = np.random.default_rng(3)
    windows, per_window = 4000, 50
    charge = hold * rng.normal(0, sigma, (windows, per_window)).sum(axis=1)
    # a white current of one-sided density S gives a charge variance of S/2 per second
    assert np.var(charge) == pytest.approx(density / 2 * hold * per_window, rel=0.06)
    with pytest.raises(MeasureError):
        jitter.held_sigma([1e-22, -1e-22], hold)


def test_periods_and_accumulated_jitter_of_a_random_walk_with_a_drifting_period():
    rng = np.random.default_rng(5)
    count, period, sigma = 4000, 300e-12, 80e-15
    drift = 1e-16 * np.arange(count) / count
    edges = 1e-9 + np.concatenate([[0.0], np.cumsum(period + drift[1:] + rng.normal(0, sigma, count - 1))])
    found = jitter.periods(edges, 0.0)
    assert found.size == count - 1
    assert np.std(found) == pytest.approx(sigma, rel=0.05)
    spans = (1, 4, 16)
    for span, value in zip(spans, jitter.accumulated_jitter(edges, 0.0, spans)):
        assert value == pytest.approx(sigma * math.sqrt(span), rel=0.1)
    with pytest.raises(MeasureError):
        jitter.periods(edges[:10], 0.0)


def test_figure_of_merit_and_the_ideal_ring():
    assert jitter.figure_of_merit(-96.0, 1e6, 3.25e9, 1.42e-3) == pytest.approx(164.71, abs=0.01)
    assert jitter.ring_bound(25) == pytest.approx(165.20, abs=0.01)
    # a ring at the bound has L = 7.33 kT/P (f0/df)^2
    power, carrier, offset = 1e-3, 3e9, 1e6
    at_bound = 10 * math.log10(7.33 * 1.380649e-23 * 298.15 / power * (carrier / offset) ** 2)
    assert jitter.figure_of_merit(at_bound, offset, carrier, power) == pytest.approx(jitter.ring_bound(25))


def test_ring_devices_follow_the_ports_into_every_cell():
    from benches import jitter_td

    devices = jitter_td.ring_devices("vdd_ring")
    by_name = {name: (drain, gate, source) for name, drain, gate, source in devices}
    assert len(devices) == 4 * 17 + 8 * 4 + 8 * 5
    # stage 4 drives p0 from its outn side; its tail and headers are its own
    assert by_name["n.xring.xstage4.ndown_n"] == ("p0", "p135", "xring.xstage4.tail")
    assert by_name["n.xring.xstage1.nhead_p"] == ("xring.xstage1.top_p", "xring.xstage1.enb", "vdd_ring")
    assert by_name["n.xring.xband90.nsw3"] == ("xring.xband90.x3", "b3", "0")
    nets = jitter_td.ring_nets(devices)
    assert nets[:8] == [f"p{tap}" for tap in (0, 45, 90, 135, 180, 225, 270, 315)]
    assert len(nets) == 8 + 4 * 5 + 8 * 4
    assert "vdd_ring" not in nets and "qa0" not in nets


def test_modulation_interpolates_density_and_sizes_the_held_samples():
    from benches import jitter_td

    density = np.array([[1e-22, 3e-22, 1e-22, 3e-22]])
    grid, rms = jitter_td.modulation(density, 5e-12, points=8)
    assert grid[0] == 0 and grid[-1] == 1
    expected = np.interp(grid, [0, 0.25, 0.5, 0.75, 1], [1e-22, 3e-22, 1e-22, 3e-22, 1e-22])
    assert rms[0] ** 2 * 2 * 5e-12 == pytest.approx(expected, rel=1e-12)


def test_noisy_deck_puts_its_seed_first_and_one_source_a_device(monkeypatch):
    from benches import jitter_td

    def deck(name, *args, **kwargs):
        return f"* ring bench\n.include header\nXring\n.options method=trap klu\n.tran 1p 1n\n", [(0.8e-9, 1e-9)]

    monkeypatch.setattr(jitter_td.ring, "deck", deck)
    grid = np.linspace(0, 1, 5)
    sources = [("p0", "xring.xstage4.tail", grid, np.full(5, 1e-6)), ("xring.xstage1.tail", "0", grid, np.zeros(5))]
    text, _ = jitter_td.noisy_deck("td", 0.7, 3, 0.46, 1e-9, 1.5, 12, 2.0, sources, 9e-9, 307e-12, 0.85e-9, 6e-12)
    lines = text.splitlines()
    assert lines[1] == ".option seed=12"
    assert text.count("trrandom(2 6.000000e-12 8.500000e-10 1 0)") == 2
    assert "bnoise0 p0 xring.xstage4.tail i = v(rnd0) * pwl(" in text
    assert "2.000000e-06" in text
    assert text.index("bnoise1") < text.index(".options method=trap")


def test_report_reads_the_stored_runs_and_fails_without_them(tmp_path, capsys):
    from benches import jitter_td

    period, start, rng = 300e-12, 1e-9, np.random.default_rng(2)
    floor = start + period * np.arange(300)
    stored = {"start": start, "period": period, "predicted": 80e-15}
    for name, seed, scale in jitter_td.RUNS:
        walk = np.concatenate([[0.0], np.cumsum(np.random.default_rng(seed).normal(0, 80e-15, 299))])
        stored[f"{name}_edges"] = floor + scale * walk
        stored[f"{name}_rnd0"] = np.random.default_rng(seed).normal(0, 1, 100)
    np.savez(tmp_path / "td_runs.npz", **stored)
    jitter_td.report(tmp_path)
    assert "doubled currents" in capsys.readouterr().out
    with pytest.raises(MeasureError):
        jitter_td.report(tmp_path / "none")


def test_summary_reads_each_run_and_refuses_samples_that_ignore_their_seed():
    from benches import jitter_td

    period, start, rng = 300e-12, 1e-9, np.random.default_rng(8)
    settling = period * (1 + 1e-3 * np.arange(6000) / 6000)
    floor = start + np.concatenate([[0.0], np.cumsum(settling)])

    def run(walk, edge, seed):
        error = np.concatenate([[0.0], np.cumsum(rng.normal(0, walk, 6000))]) + rng.normal(0, edge, 6001)
        return {"edges": floor + error, "rnd0": np.random.default_rng(seed).normal(0, 1, 1000)}

    runs = {"seed11": run(80e-15, 50e-15, 11), "seed12": run(80e-15, 50e-15, 12),
            "scaled": run(160e-15, 100e-15, 11), "floor": {"edges": floor, "rnd0": np.zeros(1)}}
    runs["floor"]["rnd0"] = runs["seed11"]["rnd0"]
    figures = jitter_td.summary(runs, start, period, 80e-15)
    # the crossing's own noise adds to the period jitter but not to the walk
    expected = math.sqrt(80 ** 2 + 2 * 50 ** 2) / 80
    assert figures["td_ratio"] == pytest.approx(expected, rel=0.05)
    assert figures["td_walk_ratio"] == pytest.approx(1, abs=0.1)
    assert figures["td_edge_fs"] == pytest.approx(50, rel=0.4)
    assert figures["td_floor_period_drift_ppm"] == pytest.approx(1000, rel=0.01)
    runs["seed12"]["rnd0"] = runs["seed11"]["rnd0"]
    with pytest.raises(MeasureError):
        jitter_td.summary(runs, start, period, 80e-15)


def test_walk_fit_separates_a_random_walk_from_edge_noise():
    spans = np.array([1, 2, 4, 8, 16])
    growth, edge = jitter.walk_fit(spans, 4e-27 * spans + 2e-27)
    assert growth == pytest.approx(4e-27) and edge == pytest.approx(2e-27)
    error = np.arange(40) * 1e-15
    assert jitter.span_variance(error, (1, 4)) == pytest.approx([1e-30, 16e-30])
    reference = 1e-9 + 300e-12 * np.arange(40)
    assert jitter.walk(reference + error, reference, 0) == pytest.approx(error)
    with pytest.raises(MeasureError):
        jitter.walk(reference[1:], reference, 0)


def test_measured_scale_keeps_an_agreeing_estimate_and_squares_a_disagreeing_ratio():
    assert jitter.measured_scale(1.05, 0.03) == 1.0
    assert jitter.measured_scale(1.5, 0.03) == pytest.approx(2.25)
    assert jitter.measured_scale(0.8, 0.03) == pytest.approx(0.64)
    with pytest.raises(MeasureError):
        jitter.measured_scale(float("nan"), 0.03)

"""The loop bench's reading of the transistor pre-runs: relaxation, lock point and step edges."""

import math

import numpy as np
import pytest

from benches import loop
from sliq.measure import MeasureError

PERIOD = loop.PERIOD


@pytest.mark.parametrize("level, kick", [(0.2823, -0.005), (0.35, 0.004)])
def test_three_samples_of_a_relaxation_give_its_level(level, kick):
    samples = [level + kick * math.exp(-t / 8.0) for t in (11.0, 15.0, 19.0)]
    assert loop.settled_value(samples) == pytest.approx(level, abs=1e-9)


def test_samples_that_do_not_relax_give_the_last():
    assert loop.settled_value([0.30, 0.31, 0.32]) == 0.32  # steps do not shrink
    assert loop.settled_value([0.30, 0.31, 0.305]) == 0.305  # turns back
    assert loop.settled_value([0.30, 0.30, 0.30]) == 0.30


def test_the_transistor_form_is_quick_unless_settled_is_asked(monkeypatch):
    monkeypatch.delenv("SLIQ_TR_FORM", raising=False)
    assert loop.transistor_form() is True
    monkeypatch.setenv("SLIQ_TR_FORM", "settled")
    assert loop.transistor_form() is False
    for value in ("Quick", "fast", ""):
        monkeypatch.setenv("SLIQ_TR_FORM", value)
        with pytest.raises(SystemExit):
            loop.transistor_form()


def test_ring_windows_end_at_the_last_edge():
    t = np.linspace(0, 13e-9, 13001)
    edges = np.arange(40) * 0.3e-9 + 0.1e-9
    starts, stops, means = loop.ring_windows(t, edges, 12, 6, t * 1e6)
    assert stops == pytest.approx(edges[[27, 33, 39]])
    assert starts == pytest.approx(edges[[15, 21, 27]])
    assert means == pytest.approx((starts + stops) / 2 * 1e6)  # mean of a ramp at the centre


def test_too_few_or_unordered_ring_edges_fail():
    t = np.linspace(0, 13e-9, 1301)
    with pytest.raises(MeasureError):
        loop.ring_windows(t, np.arange(24) * 0.3e-9, 12, 6, t)
    with pytest.raises(MeasureError):
        loop.ring_windows(t, np.arange(40)[::-1] * 0.3e-9, 12, 6, t)


# R, C1 and C2 that give R * C1 = 126 ns and tau = 7.2 ns
FILTER = (7e3, 18e-12, 18e-12 * 7.2 / (126 - 7.2))


def pre_run(lock_vctrl=0.3344, kick=0.0086, tau=7.2e-9, rc1=126e-9, kvco=1.03, channel=12, stop=13e-9,
            leak_from=None):
    """Waveforms of a pre-run: d = c1top - vctrl relaxes from the kick with tau, c1top follows
    C1 * dc1top/dt = -d / R, and the ring runs kvco * (vctrl - lock_vctrl) off N times the reference.
    From leak_from on, vctrl also falls by 0.1 mV a ns, as a held DN on the disabled pump gives."""
    t = np.arange(0, stop, 1e-12)
    d = kick * np.exp(-t / tau)
    c1top = 0.3346 - kick * tau * (1 - np.exp(-t / tau)) / rc1
    vctrl = c1top - d
    if leak_from is not None:
        vctrl = vctrl - 1e5 * np.clip(t - leak_from, 0, None)
    frequency = channel / PERIOD * (1 + kvco * (vctrl - lock_vctrl))
    cycles = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(t))])
    ring = 0.35 * (1 + np.tanh(20 * np.sin(2 * np.pi * (cycles - 0.02))))
    fb = 0.35 * (1 + np.tanh(20 * np.sin(2 * np.pi * (cycles - 0.1) / channel)))
    return {"time": t, "v(ph0)": ring, "v(fb)": fb, "v(xcore.vctrl)": vctrl, "v(xcore.xlf.c1top)": c1top}


def test_the_pre_run_gives_a_start_at_the_lock_point_without_the_kick():
    columns = pre_run()
    before, after, start = loop.read_pre_run(columns, 0.7, 12, 1.03, FILTER)
    assert after - before == pytest.approx(PERIOD, rel=0.01)
    assert start.tau == pytest.approx(7.2e-9, rel=1e-9)
    assert start.beta == pytest.approx(7.2 / 126, rel=1e-9)
    # windows of whole ring periods differ in length by the ring's own drift, a few parts in 1000
    assert start.kick == pytest.approx(0.0086, rel=5e-3)
    assert start.lock_vctrl == pytest.approx(0.3344, abs=5e-6)

    # vctrl settles at c1top's and vctrl's charge-weighted mean
    index = np.searchsorted(columns["time"], after)
    settles = (1 - start.beta) * columns["v(xcore.xlf.c1top)"][index] + start.beta * columns["v(xcore.vctrl)"][index]
    assert start.offset == pytest.approx(0.3344 - settles, abs=5e-6)
    assert start.vctrl_shift - start.c1top_shift == pytest.approx(0.0086, rel=5e-3)
    assert start.vctrl_shift == pytest.approx(start.offset + (1 - start.beta) * start.kick, abs=1e-9)

    # the main run's ring gains the offset and what the kick would have taken
    gained = (1 - start.beta) * start.kick * 7.2e-9 * (1 - math.exp(-after / 7.2e-9))
    assert start.advance(after) == pytest.approx(1.03 * (start.offset * after + gained), rel=1e-6)
    assert start.advance(after) > start.advance(before) > 0


def test_a_leak_after_the_step_leaves_the_start_alone():
    clean = loop.read_pre_run(pre_run(), 0.7, 12, 1.03, FILTER)
    after = clean[1]
    held = loop.read_pre_run(pre_run(leak_from=after + 50e-12), 0.7, 12, 1.03, FILTER)
    assert held[2].kick == pytest.approx(clean[2].kick, rel=1e-6)
    # the lock point comes from the ring against vctrl, so the leak does not move it either
    assert held[2].lock_vctrl == pytest.approx(clean[2].lock_vctrl, abs=2e-6)
    assert held[2].vctrl_shift == pytest.approx(clean[2].vctrl_shift, abs=1e-5)


def test_a_drifting_lock_point_is_read_at_the_step():
    steady = loop.read_pre_run(pre_run(), 0.7, 12, 1.03, FILTER)[2]
    t = np.arange(0, 13e-9, 1e-12)
    _, after, start = loop.read_pre_run(pre_run(lock_vctrl=0.3344 + 20e3 * t), 0.7, 12, 1.03, FILTER)  # 20 uV a ns
    assert start.lock_vctrl == pytest.approx(0.3344 + 20e3 * after, abs=1e-5)
    assert start.lock_vctrl > steady.lock_vctrl


def test_no_relaxation_moves_both_nodes_alike():
    start = loop.read_pre_run(pre_run(kick=0.0), 0.7, 12, 1.03, FILTER)[2]
    assert start.kick == pytest.approx(0, abs=1e-9)
    assert start.vctrl_shift == pytest.approx(start.c1top_shift, abs=1e-9)
    assert start.vctrl_shift == pytest.approx(0.3344 - 0.3346, abs=5e-6)
    assert start.advance(4e-9) == pytest.approx(1.03 * start.offset * 4e-9, rel=1e-6)


def test_a_bad_gain_or_filter_reading_fails():
    columns = pre_run()
    for kvco in (0.0, -1.0, math.nan):
        with pytest.raises(MeasureError):
            loop.read_pre_run(columns, 0.7, 12, kvco, FILTER)
    for values in ((0.0, 18e-12, 1e-12), (7e3, math.nan, 1e-12), (7e3, 18e-12, -1e-12)):
        with pytest.raises(MeasureError):
            loop.read_pre_run(columns, 0.7, 12, 1.03, values)


def test_a_pre_run_too_short_for_its_windows_fails():
    with pytest.raises(MeasureError):
        loop.read_pre_run(pre_run(stop=7e-9), 0.7, 12, 1.03, FILTER)


def test_the_step_takes_the_first_full_feedback_period_after_the_start():
    ring = np.arange(60) * 1 / 3e9 + 0.01e-9
    fb = np.array([0.03e-9, ring[7] + 30e-12, ring[19] + 30e-12, ring[31] + 30e-12])
    assert loop.step_edges(fb, ring, 12, 2e-9) == pytest.approx((fb[1], fb[2]))
    assert loop.step_edges(fb, ring, 12, 3e-9) == pytest.approx((fb[2], fb[3]))
    short = np.array([fb[1], ring[18] + 30e-12, ring[30] + 30e-12])  # a period of 11 cycles first
    assert loop.step_edges(short, ring, 12, 2e-9) == pytest.approx((short[1], short[2]))


def test_no_full_feedback_period_fails():
    ring = np.arange(60) * 1 / 3e9
    with pytest.raises(MeasureError):
        loop.step_edges(np.array([1e-9]), ring, 12, 0.5e-9)
    with pytest.raises(MeasureError):
        loop.step_edges(np.array([2.1e-9, 5.4e-9, 8.7e-9]), ring, 12, 2e-9)


def test_every_band_bank_node_of_the_ring_starts_set():
    nets = loop.bank_nets()
    assert len(nets) == 32  # eight taps, four capacitors each
    assert "xring.xband0.x0" in nets and "xring.xband315.x3" in nets


def test_a_point_at_the_preset_goes_in_its_place_on_the_fit():
    from benches import loop

    volts, frequencies = loop.with_point(([0.21, 0.28, 0.35], [2.0e9, 2.4e9, 2.7e9]), 0.30, 2.49e9)
    assert volts == [0.21, 0.28, 0.30, 0.35]
    assert frequencies == [2.0e9, 2.4e9, 2.49e9, 2.7e9]


def test_a_point_at_the_preset_replaces_a_fit_point_within_two_millivolts():
    from benches import loop

    volts, frequencies = loop.with_point(([0.21, 0.28, 0.35], [2.0e9, 2.4e9, 2.7e9]), 0.281, 2.41e9)
    assert volts == [0.21, 0.281, 0.35]
    assert frequencies == [2.0e9, 2.41e9, 2.7e9]
    volts, _ = loop.with_point(([0.21, 0.28, 0.35], [2.0e9, 2.4e9, 2.7e9]), 0.2825, 2.41e9)
    assert volts == [0.21, 0.28, 0.2825, 0.35]


def test_a_point_at_the_preset_off_the_curve_or_outside_it_stops_the_bench():
    from benches import loop
    from sliq.measure import MeasureError

    with pytest.raises(MeasureError):
        loop.with_point(([0.21, 0.28, 0.35], [2.0e9, 2.4e9, 2.7e9]), 0.30, 2.8e9)
    with pytest.raises(MeasureError):
        loop.with_point(([0.21, 0.28, 0.35], [2.0e9, 2.4e9, 2.7e9]), 0.40, 2.8e9)


def test_the_first_pre_run_length_reads_the_start_as_the_longest_does():
    first, last = loop.TR_QUICK_PRE_NS[0], loop.TR_QUICK_PRE_NS[-1]
    short, full = (loop.read_pre_run(pre_run(stop=stop * 1e-9), 0.7, 12, 1.03, FILTER) for stop in (first, last))
    assert short[:2] == pytest.approx(full[:2])
    assert short[2].lock_vctrl == pytest.approx(full[2].lock_vctrl, abs=10e-6)
    assert short[2].vctrl_shift == pytest.approx(full[2].vctrl_shift, abs=10e-6)

import numpy as np
import pytest

from benches import trim
from sliq import measure
from sliq import trim as loops

VDD = 0.7


KEYS = [(1, 0, 0), (0, 0, 0), (0, 1, 0)]


def bisection_log(levels, latch=None, sides=(0.0, 0.7), state=0):
    """The deck's bisect lines for comparators with these thresholds (V), one for each of the
    (sel, chop) pairs the loops read."""
    lines = []
    for (sel, chop), level in zip(trim.READS, levels):
        low, high = -trim.OFFSET_SPAN, trim.OFFSET_SPAN
        for step in range(trim.OFFSET_STEPS + 2):
            mid = low if step == 0 else high if step == 1 else (low + high) / 2
            high_out = mid > level if chop == 0 else mid < level
            decision = VDD if high_out else 0.0
            if latch is not None and step == latch:
                decision = VDD / 2
            lines.append(f"bisect {sel} {chop} {state} {mid:.9f} {decision} {sides[0]} {sides[1]}")
            if step > 1:
                above, below = ("hi", "lo") if chop == 0 else ("lo", "hi")
                if high_out:
                    low, high = (mid, high) if above == "lo" else (low, mid)
                else:
                    low, high = (low, mid) if above == "lo" else (mid, high)
    return "\n".join(lines) + "\n"


def test_thresholds_of_every_pair_and_order():
    found = trim.thresholds(bisection_log((0.0051, 0.0183, -0.0188)), VDD, KEYS)
    resolution = 2 * trim.OFFSET_SPAN / 2 ** trim.OFFSET_STEPS
    assert found[(1, 0, 0)] == pytest.approx(0.0051, abs=resolution)
    assert found[(0, 0, 0)] == pytest.approx(0.0183, abs=resolution)
    assert found[(0, 1, 0)] == pytest.approx(-0.0188, abs=resolution)


def test_thresholds_keep_the_latch_states_apart():
    log = bisection_log((0.001, 0.002, 0.003)) + bisection_log((0.004, 0.005, 0.006), state=1)
    found = trim.thresholds(log, VDD, KEYS + [(1, 0, 1), (0, 1, 1)])
    assert found[(1, 0, 1)] == pytest.approx(0.004, abs=3e-4)
    assert found[(0, 1, 1)] == pytest.approx(0.006, abs=3e-4)
    assert found[(0, 1, 0)] == pytest.approx(0.003, abs=3e-4)


def test_unresolved_comparator_fails():
    with pytest.raises(measure.MeasureError, match="did not resolve"):
        trim.thresholds(bisection_log((0.01, 0.01, -0.01), sides=(0.2, 0.55)), VDD, KEYS)


def test_latch_still_switching_fails():
    with pytest.raises(measure.MeasureError, match="still switching"):
        trim.thresholds(bisection_log((0.01, 0.01, -0.01), latch=5), VDD, KEYS)


def test_missing_steps_fail():
    log = bisection_log((0.01, 0.01, -0.01)).splitlines()
    with pytest.raises(measure.MeasureError):
        trim.thresholds("\n".join(log[:-1]) + "\n", VDD, KEYS)
    with pytest.raises(measure.MeasureError):
        trim.thresholds(bisection_log((0.01, 0.01, -0.01)), VDD, KEYS + [(1, 0, 1)])


def test_window_plan_reads_every_sensor_setting_and_settles():
    settings, starts, stop = trim.window_plan(trim.WINDOWS)
    assert {(mode, swap) for _, _, (_, mode, swap) in settings} == {(m, s) for m in range(4) for s in (0, 1)}
    assert all(enable == 1 for _, _, (enable, _, _) in settings)
    for index, ((time, codes, _), start) in enumerate(zip(settings, starts)):
        later = settings[index + 1][0] if index + 1 < len(settings) else stop
        # two periods and the guard fit between the settle and the next change
        assert later - start >= trim.WINDOW_PERIODS * trim.PERIOD + trim.GUARD - 1e-15
        assert start - time == pytest.approx(trim.SETTLE if index else trim.START + trim.SETTLE)
    for word, point in (("t180", 16), ("c", 6), ("t270", 16), ("u180", 16), ("k", 8)):
        assert sorted(codes[word] for codes, _, _ in trim.WINDOWS if word in codes) == [-point, point]


def test_control_schedules_drive_the_words_and_the_sensor():
    schedules = trim.control_schedules([(0.0, {"t180": -32, "c": 4}, (1, 2, 1)), (1e-9, {"k": 15}, (0, 3, 0))])
    assert [level for _, level in schedules["t180_5"]] == [0, 1]
    assert [level for _, level in schedules["t180_0"]] == [0, 0]
    # qa = 19, qb = 11 at c = 4
    assert [schedules[f"qa{index}"][0][1] for index in range(5)] == [1, 1, 0, 0, 1]
    assert [schedules[f"qb{index}"][0][1] for index in range(5)] == [1, 1, 0, 1, 0]
    assert [schedules[f"k_{index}"][1][1] for index in range(5)] == [1, 1, 1, 1, 1]
    assert schedules["qs_m1"] == [(0.0, 1), (1e-9, 1)]
    assert schedules["qs_m0"] == [(0.0, 0), (1e-9, 1)]
    assert schedules["qs_swap"] == [(0.0, 1), (1e-9, 0)]
    assert schedules["qs_en"] == [(0.0, 1), (1e-9, 0)]


def test_residuals_of_a_window():
    period = 307.7
    late = 360 * 1.0 / period
    figures = {"spacing_deg": [90, 90 + late, 90 - late, 90], "phase_duty_pct": [50.5, 50, 50, 50],
               "period_ps": period, "difference_mv": 14.0}
    left = trim.residuals(figures, 0.7)
    assert left["delay180"] == pytest.approx(1.0)
    assert left["ring"] == pytest.approx(-0.5)
    assert left["delay270"] == pytest.approx(0.0)
    assert left["duty180"] == pytest.approx(0.5)
    assert left["wck"] == pytest.approx(1.0)


def square(t, period, delay, duty=0.5, edge=10e-12):
    """A clock crossing VDD/2 upwards at delay + k period, with straight edges."""
    phase = np.mod(t - delay + edge / 2, period)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - duty * period) / edge, 0, 1))


def test_picked_run_holds_its_reads_wherever_the_edges_fall():
    # a ring 1% slow, and a write clock whose longer cycle is 5 ps longer than its shorter
    start, stop = trim.picked_window()
    period = 1.01 * trim.PERIOD
    t = np.arange(0, stop, 1e-12)
    for delay in np.arange(0, period, 5e-12):
        waves = {"time": t, "v(pa)": np.zeros_like(t), "v(pb)": np.zeros_like(t)}
        for index, phase in enumerate(trim.PHASES):
            waves[f"v(ph{phase})"] = square(t, period, delay + index * period / 4)
        short = period / 2 - 2.5e-12
        wck = np.maximum(square(t, period, delay, short / 2 / period), square(t, period, delay + short, 0.25))
        waves["v(wck)"], waves["v(wckb)"] = wck, VDD - wck
        for supply in trim.SUPPLIES:
            waves[f"i(v{supply})"] = np.zeros_like(t)
        found = trim.read_window(waves, VDD, start, stop, cycles=True)
        assert found["spacing_deg"] == pytest.approx([90] * 4, abs=0.05)
        # the cycles split 5 ps of the period, so the worst one is 1.2% off
        assert found["cycle_duty_pct"] == pytest.approx(50, abs=1.5)


def null_calibration():
    # every loop's input a linear function of its code, nulls a few codes from zero
    nulls = {"t180": 3, "c": -2, "t270": -1, "u180": 2, "k": 0}

    def decide(loop, codes, order):
        high = (codes[loop.word] - nulls[loop.word]) * loop.straight_high_step < 0
        return int(high != bool(order))

    return loops.calibrate(decide)


def test_logic_states_strobe_each_decision_13_cycles_after_its_change():
    result = null_calibration()
    states, strobes = trim.logic_states(result)
    assert len(strobes) == len(result.decisions)
    for decision, edge in zip(result.decisions, strobes):
        assert edge * 4.0 == pytest.approx(decision.time_ns)
        codes, selector = states[edge]
        assert codes == dict(decision.codes)
        # the change comes 13 cycles before the strobe and holds until it
        assert all(states[other] == states[edge] for other in range(edge - 13, edge + 1))
    # the first decision's step before it is the idle state at code 0
    assert states[strobes[0] - 14] == ({word: 0 for word in loops.WORDS}, loops.IDLE)


def test_logic_states_refuse_a_replay_the_logic_does_not_make():
    result = null_calibration()
    wrong = result.decisions[3]
    decisions = (*result.decisions[:3], type(wrong)(wrong.edge, wrong.loop, wrong.word, wrong.order,
                                                     wrong.codes, 1 - wrong.decision), *result.decisions[4:])
    with pytest.raises(measure.MeasureError):
        trim.logic_states(type(result)(result.results, decisions, result.codes, result.changes))


@pytest.mark.parametrize("chosen, expected", [("ci", tuple(range(1, 17))), ("50", (50,)), ("50,35", (50, 35))])
def test_seeds_from_the_environment(monkeypatch, chosen, expected):
    monkeypatch.setenv("SLIQ_TRIM_SEEDS", chosen)
    assert trim.seeds() == expected


@pytest.mark.parametrize("chosen", ["all", "50,", "0", "5,5"])
def test_seeds_refuse_a_bad_list(monkeypatch, chosen):
    monkeypatch.setenv("SLIQ_TRIM_SEEDS", chosen)
    with pytest.raises(ValueError):
        trim.seeds()


class Replayed:
    def __init__(self, seed, margins, commons=None):
        self.seed = seed
        self.replay = type("Replay", (), {"margins": [(name, 0, {}, 0, margin) for name, margin in margins]})()
        commons = commons or {}
        self.window_figures = [{"common_v": 0.346, "sensor_common_v": commons.get(mode, 0.33)}
                               for _, mode, _ in trim.WINDOWS]


def test_nearest_skips_decisions_inside_the_guard():
    guard = 1e3 * trim.OFFSET_SPAN / 2 ** trim.OFFSET_STEPS + trim.CLOSED_GUARD_MV
    first = Replayed(1, [("delay180", -0.99 * guard), ("ring", 1.3 * guard), ("wck", 2.0), ("wck", -0.5 * guard)])
    second = Replayed(2, [("delay180", 1.1 * guard), ("wck", -3.0), ("wck", 1.5)])
    seed, sensor, write_clock = trim.nearest([first, second])
    assert (seed.seed, sensor, write_clock) == (2, 0, 2)


def test_nearest_skips_sensor_modes_far_from_the_bisected_common_mode():
    # the ring loop reads mode 01, whose common mode sits near 0.16 V
    first = Replayed(1, [("ring", 1.0), ("delay270", -2.0), ("wck", 2.0)], commons={1: 0.156})
    second = Replayed(2, [("delay180", 1.5), ("wck", -3.0)])
    seed, sensor, write_clock = trim.nearest([first, second])
    assert (seed.seed, sensor, write_clock) == (2, 0, 1)


def test_seed_lists(monkeypatch):
    monkeypatch.setenv("SLIQ_TRIM_SEEDS", "ci")
    assert len(trim.seeds()) == 16
    monkeypatch.setenv("SLIQ_TRIM_SEEDS", "sweep")
    assert len(trim.seeds()) == 64
    monkeypatch.setenv("SLIQ_TRIM_SEEDS", "35")
    assert trim.seeds() == (35,)
    monkeypatch.setenv("SLIQ_TRIM_SEEDS", "29,35")
    assert trim.seeds() == (29, 35)
    for wrong in ("", "0", "35,", "a", "3 5"):
        monkeypatch.setenv("SLIQ_TRIM_SEEDS", wrong)
        with pytest.raises(ValueError):
            trim.seeds()

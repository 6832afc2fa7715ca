import pytest

from benches import trim
from sliq import measure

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

import pytest

from sliq import calibration, trim
from sliq.measure import MeasureError

VDD = 0.7
PERIOD_PS = 307.69


def window(spacing=(90, 90, 90, 90), duty=(50, 50, 50, 50), difference=0.0, period=PERIOD_PS):
    return {"spacing_deg": list(spacing), "phase_duty_pct": list(duty), "difference_mv": difference,
            "period_ps": period}


def degrees(ps):
    return 360 * ps / PERIOD_PS


def test_ideal_reading_of_each_mode():
    late = degrees(1.0)
    # ph180 one ps late: 4.55 mV at 3.25 GHz and 0.7 V
    assert calibration.ideal_mv(0, window((90, 90 + late, 90 - late, 90)), VDD) == pytest.approx(4.55, abs=0.01)
    # ph90 one ps late: 0-to-90 grows and 90-to-180 shrinks
    assert calibration.ideal_mv(1, window((90 + late, 90 - late, 90, 90)), VDD) == pytest.approx(4.55, abs=0.01)
    # ph90 late moves mode 2 the other way, since 90-to-270 shrinks
    assert calibration.ideal_mv(2, window((90 + late, 90 - late, 90, 90)), VDD) == pytest.approx(-4.55, abs=0.01)
    # ph0 at 51% against ph180 at 50%: 7 mV
    assert calibration.ideal_mv(3, window(duty=(51, 50, 50, 50)), VDD) == pytest.approx(7.0)
    assert calibration.ideal_mv(3, window(duty=(50, 50, 51, 50)), VDD) == pytest.approx(-7.0)
    with pytest.raises(MeasureError):
        calibration.ideal_mv(4, window(), VDD)


def test_gain_units():
    assert calibration.sensor_gain(0, PERIOD_PS, VDD) == pytest.approx(4.55, abs=0.01)
    assert calibration.sensor_gain(3, PERIOD_PS, VDD) == pytest.approx(7.0)


def shifted(ph90=0.0, ph180=0.0, ph270=0.0, fall180=0.0, difference=0.0):
    """A window with edges moved by these ps (rising edges; fall180 moves ph180's falling edge)."""
    edges = [0.0, 90 + degrees(ph90), 180 + degrees(ph180), 270 + degrees(ph270), 360.0]
    spacing = [later - earlier for earlier, later in zip(edges[:-1], edges[1:])]
    duty = [50, 50, 50 + 100 * (fall180 - ph180) / PERIOD_PS, 50]
    return window(spacing, duty, difference)


def plant(base_ps=None):
    """A chain with ph180 1.5 ps late, ph90 0.4 ps early, ph270 0.9 ps late, ph180's duty 0.3% low and
    the write clock 6 mV high, and knobs of 0.17 ps (t), 0.57 deg (c), 0.4 ps (u) and 1.2 mV (k) a code."""
    base = dict(ph90=-0.4, ph180=1.5, ph270=0.9, fall180=1.5 - 0.003 * PERIOD_PS, difference=6.0) | (base_ps or {})

    def at(**change):
        moved = dict(base)
        for key, value in change.items():
            moved[key] = moved[key] + value
        return shifted(**moved)

    ring_ps = 0.57 / 360 * PERIOD_PS
    knobs = {
        "t180": {-16: at(ph180=-16 * 0.17, fall180=-16 * 0.17), 16: at(ph180=16 * 0.17, fall180=16 * 0.17)},
        "c": {-6: at(ph90=6 * ring_ps, ph270=6 * ring_ps), 6: at(ph90=-6 * ring_ps, ph270=-6 * ring_ps)},
        "t270": {-16: at(ph270=-16 * 0.17), 16: at(ph270=16 * 0.17)},
        "u180": {-16: at(fall180=-16 * 0.4), 16: at(fall180=16 * 0.4)},
        "k": {-8: at(difference=-8 * 1.2), 8: at(difference=8 * 1.2)},
    }
    return calibration.Plant(at(), knobs, VDD)


def test_knob_changes_add():
    chain = plant()
    both = chain.figures({"t180": -8, "t270": 4})
    alone = [chain.figures({"t180": -8}), chain.figures({"t270": 4})]
    base = chain.figures({})
    for index in range(4):
        total = alone[0]["spacing_deg"][index] + alone[1]["spacing_deg"][index] - base["spacing_deg"][index]
        assert both["spacing_deg"][index] == pytest.approx(total)
    # past the outer point the segment goes on
    assert chain.figures({"k": -16})["difference_mv"] == pytest.approx(6.0 - 16 * 1.2)


def test_plant_check_refuses_a_knob_that_runs_away_or_bends():
    chain = plant()
    chain.check()
    where, values = chain.points["k"]
    values[0][8], values[2][8] = values[1][8] + 9.6, values[1][8] - 9.6
    with pytest.raises(MeasureError, match="wrong way"):
        chain.check()
    values[0][8], values[2][8] = values[1][8] - 20.0, values[1][8] + 0.5
    with pytest.raises(MeasureError, match="bends"):
        chain.check()


def test_plant_needs_a_window_either_side():
    with pytest.raises(MeasureError):
        calibration.Plant(window(), {"k": {4: window(), 8: window()}}, VDD)
    with pytest.raises(MeasureError):
        calibration.Plant(window(), {"k": {-8: window(spacing=(90, 90, 90)), 8: window()}}, VDD)
    with pytest.raises(MeasureError):
        plant().figures({"z": 3})


def readings(errors, chain, gains=None, codes=({}, {"t180": -16, "c": -6, "t270": 16, "u180": -16})):
    """Window readings of a sensor with these offsets and gains: straight at each of codes, swapped
    at the first."""
    gains = gains or {mode: 1.0 for mode in range(4)}
    found = []
    for (mode, swap), error in errors.items():
        for at in codes if swap == 0 else codes[:1]:
            figures = chain.figures(at)
            ideal = gains[mode] * calibration.ideal_mv(mode, figures, VDD)
            found.append((mode, swap, (-ideal if swap else ideal) + error, figures))
    return found


SENSOR = {(0, 0): 1.1, (0, 1): 2.0, (1, 0): -0.6, (1, 1): 0.3, (2, 0): 0.2, (2, 1): 0.2, (3, 0): 3.5, (3, 1): 2.5}
GAINS = {0: 0.9, 1: 1.1, 2: 1.0, 3: 0.95}


def test_sensor_errors_and_gains_from_readings():
    chain = plant()
    errors, gains = calibration.sensor_errors(readings(SENSOR, chain, GAINS), VDD)
    assert errors == pytest.approx(SENSOR)
    assert gains == pytest.approx(GAINS)


def test_sensor_errors_need_every_setting_two_apart_and_a_sane_gain():
    chain = plant()
    found = readings(SENSOR, chain, GAINS)
    with pytest.raises(MeasureError, match="not read"):
        calibration.sensor_errors([entry for entry in found if entry[:2] != (3, 1)], VDD)
    with pytest.raises(MeasureError, match="apart"):
        calibration.sensor_errors(readings(SENSOR, chain, GAINS, codes=({}, {"k": 8})), VDD)
    with pytest.raises(MeasureError, match="gain"):
        calibration.sensor_errors(readings(SENSOR, chain, GAINS | {2: 2.5}), VDD)
    # gains read on the transistors: 1.44 in the duty mode at slow, 0.65 in mode 10 at fast
    gains = calibration.sensor_errors(readings(SENSOR, chain, GAINS | {3: 1.44, 2: 0.65}), VDD)[1]
    assert (gains[3], gains[2]) == pytest.approx((1.44, 0.65))
    with pytest.raises(MeasureError, match="gain"):
        calibration.sensor_errors(readings(SENSOR, chain, GAINS | {3: 2.2}), VDD)


def test_sensor_error_in_time_takes_the_gain_out():
    chain = plant()
    replay = calibration.Replay(chain, SENSOR, {}, GAINS)
    assert replay.sensor_error(trim.LOOPS[0]) == pytest.approx((2.0 - 1.1) / 2 / 0.9 / 4.55, rel=2e-3)


# a comparator offset of -5 mV reads -5 mV straight and +5 mV swapped; 0.4 mV of it does not turn
THRESHOLDS = {(1, 0, 0): 8.0, (1, 0, 1): 8.0, (0, 0, 0): -5.0, (0, 0, 1): -5.0, (0, 1, 0): 5.4, (0, 1, 1): 5.4}


def test_replay_nulls_every_loop_through_offsets_and_sensor_errors():
    chain = plant()
    replay = calibration.Replay(chain, SENSOR, THRESHOLDS)
    found = replay.run()
    assert not any(found.saturated.values())
    # ph180 1.5 ps late, less the sensor's 0.45 mV / 4.55 mV/ps: about -9 codes of 0.17 ps
    error = replay.sensor_error(trim.LOOPS[0])
    assert error == pytest.approx(0.45 / 4.55, abs=0.01)
    assert found.codes["t180"] == round(-(1.5 - error) / 0.17)
    figures = chain.figures(found.codes)
    assert figures["difference_mv"] == pytest.approx(0.0, abs=1.2)
    # the write clock's duty trim nulls 6 mV high against the 0.2 mV the thresholds leave
    assert found.codes["k"] == -5


def test_replay_decisions_read_the_threshold_of_the_latch_state():
    chain = plant()
    replay = calibration.Replay(chain, SENSOR, THRESHOLDS)
    replay.run()
    states = [state for *_, state, _ in replay.margins]
    decisions = [int(margin > 0) for *_, margin in replay.margins]
    assert states == [0] + decisions[:-1]
    assert 0 in decisions and 1 in decisions
    # a threshold of the other state moves the margins of the decisions made in it
    skewed = calibration.Replay(chain, SENSOR, dict(THRESHOLDS) | {(1, 0, 1): 9.0})
    loop = trim.LOOPS[0]
    assert skewed.margin_mv(loop, {}, 0, 1) == pytest.approx(replay.margin_mv(loop, {}, 0, 1) - 1.0)

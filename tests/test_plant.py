import math
import time
from pathlib import Path

import pytest

from sliq import model, trim
from sliq.logic import Controls
from sliq.model import ModelError, Params
from sliq.plant import Averagers, Plant, cold_start

EXAMPLE = Path(__file__).parent / "cases" / "model_params_example.json"
T = 4e-9
LOOPS = {loop.name: loop for loop in trim.LOOPS}


def settings(loop=None, order=0, dclk=0, **codes):
    selector = trim.IDLE if loop is None else trim.selector(LOOPS[loop], order)
    words = {word: 0 for word in trim.WORDS} | codes
    return Controls(en=1, pump_en=1, preset=0, band=4, ndiv=4, **words, qs_en=selector.qs_en,
                    qs_mode=selector.qs_mode, qs_swap=selector.qs_swap, det_sel=selector.det_sel,
                    chop=selector.chop, dclk=dclk)


def strobe(plant, controls, settle=16):
    """Holds controls for settle periods with dclk low, then strobes once."""
    for _ in range(settle):
        plant.cycle(controls)
    return plant.cycle(Controls(**{**controls.__dict__, "dclk": 1}))[1]


def params():
    return Params.load(EXAMPLE)


# the calibration's detector

def test_averagers_follow_two_sections():
    pair = Averagers(2e-9)
    pair.advance(1.0, 2e-9)
    # two equal sections from rest: 1 - (1 + t / tau) exp(-t / tau) at t = tau
    assert pair.value == pytest.approx(1 - 2 * math.exp(-1))
    for _ in range(20):
        pair.advance(1.0, 4e-9)
    assert pair.value == pytest.approx(1.0, abs=1e-12)
    instant = Averagers(0.0)
    instant.advance(-3.0, 4e-9)
    assert instant.value == -3.0


@pytest.mark.parametrize("loop", [loop.name for loop in trim.LOOPS])
def test_each_loop_decides_towards_its_null(loop):
    word = LOOPS[loop].word
    plant = Plant(params(), nulls={word: 2.4})
    step = LOOPS[loop].straight_high_step
    for code in (1, 2, 3, 4):
        high = strobe(plant, settings(loop, **{word: code}))
        # a high decision steps the code by step, which must lead towards the null
        assert (code + (step if high else -step) - 2.4) ** 2 < (code - 2.4) ** 2 + 1


def test_a_null_past_the_range_is_reachable_only_as_saturation():
    plant = Plant(params(), nulls={"t180": 40.0})
    loop = LOOPS["delay180"]
    found = trim.calibrate(lambda loop_, codes, order: strobe(plant, settings(loop_.name, order, **codes)))
    assert found.saturated["delay180"] and found.codes["t180"] == loop.highest


def test_offsets_cancel_between_the_orders():
    plant = Plant(params(), nulls={"c": -3.3, "k": 4.6}, comparator_offset_mv=5.0,
                  sensor_offsets_mv={(1, 0): -7.0, (1, 1): -7.0})
    found = trim.calibrate(lambda loop, codes, order: strobe(plant, settings(loop.name, order, **codes)))
    assert abs(found.codes["c"] + 3.3) <= 1 and abs(found.codes["k"] - 4.6) <= 1
    ring = found.results[1]
    assert ring.settled[0] < -3.3 < ring.settled[1]
    assert not any(found.saturated.values())


def test_an_offset_that_turns_with_the_swap_moves_the_null():
    # the path before the exchange: the midpoint lands half its difference off
    plant = Plant(params(), sensor_offsets_mv={(0, 0): 4.0, (0, 1): -4.0})
    found = trim.calibrate(lambda loop, codes, order: strobe(plant, settings(loop.name, order, **codes)))
    assert found.codes["t180"] == pytest.approx(-4.0 / 0.8, abs=1)


def test_the_sensor_off_reads_nothing_and_the_write_clock_pair_always_runs():
    plant = Plant(params(), nulls={"u180": 10.0, "k": -5.0})
    assert plant.sensor_mv(settings()) == 0.0
    duty = settings("duty180")
    assert plant.sensor_mv(duty) != 0.0
    assert plant.sensor_mv(Controls(**{**duty.__dict__, "qs_en": 0})) == 0.0
    assert strobe(plant, settings()) == 1
    assert plant.comparator_input_mv(settings("wck")) == pytest.approx(1.8 * 5.0)


def test_a_strobe_with_the_change_reads_the_old_code():
    plant = Plant(params(), nulls={"c": 5.0})
    for _ in range(20):
        plant.cycle(settings("ring", c=5))
    # the code jumps to 0 on the strobe's own edge: the averagers still hold code 5's null
    assert plant.cycle(settings("ring", dclk=1))[1] == 0
    _, value, _ = plant.decisions[-1]
    assert value == pytest.approx(0.0, abs=1e-9)
    # 32 ns later they have settled on code 0
    assert strobe(plant, settings("ring"), settle=8) == 1
    assert plant.decisions[-1][1] == pytest.approx(2.2 * 5.0, rel=1e-5)

    lag_free = Plant(params(), nulls={"c": 5.0}, averager_tau_s=0.0)
    for _ in range(20):
        lag_free.cycle(settings("ring", c=5))
    assert lag_free.cycle(settings("ring", dclk=1))[1] == 1


def test_comparator_latches_on_the_rising_edge_of_dclk_only():
    plant = Plant(params(), nulls={"k": -2.0})
    assert strobe(plant, settings("wck", k=3)) == 1
    assert plant.cycle(settings("wck", k=3, dclk=1))[1] == 1
    for _ in range(16):
        assert plant.cycle(settings("wck", k=-6, dclk=1))[1] == 1
    assert strobe(plant, settings("wck", k=-6)) == 0
    assert strobe(plant, settings("wck", 1, k=-6)) == 1


@pytest.mark.parametrize("hooks", [{"nulls": {"q": 1.0}}, {"gains_mv": {"ring": 0.0}},
                                   {"sensor_offsets_mv": {(4, 0): 1.0}}, {"averager_tau_s": -1e-9},
                                   {"comparator_offset_mv": math.nan}])
def test_bad_calibration_hooks_fail(hooks):
    with pytest.raises(ModelError):
        Plant(params(), **hooks)


def test_controls_outside_their_words_fail():
    plant = Plant(params())
    with pytest.raises(ModelError):
        plant.cycle(settings(t180=32))
    with pytest.raises(ModelError):
        plant.cycle(settings(c=-16))


# cold start

@pytest.mark.parametrize("channel, band", [(10, 7), (11, 5), (12, 4), (13, 3)])
def test_cold_start_locks_every_channel(channel, band):
    found = cold_start(params(), channel)
    assert found.locked and not found.band_fail and not found.retried
    assert found.band == band
    assert found.lock_time_s < 5e-6
    assert found.cycles == round(found.lock_time_s / T)
    assert 0.3 * 0.7 <= found.vctrl_at_lock <= 0.7 * 0.7
    assert found.vctrl_at_lock == pytest.approx(model.lock_point(params(), channel, band), abs=5e-3)


def test_cold_start_that_cannot_lock_fails():
    found = cold_start(params(), 12, frequency_scale=0.5)
    assert not found.locked and found.band_fail
    assert math.isinf(found.lock_time_s)


def test_cold_start_stops_at_the_cycle_limit_as_a_failure():
    found = cold_start(params(), 12, cycle_limit=300)
    assert not found.locked and not found.band_fail
    assert found.cycles == 300
    assert not found.lock_time_s < 5e-6


def test_cold_start_cost():
    """1000 cycles with the pump on for most of every period, the dearest case for the engine."""
    loaded = params()
    before = time.process_time()
    found = cold_start(loaded, 12, cycle_limit=1000, frequency_scale=0.5)
    assert found.cycles == 1000
    assert time.process_time() - before < 1.0


def test_logic_and_model_import_nothing_from_the_plant():
    root = Path(__file__).resolve().parent.parent / "sliq"

    def imports(name):
        lines = (root / f"{name}.py").read_text().splitlines()
        return [line for line in lines if line.lstrip().startswith(("import ", "from "))]

    for name in ("logic", "model", "trim"):
        assert not any("plant" in line for line in imports(name)), name
    assert not any("model" in line for line in imports("logic"))

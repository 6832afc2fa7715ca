import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import doubler, jitter, loop, model, ring, trim
from sliq import ngspice

VDD = 0.7


@pytest.fixture(autouse=True)
def typical_bank_start(monkeypatch):
    # the benches take the start from signoff's corner, temperature and supply, which a unit test lacks
    monkeypatch.setattr(ring, "BANK_START_V", ring.bank_start("typical", 25, 0.7))
    monkeypatch.setattr(loop, "BANK_START_V", ring.bank_start("typical", 25, 0.7))


@pytest.fixture
def no_preamble(monkeypatch):
    monkeypatch.setattr(ngspice, "preamble", lambda *args, **kwargs: "")


def initial_conditions(text):
    return dict(re.findall(r"^\.ic v\(([^)]+)\)=(\S+)$", text, re.M))


def test_the_bank_nodes_start_set_only_when_asked(no_preamble):
    plain, _ = ring.deck("plain", VDD, 0, 0, [0.5], [2e-9])
    assert initial_conditions(plain) == {}
    text, _ = ring.deck("set", VDD, 0, 0, [0.5], [2e-9], bank_start=ring.BANK_START_V)
    found = initial_conditions(text)
    assert sorted(found) == sorted(ring.bank_nets())
    assert len(found) == 32  # eight taps, four capacitors each
    assert {float(value) for value in found.values()} == {ring.BANK_START_V}


def test_the_core_and_the_bench_name_the_same_bank_nodes():
    spice = Path(__file__).resolve().parent.parent / "spice"
    rings = [name for name, cell in ngspice.subckt_nets(spice / "sliq_core.sp")["sliq_core"][2] if cell == "ring_vco"]
    banks = [name for name, cell in ngspice.subckt_nets(spice / "ring_vco.sp")["ring_vco"][2] if cell == "band_bank"]
    inner = ngspice.subckt_nets(spice / "band_bank.sp")["band_bank"][1]
    assert len(rings) == 1 and len(banks) == 8 and inner
    assert sorted(loop.bank_nets()) == sorted(f"{rings[0]}.{bank}.{net}" for bank in banks for net in inner)
    assert loop.BANK_START_V == ring.BANK_START_V


@pytest.fixture
def runs(monkeypatch):
    made = []

    def simulate(run, folder, vdd, lengths):
        made.append(run)
        levels = run.levels if isinstance(run.levels, list) else [run.levels]
        run.frequency = [3e9 * (1 + (level - 0.5) * vdd) for level in levels]
        return run

    monkeypatch.setattr(ring.Run, "simulate", simulate)
    return made


def test_the_loop_fit_reads_the_ring_as_the_core_runs_it(runs):
    volts, frequency, _ = loop.fit_oscillator(None, VDD, 4, 3e9)
    assert len(volts) == len(frequency) == len(loop.FIT_LEVELS)
    (run,) = runs
    assert run.max_step_ps == loop.STEP_PS
    assert run.bank_start == ring.BANK_START_V


def test_the_model_curves_run_at_the_core_step_and_the_vmid_runs_at_the_ring_bench_step():
    assert model.CURVE_STEP_PS == loop.STEP_PS
    steps = [(0, 0, 0.5), (1, 0, 0.5)]
    run, _ = model.merged_run("vmid", steps, [4e9, 3.8e9], model.VMID_PERIODS)
    assert run.max_step_ps == ring.MAX_STEP_PS and run.bank_start == ring.BANK_START_V
    run, _ = model.merged_run("coarse", steps, [1.5e9, 1.6e9], model.VMID_PERIODS)
    assert run.max_step_ps == ring.COARSE_STEP_PS
    run, _ = model.merged_run("curve", steps, [3e9, 3e9], model.CURVE_PERIODS, max_step_ps=model.CURVE_STEP_PS)
    assert run.max_step_ps == model.CURVE_STEP_PS and run.bank_start == ring.BANK_START_V


class Stop(Exception):
    pass


@pytest.fixture
def decks(monkeypatch, no_preamble):
    made = {}

    def run(text, folder, name):
        made[name] = text
        raise Stop

    monkeypatch.setattr(ngspice, "run", run)
    return made


def started(text):
    found = initial_conditions(text)
    return sorted(found) == sorted(ring.bank_nets()) and {float(value) for value in found.values()} == {
        ring.BANK_START_V}


def test_the_lock_search_and_the_trim_fit_start_the_banks(runs):
    ring.lock_search(None, VDD, 3e9, 4, 3e9)
    trim.fit_vctrl(None, VDD, 3)
    assert [run.name for run in runs] == ["search_band4", "fit"]
    assert all(run.bank_start == ring.BANK_START_V for run in runs)


def test_the_tap_trim_sweep_starts_the_banks(decks):
    with pytest.raises(Stop):
        ring.Sweep("t180", 3, 0.45, [-1, 0]).simulate(None, VDD, [0.5e-9])
    assert started(decks["sweep_t180"])


@pytest.mark.parametrize("channel", [10, 13])
def test_the_doubler_runs_start_the_banks(decks, channel):
    with pytest.raises(Stop):
        doubler.simulate(None, VDD, channel, 4, 0.5)
    assert started(decks[f"doubler_n{channel}"])


def test_the_jitter_decks_start_the_banks(monkeypatch, no_preamble):
    fits = []

    def simulate(run, folder, vdd, lengths):
        fits.append(run)
        run.frequency = [3.1e9, 3.2e9, 3.3e9]
        return run

    monkeypatch.setattr(ring.Run, "simulate", simulate)
    jitter.fit(None, VDD, 13, 3)
    assert fits[0].bank_start == ring.BANK_START_V
    assert started(jitter.frozen_netlist(VDD, 3, 0.46))
    text, _ = jitter.isf_deck("isf", VDD, 3, 0.46, 2e-9, 1.5, [1e-9], [1e-15])
    assert started(text)


def fake_ring(monkeypatch, tmp_path):
    """Run and Sweep with made-up figures; each run starts in mode only with no initial condition."""
    made = []

    def simulate(run, folder, vdd, lengths):
        made.append(run)
        levels = run.levels if isinstance(run.levels, list) else [run.levels]
        bands = run.band if isinstance(run.band, list) else [run.band] * len(levels)
        run.frequency = [5e9 / (1 + 0.2 * band) * (1 + (level - 0.5) * 0.5) for band, level in zip(bands, levels)]
        run.spacing = [90.0 + 0.01 * run.code] * len(levels)
        run.ring_mw = run.tap_mw = [1.0] * len(levels)
        run.phase_duty = [[0.5] * 4 for _ in levels]
        run.wck_duty = [(0.499, 0.501) for _ in levels]
        run.wck_split = [1e-12 for _ in levels]
        run.start_ok = run.bank_start is None
        return run

    def sweep(run, folder, vdd, lengths):
        codes = np.array(run.codes, dtype=float)
        run.rise, run.duty = 0.1e-12 * codes, 0.5 + 0.001 * codes
        run.period = np.full(codes.size, 1 / 3.25e9)
        return run

    monkeypatch.setattr(ring.Run, "simulate", simulate)
    monkeypatch.setattr(ring.Sweep, "simulate", sweep)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return made


def test_the_start_mode_row_is_read_on_runs_with_no_initial_condition(monkeypatch, tmp_path, capsys):
    made = fake_ring(monkeypatch, tmp_path)
    ring.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["start_mode_ok"]) == 1
    plain = [run for run in made if run.bank_start is None]
    assert sorted(run.name for run in plain) == ["probe0", "probe15"]
    assert any(run.late_enable for run in plain) and not all(run.late_enable for run in plain)
    assert all(run.bank_start == ring.BANK_START_V for run in made if run not in plain)
    bands = [run for run in made if run.bank_start is not None and not run.name.startswith("trim")]
    assert sorted(band for run in bands for band in set(np.atleast_1d(run.band))) == list(ring.BANDS)
    assert {run.name for run in made} >= {"trim-15", "trim+15"}


def test_a_probe_out_of_mode_fails_the_start_mode_row(monkeypatch, tmp_path, capsys):
    made = fake_ring(monkeypatch, tmp_path)
    simulate = ring.Run.simulate

    def late_probe_wrong(run, folder, vdd, lengths):
        simulate(run, folder, vdd, lengths)
        run.start_ok = run.start_ok and run.name != "probe15"
        return run

    monkeypatch.setattr(ring.Run, "simulate", late_probe_wrong)
    ring.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["start_mode_ok"]) == 0


def test_each_corner_has_its_own_bank_start():
    starts = [ring.bank_start(corner, temp, vdd)
              for corner, temp, vdd in (("typical", 25, 0.7), ("slow", 125, 0.665), ("fast", -40, 0.735))]
    assert starts == [-0.10, -0.12, -0.08]
    with pytest.raises(ValueError):
        ring.bank_start("slow_cold", 125, 0.665)
    with pytest.raises(ValueError):
        ring.bank_start("typical", -40, 0.7)


def test_the_crossings_that_move_the_temperature_have_their_own_bank_start():
    assert ring.bank_start("slow", -40, 0.665) == -0.07
    assert ring.bank_start("fast", 125, 0.665) == -0.12


def test_an_unmeasured_supply_stops_the_bank_start():
    with pytest.raises(ValueError):
        ring.bank_start("fast", 125, 0.735)
    with pytest.raises(ValueError):
        ring.bank_start("slow", -40, 0.735)
    with pytest.raises(ValueError):
        ring.bank_start("typical", 25, 0.665)


def test_the_bank_start_follows_the_corner_of_the_run():
    root = Path(__file__).resolve().parent.parent
    found = {}
    for name, corner, temp, vdd in (("slow", "slow", "125", "0.665"), ("fast", "fast", "-40", "0.735"),
                                    ("fast_hot_low", "fast", "125.0", "0.665")):
        environment = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_TEMP=temp, SIGNOFF_VDD=vdd)
        done = subprocess.run([sys.executable, "-c", "from benches import ring; print(ring.BANK_START_V)"],
                              cwd=root, env=environment, capture_output=True, text=True, check=True)
        found[name] = float(done.stdout)
    assert found == {"slow": -0.12, "fast": -0.08, "fast_hot_low": -0.12}


def test_a_lock_band_read_for_frequency_alone_is_rerun_for_its_duties(monkeypatch, tmp_path, capsys):
    made = fake_ring(monkeypatch, tmp_path)
    simulate = ring.Run.simulate

    def probe15_slow(run, folder, vdd, lengths):
        simulate(run, folder, vdd, lengths)
        if run.name == "probe15":
            run.frequency = [0.3 * f for f in run.frequency]
        if not run.duties:
            run.ring_mw = run.tap_mw = run.phase_duty = run.wck_duty = run.wck_split = []
        return run

    monkeypatch.setattr(ring.Run, "simulate", probe15_slow)
    ring.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    reread = {run.band for run in made if run.name.startswith("duties")}
    locks = {int(float(printed[f"lock_band_n{channel}"])) for channel in ring.CHANNELS}
    assert reread and reread <= locks | {int(float(printed["trim_band"]))}
    assert all(run.duties for run in made if run.name.startswith("duties"))
    assert float(printed["wck_cycle_duty_min_pct"]) == pytest.approx(49.9)


def test_the_core_decks_start_the_banks_below_the_operating_point_start():
    assert set(ring.BANK_SETTLE_UIC_V) == set(ring.BANK_SETTLE_V)
    for key, value in ring.BANK_SETTLE_UIC_V.items():
        assert ring.BANK_SETTLE_V[key] - 0.025 < value < ring.BANK_SETTLE_V[key]
    with pytest.raises(ValueError):
        ring.bank_start("typical", 25, 0.735, uic=True)


def test_the_loop_bench_takes_the_start_for_initial_conditions():
    root = Path(__file__).resolve().parent.parent
    environment = dict(os.environ, SIGNOFF_CORNER="typical", SIGNOFF_TEMP="25", SIGNOFF_VDD="0.7")
    done = subprocess.run([sys.executable, "-c", "from benches import loop, ring; print(loop.BANK_START_V, ring.BANK_START_V)"],
                          cwd=root, env=environment, capture_output=True, text=True, check=True)
    assert [float(value) for value in done.stdout.split()] == [-0.114, -0.10]

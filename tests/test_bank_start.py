import re

import pytest

from benches import loop, model, ring
from sliq import ngspice

VDD = 0.7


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
    assert loop.bank_nets() == ring.bank_nets("xring")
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

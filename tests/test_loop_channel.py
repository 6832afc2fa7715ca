"""The loop bench's SLIQ_LOOP_CHANNEL option and the band it takes for the channel."""

import math

import pytest

from benches import loop
from sliq.measure import MeasureError

# ring at vmid, band 0 fastest: 4.5 GHz down to 1.5 GHz with the period linear in the code
BAND_VMID_HZ = {band: 1 / ((1 - band / 15) / 4.5e9 + (band / 15) / 1.5e9) for band in range(16)}


def test_unset_keeps_the_corner_channel_and_measures_nothing(monkeypatch):
    monkeypatch.delenv("SLIQ_LOOP_CHANNEL", raising=False)

    def measured(*_):
        raise AssertionError("no band runs without SLIQ_LOOP_CHANNEL")

    monkeypatch.setattr(loop, "vmid_frequencies", measured)
    for corner, (channel, band) in {"typical": (12, 4), "slow": (13, 0), "fast": (10, 15)}.items():
        assert loop.channel_band(None, corner, 0.7) == (channel, band, {})


@pytest.mark.parametrize("channel, band", [(10, 6), (13, 3)])
def test_a_set_channel_takes_the_band_nearest_at_vmid(monkeypatch, channel, band):
    monkeypatch.setenv("SLIQ_LOOP_CHANNEL", str(channel))
    monkeypatch.setattr(loop, "vmid_frequencies", lambda *_: (0.35, BAND_VMID_HZ))
    found, picked, figures = loop.channel_band(None, "slow", 0.665)
    assert (found, picked) == (channel, band)
    assert figures["band_vmid_ghz"] == pytest.approx(BAND_VMID_HZ[band] / 1e9)
    assert figures["band_vmid_v"] == 0.35


def test_the_nearer_band_wins_from_either_side():
    # 3.25 GHz between two bands: the nearer one, whichever side it is on
    assert loop.nearest_band({**BAND_VMID_HZ, 3: 3.28e9, 4: 3.10e9}, 13) == 3
    assert loop.nearest_band({**BAND_VMID_HZ, 3: 3.40e9, 4: 3.20e9}, 13) == 4


@pytest.mark.parametrize("value", ["9", "14", "12.0", "twelve", " 12"])
def test_a_channel_outside_10_to_13_stops_the_bench(monkeypatch, value):
    monkeypatch.setenv("SLIQ_LOOP_CHANNEL", value)
    with pytest.raises(SystemExit):
        loop.loop_channel()


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -3e9])
def test_a_frequency_that_is_not_a_positive_number_fails(bad):
    with pytest.raises(MeasureError):
        loop.nearest_band({**BAND_VMID_HZ, 7: bad}, 12)


def test_a_missing_band_fails():
    with pytest.raises(MeasureError):
        loop.nearest_band({band: f for band, f in BAND_VMID_HZ.items() if band != 3}, 12)


@pytest.mark.parametrize("corner", ["typical", "slow", "fast"])
def test_every_band_is_measured_at_vmid(monkeypatch, corner):
    # at fast every band runs above the coarse step's 2 GHz, so one group is empty
    runs = []

    def attempt(folder, vdd, job):
        run, _ = job
        run.frequency = [BAND_VMID_HZ[band] for band in run.band]
        runs.append(run)
        return run

    monkeypatch.setattr(loop.model_bench, "measure_pump", lambda *_, **__: {"vmid_v": 0.36})
    monkeypatch.setattr(loop.model_bench, "attempt", attempt)
    vmid, found = loop.vmid_frequencies(None, 0.7, corner)
    assert vmid == 0.36
    assert found == BAND_VMID_HZ
    assert all(run.band for run in runs)
    assert all(level == pytest.approx(0.36 / 0.7) for run in runs for level in run.levels)

import pytest

from benches import ring
from sliq.measure import MeasureError

VDD = 0.7


def ring_hz(band, vctrl, scale=1.0):
    """4.5 GHz on band 0 down to 1.5 GHz on band 15 at vdd/2, period linear in the code, 1 /V of gain."""
    period = 1 / 4.5e9 + band * (1 / 1.5e9 - 1 / 4.5e9) / 15
    return scale / period * (1 + (vctrl - VDD / 2))


class Tried(list):
    scale = 1.0


@pytest.fixture
def tried(monkeypatch):
    bands = Tried()

    def simulate(run, folder, vdd, lengths):
        bands.append(run.band)
        run.frequency = [ring_hz(run.band, level * vdd, bands.scale) for level in run.levels]
        return run

    monkeypatch.setattr(ring.Run, "simulate", simulate)
    return bands


@pytest.mark.parametrize("start", [15, 0])
def test_search_lands_inside_the_window_on_the_target(tried, start):
    band, vctrl, _ = ring.lock_search(None, VDD, 2.5e9, start, ring_hz(start, VDD / 2))
    assert 0.3 * VDD <= vctrl <= 0.7 * VDD
    assert ring_hz(band, vctrl) == pytest.approx(2.5e9, rel=2e-3)
    assert len(tried) <= 4


def test_slower_ring_takes_a_faster_band(tried):
    band, _, _ = ring.lock_search(None, VDD, 3.25e9, 3, ring_hz(3, VDD / 2))
    tried.scale = 0.75
    slower, _, _ = ring.lock_search(None, VDD, 3.25e9, 3, ring_hz(3, VDD / 2, 0.75))
    assert slower < band


def test_no_band_in_reach_fails(tried):
    with pytest.raises(MeasureError):
        ring.lock_search(None, VDD, 9e9, 4, ring_hz(4, VDD / 2))
    with pytest.raises(MeasureError):
        ring.lock_search(None, VDD, 0.5e9, 4, ring_hz(4, VDD / 2))

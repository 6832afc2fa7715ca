from types import SimpleNamespace

import pytest

from benches import ring


@pytest.mark.parametrize("bands", [range(16), range(12), range(12, 16), [0, 3, 5, 6, 9, 15]])
def test_band_chains_hold_every_band_once_and_only_add_bits(bands):
    chains = ring.band_chains(bands)
    assert sorted(band for chain in chains for band in chain) == sorted(bands)
    for chain in chains:
        for before, after in zip(chain, chain[1:]):
            assert before & ~after == 0 and before != after


def test_band_chains_are_as_few_as_the_widest_set_of_unordered_codes():
    # the six codes with two bits of four are pairwise unordered, so six chains are the least
    assert len(ring.band_chains(range(16))) == 6
    assert len(ring.band_chains([1, 2, 4, 8])) == 4
    assert ring.band_chains([0, 1, 3, 7, 15]) == [[0, 1, 3, 7, 15]]


def test_band_view_puts_each_band_back_in_staircase_order():
    names = ("frequency", "spacing", "ring_mw", "tap_mw", "phase_duty", "wck_duty", "wck_split")
    levels = ring.STAIRCASE + ring.STAIRCASE[::-1]
    values = [10 * band + level for band, level in zip([2] * 3 + [6] * 3, levels)]
    run = SimpleNamespace(band=[2] * 3 + [6] * 3, levels=levels, **{name: values for name in names})
    views = ring.band_view([run])
    assert views[2].frequency == [20 + level for level in ring.STAIRCASE]
    assert views[6].wck_split == [60 + level for level in ring.STAIRCASE]

Trim replay, attempt 1: first closed decision after the averagers settle
=========================================================================

Change. The trim bench's closed transient took its first comparator decision at 20 ns, while the
averagers were still recovering from the ring's start-up. A hand rerun of the closed deck of seed
12 (typical, doubled wire loads) with every clock, code and chop edge 40 ns later read the
comparator input at 18.46 mV where the 20 ns decision had seen 19.39 mV, so the first decision now
comes at 40 ns (``CLOSED_FIRST`` in ``benches/trim.py``).

Runs. The hand rerun above (2026-12-23), then the trim bench in the whole ``.ci/run`` of
2026-12-23 (clean clone of b6682ea, schematic, doubled wire loads).

Figures. trim_replay 1 of 2, as before the change. The replay put seed 12's straight-order input
at code +1 0.77 mV past the threshold found by bisection, the settled input sat 0.2 mV past it,
and the comparator latched low. The 64-seed sweep at typical with the same change kept one miss
on seed 22, its settled input 0.85 mV past the threshold, also latched low.

Why it missed. The early decision was not the only error: the comparator decides against its
bisection threshold in the closed run even with settled inputs.

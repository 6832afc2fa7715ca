Trim replay, attempt 3: a later read in the offset bisection
============================================================

Change. At ss, 0.665 V and -40 °C the bisection's read at 250 ps caught the output latch mid-swing
and moved a threshold by 1.6 mV, so a late read could also bias the thresholds at typical that the
replay decides against. The bisection now reads at 500 ps and fails a step whose latch is still
switching (``OFFSET_READ`` in ``benches/trim.py``).

Runs. Seed 12's offset deck at typical and seeds 1 and 12 at slow, run by hand in ngspice on
2026-12-23 with the read at 250 ps, 500 ps and 1 ns; then the trim bench with the 500 ps read in
the whole ``.ci/run`` of 2026-12-23 (clean clone of b6682ea, schematic, doubled wire loads).

Figures. The thresholds at typical and slow are the same at all three read times (18.262 and
-18.848 mV for seed 12 at typical), and trim_replay stays at 1 of 2 in the CI run.

Why it missed. The read time is not the cause at typical. Best figure: trim_replay 0 with single
wire loads and 1 with doubled loads (limit 0). What is left is the comparator's threshold in the
closed run, which sits 0.2 to 0.85 mV from the steady-input threshold in the same direction on
both seeds seen, and whose cause is not found.

Quadrature, attempt 2: 24-fin input stage
=========================================

Design. As attempt 1, with the input inverters and the first cross-coupled pair of
``tap_buffer`` at 24 fins instead of 10 (a copy of the tree, not committed)::

   Nin_a_p, Nin_a_n, Nin_b_p, Nin_b_n      nfin=10 -> 24
   Nx1_a_p, Nx1_a_n, Nx1_b_p, Nx1_b_n      nfin=10 -> 24

Runs. Ring bench at slow and fast and trim bench at typical through ``signoff sim`` on the copy,
2026-12-22, before this record (schematic, 16 seeds); the ring bench at typical on the same sizes.

Figures. trim.quad_error_deg 2.75° at typical (3σ estimate 3.63°), duty 49.22%. Slow band 0
still reached 3.56 GHz at the top of the window, with 1.07 mW in the tap buffers. The ring bench
at typical stopped with "timestep too small" on band 12, and the closed trim transient disagreed
with the replay on both of its decisions. Slow and fast were not run on the trim bench.

Why it was not kept. It meets the row at typical only on a 3σ estimate over the limit, the ring
bench did not run through at typical, and the replay disagreed with the circuit.

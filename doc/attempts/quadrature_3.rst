Quadrature, attempt 3: 24-fin input stage, weaker first pair, re-centred output
================================================================================

Design. As attempt 1, with these sizes in ``tap_buffer`` (a copy of the tree, not committed)::

   Nin_a_p, Nin_a_n, Nin_b_p, Nin_b_n      nfin=10 -> 24
   Nx1_a_p, Nx1_a_n, Nx1_b_p, Nx1_b_n      nfin=10 -> 12   (half the input stage: less hysteresis)
   Nout_p, Ndum_p                          nfin=21 -> 24   (phase-output duty back to 50% at typical)

Runs. Trim bench through ``signoff sim`` on the copy, 2026-12-22 (schematic, 16 seeds,
channel 13): first with the output at 21p (typical), then with 24p (typical and slow).

Figures.

=================================================  =========  =========  =========
Figure                                             21p, typ   24p, typ   24p, slow
=================================================  =========  =========  =========
trim.quad_error_deg, worst spacing after trim      4.14°      2.73°      5.04°
worst spacing before trim                          1.86°      1.84°      2.06°
σ of output spacing less ring spacing              0.61-0.81  0.57-0.78  0.63-0.90
mean of output spacing less ring spacing           ±0.94-1.11 ±0.00-0.12 ±0.74-0.91
mean phase-output duty                             49.7%      50.0%      50.2-50.4%
trim.duty_pct                                      49.18%     49.27%     48.99%
closed-run decisions that matched the replay       1 of 2     1 of 2     (not run)
=================================================  =========  =========  =========

Why it missed. The larger input stage and weaker pair cut the random part by about 40%, but a
systematic part alternates in sign around the four spacings and follows the phase outputs' mean
duty. The doubler takes its complements from ph180 and ph270, so each of its two NAND terms starts
at one phase's rising edge and ends at another's falling edge, and the write clock's averaged duty
moves by (D90 + D270 - 1) for the duties D90 and D270 of ph90 and ph270. The trim reads that as a
0-to-90 spacing error and sets the ring off by (D90 + D270 - 1)·T/2 to null it: at slow, with
duties 0.25% over 50% on average, about 0.8 ps or 0.9°, with the same sign on every seed. The trim
then makes quadrature worse than before it. The closed transient's one mismatch came at code -12,
0.6 mV from the threshold, where the comparator input in the closed run sat 0.9 mV above the
replay's figure. The committed design's closed run shows the same gap (0.5 and 1.0 mV, the second
at code -7, which a trial run of the bench measured directly), so a decision within about 1 mV of
its threshold can go either way; measuring the codes beyond -6 and +6 as well did not close it
and was dropped for its CPU time.

What follows from the three attempts. Sizing alone does not reach the limit at every corner: the
random part needs about 0.18 ps a buffer, and the systematic part needs the phase outputs' duty
held within about 0.1% of 50% at every corner, or a write-clock detector that does not read it.
The plan's per-phase trim of the converters, set from a per-phase measurement, stands in
``signoff/pending``.

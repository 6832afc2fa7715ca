Quadrature, attempt 1: 10+10-fin differential tap buffer
=========================================================

Design. ``tap_buffer`` as committed: input inverters and first cross-coupled pair of 10 fins,
second stage of 10 fins with a 6-fin pair, output 21p/18n with a dummy. The doubler takes its
complements from ph180 and ph270.

Runs. Trim bench through ``signoff sim`` (schematic, 16 seeds, channel 13): typical and slow on
2026-12-22 before this record, and typical again on 2026-12-22 for this record
(band 3, vctrl 0.318 V); the fast figure is from the whole ``.ci/run`` of 2026-12-22.

Figures. trim.quad_error_deg 3.80° at typical, 4.85° at slow and 4.44° at fast, against the limit
of 3°. Before the trim the worst spacing was 3.58°, 3.70° and 3.37°, so at slow and fast the trim
made it worse. From each
seed's log at typical, the phase outputs' spacings less the ring's own crossing spacings have a
σ of 0.98 to 1.30° (0.84 to 1.11 ps) for the four spacings, and the ring's own crossings 0.35 to
0.47°. Phase-output duties have a σ of 0.37 to 0.45% and means of 50.04 to 50.15%.

Why it missed. The buffers' random delay error is about four times the 0.18 ps a buffer that the
quadrature budget of the plan allows, and the trim only nulls what the write clock sees.

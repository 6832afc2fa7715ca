Long sweeps
===========

Three sweeps cost too much CPU time for CI and are kept as make targets: the pump bench and the
trim bench on 64 mismatch seeds at one corner, and the loop bench at both end channels of every
corner. Each leaves its figures and its logs in its own output folder, and each run is recorded
here with its failures. ``make sweeps`` runs all of them one after another and carries on past a
failed run, so every run leaves its record and the target fails at the end.

=============================  ============================================  =====================================  ====================================
Target                         Runs                                          Output folder                          CPU (2026-12-23)
=============================  ============================================  =====================================  ====================================
``make pump-sweep CORNER=c``   pump bench, seeds 1 to 64, two processes      ``build/signoff/sliq.pump-sweep.c``    963 to 1149 s
``make trim-sweep CORNER=c``   trim bench, seeds 1 to 64, two processes      ``build/signoff/sliq.trim-sweep.c``    5331 to 6506 s (five loops)
``make loop-ends``             loop bench, two-run form, channels 10 and 13  ``build/signoff/sliq.loop-ends.c.N``   792 to 919 s a run
                               at each corner, one process a run
``make sweeps``                all of the above, one after another                                                  about 7 CPU hours
=============================  ============================================  =====================================  ====================================

The seeds are ``mismatch.SWEEP_SEEDS`` (1 to 64), with the same threshold mismatch as CI's 16
(σ = 15 mV/√nfin on every device). ``make loop-ends`` runs its six runs one after another, and
``make -j3 -k loop-ends`` runs three at a time.

Loop at the end channels
------------------------

In CI the loop bench runs one channel a corner, from the table ``CHANNEL_BAND`` in
``benches/loop.py``. ``SLIQ_LOOP_CHANNEL`` (10 to 13) runs another channel, and the bench then
measures the band for it at the corner as the model bench does: vmid from the bias generator's
operating point, the ring bench's deck on all 16 bands at vmid (two counted periods a band), and
the band whose frequency there is nearest N times 250 MHz. That is the band the model's band
search kept at every channel and corner in ``make model-params`` of 2026-12-22, since the search
runs at vmid and its last trial keeps the nearer count of two adjacent bands. The band runs cost
51 to 116 CPU seconds. At typical the step lengths, which the model bench sizes from the
single-load ring, were too short for two periods on the fastest bands, and that run was repeated
with longer steps. With the variable unset the bench runs exactly as in CI.

Runs of 2026-12-23
------------------

Every sweep was run once on 2026-12-23 with the targets above, on the netlists of commit 37a7cb8
with doubled wire loads (0.30 fF a net, ``wire = "doubled"``, the default). Every figure below is
a schematic figure with doubled wire loads. The machine was shared with two whole signoff runs,
and at most three ngspice processes of the sweeps ran at a time. The CPU seconds are the ones
each bench printed (``cpu_s``).

Pump sweep
~~~~~~~~~~

``make pump-sweep CORNER=typical`` (then ``slow`` and ``fast``). The static phase error is the
worst zero-charge offset of 320 (64 seeds at 0.3, 0.4, 0.5, 0.6 and 0.7 vdd), and the seed and
level that gave it are in parentheses.

====================================================  ===================  ===============  ===============  ===============  ===============
Figure                                                Row                  Limit            Typical          Slow             Fast
====================================================  ===================  ===============  ===============  ===============  ===============
static phase error, worst of 320 (ps)                 static_phase_error   at most 40       17.5 (10, 0.3)   27.7 (18, 0.3)   15.9 (16, 0.3)
zero-charge offsets, lowest and highest (ps)                                                -17.5 to +16.2   -27.7 to +17.5   -15.9 to +12.7
UP/DN mismatch, 3σ, worst level (%)                                                         10.9             9.1              12.3
reference spur at the write clock (dBc)               reference_spur       at most -40      -73.4 (18, 0.3)  -71.5 (18, 0.3)  -63.9 (26, 0.6)
gain ratio ±2 over ±20 ps, nominal devices            pump_gain_ratio      at least 0.8     1.15             1.14             0.84
UP and DN overlap near zero, nominal devices (ps)                                           45.0             61.9             34.3
seed runs repeated at the 5 ps step                                                         0                0                8
CPU (s)                                                                                     1009             963              1149
====================================================  ===================  ===============  ===============  ===============  ===============

reference_spur is a stretch row.

Every row is met. The worst offset is at 0.3 vdd at every corner. The
overlap grew by 4 to 7 ps over the single-load sweeps of 2026-12-22, and the overlap times the 3σ
mismatch is now 4.9, 5.6 and 4.2 ps, still inside the 6 ps budget of the static phase error. The
spur takes the ring gain typed into the pump bench (1.00, 0.87 and 1.11 /V, from the loop bench on
single loads). The loop runs below measured 0.88 to 1.14 /V, which would move the spur by at most
1.1 dB.

The gain ratio and the overlap come from the nominal run at the bench's gain step, and these
sweeps ran before commit 8743034 took that run from 5 ps and reltol 3e-3 to 2 ps and 1e-3. The
0.84 at fast is the figure that commit found 0.24 low against a 1 ps run, so the fast gain ratio
of this sweep does not stand for the circuit. The offsets, mismatch and spur come from the seed
runs, which that commit did not change.

Trim sweep of the five-loop calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make trim-sweep CORNER=typical`` (then ``slow`` and ``fast``) on a clone of
1888212, 2026-12-23, the three corners side by side with one more trim bench run, on
eight cores: schematic, doubled wire loads, channel 13 on band 3 at typical (vctrl 0.324 V from
the fit), band 0 at slow (0.297 V) and band 10 at fast (0.372 V). Every seed ran (seeds_failed 0).
The worst seed is in parentheses.

====================================================  ================  ==========  =============  =============  =============
Figure                                                Row               Limit       Typical        Slow           Fast
====================================================  ================  ==========  =============  =============  =============
worst spacing after the calibration (°)               quadrature        at most 3   1.46 (35)      2.75 (40)      1.25 (12)
seeds over 2° after                                                                 0              6              0
3σ estimate of the spacing after (°)                                                1.41           2.89           1.23
worst single write-clock cycle after (%)              duty_cycle        48 to 52    51.60 (35)     52.32 (35)     51.04 (12)
3σ estimate of a cycle's error (%)                                                  1.20           2.19           1.06
comparator threshold, latch high against low (mV)     latch_states      0.2         0              0              0
seeds with a loop at an end of its range              trim_saturated    0           24             45             9
of which delay180, delay270, duty180, wck                                           18, 5, 0, 6    28, 15, 5, 13  5, 3, 0, 2
closed-run decisions unlike the replay's              trim_replay       0           1 of 2 (50)
longest calibration (µs)                                                            16.1           19.2           14.3
CPU (s)                                                                             6143           5331           6506
====================================================  ================  ==========  =============  =============  =============

quadrature is met on all 64 seeds at every corner. duty_cycle is missed at slow by seed 35
(52.32%, and 51.92% on seed 29), where the write clock's own loop ran into the end of k: ph0's
duty on seed 35 is 51.84% and ph180's duty loop matches it, which together push the write clock's
averaged duty past k's range (``doc/failures.rst``); the 16 seeds of CI give 48.19% there. trim_saturated is missed at every
corner, as in CI, for the sensor's offsets after its exchange (Calibration in the design notes).
The closed run at typical took seed 50, the seed whose replayed decision lay nearest a threshold:
its first decision, ph180's delay loop in the straight order at code -16, lay 0.197 mV short of
the threshold in the replay, within the bisection's 0.2 mV, and the circuit latched high (the
comparator's input 20 ps before the clock read -0.029 mV against the replay's -0.294 mV); the
second decision, on the write clock, matched. These stand in ``signoff/pending``
(``duty_cycle_sweep_slow``, ``trim_replay_sweep`` and ``sliq:spec:trim_saturated``). The trim
target fails at every corner while trim_saturated is missed, and at slow and fast it also reports
trim_replay as not measured, since the closed run is made at typical only.

Trim sweep of the single trim (superseded)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below are of the first design's single quadrature trim, which the five loops replace.

``make trim-sweep CORNER=typical`` (then ``slow`` and ``fast``), channel 13 on band 3 at typical
(vctrl 0.324 V from the fit), band 0 at slow (0.297 V) and band 10 at fast (0.372 V). The worst
seed is in parentheses.

====================================================  ============  ============  =============  ==========  =============
Figure                                                Row           Limit         Typical        Slow        Fast
====================================================  ============  ============  =============  ==========  =============
worst single write-clock cycle after trim (%)         duty_cycle    48 to 52      49.00 (49)     (stopped)   49.01 (3)
worst spacing after trim (°)                          quadrature    at most 3     3.81 (3)                   4.42 (3)
seeds over 3° after trim                                                          3, 56, 11                  3, 46, 56, 51
3σ estimate of the spacing after trim (°)                                         3.87                       4.20
worst spacing before trim, code 0 (°)                                             3.64                       3.35
largest comparator offset (mV)                                                    -24.1 (22)                 -24.5 (22)
picked codes                                                                      -4 to +4                   -3 to +4
closed-run decisions unlike the replay's              trim_replay   0             1 of 2 (22)
CPU (s)                                                                           1834           870         1665
====================================================  ============  ============  =============  ==========  =============

trim_replay is judged at typical only, where the bench makes its closed run.

Duty is met and quadrature is missed at typical and fast, with seed 3 the worst as in CI and in
the sweeps of 2026-12-22 (3.80° and 4.44° there). The quadrature row stands in
``signoff/pending`` for the reasons given in the design notes. The trim target fails at every
corner while that row is missed, and at slow and fast it also reports trim_replay as not measured,
since the closed run is made at typical only.

**Slow stopped at seed 32.** In the bisection for the comparator's threshold with the inputs
swapped, the twelfth step landed at -13.477 mV, between steps at -13.672 mV (high) and -13.281 mV
(low), so within 0.2 mV of the threshold. 250 ps after the clock the comparator's two sides were
at 0.145 and 0.561 V, short of the 0.133 and 0.532 V (0.2 and 0.8 of vdd) that count as resolved,
and the bench takes an unresolved step as a failed measurement. The bench writes its figures only
when every seed is done, so the slow sweep has none. Seeds 1 to 31 had finished, 33 and 34 were
running and the rest were not started. This is the cause of the slow stop of 2026-12-22
(``trim_sweep_slow``), on another seed: seed 29, which stopped that sweep at 8.98 mV, resolved
every step this time, its nearest step again 8.98 mV with the sides at 0.030 and 0.658 V.

**The closed run at typical took seed 22** again, the seed with the largest offset. Its first
decision, at code -5 with the inputs straight, differs from the replay's. The replay put the
comparator input 1.06 mV past its threshold and so took a high decision. In the closed run the
input 20 ps before the clock was -23.59 mV against the replay's -23.07 mV, which is still 0.53 mV
past the threshold found by bisection with steady inputs, and the comparator decided low. The
second decision, at code +6 with the inputs swapped, 0.95 mV short of its threshold in the
replay, matches. In the sweep of 2026-12-22 both decisions of seed 22 differed, each within
0.6 mV of its threshold (``trim_replay_sweep``). The miss therefore recurs on the same seed from
the same cause, a replay decision within about 1 mV of the threshold, but on one decision of two.

The sweep ran the trim bench as it stood before commit 5f6161e, with the first closed decision at
20 ns. That commit moved it to 40 ns, because at 20 ns the averagers were still about 0.9 mV off
their settled value after the ring's start-up (seed 12, typical, doubled loads). The decision
that missed here is the one at 20 ns, so it may not recur with the bench as it stands. The sweep
was not run again with it.

Reruns after the bench fixes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three sweeps were run again on 2026-12-23 with the benches as they now stand, on doubled wire
loads, held to six cores beside a whole ``.ci/run``.

``make pump-sweep CORNER=fast``, with the gain run at 2 ps and reltol 1e-3: gain ratio 1.08 (row
pump_gain_ratio, at least 0.8), overlap 31.6 ps, and the seed runs' figures as above (static phase
error 15.9 ps, UP/DN mismatch 12.3% at 3σ, spur -63.9 dBc), for 1156 CPU seconds. This replaces
the fast gain ratio and overlap of the table above.

``make trim-sweep CORNER=slow``, with the comparator offset read at 500 ps, ran all 64 seeds for
1451 CPU seconds. The worst single write-clock cycle after trim was 48.60% (seed 49, row duty_cycle
met) and the worst spacing 4.90° (seed 11, quadrature missed as in CI, where seed 11 gave the same
4.90°). Eight seeds are over 3°, the 3σ estimate is 4.83°, the largest comparator offset
-24.7 mV and the picked codes run from -5 to +3. No bisection step was left unresolved, so the stop
of the first run does not recur.

``make trim-sweep CORNER=typical``, with the first closed decision at 40 ns, gave 49.00% and
3.81° (seeds 49 and 3) again, for 1687 CPU seconds, and its closed run took seed 22 again. The
straight-order decision at code -5 still differs from the replay's: the settled comparator input
was -23.27 mV against the replay's -23.07 mV, so 0.85 mV past the threshold that the bisection
found, and the comparator latched low. The swapped-order decision matches. In both misses of
the doubled-load runs (this one and seed 12 in CI) the circuit latched low in the straight order
where the bisection's threshold says high, by 0.85 and 0.2 mV, which points at a difference
between the comparator's threshold with steady inputs and in the closed run rather than at the
averagers. Its cause is not found (``trim_replay_sweep``).

Loop at both end channels
~~~~~~~~~~~~~~~~~~~~~~~~~

``make loop-ends``, the two-run form as CI runs it: the fit on the ring bench's deck, the 550 ns
settling run with the ring and divider behavioural, then ten reference cycles with the whole core
on transistors started in lock with the feedback about 100 ps late, and the model against both.
Every device is at its nominal threshold.

=======  =======  ====  =======  ======  =====  ======  ==========  ======  =====
Corner   Channel  Band  Band at  Preset  Ring   Held    Within      Final   CPU
                        vmid     vctrl   gain   cycles  40 ps for   error   (s)
                        (GHz)    (V)     (/V)           good (ns)   (ps)
=======  =======  ====  =======  ======  =====  ======  ==========  ======  =====
typical  10       7     2.423    0.384   0.89   36      220         -4.1    919
typical  13       3     3.343    0.322   1.04   42      200         -6.8    904
slow     10       2     2.515    0.325   0.88   29      248         -11.9   856
slow     13       0     3.354    0.298   0.88   29      252         -13.3   792
fast     10       15    2.628    0.323   1.14   54      164         -5.5    857
fast     13       10    3.250    0.367   1.09   52      180         -2.9    823
=======  =======  ====  =======  ======  =====  ======  ==========  ======  =====

The held cycles (row lock_corners, at least 20) and the settle time come from the settling run,
and the settle time is counted from the 500 ps step. The CPU seconds include 51 to 116 s of band
runs and 24 to 44 s of fit.

=======  =======  ========  ==========  ======  ======  ==========  =============  ===============  ==============
Corner   Channel  Core      Error       vctrl   Count   Correction  Core power     Write-clock      model_error
                  ring off  after 10    change  errors  sign        (mW)           single cycles    (settling,
                  (ppm)     cycles      (mV)                                       (%)              transistor)
                            (ps)
=======  =======  ========  ==========  ======  ======  ==========  =============  ===============  ==============
typical  10       +1178     32.2        +2.2    0       1           2.64           49.96 to 50.09   1.9%, 6.6%
typical  13       -1705     29.5        +2.2    0       1           2.76           49.88 to 50.06   1.5%, 12.9%
slow     10       -2066     23.7        +2.6    0       1           (1.83)         50.25 to 50.34   2.0%, 8.3%
slow     13       -4083     19.6        +2.6    0       1           (1.98)         50.31 to 50.46   1.9%, 11.6%
fast     10       -1522     -1.3        +1.4    0       1           (3.76)         49.69 to 49.88   1.9%, 5.9%
fast     13       -313      4.1         +1.4    0       1           (4.12)         49.67 to 49.90   2.2%, 8.1%
=======  =======  ========  ==========  ======  ======  ==========  =============  ===============  ==============

The rows hold the count errors at 0 (loop_divide_count), the correction sign at 1
(loop_correction_sign), the power at 16 mW or less at typical (power) and model_error at 20% or
less (model_agreement). The power at slow and fast is in parentheses because no row judges it
there.

Every run meets every loop row. The bands are the ones the model bench chose on single loads
(7, 3, 2, 0, 15 and 10), and every preset falls between 0.44 and 0.55 of vdd, since the band is
chosen at vmid. "Core ring off" is how far the whole core's ring ran from N times 250 MHz at the
settled vctrl in the transistor pre-run, against the ring bench's deck that the settling run is
fitted to (``core_ring_offset`` in ``signoff/pending``). Typical channel 10 on band 7 is the
one run here in which the core's ring ran faster than the deck, by 0.12%. In the others it ran
0.03 to 0.41% slower, as in CI's runs of 2026-12-22 (0.15 to 0.45%).

The first runs at fast stopped in the band runs before the fit, because every band runs above
2 GHz there and the bench asked for an empty run of the slow bands. The bench was fixed and both
fast runs were made again. The runs at fast above are the second ones.

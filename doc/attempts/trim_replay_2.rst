Trim replay, attempt 2: no ripple at the comparator
===================================================

Change. A third RC section (10 kΩ and 200 fF, scaled by rscale and cscale) in each averager of the
duty detector, in a hand-edited copy of seed 12's detector, to see whether the 0.28 mV peak-to-peak
of write-clock ripple at the comparator's inputs, sampled at the clock edge, sets the decision.
The product circuit was not changed.

Runs. Seed 12's closed deck at typical with doubled wire loads and every edge 40 ns later, run by
hand in ngspice on 2026-12-23 with the three-section averagers.

Figures. The comparator input read 18.50 mV at the decision with no visible ripple, 0.24 mV past
the threshold that the bisection found (18.26 mV), and the comparator still latched low, so the
decision does not change and trim_replay would stay at 1.

Why it missed. The ripple is not the cause, so a third section would cost settling time for
nothing. The difference lies between the comparator's threshold with steady inputs and its
threshold in the running detector.

Jitter
======

The write clock takes every edge from the ring, so its jitter is the ring's phase noise as the
loop leaves it, plus the noise that the loop adds at its input (pump, filter resistor, divider)
and what the tap buffers, the doubler and out_buffer add on the way out. The specification holds
the jitter integrated from 10 kHz to 125 MHz at typical to 5 ps rms (row jitter), with 4 ps as a
stretch (row jitter_stretch). ngspice has no periodic noise analysis and its devices make no
noise in a transient, so the jitter bench (``benches/jitter.py``) builds an estimate from
simulated sensitivities and device noise, fed into the loop model. Every figure below is that
estimate, and no noiseless run's jitter is given as random jitter.

All sources are followed in time units. A timing density S(f) in s²/Hz at the ring is the same at
wck, since the doubler takes its edges from the ring's, and the phase noise at wck is
L(f) = (2π·f_wck)²·S(f)/2. The integrated jitter is the square root of the sum of the sources'
densities over the band, so the sources are taken as uncorrelated.

Method
------

Lock point and loop
~~~~~~~~~~~~~~~~~~~

One channel is run, for CPU time. We take channel 13 (3.25 GHz) as the worst case at typical: it
locks lowest in the control window (0.32 V), where the ring's tail is most starved, it runs
fastest on the least band capacitance, and its relative gain at lock (1.06 /V) is as high as any
channel's, which sets how the filter resistor's noise reaches the ring. Channels 10 to 12 were not
run.

The bench measures what the loop model needs itself, with the model bench's functions: the ring
bench's deck on band 3 at 0.40, 0.45 and 0.50 of vdd gives the lock vctrl and the ring's gain
there, and ``measure_pump``, ``measure_filter`` and ``measure_overlap`` give Icp, R, C1, C2 and
the PFD's reset overlap. The divider's delay comes from the kick-free run below. The sampled loop
of ``sliq/model.py`` (``linear_loop``) then gives the open-loop gain L(f), and the sources are
shaped as follows:

=====================================  ================================================================
Source                                 Path to wck
=====================================  ================================================================
ring                                   free-running timing density times \|1/(1 + L)\|²
loop filter resistor                   noise current into vctrl, times the filter impedance, times
                                       (Kvco/f_ring)²/(2πf)², times \|1/(1 + L)\|²
charge pump and its bias               noise current into vctrl while UP and DN overlap, referred to
                                       the PFD input by (T_ref/Icp)², times \|L/(1 + L)\|²
divider (with the ph0 tap buffer)      edge error of each fb edge, times \|L/(1 + L)\|²
doubler and out_buffer (with the ph90  edge error of each wck rising edge, straight to wck
and ph270 tap buffers)
=====================================  ================================================================

In phase units the divider and pump terms carry N·H with H = L/(1 + L). In time units, as here,
the factor N drops out.

Ring
~~~~

The ring's noise comes from its impulse sensitivity function (ISF) and its devices' noise
currents. The bench runs the ring bench's own deck (``ring.deck``: ring, eight tap buffers,
doubler, out_buffer and the serializer clock root, divider, phase loads and dummies) at the lock
vctrl, held through 1 kΩ as in the ring bench, twice side by side. One run gets 30 charge kicks
of 1 fC into p0, each a triangle of current 2 ps wide, against a period of 307 ps. The other
carries the same source with no charge, so both runs take the same time points up to the first
kick. Kicks come 1 + 13/30 periods apart and so land on 30 phases 1/30 apart. The shift of a kick is
the change in the mean offset of all 16 ring edges (both edges of every tap) against the kick-free
run, read over the last period before the next kick. An upset of the ring's amplitude decays
about tenfold a period, and the mean over all 16 edges of a period cancels most of what is left.
The shift per charge against the phase, measured from p0's rising edge, is the ISF in ps/fC.
Kicks 8 and 27, 0.23 of a period apart, are repeated at 2 fC two whole periods later, on their
own phase, to show that the shift is linear in the charge. Both runs use trap with a largest step
of 1/200 of the period (1.538 ps).

For the noise we freeze the ring at 16 instants of one period of the kick-free run. Sources hold
the eight ring nodes at their voltages there, the cells' inner nodes (tails, headers, band banks)
stay free so that their noise reaches the held nodes, and ``.noise`` (default solver, one thread)
gives the short-circuit noise current into p0, with each device's flicker apart from the total.
The kit's model cards have no noise section, so these are BSIM-CMG's default noise parameters.
Every one of the eight ring nodes is taken to carry the same ISF and noise a phase step apart,
uncorrelated. The noise is cyclostationary, so it is combined with the ISF h(x) (edge shift per
charge at phase x) over the cycle, in ``sliq/jitter.py``:

- white current of density S(x) gives a timing drift of density 8·mean(h²·S), and a timing
  density of that over (2πf)², the ring's 1/f² region;
- each device's flicker is slow against the period, so it enters as the square of the cycle mean
  of h times its current's amplitude, summed over devices, the ring's 1/f³ region.

For a sinusoidal ISF and white noise this is Hajimiri's result, which ``tests/test_jitter.py``
checks.

Pump, filter and divider
~~~~~~~~~~~~~~~~~~~~~~~~

The pump's noise comes from ``.noise`` on the pump and the bias generator, with vctrl held at the
lock point and both UP and DN steered to vctrl, as in the reset overlap of a locked cycle. The
steering switches send the currents to the dump node the rest of the cycle, so the white part is
scaled by the overlap's share of the reference period and the slow flicker part by its square.
The overlap is what ``measure_overlap`` reads in the pump bench's PFD deck. The loop filter runs
in the same deck on a node of its own, held at the same voltage, and gives the resistor's noise
current into vctrl.

Edges
~~~~~

The tap buffers, the doubler, out_buffer and the divider add an error to each edge that they
switch. For each node on the path of a wck rising edge (through ph90 and the true NAND, or ph270
and the complement NAND) and of an fb rising edge (through ph0 and the first divider cell's
modulus stage), the bench takes the node's switching instant in the kick-free run, freezes every
net of the deck there except the ring's inner nodes, and reads the node's short-circuit noise
current and its admittance from ``.noise``. Their ratio gives the noise voltage at the switching
instant, with the admittance taken as at least C over the transition time, since a node cannot
integrate noise for longer than it switches. That voltage over the slew is the edge's error, and
the errors of a path's nodes add in power. A white edge error of rms σ at n edges a second spreads
its power evenly up to n/2, so only 125 MHz of the 3.25 GHz that wck's white error covers falls
in the band.

What was run
------------

``signoff sim`` of the jitter bench, on a copy of ``signoff/sliq.toml`` with the bench's entry
added, at typical, 2026-12-23, schematic with doubled wire loads (0.30 fF), nominal devices. The
machine was shared with two whole sign-off runs and other benches. ``make jitter`` and the whole
``.ci/run`` of that day (clean clone of b6682ea) ran the same bench from ``signoff/sliq.toml`` and
printed the same lock vctrl (0.3228 V), the same five contributions and total to the digits of
the table below, and the same ring L at 1 MHz (-94.9 dBc/Hz), in 170 CPU seconds in the CI run;
the plot is redrawn from the CI run.

=========================================  ===========================================
Lock point and loop (channel 13, band 3)   Figure
=========================================  ===========================================
lock vctrl (V)                             0.3228
ring in the kick-free run (GHz)            3.2530
relative gain at lock (/V)                 1.059
Icp (µA), R (kΩ)                           19.98, 7.004
PFD overlap (ps), as a share of T_ref      37.8, 0.94%
divider delay, ph0 to fb (ps)              28.9
closed-loop bandwidth (MHz)                8.43
phase margin (°)                           64.9
=========================================  ===========================================

The ISF read from the 20 kicks has an rms of 0.269 ps/fC, a mean of 0.074 ps/fC and peaks of
+0.44 ps/fC near phase 0.5 and -0.47 ps/fC near phase 0.93. The kicks' shifts and phases are in
``isf.csv`` in the bench's run folder, and each edge's path node in ``edges.csv``.

Rerun with the calibration's blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tap buffers' delay and duty trims and the quadrature sensor changed the phase outputs' loads
and the buffers' paths, so the whole ``.ci/run`` of 2026-12-23 on a clean clone of 607e228 reran
the bench (schematic, doubled wire loads, nominal devices; its switching paths now run through
the tap buffer's rise path and out_buffer's trim nodes). It printed a ring at 3.2530 GHz, an ISF
of 0.269 ps/fC rms, the ring's L at 1 MHz -94.9 dBc/Hz (thermal part -96.0), and at wck ring
0.674, pump 0.231, resistor 0.923, divider 0.064 and doubler 0.030 ps rms, 1.168 ps in all, in
531 CPU seconds on a machine loaded with the rest of the run. The table below is the earlier run;
only the divider (0.055 to 0.064 ps) and doubler (0.019 to 0.030 ps) terms moved, and the total
is the same to three digits. The plot is redrawn from this rerun.

Rerun with the figure of merit and the time-domain result
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/sliq.toml jitter --corner typical`` of 2026-12-23 (schematic, doubled wire
loads, nominal devices) reran the bench once it printed the ring's figure of merit and carried the
time-domain check's result. It printed the lock vctrl (0.3228 V), a ring at 3.2530 GHz on
1.423 mW of ring supply, the ring's L at 1 MHz -94.9 dBc/Hz (thermal part -96.0), a figure of
merit of 164.7 dB against the bound's 165.2 dB, and at wck ring 0.674, pump 0.231, resistor
0.923, divider 0.064 and doubler 0.030 ps rms, 1.168 ps in all, in 418 CPU seconds on the shared
machine. Its ring density is the estimate's unchanged (``jitter.ring_white_scale`` = 1), so the
plot was not redrawn.

Rerun with 30 kicks and the band banks started
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench now reads the ISF from 30 kicks, 1 + 17/30 periods apart, so they land on 30 phases
1/30 apart, and repeats kicks 3 and 22 at 2 fC. Its fit, kicked and kick-free runs and frozen
netlist also start the band banks' floating nodes where they settle in the core (-0.10 V at
typical, ``ring.BANK_START_V``), since band 3 has two of its four capacitors floating and from 0 V
they leak down through the whole kick schedule (Design failures, Loop model and model bench).
``.ic`` has no effect on the operating points of the noise runs. Two runs of
``signoff sim signoff/sliq.toml jitter --corner typical`` on 2026-12-23 (schematic, doubled wire
loads, nominal devices, 30 kicks) show both steps:

==========================================  ===============  ===============
Figure                                      Banks from 0 V   Banks started
==========================================  ===============  ===============
lock vctrl (V)                              0.3228           0.3257
ring in the kick-free run (GHz)             3.2527           3.2534
ISF rms, mean, peak (ps/fC)                 0.274, 0.072,    0.275, 0.072,
                                            0.468            0.461
2 fC over twice 1 fC                        1.035, 0.985     1.008, 0.975
kick-free run's timing noise (ps)           0.0012           0.0008
ring L at 1 MHz, thermal part (dBc/Hz)      -94.7, -95.8     -94.7, -95.8
figure of merit (dB)                        164.5            164.5
ring at wck (ps rms)                        0.687            0.684
pump (ps rms)                               0.231            0.231
resistor (ps rms)                           0.923            0.924
divider (ps rms)                            0.065            0.064
doubler (ps rms)                            0.030            0.030
total, row jitter (ps rms)                  1.176            1.175
CPU (s)                                     632              585
==========================================  ===============  ===============

The first ran on d852d93, before the decks started the banks (``--out /tmp/jit30``), and the
second on 6642ab7 (``--out /tmp/bank_runs/jitter_typical``), each on a machine shared with other
benches. The 30 kicks
raise the ISF's rms from 0.269 to 0.274 ps/fC and the ring term from 0.674 to 0.687 ps against the
20-kick run below. Starting the banks moves the lock vctrl up by 2.9 mV, because the ring runs
slower once they settle, and leaves every contribution within 0.002 ps. The ring's slow drift
over the kicks is smaller, which shows in the kick-free run's timing noise. The time-domain check
below was made on 20 kicks with the banks from 0 V and has not been rerun.

The kicks are timed from the channel's period, and the ring runs about 0.1% off it, so their
phases bunch in fours, with a widest gap of 0.067 of a period (``isf_widest_gap``) against the
schedule's 1/30. The estimate interpolates the ISF over the period, and the printed rms and mean
now come from that interpolation too: the ``.ci/run`` of f4cbabe (2026-12-24, schematic) printed
0.270 ps/fC rms, where the plain mean over the same kicks gave 0.275, and 1.175 ps in all. The
bench stops on a gap over a quarter period.

Results
-------

Integrated jitter at wck, 10 kHz to 125 MHz, against the plan's Budgets section (model figures on
schematic blocks, from the rerun with 30 kicks and the band banks started):

====================================================  ==============  ===========
Source                                                Estimate        Budget
                                                      (ps rms)        (ps rms)
====================================================  ==============  ===========
ring, thermal and flicker (``jitter.ring_ps``)        0.684           2.0
charge pump and its bias (``jitter.pump_ps``)         0.231           1.5
loop filter resistor (``jitter.resistor_ps``)         0.924           0.8
divider and ph0 tap buffer (``jitter.divider_ps``)    0.064           0.5
doubler, out_buffer, ph90 and ph270 tap buffers       0.030           0.5
(``jitter.doubler_ps``)
total (``jitter.rms_ps``)                             **1.17**        2.7
====================================================  ==============  ===========

The total meets both rows with room to spare. The resistor is the largest term and is over its
budget line. The loop was resized for the measured ring gain (1.06 /V here, against the 0.64 /V
of the plan's starting values) by lowering Icp and keeping R at 7 kΩ, so the resistor's noise
voltage now reaches the ring through 1.65 times the gain that the budget assumed. The ring itself
sits well inside its line.

The free-running ring's phase noise at 1 MHz from 3.25 GHz is -94.7 dBc/Hz, of which the thermal
(1/f²) part alone is -95.8 dBc/Hz. The plan asks for -85 dBc/Hz or better at 1 MHz from 3 GHz in
the 1/f² region, and at 3 GHz the same timing noise would read 0.7 dB lower still.

The ring draws 1.43 mW from its own supply in the kick-free run (``jitter.ring_supply_mw``), so
its thermal part is a figure of merit of 164.5 dB (``jitter.ring_fom_db``) against 165.2 dB for
an ideal ring at 7.33 kT/P and 25 °C (``jitter.ring_fom_bound_db``, from Abidi, "Phase noise and
jitter in CMOS ring oscillators"). That is close enough to the bound of an ideal ring for the
figure to be suspect. The time-domain check below finds the bench's way of combining the ISF with the
frozen-instant noise right to within its 12% error. If the ring term is too small, the cause is
therefore the device noise itself, BSIM-CMG's default noise parameters, which the kit's cards have
no noise section to replace. That question stays open.

The pump's noise current with both sources on is 3.5 pA/√Hz at 1 MHz. The filter resistor's noise current at
10 GHz is 1.01 times 4kT/R, a check of the noise run. A wck rising edge carries 98 fs rms of
white error from its path (tap buffer, NANDs, out_buffer), and an fb edge 178 fs, most of it the
divider cell's ``mb`` node (162 fs, switching at 24 mV/ps). The rerun with the figure of
merit, whose paths run through the tap buffer's rise path and out_buffer's trim nodes, printed
149 fs and 206 fs.

The phase noise by source at wck is in ``doc/plots/phase_noise_typical.png`` (the rerun with the
calibration's blocks,
``python3 -m sliq.plots phase_noise`` on the bench's ``phase_noise.csv``; estimate, schematic,
doubled wire loads). The resistor and the ring peak near 3 MHz, inside the loop's bandwidth, and
the pump sets the floor below 300 kHz, where the ring and resistor terms are held down by the
loop.

Checks of the method
--------------------

===================================================  ==========================================
Check                                                Result (30 kicks, banks started)
===================================================  ==========================================
2 fC kick over twice the 1 fC shift, same phase      1.008 at phase 0.566 (shift 1.29 times the
                                                     rms), 0.975 at phase 0.359 (0.90 times)
kick-free run's own timing noise (edges about a      0.0008 ps, against 0.006 ps for the smallest
quadratic over the kicks)                            shift and 0.27 ps rms
offset before the first kick                         0 ps (same time points)
ring frequency against the channel                   +0.10%
===================================================  ==========================================

Hand runs of the same decks (2026-12-23, an earlier schedule of 21 kicks at vctrl 0.3165 V) back
the settings. With reltol at 1e-4 no shift moved by more than 0.0002 ps against
ngspice's default, for 30% more CPU time, so the runs keep the default tolerances. With 5.55
periods between kicks, five kicks read shifts 2 to 4% smaller than the 1.55-period schedule gives
at the same phases (interpolated), so the ISF, and with it the ring term, may read a few percent
high.

Time-domain check of the ring
-----------------------------

The ring term rests on two steps that no other check exercises: the ISF read from kicks into p0,
and the way it is combined with noise read at frozen instants (8·mean(h²·S), every node alike and
uncorrelated). ``make jitter-td`` checks both in a transient. It runs the jitter bench in its
time-domain form (``SLIQ_JITTER_FORM=td``, ``benches/jitter_td.py``), which repeats the bench's
lock fit, kicked and kick-free runs and ring noise runs, and then puts the ring's channel noise
into the kick-free deck as seeded currents.

Every transistor of the ring (ring cells and band banks, 100 in all) gets a current source from
drain to source. The trim loads' channels have drain and source on one control net, so they carry
none. A device's density is its own short-circuit channel noise from ``.noise`` at the bench's 16
instants, with every net of the ring held at its voltage there (nodes, tails, headers, feet,
enables and band-bank nets), white part at 3.25 GHz, so each device carries the noise that the
estimate's density into p0 is built from. The current is a held Gaussian sample (``trrandom``,
seeded with ``.option seed`` ahead of signoff's own, a new value every 6.148 ps, four largest
steps) times the device's rms at the ring's phase. That rms is the square root of the density,
straight between the instants as the estimate takes it, on a 64-point phase grid, over
2·(hold time). The phase is read from time, against the kick-free run's p0 edge and its mean
period, and the result below says what that costs. A device whose largest density is
below 10⁻⁴ of the noisiest device's is left out.

The estimate predicts the period jitter from the same densities directly. Its white drift
density W = 8·mean(h²·S) builds up W/2 of timing variance a second, so the period jitter is
σ² = W·T/2, the form of Hajimiri's result for a sinusoidal ISF (``tests/test_jitter.py`` checks
both).

================  ======  ==================  ==============================================
Run               Seed    Currents            Purpose
================  ======  ==================  ==============================================
``seed11``        11      as estimated        measurement
``seed12``        12      as estimated        measurement, second seed
``scaled``        11      twice               the jitter must double
``floor``         11      zero                the integrator's own period jitter
================  ======  ==================  ==============================================

Each run is the ring bench's deck (``ring.deck``) at the lock vctrl for 150 cycles after the noise
starts, trap with KLU, a largest step of 1/200 of the period (1.537 ps), one thread, two runs at a
time. Because ``trrandom`` sets a breakpoint at each new value and ngspice restarts its step
after each breakpoint, a run costs about 1.5 times the kick-free deck (a 2.8 ns hand run,
2026-12-23).

Two figures come out of the edges. The period jitter is the rms of the p0 rising-edge periods from
two periods after the noise starts, with a straight-line drift in period taken out. The timing
walk is each noisy run's edge times less the floor run's, which carry the same slow settling (the
period still lengthens by 1745 ppm over the run). The mean square change of the walk over 1, 2, 4,
8 and 16 cycles is fitted as a·N + b. The slope a is the timing variance that builds up each
cycle, which is what sets the 1/f² phase noise, and b is twice the variance of the part of each
crossing's error that does not build up. The noise current at p0 while p0 crosses moves that one
crossing, but the ring recovers from it, so the kicks, read a period and a half later, do not
include it.

Result
~~~~~~

``make jitter-td``, typical, 2026-12-23, schematic, doubled wire loads, nominal devices. Lock
vctrl 0.3228 V, ring 3.2530 GHz, ISF 0.269 ps/fC rms as in the bench. 64 of the 100 devices carry
noise and the rest hold 5·10⁻⁵ of the summed density. The figures are those that
``python3 -m benches.jitter_td`` prints from the run's stored edges (``td_runs.npz``). That run
predates the start, period and prediction in the file, which were added to it from its log.

=============================================  =================  ================
Figure                                         Time domain        Estimate
=============================================  =================  ================
period jitter of p0 (seeds 11 and 12)          105.4, 113.7 fs    85.8 fs
period jitter, both seeds                      109.6 fs (1.277    85.8 fs
                                               ± 0.052 times)
timing walk a cycle, a^½                       89.3 fs (1.040     85.8 fs
                                               ± 0.120 times)
crossing's own noise, (b/2)^½                  37.9 fs            not in the ring
                                                                  term
doubled currents over seed 11                  1.998 (period),    2
                                               1.996 (walk)
floor run's period jitter                      3.35 fs (3% of     none
                                               the measured, so
                                               0.05% in power)
held samples of the first source, rms          1.009 (1 asked)
=============================================  =================  ================

The errors are counting estimates, 1/√(2n) of the figure for the n = 300 periods, and
√(2·8/n)/2 for the walk, whose spans of up to 16 cycles leave about n/8 independent windows.
The walk, which is the part that the ring term stands for, agrees with the estimate to 4%, well inside its 12% error. So the
ISF from kicks into p0 and its combination with the frozen-instant densities, every node taken
alike and uncorrelated and the inner nodes' noise taken through p0's short-circuit current, give
the ring's white phase noise that the same device noise gives in a transient, and the jitter bench
keeps its ring term as it is (``TD_RATIO`` in ``benches/jitter.py``, with the origin it prints).
The p0 crossing's period jitter is 28% above the estimate's figure, and the fit puts that
difference in the crossing's own noise, 38 fs rms an edge, which does not build up. At wck such
an error would be a white floor of about 8 fs in the band, which is left out.

The doubled run's jitter doubles to 0.2% (the same seed, so the same samples), so the currents
act linearly and the runs' own numerical noise is small. The floor run's 3.35 fs is what is
left with zero currents and the same breakpoints, the integrator's noise and the part of the
settling that a straight line misses. The modulation takes the
ring's phase from a fixed period, and since the ring's period drifts by 0.17% over a run, the
density's phase slips from the ring's by up to 30 ps (0.1 period) at the ends. Moving the
densities by up to 0.1 period either way against the ISF moves the estimate's period jitter by at
most 1.4% (a calculation by hand on the run's ISF and a rerun of its ring noise deck).

The check reads the same device noise as the estimate, BSIM-CMG's default noise parameters, so it
says nothing about them. A device of the ring's pull-down (93 fins, 40 nm) at Vgs 0.5 V and Vds
0.35 V gives a channel density 1.05 times 4kT·gm in ``.noise`` (a hand run, 2026-12-23). Flicker
noise is not injected, since period jitter and the 1/f² region do not show it.

=================================================================  =====
Part of ``make jitter-td`` (CPU s, shared machine)                 CPU s
=================================================================  =====
lock fit, kicked and kick-free runs (``isf_cpu_s``)                310
ring and device noise runs (``noise_cpu_s``)                       28
four noisy runs, 48 ns each, two at a time (``td_runs_cpu_s``)     4072
whole form (``cpu_s``)                                             4414
=================================================================  =====

It took 43 minutes of wall time with two ngspice runs at once. A first attempt at 200 cycles,
run from ``signoff/sliq.toml``, was stopped by the bench's 20-minute time-out, so the form now
has its own configuration (``signoff/sliq.jitter-td.toml``) with longer time-outs. At 75 CPU
minutes it stays out of the spec check, and the jitter bench carries its result as a constant.

CPU
---

Each part's CPU seconds as the bench printed them in the run above, on the shared machine:

=================================================================  =====
Part                                                               CPU s
=================================================================  =====
lock fit, pump currents, filter, PFD overlap (``block_cpu_s``)     19
kicked and kick-free transients, 11.7 ns each (``isf_cpu_s``)      133
ring, edge, pump and filter noise runs (``noise_cpu_s``)           23
spectra and loop model (``model_cpu_s``)                           0.1
whole bench (``jitter.cpu_s``)                                     176
=================================================================  =====

Two earlier runs of the bench that day, with the same figures, cost 183 and 194 CPU seconds. The
two transients are nearly all of it: the deck carries about 580 transistors, and a largest step
of 1.538 ps over 11.7 ns makes about 7600 steps a run.

Rerun with closer kicks
~~~~~~~~~~~~~~~~~~~~~~~

With the kicks 1 + 13/30 periods apart and source stepping in the noise runs' operating points,
``signoff sim signoff/sliq.toml jitter --corner typical`` on 2026-12-24 (schematic, doubled wire
loads, nominal devices, ``--out build/try/jitter_typical_final2``) printed against the run just
before the change:

==========================================  ===============  ===============
Figure                                      Before           After
==========================================  ===============  ===============
ISF rms, mean, peak (ps/fC)                 0.270, 0.070,    0.265, 0.071,
                                            0.461            0.439
widest phase gap (period)                   0.067            0.043
2 fC over twice 1 fC, phases 0.35 and 0.58  0.975, 1.008     0.996, 1.010
ring L at 1 MHz, thermal part (dBc/Hz)      -94.7, -95.8     -94.8, -96.0
ring at wck (ps rms)                        0.684            0.675
divider (ps rms)                            0.064            0.063
total, row jitter (ps rms)                  1.175            1.169
kicked and kick-free runs (CPU s)           469              436
noise runs (CPU s)                          84               55
whole bench (CPU s)                         591              530
==========================================  ===============  ===============

Both ran on core 4 of a machine loaded with other work, so the CPU seconds carry the noise that
the design notes' CPU cost section describes.

What the estimate leaves out
----------------------------

- the PFD, including its input buffers on ref and fb, and the reference's own noise;
- supply and substrate noise, and the duty detector and trim loop while they run;
- the ring nodes' own crossing noise that does not build up (38 fs rms at p0 in the time-domain
  check);
- correlation between the ring's nodes and between its devices' noise at different nodes, and
  the ISF of the cells' inner nodes, whose noise is taken through the tap node's ISF;
- the tap buffers' nodes off the path of the edge (``a``, ``c``), and the cross-coupled pairs'
  share in the delay of a path's nodes;
- noise above half the reference that the sampling folds into the band, beyond what the sampled
  model's L(f) carries;
- mismatch, the slow and fast corners, and channels 10 to 12;
- extracted parasitics: the doubled wire loads stand in for them;
- real flicker parameters: the kit's cards have none, and BSIM-CMG's defaults may be far from
  silicon, so the 1/f³ part and the pump's slow noise are the least certain figures here.

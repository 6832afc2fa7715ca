SLIQ design notes
=================

SLIQ locks a four-stage differential ring to N times a 250 MHz reference, with N from 10 to 13,
and doubles the ring clock into the write clock. These notes explain the blocks as they stand on
the schematic, the loop they form, and how the loop is simulated. Sizes and the reasons for them
sit beside the devices in ``spice/``.

Every table here names the run that made it. Runs before 2026-12-23 carried the single wire load
(0.15 fF) with one load a net. Since then every net carries the doubled load, and the nets that
run across a block or between blocks carry two or three (``doc/margins.rst``), which is what CI
judges. ``doc/margins.rst`` gives every row with single and doubled loads from two whole runs,
and the README the figures of the last CI run. The jitter estimate is in ``doc/jitter.rst``, the
crossings of the ranges in ``doc/crossings.rst`` and the long sweeps in ``doc/sweeps.rst``.

Ring oscillator
---------------

Each stage (``ring_cell``) pulls its outputs down with NMOS devices driven by the previous stage
and up with PMOS devices driven from two stages back, and a cross-coupled PMOS pair latches the
two outputs against each other. The pull-ups therefore turn on before the pull-downs of the same
edge have finished, which is what makes the ring fast for its load. The stage outputs are the taps
``p45`` to ``p315``, stage 4's complementary output is ``p0``, and the crossing between stage 4
and stage 1 closes the ring with an odd number of inversions. The core devices are 40 nm long, to
keep flicker noise down.

vctrl tunes the ring lightly. The NMOS tail of each stage has a fixed path and a path whose gate is
vctrl, so a band moves by about a quarter of its frequency over the control window (0.30 to 0.70
of vdd). The range comes from the band bank: four binary switched capacitors on every ring node
(11.25 fF to 90 fF, ideal and scaled by cscale), with NMOS switches sized for an RC near 3 ps. A
higher band code adds capacitance and lowers the frequency. The junctions of the off switches stay
in series with every capacitor and load the node even at band 0, so the switches are kept no
larger than that RC needs (16 fins a unit). At 23 fins a unit slow band 0 reached only 3.33 GHz
at the top of the window once the differential tap buffers were on the ring.

The quadrature trim (``trim_load``) is a 5-bit binary set of long-channel NMOS gate loads on each
node. qa = 15 + c loads the four nodes of stages 1 and 2, and qb = 15 - c loads stages 3 and 4.
The sum qa + qb is 30 at every code, so the total load, and with it the ring frequency, does not
move with the trim while the 0°-to-90° spacing does.

With ``en`` low every stage holds outp low and outn high, which is one instant of the wanted mode,
so the ring always starts in the right mode when ``en`` rises.

Taps, doubler and output buffer
-------------------------------

Each phase output comes from a differential-to-single-ended ``tap_buffer`` that takes a tap and
its complement:

======  ============  ============
Output  ``inp``       ``inn``
======  ============  ============
ph0     p0            p180
ph45    p45           p225
ph90    p90           p270
ph135   p135          p315
ph180   p180          p0
ph225   p225          p45
ph270   p270          p90
ph315   p315          p135
======  ============  ============

A single tap of the skewed P-latch ring is not a 50% clock. Its rising edge comes through the
latch and its falling edge through the starved tail, so p0 is high for 57 to 60% of a period at
vdd/2, and an inverter on it passes that on (the first buffers gave 58.8% at ph0, and write-clock
cycles of 136 and 196 ps at 3 GHz). A tap and its complement cross exactly half a period apart,
though, so the buffer switches where they cross. An inverter on each input drives one of the
nodes ``a`` and ``b``, and a cross-coupled inverter pair of the same strength ties the two nodes
together, so they flip together at the crossing instead of at each input's own threshold. A
second inverter pair with a weaker cross-coupled pair (``c``, ``d``) sharpens the edges, and the
output inverter drives the phase output from ``d``, with a dummy of the same size on ``c``.

The output inverter's 21p/18n ratio centres the duty with a phase output's real load (doubler
input, divider clock and phase load). The ring bench reads the phase outputs and the write clock
at the bands of channels 10 to 13 and at vctrl 0.3, 0.5 and 0.7 vdd, on the real ring with no
mismatch (schematic, ring bench of 2026-12-22):

=========  ================  ===================  ===========  ============
Corner     Channel bands     Phase-output duty    Write-clock  Write-clock
                                                  cycles       period split
=========  ================  ===================  ===========  ============
typical    7, 5, 4, 3        49.96 to 50.13%      49.20 to     3.5 ps
                                                  50.81%
slow       2, 1, 1, 0        50.05 to 50.32%      49.07 to     4.4 ps
                                                  50.76%
fast       15, 14, 12, 10    49.87 to 50.08%      49.12 to     2.7 ps
                                                  50.68%
=========  ================  ===================  ===========  ============

The write-clock cycles that remain are the doubler's own split, which the doubler bench covers.

The eight buffers are identical, so every ring node carries the same load: two input inverters of
10+10 fins (its own buffer's ``inp`` and the complementary buffer's ``inn``). The odd taps'
buffers drive nothing, but they load the ring like the others. The buffered 0° phase drives the
doubler, the divider and an outside phase load, and the buffered 90° phase drives the doubler and
an outside load. Dummies give every quadrature phase the same load: a second doubler across ph180
and ph270, and a copy of the first divider cell on ph90, ph180 and ph270, and the quadrature sensor
loads the four alike. With the delay and duty trims in every buffer, all eight draw 1.22 mW at
typical (ring bench of the ``.ci/run`` of 2026-12-23 on 607e228, the band nearest 3 GHz at
mid-window), 0.02 mW over the 1.2 mW of the power budget's line, 0.95 mW at slow and 1.57 mW at
fast; they drew 0.85 mW before the trims. The odd taps' buffers drive nothing and are whole buffers
only so that they load the ring like the others; dummies of their first stages would load it the
same for less power and CPU, and are not built.

Mismatch in the buffers is what the quadrature budget is most exposed to. The first design's
single trim set only the 0°-to-90° spacing, so every phase output's own delay error and the difference of the ph0 and ph90
duties land in the other spacings. The budget asks for a delay sigma of at most 0.18 ps on each
phase output and abs(D0 - D90) at most 0.26% at 3 sigma. We estimated both from a sensitivity run:
each device of a buffer in turn shifted by +3 and -3 sigma of delvtrand (15 mV/sqrt(nfin)), on
the ring bench's deck at vctrl 0.5 vdd, and the rise and fall delays from the pair's crossing to
the output summed in quadrature (schematic, hand decks, 2026-12-22):

=========  ====  =======================  ==================  ==================
Corner     Band  Delay sigma of a phase   Duty sigma of a     3 sigma of
                 output                   phase output        abs(D0 - D90)
=========  ====  =======================  ==================  ==================
typical    4     0.38 ps                  0.33%               1.41%
slow       0     0.37 ps                  0.37%               1.55%
fast       12    0.35 ps                  0.31%               1.32%
limit            0.18 ps                                      0.26%
=========  ====  =======================  ==================  ==================

About 95% of the variance comes from the input inverters and the first cross-coupled pair. The
ring's edges are slow at the crossing (7 to 9 mV/ps at 3 GHz), so a threshold offset there turns
into time directly, and an offset between the two halves moves the rising and falling output
edges in opposite directions, which is duty. Reaching the delay limit by size alone takes about
4.5 times the fins in the first stage (45+45 per input inverter, 180 fins of gate on each ring
node, roughly 9% off slow band 0 and over the power budget), and the duty limit about 29 times,
which no ring node can carry. The buffers therefore carry a delay trim and a duty trim each, and
the calibration sets them on ph180 and ph270 from the quadrature sensor's readings (Calibration
below).

The doubler forms XNOR(0°, 90°) as NAND(NAND(b, d), NAND(bbar, dbar)), with ph180 and ph270 as
its complements bbar and dbar. The tap buffers switch where each differential pair crosses, so
every rising edge of the write clock comes from a rising edge of ph90 or ph270 through identical
NANDs, and the two write-clock cycles of a ring period last half a ring period each whatever the
tap duty. The dummy doubler takes ph180 and ph270 as its true inputs and ph0 and ph90 as its
complements, so every quadrature phase drives one true and one complement NAND input. The output
NAND has its pull-down in both stacking orders so both pulses of a ring period end alike.

We first made the complements with inverters on ph0 and ph90 and matched them with always-on pass
gates on the true inputs. Driven by the ring at 3.25 GHz, that doubler's worst single cycle was
2.6% off 50% at typical (16 seeds) and 4.1% at slow (8 seeds), against 1.5% and 1.8% with the
phase outputs as complements (hand runs of the doubler bench's deck, schematic, 2026-12-22). The
price is that the tap duty now reaches the averaged duty: the high time runs from a rising edge of
ph90 to a falling edge of ph0, so a tap duty of 50% + δ leaves the trimmed 0°-to-90° spacing off
by δ·T. The bench prints that residue as quadrature_after_trim_ps.

The doubler bench runs the ring bench's deck (the ring, eight tap buffers, doubler, out_buffer and
the serializer clock root, divider, phase loads and dummies) with vctrl held at the lock points of
channels 10 and 13, and refuses a run whose ring is more than 2% off the channel. It measures four
ring periods at a 2 ps largest step, nominal devices (against 1 ps, single cycles within 0.03% and
the skews within 0.04 ps in the runs of 2026-12-22, at half the CPU time). The skew row is the averaged duty error of
wck or wckb less that of a zero-delay doubler on the measured phase-output edges
(``measure.ideal_doubler``), which takes out the ring's spacing error. Results (the whole
``.ci/run`` of 2026-12-22, schematic):

=========  =======================  ==========  =============  =====
Corner     Single cycles (%)        Skew (ps)   wck/wckb (ps)  CPU s
=========  =======================  ==========  =============  =====
typical    49.93 to 50.06           0.31        0.15           34
slow       49.48 to 50.32           0.19        0.29           31
fast       49.80 to 50.31           0.61        0.23           33
=========  =======================  ==========  =============  =====

The bench's decks start the band banks' floating nodes where they settle in the core. The duty
trim's sweep holds each code of k for 460 ps and reads it on both write-clock cycles of a ring
period, since the loop nulls their mean and a single cycle's reading steps unevenly (Design
failures, Loop model and model bench). With k's trim loads at 56 nm the bench at the three
corners on that sweep (``signoff sim signoff/sliq.toml doubler --corner CORNER``, 2026-12-24,
schematic, doubled wire loads) read single cycles of 49.92 to 50.03%, 49.65 to 50.16% and 49.80 to
50.28%, and the largest step of k 0.158, 0.171 and 0.162% at typical, slow and fast (the CI run of
dbcb921, at a 400 ps hold, read 0.161, 0.173 and 0.166%).

k's loads are now 60 nm long, for the range that Calibration below explains. The same command
at each corner on the 60 nm loads (2026-12-24, schematic, doubled wire loads, nominal devices) read:

=========  =================  =========  =============  ==============  ==============  =====
Corner     Single cycles (%)  Skew (ps)  wck/wckb (ps)  k step,         k range (%)     CPU s
                                                        smallest and
                                                        largest (%)
=========  =================  =========  =============  ==============  ==============  =====
typical    49.92 to 50.04     0.10       0.19           0.147, 0.171    -2.52, +2.37    239
slow       49.64 to 50.17     0.30       0.34           0.160, 0.184    -2.77, +2.52    207
fast       49.81 to 50.26     0.32       0.23           0.149, 0.173    -2.50, +2.41    240
=========  =================  =========  =============  ==============  ==============  =====

Every row of the bench is met and k is monotonic at every corner. The runs shared their core with a
trim bench run, so the CPU figures read high against the 133 to 158 s of CI. At slow 64 nm loads
read a largest step of 0.197% and a range of -2.96 to +2.69% (same command), too close to the
0.2% limit. The other benches that carry out_buffer (ring, loop, model, jitter, and trim at typical)
have not been rerun on the 60 nm loads.

``out_buffer`` splits the doubled clock into wck (an inverter) and wckb (a pass gate matched to
it), with a cross-coupled pair aligning the complementary edges, and drives the serializer clock
root (8+8 fins and 10 fF on each output). Ahead of the split it carries the write clock's duty
trim (Calibration below).

Calibration
-----------

After lock the calibration runs five loops through one comparator, in the plan's order:

=====  ==========  ====================================  ====================================
Loop   Word        Input                                 Read by
=====  ==========  ====================================  ====================================
1      t180 (6 b)  ph0 to ph180 against half a period    quad_sensor mode 00, one latch and
                                                         its complement
2      c (ring)    ph0 to ph90 against ph90 to ph180     quad_sensor mode 01, two latches
3      t270 (6 b)  ph90 to ph270 against half a period   quad_sensor mode 10
4      u180 (6 b)  ph0's duty against ph180's            quad_sensor mode 11 (duty mode)
5      k (5 b)     averaged wck against wckb             the detector's wck/wckb pair
=====  ==========  ====================================  ====================================

Each loop steps its word a count a comparator decision (fref/16) until the decision reverses,
first in the straight order and then with its input exchanged (the sensor's ``swap`` for loops 1
to 4, the comparator's ``chop`` for loop 5), and keeps the code midway between the two reversals,
so what lies after the exchange cancels. A loop that reaches an end of its word in either order
sets its saturated flag. The first decision of an order comes at least 32 ns after a code or
selector change, for the averagers, and the logic gives it 52 ns. The logic (``sliq_trim``,
``doc/logic.rst``, Trim loops) runs the five loops, and ``trim.Calibrator`` in ``sliq/trim.py``
is the register-level model that both its model (``sliq/logic.py``) and the trim bench's replay
(``calibrate()``) step, with the logic's timing.

``quad_sensor`` reads rising edges only, so its averages carry nothing of the phase outputs'
duties (except in the duty mode, where that is what it reads). Pass gates straight at the phase
outputs make the exchange: what lies before it is common to both orders and is not cancelled, so
it is two 2+2-fin slvt gates on every channel node (0.12 ps σ at typical, 0.17 ps at slow, gate
alone), and every phase output drives two on-gates in every setting, with off stubs so that all
four carry eight. After the channels, each of two latches is set by a pulse from one channel's
falling edge and reset by another's; latch b takes the opposite pair to latch a in every mode, so
the latches' own set and reset delays cancel within each reading. The latches reach a defined
state once ``en`` is high and the phase outputs switch, and pa and pb come from 16-fin drivers
into the detector's 50 kΩ averagers. The sensor draws about 0.1 mW while on.

The tap buffers carry the delay trim t (binary PMOS gate loads on both second-stage nodes, so both
output edges move together) and the duty trim u (gate loads on the falling edge's own path), each
a signed 6-bit word, in all eight buffers; the calibration drives ph180's t and u and ph270's t, and
the rest sit at mid-code. out_buffer carries the write clock's duty trim k, a signed 5-bit word,
ahead of the stage that aligns wck and wckb: a trim after the split would have to be matched on
both outputs, and one before it moves wck and wckb together. The ring bench steps ph180's trims
through the codes on both sides of every bit's carry (``make tap-sweeps`` every code), and the
doubler bench every code of k, at channel 13's lock point (``.ci/run`` of 2026-12-23 on 607e228,
schematic, doubled wire loads, nominal devices):

===========================================  ==============  ==============  ==============
Figure                                       Typical         Slow            Fast
===========================================  ==============  ==============  ==============
t step, smallest and largest (ps)            0.017, 0.148    0.143, 0.176    0.111, 0.153
t range, code -32 and +31 (ps)               -4.50, +4.33    -5.16, +4.78    -4.40, +4.18
u step, smallest and largest (%)             0.104, 0.130    0.124, 0.141    0.090, 0.135
u range (%)                                  -3.84, +4.12    -4.44, +4.33    -3.57, +3.92
ring period shift, worst a code (%)          0.012           0.066           0.016
k step, smallest and largest (%)             0.090, 0.180    0.118, 0.192    0.112, 0.192
k range (%)                                  -2.31, +2.20    -2.54, +2.36    -2.32, +2.23
wck against wckb over the k sweep (ps)       0.20            0.35            0.24
===========================================  ==============  ==============  ==============

Every trim is monotonic at every corner. The smallest t step at typical, 0.017 ps at the carry
into bit 3 (codes -25 to -24), is a differential error of 0.13 ps against the 0.14 ps of the
others; the rows limit the largest step and ask only that every step rise.

The k rows of that table are of the 56 nm loads that k had then. k has to cover more than the ±2%
of SLIQ architecture (Budgets). Once the duty loop has matched ph180's duty to ph0's, both
write-clock cycles end late or early together by ph0's own duty error, so the write clock's
averaged duty ahead of k carries about twice that error. Seed 35 at slow is the example: ph0's duty
is 51.73% at code 0, the duty loop brings ph180's to 51.75%, and at k = 0 the write clock would run
about 3.6% long, past k's end. Over CI's 16 seeds at slow that figure (the write clock's residual
less k's shift at its code) has a σ of 1.46%, and ph0's duty alone 0.56% (trim bench at slow,
2026-12-24, 56 nm loads). The range rule there, the spread at 3.5σ plus the comparator's 9 mV
(0.64% at 14 mV per %), asks for about ±5.8%, and five bits with no step over 0.2% give ±3.1% at
best. The loads were therefore lengthened to 60 nm, which keeps slow's largest step at 0.184% (64
nm read 0.197%), and the shortfall stays open (``signoff/pending``). Another target for the duty
loop would not help. With k at its end the cycle that ends on ph0's falling edge stays as long as
ph0's duty and the 0°-to-90° spacing make it, and a lower ph180 duty only shortens the other cycle.
A 6-bit k or a duty reference for ph0 would be needed, and both change the register map and the
logic.

The ring bench's band, trim, sweep and lock-search runs start the band banks' floating nodes where
they settle in the core, so that its curves and lock points are the core's. Only its two probes
start from the supply ramp with no initial condition, as the start-mode row asks, and that row is
read on them (probe15 with its enable raised after the supply). On 6642ab7 the bench was rerun at
each corner (``signoff sim signoff/sliq.toml ring --corner typical --out
/tmp/bank_runs/ring_typical``, and likewise into ``ring_slow`` and ``ring_fast``, 2026-12-23,
schematic, doubled wire loads). Every row stayed met. Band 0 at the top of the window reads slower
than in the ``.ci/run`` of 2026-12-23 (5.084 against 5.110 GHz at typical). The largest delay step
of ph180's trims moved by up to 0.015 ps, inside the 0.04 ps that the sweep's edges wander, and the
largest duty step by up to 0.017%. The ring
period shift of those trims at slow fell from 0.066% to 0.013% a code. The sweeps run on channel
13's band, band 0 at slow, and from 0 V its banks leaked down through the sweep, which the figure
read as the trims' load. The figures are in Design failures, Loop model and model bench.

Duties are read at the channels' bands alone, so only the bands within one code of those that the
probes' curves predict, and of the band they put nearest 3 GHz, run as before, one to a run with
three counted periods a level. A lock band outside the predicted ones gets such a run of its own.
The other bands are read for frequency alone, in chains, one transient a chain, along which band
bits only turn on (``band_chains()``). A bit switched on ties its bank node to ground within
picoseconds, while a bit switched off would leave its node floating near 0 V, well above where it
settles. Six chains hold the 16 codes (0, 1, 3, 7, 15 is one), and the bands at the coarse step
run in chains of their own. Each band climbs the staircase and the next one descends it, so vctrl
never jumps across the window. A band step upsets the write clock for longer than the settling
time, which is why the duty bands are not chained: a first version that chained them read the
write clock's consecutive periods 5.0 ps apart where single runs read 0.87 ps (typical,
``signoff sim signoff/sliq.toml ring --corner typical``, 2026-12-24). In the
chains each level is read over one period after a skipped one. The first period after a step of
band or vctrl ran up to 0.13% off the settled period and the second within 0.03% (bands 4 to 7 at
typical, hand runs of the bench's deck, 2026-12-24). Three counted periods with the first read
within 0.033% of it there, and one after a skipped one within 0.029%, in one period less. At
typical the probes put the channels on bands 3 to 6, so bands 2 to 7 run one to a run, and the
other ten in four chains.

``duty_detector`` has two 2 ns averager sections on each of wck, wckb, pa and pb (10 kΩ and 200 fF
on the write clock, 50 kΩ and 40 fF on the sensor, whose drivers would otherwise sag into the
load), the selector ``sel`` after the averagers where no current flows, the ``chop`` exchange, a
1 ns filter at the comparator's gates for the kickback and the ripple, and a StrongARM with a
192-fin input pair (1.6 mV σ over 16 seeds at each corner, hand runs of the detector). Equal 2+2-fin
inverters buffer both comparator outputs into a NOR latch, so the latch loads the comparator alike
in both its states (row ``comparator_latch_states``).

Trim bench
~~~~~~~~~~

``benches/trim.py`` runs the chain at channel 13 (ring on transistors at the vctrl that puts it at
3.25 GHz, tap buffers, sensor, doubler, out_buffer and detector, with threshold mismatch of
15 mV/√nfin on every device) for 16 seeds at each corner. One transient a seed holds twelve
windows: the base codes, each word at two codes either side of zero, and every sensor mode read
straight twice and swapped once. Each window waits 0.5 ns after its change and reads two ring
periods from an edge on. From the windows the bench builds each seed's plant (every word's effect,
piecewise linear through its three codes, with a check that it bends by less than a quarter of its
half-span and moves the loop's input the right way), fits the sensor's gain and offset in each
mode and its offset swapped, and finds the comparator's threshold by bisection (0.2 mV over
±25 mV) in every pair and order the loops read, with the output latch held high and held low. It
replays the five loops on that, runs the chain once more at the picked codes with the sensor off,
and reads the four spacings and every single write-clock cycle there. At typical two closed
transients check two of the replay's decisions on the circuit (row ``trim_replay``, described
below). The lock vctrl comes from a fit on the ring bench's deck with the
band banks started where they settle. The chain's own transients start them from 0 V.

Results of the trim bench (``signoff sim`` of 2026-12-23, schematic, doubled wire loads, 16 seeds:
c94e61d at typical and slow, 1888212 at fast, the same circuits; worst over the seeds):

==================================================  =========  =========  =========
Figure                                              Typical    Slow       Fast
==================================================  =========  =========  =========
worst spacing before the calibration, codes 0 (°)   5.01       5.75       4.27
worst spacing after (°), row quadrature             1.08       2.21       1.25
3σ estimate of the spacing after (°)                1.35       2.81       1.34
worst single write-clock cycle after (%), duty      48.95      48.19      51.04
3σ estimate of a cycle's error (%)                  1.11       1.94       1.10
comparator threshold, latch high against low (mV)   0          0          0
largest comparator offset (mV)                      -4.98      -5.18      -4.98
seeds with a loop at an end of its range            4          12         1
largest residual: delay180, ring, delay270 (ps)     0.84,      1.61,      0.58,
                                                    -0.47,     -1.09,     -0.54,
                                                    -0.64      0.99       -0.79
largest residual: duty180, wck (%)                  -0.12,     -0.48,     -0.27,
                                                    0.41       0.61       -0.41
largest sensor error: delay180, ring, delay270      -0.57,     2.04,      -0.26,
(ps)                                                -0.20,     -0.75,     -0.38,
                                                    -0.44      -1.81      -0.43
calibration time, longest seed (µs)                 16.1       17.1       14.3
closed-run decisions unlike the replay's            0 of 2
CPU (s)                                             2398       1879       1703
==================================================  =========  =========  =========

The sensor error is the spacing that a loop's two-order midpoint nulls less the spacing at the
phase outputs' own vdd/2 crossings. Where neither order saturates it is what lies before the
sensor's exchange (a few tenths of a picosecond); at slow, where 12 seeds saturated, it carries
the saturated orders' share too. The sensor's gain against the phase outputs' crossings, fitted
in each mode, ran from 0.65 to 1.44 (``doc/failures.rst``).

The loops saturate because the sensor's offsets after its exchange, common to both orders, are
larger than the budget, which held the tap buffers' spread and the comparator's offset only: 11 to
20 mV (2.4 to 4.4 ps) on seeds 1 to 4 at typical and 29 mV (6.7 ps) in mode 10 on seed 1 at slow,
in hand reruns of the windows. The latches' set and reset paths run through 1- and 2-fin channel
inverters, selectors and pulse generators, whose mismatch gives 2 to 3 ps σ at slow by a hand
estimate, against the ±4.4 ps of a delay trim that must also take up the buffers' spread. Sizing
does not reach it: three attempts with the paths after the exchange at twice, four and eight
times their fins (seeds 1 to 8 at slow) cut the offsets by the root of two at first, then stopped
near 5 to 10 mV, while the larger gates against the 2+2-fin pass gates cost the sensor its reading
on some seeds (``doc/attempts``, trim_saturated_1 to 3). What is left is a reading without the
offset, for example with the exchange also made at pa and pb and both exchanges chopped faster
than the averagers, a sensor offset trim as a sixth loop, or delay trims with more range at the
same step; each changes the plan's calibration, and none is built (``sliq:spec:trim_saturated`` in ``signoff/pending``).

The closed run takes the decision through the sensor that the replay put nearest its threshold
over all seeds, and that seed's write-clock decision nearest its threshold. A decision counts only
where the replay's input lies at least 1 mV outside the bisection's bracket, since the replay
knows its input only to some tenths of a millivolt. A sensor decision counts only in modes 00 and
10, whose common mode (about 0.33 V) lies within 30 mV of the write clock's, where the threshold
is bisected. The duty mode sits near 0.42 V, where seed 1's threshold moved by 0.2 mV, and mode
01 near 0.16 V, where the comparator needs up to 4 ns to resolve a small input
(``doc/failures.rst``). Each decision has a transient of the chain from the step before it. The
ring starts at the previous decision's codes and selector, with the averagers at that step's
figures in the replay and the output latch at its decision. After 1 ns the codes, selector and
chop change to the decision's, and the strobe comes 52 ns after the change, as the logic makes
it. The schedule comes from the logic's register-level model (``logic.TrimLoop``) fed with the
replay's decisions, and the bench checks the model's state against the replay at every strobe.
The RTL does not run in the transient, since it would have to run the calibration from its
start up to the decision, several microseconds of the chain. dout is read 450 ps after the
strobe, as in the bisection. The logic samples it 4 ns after the strobe, and a decision that has
resolved by 450 ps holds until then.

Seed 50 alone (``SLIQ_TRIM_SEEDS=50 signoff sim signoff/sliq.toml trim --corner typical``,
2026-12-24, schematic) took ph270's delay loop in the swapped order at code +9, which the replay
put 1.55 mV past its threshold, and the write clock's loop straight at code -3, 1.44 mV short of
it. The circuit latched both as the replay did, with the comparator's input at +1.383 and
-2.392 mV against the replay's +1.454 and -1.537 mV. The 16 seeds of CI (``signoff sim
signoff/sliq.toml trim --corner typical``, the same day) took seed 16, ph270's delay loop swapped
at code +18 (1.10 mV past its threshold) and the write clock's loop with chop at code -3
(1.15 mV past). The circuit latched both as the replay did (row ``trim_replay``, 0 of 2), with
inputs of -0.076 and -1.006 mV against the replay's -0.754 and -0.703 mV. Over these four
decisions and the four of two earlier runs of seed 50 (``doc/failures.rst``) the replay's input
lay 0.07 to 0.90 mV from the circuit's, so the 1 mV guard leaves little room.

Power at typical, channel 13 (trim bench in the ``.ci/run`` of bcb4b85, schematic, picked codes, mean of 16 seeds): ring 1.43 mW, the
eight tap buffers 1.29 mW, doubler, out_buffer and divider 0.25 mW, the outside loads, the dummy
doubler and the dummy divider cells 0.07 mW, the detector under 0.001 mW between decisions, and
the sensor 0.11 mW while it is on (0.09 at slow, 0.12 at fast). The PFD, pump, filter and bias
are not in this bench; the loop bench's whole core at channel 12 draws 3.10 mW (row power).

With k's loads at 60 nm the bench at slow (``signoff sim signoff/sliq.toml trim --corner slow``,
2026-12-24, schematic, CI's 16 seeds, 1660 CPU s) gives a worst cycle of 48.42% on seed 7, against
48.24% at 56 nm on the same circuits, and every figure of the other loops is unchanged. Seed 7
still runs k into its top end, and seed 35, rerun alone (``SLIQ_TRIM_SEEDS=35``), into its bottom
end at 51.51% (Design failures, Trim bench). At fast the same bench on the 60 nm loads gives
48.89% (seed 14), 1.14° and 2 seeds with a loop at an end, none of them on k (2019 CPU s, on a
shared core), against 48.86%, 1.14° and 2 in the CI run of f4cbabe at 56 nm. The figures of the
table above are older and stand for 56 nm.

The 64-seed sweeps (``make trim-sweep``) are in ``doc/sweeps.rst``. ``SLIQ_TRIM_SEEDS`` also takes
a list of seeds (``35`` or ``29,35``) to rerun seeds by hand.

Divider
-------

Three cascaded 2/3 cells divide by N = 8 + 4 p2 + 2 p1 + p0. The first cell is true single-phase
clock logic, the other two static CMOS master-slave. The feedback clock is the first cell's
modulus output, so it is retimed by the ring clock and comes at a fixed delay after a ring edge
(27 ps at typical, divider bench). The divider needs no reset and counts correctly from its second output edge.

Phase detector, charge pump and filter
--------------------------------------

The PFD is tristate, with matched two-inverter input buffers on ref and fb. When both flip-flops
are set, a NOR and a designed delay of two inverters clear them. The delay sets the overlap of
the UP and DN pulses near zero phase: it must be long enough that the pump sees full pulses at
the fast and cold end, where the gates are quickest, and short enough at slow, where the overlap
times the UP/DN mismatch becomes static offset. The NOR drives only the first delay inverter, so
the delay adds only 2 ps at fast and 4 ps at slow to the overlap that the reset loop gave alone. Its outputs are complementary pairs for
the current-steering pump.

In the pump the UP source and the DN sink stay on, and switches steer each between vctrl and a
dump node that ``replica_amp`` (a rail-to-rail follower) holds at vctrl. Icp is 20 µA, twice the
reference current of ``bias_gen``. bias_gen makes the reference as vmid over a resistor that scales
like the filter resistor, so Icp times R holds over rscale. The pump's ``en`` opens switches at the
supply ends of the source and the sink, so the sequencer can keep the pump off while the ring and
divider start and the band is searched.

The filter is R = 7 kΩ in series with C1 = 18 pF, with C2 = 0.88 pF across, all ideal and scaled by
rscale and cscale. While ``preset`` is high both ends of R are tied to vmid, and while ``en`` is
low vctrl is pulled to vss.

The pump bench (``benches/pump.py``) holds vctrl with a source at 0.3, 0.4, 0.5, 0.6 and 0.7 of
vdd and reads each reference cycle's charge from that source's current. The PFD, the pump with
its replica amplifier, the bias generator and the filter are on transistors, the gates of the
ring's four tuning devices load vctrl, the reference comes through 200 Ω with 20 ps edges, and fb
is the modulus output of the divider's own first cell (div23_tspc). That cell runs with modin
high from a 500 MHz clock through a tap buffer's two inverters, which gives one fb edge a
reference period with the divider's own output stage and load, at a quarter of the cost of the
ring and the whole divider. For each of the 16 seeds one DC sweep over the levels and the pump's
three switch states gives the UP and DN currents and the analog blocks' state between pulses at
every level. One short transient a level then starts
from that state and measures the charge of one cycle at zero offset, and the DC current on the
side of the charge turns it into the zero-charge offset. A nominal run at a finer step measures
the charge at offsets of ±2 and ±20 ps at both ends of the window, for the gain around zero
phase (row pump_gain_ratio, at least 0.8, because the loop keeps its margins over 0.65 to 1.4 of
nominal gain and the ring's gain already spends part of that) and the pulse overlap. The spur
takes the vctrl ripple at 250 MHz from the locked cycle's current and the filter impedance, and
the ring's relative gain at the lock point from the loop bench's CI run of 2026-12-22 (1.00,
0.87 and 1.11 /V), typed in per corner, and is given at the write clock.

Pump bench, schematic, 16 seeds, runs of 2026-12-22 made with ``signoff sim`` on a machine
shared with other benches:

==========================================  =======  =======  =======
Figure                                      Typical  Slow     Fast
==========================================  =======  =======  =======
static phase error, worst of 80 (ps)        12.9     24.7     11.4
zero-charge offset at 0.3 vdd, mean (ps)    -5.1     -15.9    -5.8
zero-charge offset at 0.7 vdd, mean (ps)    +3.1     +1.8     +2.2
UP/DN mismatch, 3σ, worst level (%)         10.7     9.0      12.1
UP and DN current at 0.5 vdd (µA)           19.7     15.6     25.9
                                            19.4     15.3     25.6
gain ratio ±2 over ±20 ps, lowest           1.00     1.13     1.38
UP and DN overlap near zero (ps)            40.6     55.1     29.3
replica amplifier bias, nominal (µA)        9.99     7.88     13.17
reference spur at the write clock (dBc)     -76.8    -74.0    -50.8
CPU (s)                                     246      235      358
==========================================  =======  =======  =======

Overlap times the 3σ mismatch is 4.4 ps at typical, 5.0 ps at slow and 3.6 ps at fast, inside the
6 ps of the static phase error budget. At fast 23 of the seeds' runs stopped with "timestep too
small" at the 10 ps step and were rerun at 5 ps, which raised the CPU time over the 5 minutes
aimed for. The fast spur (217 µV of ripple) has not been checked against a finer step. The gain
run now takes 2 ps, after the 5 ps run of doubled wire loads read the fast ratio 0.24 low
(``doc/failures.rst``, Doubled wire loads). The 64-seed sweeps (``make pump-sweep``) are recorded in ``doc/sweeps.rst``.

Loop
----

The ring bench measured a relative gain of 0.95 /V at 3 GHz (band 4), against the 0.64 /V that
the plan assumed. We kept the plan's loop gain by lowering Icp from 30 µA to 20 µA, and moved the
filter zero up by taking C1 from 22 pF to 18 pF, which shortens the slow settling tail of the
phase-step response (closed-loop poles at 2.0, 4.1 and 21 MHz instead of 1.4, 4.9 and 21 MHz).
With the continuous-time loop of ``sliq/loop.py`` (half a reference period of delay) this gives,
for channel 12 at typical, a crossover of 5.1 MHz, a closed-loop bandwidth of 8.0 MHz and 62° of
phase margin. Over gain 0.65 to 1.4 of nominal and cscale 0.8 to 1.2 the same model gives 5.1 to
11.7 MHz and at least 54°. These are model figures for sizing; the rows bandwidth and
phase_margin wait for the sampled model fitted to the block benches.

Loop bench
----------

``benches/loop.py`` closes the loop on one channel a corner, the one that puts vctrl nearest an
end of the control window, because that is where the pump has the least headroom:

=========  =======  ==========  ============
Corner     Channel  Ring clock  Preset band
=========  =======  ==========  ============
typical    12       3.00 GHz    4
slow       13       3.25 GHz    0
fast       10       2.50 GHz    15
=========  =======  ==========  ============

The bands are the ring bench's lock points for those channels (``lock_band_n12``, ``_n13`` and
``_n10``) and sit in one small table, ``CHANNEL_BAND``, at the top of the bench, to be updated
whenever the band bank changes. The preset vctrl is never typed in. Every run of the bench starts
with a fit, and both forms of the loop start from the vctrl that the fit gives.

1. **Fit.** The ring bench's own deck (the ring with its real loads: tap buffers, doubler,
   divider input, trims, dummies) runs the preset band at vctrl = 0.3, 0.4, 0.5, 0.6 and 0.7 vdd
   at the corner. The preset vctrl is where that curve meets N times 250 MHz. The fit runs at the
   core runs' 3 ps step and starts the band banks' floating nodes where they settle, as the core
   runs do, so that it reads the ring as the whole core runs it (``doc/failures.rst``, Loop model
   and model bench). That start is -0.10 V at typical, -0.12 V at slow and -0.08 V at fast
   (``ring.BANK_START_V``), and -0.07 V at slow_cold and -0.12 V at fast_hot_low
   (``doc/crossings.rst``). The loop runs quoted in this section started the banks at -0.12 V at
   every corner and have not been rerun with the starts by corner.

The whole core on transistors costs more than 30 CPU minutes a corner (see CPU cost below), so CI
runs the specification's two-run form:

2. **Settling run.** PFD, charge pump, replica amplifier, loop filter and bias generator on
   transistors, instantiated as in ``sliq_core``, with the gates of the ring's four tuning devices
   as the load on vctrl. The ring and the divider are one behavioural block: the feedback phase
   integrates the fitted frequency over N, and fb rises as it passes each whole cycle. A 70 ns
   pre-run with the pump off lets the bias loop settle and finds the feedback edges; in the main
   run one clearing reference edge empties the PFD, the pump comes on, and the next reference edge
   arrives 500 ps ahead of the next feedback edge. After 550 ns the bench counts the reference
   cycles at the end in which the phase error stays within 40 ps and the feedback period within
   100 ppm of 4 ns (loop.held_cycles, the rows lock_typical and lock_corners).
3. **Transistor run.** The whole ``sliq_core`` on transistors with its outside loads, started in
   lock: vctrl, the filter, the bias generator, the pump and the replica amplifier begin at the
   settling run's final node voltages, and the calibration's words sit at mid-code with the sensor
   off. A pre-run of 10.5 ns with the pump off shows two things. The ring's start-up pulls about 8 mV
   out of vctrl (typical), which relaxes through R in about 7 ns (12 ns at slow); the pre-run reads
   that relaxation (``tr_kick_mv``, ``tr_relax_tau_ns``). And ph0's periods over its last 2N ring
   periods give where the whole core's ring runs against the vctrl it needs for N times 250 MHz
   (``tr_free_run_error_ppm``), which shows how far the fit is from the core. The main run starts with vctrl and the filter's integral node
   moved to the core ring's own lock point and the kick taken out (``tr_vctrl_shift_mv``,
   ``tr_c1top_shift_mv``), puts the feedback 100 ps late at the divider's first full feedback
   period, about 6.4 ns in, and runs ten reference cycles. The pre-run must hold N/2 ring
   periods past the step's second feedback edge, so when that edge comes after about 8.5 ns the pre-run
   is run again to 13 ns (``tr_pre_ns``). The band bank's capacitors hang on
   floating nodes behind their off switches, and from 0 V these drift for 20 ns or more and slow
   the ring by up to 0.4%, so both runs start them at -0.12 V, near where they settle at typical
   and slow. The run gives the number of ring cycles in each feedback cycle
   (row loop_divide_count), whether vctrl rose and the error shrank (row loop_correction_sign),
   and the core's supply power over the last nine cycles (loop.power_mw, the row power). Over the
   same nine cycles it reads the write clock's single-cycle duty at wck, lowest and highest of
   every cycle so that both cycles of a ring period are in, and its period split
   (``tr_wck_duty_min_pct``, ``tr_wck_duty_max_pct``, ``tr_wck_split_ps``). These show what the
   doubler bench's rows hold, in the closed loop, and no row of this bench judges them.

``SLIQ_TR_FORM=settled`` runs the transistor part as it was before, with a 25 ns pre-run and the
step after 20 ns, at about 1.6 times the CPU time. On the blocks before the calibration's both
forms met every row at the three corners, with model agreement 10.2, 11.6 and 5.9% in the settled
form against 10.8, 6.9 and 5.9% in the quick one (loop bench runs of 2026-12-23).

``SLIQ_LOOP_FORM=full`` (``make lock-full``) runs the one-run form instead: after the fit, the whole
``sliq_core`` on transistors from the fitted preset, with the same 70 ns pre-run and 500 ps step,
and a main run that goes on for 585 ns after the step (``SLIQ_LOOP_NS`` changes that length;
``make trial`` runs 50 ns). Besides the lock figures it prints the CPU seconds a simulated
nanosecond of the main run, and what a run cut to the settling plus 30 held cycles would have cost
(``priced_run_ns``, ``priced_cpu_s``: the fit, the pre-run, and the main run up to the 30th held
cycle at the measured rate).

Each run leaves its trace in its run folder, one row a reference cycle, for the comparison with
the loop model: ``settle.csv``, ``transistor.csv`` and ``loop.csv`` (the one-run form), beside the
raw waveforms (``settle.txt``, ``transistor.txt``, ``loop.txt``).

==================  ============================================================
Column              Meaning
==================  ============================================================
``time_ns``         the reference edge
``phase_error_ps``  feedback edge minus reference edge, positive when fb lags
``vctrl_v``         vctrl at the reference edge
``vctrl_mean_v``    vctrl averaged over the reference cycle that ends at the edge
==================  ============================================================

Both forms start from initial conditions (uic) with the supplies on and in the initial
conditions, since the PFD's dynamic nodes leave no operating point at -40 °C. The largest time
step is 3 ps in the transistor and one-run forms, 4 ps in the settling run and 10 ps in its
pre-run. On the blocks of 2026-12-22 the settling run's held cycles moved by one at slow and fast
between 3 and 4 ps, and at 6 ps they fell at typical from 64 to 45. On the present blocks 6 ps
held as many cycles as 4 ps at typical, one fewer at slow and seven more at fast (hand runs of the
bench's decks, 2026-12-24), so the settling run stays at 4 ps. The pre-run has no reference edge
and only places the step, and at 10 ps its feedback edges lie within 0.7 ps of those at 4 ps. Every device is at its nominal threshold, with no
mismatch. A run is bounded by its simulated time and never by the clock: the ngspice runner
(``sliq/ngspice.py``) has no time limit, and the only guard is signoff's time-out for the bench,
which is sized in ``signoff/sliq.toml`` for ``make lock-full`` at slow on a machine three times
slower than ours.

The ring at the lock point draws 1.46 mW at typical (ring bench), the tap buffers 0.11 mW, the
doubler, out_buffer and their loads 0.20 mW (doubler bench), and the divider 14 µW (divider
bench).

Bringing the loop up
--------------------

The loop was first closed with every block behavioural (``benches/scaffold``: a quadrature
oscillator with the ring's gain and lock point, an XSPICE divider and PFD, a current-source pump),
then with the transistor blocks swapped in group by group. Each row is one 600 ns run at typical,
started as above, on the blocks as they stood when it ran. The settle time is when the phase error
last entered 40 ps, counted from the start of the run (the 500 ps step comes at about 14 ns).

============================================  ==========  ======  ========  =====  ======
Transistor blocks in the run                  settle      held    final     core   CPU
                                              (ns)        cycles  error     power  (s)
                                                                  (ps)      (mW)
============================================  ==========  ======  ========  =====  ======
none (every block behavioural)                100         63      -2.0      (1)    87
ring_vco, tap buffers                         72          0 (2)   -0.5      1.58   391
and the divider                               74          79      -2.6      1.59   628
and the PFD                                   74          85      +0.9      1.60   550
and the pump, filter and bias                 102         66      -2.4      1.73   646
every block (doubler, out_buffer, detector)   86          76      -3.0      1.91   718
============================================  ==========  ======  ========  =====  ======

(1) The behavioural blocks draw nothing from the supply. (2) The XSPICE divider of the scaffold
moves each feedback edge by up to one time step, 750 ppm of a reference period, so the 100 ppm test
cannot pass with it; the loop itself had settled. These runs were made by hand with the bench's own
script before the quadrature dummies were added to the core, so their power is lower than the
final run's.

Two-run form at the three corners
---------------------------------

The loop bench's two-run form at each corner's own channel in the whole ``.ci/run`` of
2026-12-22 (schematic; the settling run's ring and divider are behavioural, fitted at the
corner; the transistor run is the whole core):

=========  =======  ====  ======  =========  ======  ==========  ======  ======  ==========  ======  ======
Corner     Channel  Band  Preset  Ring gain  Held    Within      Final   Core    Transistor  vctrl   Core
                          vctrl   at preset  cycles  40 ps for   error   ring    run: error  change  power
                          (V)     (/V)               good (ns)   (ps)    off     after 10    (mV)    (mW)
                                                                         (ppm)   (ps)
=========  =======  ====  ======  =========  ======  ==========  ======  ======  ==========  ======  ======
typical    12       4     0.328   1.03       42      196         -5.7    -1544   28.3        +2.1    2.67
slow       13       0     0.282   0.88       28      252         -13.3   -4529   22.1        +2.6    1.94
fast       10       15    0.321   1.15       58      160         -3.8    -1570   -0.2        +1.3    3.73
=========  =======  ====  ======  =========  ======  ==========  ======  ======  ==========  ======  ======

The settle time is counted from the 500 ps step. "Core ring off" is how far the whole core's ring
ran from N times 250 MHz at the settled vctrl in the transistor pre-run, near 20 ns, while vctrl
was still relaxing from the start-up kick (about 0.08% of the slow figure is that relaxation); the
main run started at its own lock point from there. The fit of these runs was made at 5 ps with the
band banks starting from 0 V, and that read the ring fast by about as much (``doc/failures.rst``,
Loop model and model bench). With the fit at 3 ps and the banks started at -0.12 V, the loop bench
at each corner (``signoff sim signoff/sliq.toml loop --corner CORNER``, 2026-12-23, schematic, one
corner after another on one core) gave:

=========  ======  ======  ======  ==========  ======  ===========  ==========  ===============  =====
Corner     Preset  Held    Core    Transistor  Kick    Relaxation   Model:      Model:           CPU
           vctrl   cycles  ring    run: error  (mV)    (ns), C2     settling    transistor run   (s)
           (V)             off     after 10            share        run
                           (ppm)   (ps)
=========  ======  ======  ======  ==========  ======  ===========  ==========  ===============  =====
typical    0.337   42      +31     12.8        3.3     11.0, 0.087  1.6%        4.5%             891
slow       0.300   30      -195    52.6        4.2     27.2, 0.150  1.9%        20.5%            809
fast       0.323   54      -912    -0.9        3.1     6.0, 0.075   1.9%        5.5%             913
=========  ======  ======  ======  ==========  ======  ===========  ==========  ===============  =====

The fit took 106, 76 and 109 of those CPU seconds. At typical and slow the core's ring now runs
within 0.02% of the fit. At fast, where band 15 has no floating bank node, the pre-run still reads
-0.09%. At slow the transistor run missed model_agreement. It corrected from 104 to 53 ps in ten
cycles where the model reaches 29 ps. The pre-run holds DN high from its first feedback edge on,
since it has no reference edge, and with the pump disabled that ties vctrl to the sink stack's
leak, about 95 nA at slow. The pre-run read that leak as a relaxation of 27 ns with a C2 share of
0.15 and started the main run's c1top 1.2 mV low (Design failures, Loop model and model bench). In the ``.ci/run`` of 2026-12-23 on the fit as it was, the same row read 15.0% at slow.

Both quick runs now clear the PFD at 1 ns, before the step's first feedback edge. The pre-run
reads the relaxation over the N/2 ring periods before the step's second feedback edge, and takes
its time constant and C2 share from the filter's R, C1 and C2, which the bench now measures before
the transistor run. The same command at slow, typical and fast (2026-12-23, schematic, one
process at a time on a machine shared with other runs) gave:

=========  ======  ======  ======  ==========  ======  ===========  ==========  ===============  =====
Corner     Preset  Held    Core    Transistor  Kick    Relaxation   Model:      Model:           CPU
           vctrl   cycles  ring    run: error  (mV)    (ns), C2     settling    transistor run   (s)
           (V)             off     after 10            share        run
                           (ppm)   (ps)                (filter)
=========  ======  ======  ======  ==========  ======  ===========  ==========  ===============  =====
typical    0.337   42      +47     9.9         3.3     6.0, 0.048   1.6%        7.2%             1066
slow       0.300   30      -185    25.5        2.6     8.6, 0.047   1.9%        4.8%             1130
fast       0.323   54      -889    0.5         4.2     3.9, 0.048   1.9%        4.1%             1095
=========  ======  ======  ======  ==========  ======  ===========  ==========  ===============  =====

The fit took 138, 93 and 159 of those CPU seconds and the settling run 274, 297 and 264, where the same
settling run at slow took 256 on the fit as it was, so the machine's load accounts for most of
the rise. At slow the transistor run now corrects from 100.5 to 25.5 ps in ten cycles. At typical
the row moved from 4.5% to 7.2%, still well inside the 20%. The cause of that is not yet known.
At fast it moved from 5.5% to 4.1%.

The fit's straight lines between points 0.1 vdd apart put the preset 0.09% low at fast, where the
curve bends most between them. The fit now reads the ring once more alone at the preset it found,
puts that point on the curve and takes the preset again (``fit_ghz_preset``, ``preset_refit_mv``).
The same command at the three corners side by side (2026-12-23, schematic) gave:

=========  ======  ========  ======  ======  ==========  ==========  ===============  =====
Corner     Preset  Preset    Held    Core    Transistor  Model:      Model:           CPU
           vctrl   moved by  cycles  ring    run: error  settling    transistor run   (s)
           (V)     (mV)              off     after 10    run
                                     (ppm)   (ps)
=========  ======  ========  ======  ======  ==========  ==========  ===============  =====
typical    0.337   +0.26     43      +349    10.4        1.6%        5.6%             1109
slow       0.301   +0.15     31      -42     25.7        1.9%        4.3%             1090
fast       0.324   +0.77     55      +13     0.7         1.9%        3.1%             1138
=========  ======  ========  ======  ======  ==========  ==========  ===============  =====

The extra run costs 20 to 30 CPU seconds (fit 135, 120 and 160 s). At fast the core's ring now
runs 13 ppm from the lock point, against -889 before, and at slow -42 against -185. At typical it
reads +349 ppm against +47: the single run at the preset reads the ring 0.03% slower than the
core runs it there, while at fast it reads 2.49775 GHz, the same as the core held at that vctrl
(hand runs of 2026-12-23). The cause at typical is not established (``core_ring_offset``). With
the banks started at -0.10 V at typical and -0.08 V at fast, the ``.ci/run`` of dbcb921
(2026-12-24, schematic) read +253, -42 and +20 ppm, 43, 31 and 55 cycles held and model agreement
of 1.6%, 4.3% and 3.0%. The ring bench's deck at the preset reads the same over 4 periods and over 24 (hand runs
at typical, 0.3372 V, 2026-12-24: +649 and +653 ppm from 3 GHz), so the single run has settled.

The difference at typical came from how the decks start. The fit's deck starts from an operating
point and the core's decks from initial conditions (uic), and from the same bank start the floating
bank nodes then sit about 12 mV apart once the ring runs, which is worth 0.03% of its frequency
on band 4. With vctrl held at the preset by a source, the whole core ran at 3.00030 GHz and the
fit's deck at 2.99940, and the fit's deck started with uic ran at 3.00026 (hand runs, typical, schematic,
2026-12-24). The core's decks now start the banks at the value that gives a uic start of the
fit's deck the frequency of its operating-point start (``ring.BANK_SETTLE_UIC_V``, 10 to 20 mV
below ``BANK_SETTLE_V``). The loop bench at the three corners then read the core ring at -10,
-96 and +9 ppm from the lock point, 43, 31 and 55 cycles held and model agreement of 4.8%, 5.6%
and 3.2% (``signoff sim signoff/sliq.toml loop``, 2026-12-24, schematic). At slow the core with
vctrl held at the preset runs within about 30 ppm of the fit's deck after 8 ns, with the ring's
frequency wandering by about 60 ppm from one nanosecond to the next, so the -96 ppm lies in how
the quick pre-run reads the lock point while vctrl relaxes, a cause not established
(``core_ring_offset``).

In the runs of 2026-12-22 each transistor run started with the feedback about 100 ps late (101.7,
102.4 and 101.3 ps), and in every one of them each of the 11 feedback cycles held N ring cycles. The write clock in lock had
single cycles of 49.82 to 50.01% and a period split of 0.50 ps at typical (50.15 to 50.28% and
0.27 ps at slow, 49.64 to 49.86% and 0.75 ps at fast). Before the differential tap buffers the
same runs read 38.5 to 57.8% and 60.2 ps at typical.

One-run form at the three corners
---------------------------------

``make lock-full`` at each corner on the blocks as they stand, with the fit at 3 ps and the band
banks started at -0.12 V, 2026-12-23, schematic, every block on transistors. The three corners ran
side by side, each in its own output folder:

=========  =======  ====  ======  ======  ==========  ======  ======  =========  ========  ==========
Corner     Channel  Band  Preset  Held    Within      Final   Core    Simulated  CPU (s)   Model
                          vctrl   cycles  40 ps for   error   power   (ns)                 difference
                          (V)             good (ns)   (ps)    (mW)
=========  =======  ====  ======  ======  ==========  ======  ======  =========  ========  ==========
typical    12       4     0.337   68      188         -4.4    3.10    70 + 651   6596      1.9%
slow       13       0     0.300   60      232         -10.8   2.32    70 + 651   6493      2.5%
fast       10       15    0.323   82      152         -2.9    4.17    70 + 651   6842      4.2%
=========  =======  ====  ======  ======  ==========  ======  ======  =========  ========  ==========

The settle time is counted from the 500 ps step, and the simulated time is the pre-run plus the
main run. The CPU seconds include the fit (106, 96 and 131 s). The main run cost 8.9, 8.8 and
9.3 CPU seconds a simulated nanosecond, against 5.0 to 5.3 before the calibration's blocks, and
the transients are in ``doc/plots/lock_full_typical.png``, ``_slow.png`` and ``_fast.png``. The
model difference is the compare command of the next section against each run's ``loop.csv`` at
its preset vctrl, with the parameter files of the model bench runs of the same day. Each run
settles within 0.21 mV of its preset vctrl at typical and slow (0.02% of the ring's frequency),
and 0.75 mV above it at fast, where the fit's straight lines put the preset 0.09% low
(``core_ring_offset``). On the fit as it was, the runs of 2026-12-22 (before the calibration's
blocks) held 91, 102 and 82 cycles for 3792, 3542 and 3734 CPU seconds.

Loop model
----------

``sliq/model.py`` is a sampled model of the charge-pump loop, built from the same blocks as the
transistor loop and nothing else: the PFD sampling at the reference, the UP and DN currents at the
present vctrl, R, C1 and C2, the ring's frequency against vctrl on its band, the divider's delay and
the PFD's reset overlap. It has two forms that share their parameters.

The linear form treats the PFD as an impulse sampler at fref, so the open-loop gain is the alias sum
of the continuous loop, L(e^{jωT}) = Σ Lc(j(ω + m·2π/T)) with Lc(s) = Icp·Z(s)·Kvco·e^{-s·delay}/(N·s),
which the model evaluates in closed form. Icp is the mean of UP and DN at the lock vctrl and Kvco
the slope of the measured curve there. The bandwidth is the first fall of \|L/(1 + L)\| below
1/√2 and the phase margin is read at the first unity crossing of \|L\|. Against the continuous
model of ``sliq/loop.py`` it gives about 3° more margin, since its integral path has no half-period
delay, and the two agree to 1e-4 at 10 kHz (``tests/test_model.py``).

The time-domain form steps one reference period at a time and is event-driven inside it. A
tristate PFD sets UP at the reference edge and DN at the feedback edge and clears both the overlap
time after both are set, the filter is solved exactly between events, and the ring's cycle count
integrates f(band, vctrl(t)) to about 0.1 ps a period, with fb rising the divider delay after every
N-th ring cycle. Preset pulls vctrl and the C1 node to vmid with the measured time constant, and en
low holds vctrl at zero and stops the ring. ``sliq/plant.py`` wraps it with the calibration's
detector and the hooks the logic bench needs. For the loop that the selector, mode, swap and chop
pick, the comparator's input is linear in that loop's word around a null of its own (0.8 to 2.2
mV a code, the design's figures at 3.25 GHz), with an offset of the sensor for each mode and swap
and one of the comparator. Each pair's difference passes two RC sections of 2 ns each (the
averagers' 50 kΩ and 40 fF), stepped exactly over each reference period, and the comparator
latches what they hold at the edge that raises ``dclk``. A cold start (``plant.cold_start()``)
steps the register-level logic model (``sliq/logic.py``) and the plant together from the ENABLE
write until LOCKED, with a limit of 2500 reference cycles that counts as a failed start, or on to
TRIM_DONE for the calibration time. The
imports run one way: ``sliq/logic.py`` and ``sliq/model.py`` import nothing from each other or
from ``sliq/plant.py``, which uses both.

Model bench
~~~~~~~~~~~

``benches/model.py`` measures the blocks on transistors at the corner and writes them into
``model_params.json`` in its run folder: the ring (the ring bench's deck with its real loads) at
vmid on all 16 bands and at 0.3, 0.4, 0.5, 0.6 and 0.7 vdd on the band nearest each channel at
vmid, the trim step on channel 13's band at codes -15 and +15, the divider's delay from ph0 to fb in
the same decks, the pump's UP and DN currents at 0.1 to 0.9 vdd with the bias generator and replica
amplifier, R, C1 and C2 from an AC run of the filter with the pump, bias and the ring's four tuning
gates on vctrl (a known network in the same run checks the solver to 1%), the PFD's reset overlap
in the pump bench's deck, and the preset's time constant. A ring run starts the ring once and steps
through several bands and levels. It counts two periods a step at vmid and three on the curves,
which is enough for the band search (one count in 64 is 1.6%) and cost 150 CPU seconds a corner
against 215 with the ring bench's four periods (2026-12-22). Every ring run starts the band banks'
floating nodes where they settle in the core (``ring.BANK_START_V``, -0.12 V at every corner in the
runs quoted here and since 2026-12-23 -0.10 V at typical and -0.08 V at fast, not rerun), and the
channels' curves run at the core runs' 3 ps step, so that the model's ring is the whole core's (the loop bench's fit, above). It
then runs the model on every channel: a cold start through the band search, and the linear loop at
the lock point and, for the log, with Kvco at both ends of the window on the channel's band. It
prints the worst lock time, the bandwidth nearest a limit and the lowest phase margin. At typical
(``signoff sim signoff/sliq.toml model --corner typical``, 2026-12-23, model figures on schematic
blocks) these were 2.04 µs, 8.16 MHz at channel 12 and 64.9°, for 406 CPU seconds, 128 of them at
vmid and 268 on the curves (about 165 at 5 ps).
Beside the lock time it prints the calibration time, from the ENABLE write to
TRIM_DONE, for two parts: every null at code 0 with no offset (``calibration_us_zero``), and the
longest calibration of a part that still calibrates (``calibration_us_edge``), with the comparator's
offset at its 9 mV limit of either sign and every null placed so that one order settles a code
inside the end of its word's range. On the runs below these were 3.64 and 14.39 µs on the
worst channel at typical and 3.77 and 14.52 µs at slow and fast. The calibration runs in
reference cycles and adds the same 1.6 µs and 12.35 µs to the lock time everywhere, and the
worst channels at slow and fast lock one band-search trial later (2.17 µs against 2.04).

``make model-params`` runs the bench at the three corners and copies each parameter file to
``verif/params/<corner>.json`` for the logic bench. The files are generated and name their
generator in ``generated_by``. The files now in ``verif/params`` come from ``signoff sim
signoff/sliq.toml model`` at each corner (2026-12-24, schematic blocks, model figures, with the
band banks started where they settle, the curves run at 3 ps and the first curve point of each
run read after the trim code's return has settled; the three corners side by side), which is
what ``make model-params`` runs:

=====================================  =============  =============  =============
Figure                                 Typical        Slow           Fast
=====================================  =============  =============  =============
vmid (V)                               0.350          0.331          0.368
ring at vmid, band 0 to band 15 (GHz)  4.59 to 1.56   3.34 to 0.93   6.15 to 2.63
UP and DN at 0.5 vdd (µA)              20.0, 19.9     15.9, 15.7     26.4, 26.3
R (kΩ), C1 (pF), C2 (pF)               7.00, 18.0,    8.40, 21.6,    5.60, 14.4,
                                       0.90           1.08           0.73
divider delay (ps)                     29.8           40.6           22.2
PFD overlap (ps)                       37.8           50.5           27.4
preset time constant (ns)              36.5           55.2           22.7
trim step (degrees a code)             0.571          0.564          0.578
bands of channels 10, 11, 12, 13       7, 5, 4, 3     2, 1, 1, 0     15, 14, 12, 10
lock time, worst channel (µs)          2.04           2.17           2.17
calibration, nulls at 0 / edge (µs)    3.64, 14.39    3.77, 14.52    3.77, 14.52
bandwidth, each channel (MHz)          7.1 to 8.2     5.7 to 6.9     8.2 to 9.8
phase margin, lowest (°)               64.6           64.9           62.2
window ends: bandwidth (MHz)           5.1 to 5.8     4.2 to 5.2     5.7 to 6.9
window ends: phase margin (°)          62.4 to 63.5   64.1 to 65.0   57.3 to 60.2
CPU (s)                                510            434            495
=====================================  =============  =============  =============

The bands are the ones the model's band search kept, and every channel locks without a retry. The
lock time is set by the logic's own counts (100 cycles of preset, 212 or 281 of search, then four
32-cycle windows). The worst channel takes 510 cycles (2.04 µs) at typical and 542 (2.17 µs,
channel 12) at slow and fast, and the channels whose search needs no final trial 441 or 473. The loop pulls in from the band search's
residual within the first lock window or the second. Slow channel 13 ends on band 0 and fast
channel 10 on band 15, the end bands of review case 17, and both lock. The lowest bandwidth, 4.2 MHz
with Kvco at the top of the window at slow, is near the 4 MHz limit, but the loop never sits there:
the lock points put every channel at 5.7 MHz or more.

Model against the transistor runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench measures its own channel's blocks with the model bench's functions (its fit, the
pump, the filter, the divider delay and the overlap, about 8 CPU seconds) and runs the model's
phase step from the preset vctrl with each trace's own first error. The figure
``loop.model_error_pct`` (the row model_agreement) is defined here once: for each run, the largest
difference between the model's phase error and the run's at the same reference edge, over every
edge after the step, as a share of the step (the run's first error), and then the worse of the
settling run and the transistor run. In the loop bench runs of 2026-12-22 (schematic):

=========  =============  ==============  =================
Corner     Settling run   Transistor run  model_error_pct
=========  =============  ==============  =================
typical    1.7%           11.3%           11.3%
slow       1.9%           8.9%            8.9%
fast       2.0%           4.7%            4.7%
=========  =============  ==============  =================

The ``make lock-full`` runs above were compared once with the command

``python3 -m benches.loop compare model_params.json loop.csv --channel N --band B --vctrl V``

at each run's preset vctrl. The parameter files came from model bench runs of 2026-12-23 with the
band banks started and the curves at 3 ps: at typical ``signoff sim signoff/sliq.toml model
--corner typical``, and at slow and fast the bench's own code run by hand with its ngspice runs one
at a time, which gives the same file (the two typical files are equal but for ``generated_by``).

=========  ==================  ===========================  ===================
Corner     This day's params   ``verif/params`` of          Bench's own blocks
                               2026-12-22                   (model_error_pct)
=========  ==================  ===========================  ===================
typical    1.9%                5.9%                         1.7%
slow       2.5%                15.8%                        2.2%
fast       4.2%                2.0%                         4.2%
=========  ==================  ===========================  ===================

Every corner is within the 20% of model_agreement, which CI judges on the two-run form. On the
fit as it was, the runs of 2026-12-22 read 8.9%, 20.6% and 5.3% against the parameter files of
that day, with the one-run loop at slow correcting a frequency step of 0.32% as well as the phase
step (``doc/failures.rst``, Loop model and model bench). The older files still miss by 15.8% at
slow, since their curves were read with the band banks from 0 V. At fast both files put the preset
on the same straight line between fit points, and the run settles 0.75 mV above it.

Logic and its bench
-------------------

The logic that starts and keeps the loop is described in ``doc/logic.rst``. Its self-checking bench
(``benches/logic.py``, ``verif/``) runs the SystemVerilog in Icarus under cocotb, around the plant of
``sliq/plant.py`` with the parameters of ``verif/params``. Each reference cycle the bench reads the
logic's outputs, gives them to the plant, drives the feedback edges the plant returns at their
times in the cycle, and drives the comparator's decision for the next edge. The register-level
model runs in lockstep on the same edges, decisions and APB transfers, and every output must equal
the model's in every cycle; every register is read through APB in both at each state change and at
the end of each case. In every cycle pump_en must be low whenever preset is high or the band or
divider code has just changed, and any output bit seen as X or Z counts against its port
(``logic.unknown_outputs``, the row logic_reset). The row logic_bench counts the failed cases.

==========================================  ========================================================
Cases                                       Checks
==========================================  ========================================================
cold start, channels 10 to 13, every        LOCKED within 5 µs of the ENABLE write, vctrl at lock
corner's parameters (12)                    in 0.30 to 0.70 vdd, no band fail; slow 13 and fast 10
                                            on their end bands
band step (9)                               ring scaled so the target crosses from band 4's vmid
                                            frequency to band 5's at typical, vctrl in the window,
                                            the search keeps the band whose 64-cycle count is
                                            nearer the target (either where a count rounded
                                            either way can tie)
calibration that can't succeed (2)          ring too slow or too fast for any band: BAND_FAIL, FAIL,
                                            pump off, then a restart that locks
trim saturation (6)                         each loop once, a null past the top or bottom of its
                                            word, and the ring loop by a 40 mV sensor offset: only
                                            its flag, TRIM_SAT and TRIM_DONE, the end code, the
                                            other codes within one of their nulls, lock held
sensor offset ±, comparator offset ±9 mV    every code within one of its null
(4)
restart after a channel write and after a   nonzero nulls, 2 mV comparator offset, 2 ns
relock (2)                                  averagers: every code within one of its null after
                                            both trims
rerun of one loop while locked (2)          duty180 and wck after their nulls move: TRIM, then
                                            LOCKED with only that word moved and within one of the
                                            new null; pslverr in OFF, in TRIM and for loop 5
overrides and bypass (1)                    TRIM_OVR loads five codes (c −16 as −15), then
                                            TRIM_BYPASS with a restart gives every code 0; no
                                            strobe, pslverr on RERUN
ring pinned 0.5%, ±1.8%, ±3% off (8)        loss of lock within 1/ε cycles, relock with
                                            AUTO_RELOCK, LOST and requalification without it
ring pinned 3% fast for 30 and 40 cycles    loss of lock, LOST, requalification with the trim code
(2)                                         kept
band 0 short of channel 12 at the rail by   BAND_FAIL and FAIL within 6000 cycles, LOCKED low for
0.1% and 0.3%, with and without             400 cycles after
AUTO_RELOCK (4)
three slips, with and without AUTO_RELOCK   first slip LOST or a new search, second (during the
(2)                                         relock's trim with AUTO_RELOCK) the alternate band with
                                            no search, third BAND_FAIL and FAIL
fb 50 ps after and before ref (2)           LOCKED after four windows and held
channel change while locked (3)             LOCKED and TRIM_DONE clear, pump off, relock on the new
                                            channel (10 to 13, 13 to 10, 12 to 12)
reset in every state (8), reset at time     outputs known and at reset values, then a full start;
zero (1)                                    from time zero ``rst_n`` is low with no edge and the fb
                                            counter must be known before any edge of clk or fb
mixed sequence (1)                          every register and flag against the model
every case                                  every strobe at least 8 cycles (32 ns) after the last
                                            change of a code or the selector
==========================================  ========================================================

With the five trim loops, the lock detector's loss count and the band search's final trial
(``signoff sim signoff/sliq.toml logic``, 2026-12-23; RTL in Icarus around the model, with the model
bench's parameter files of ``make model-params`` of 2026-12-24) every one of the 69 cases passed,
with no unknown output, in 101470 cycles for 33.2 CPU seconds. The CPU table below is from the earlier ``.ci/run`` with the
single trim loop (50 cases, 14 CPU seconds). Only the cold starts use the slow and fast parameters;
the other cases run at typical.

CPU cost
--------

CPU seconds of each bench, as each printed it, in the whole ``.ci/run`` of 2026-12-23 on a clean
clone of bcb4b85 with the locked files beside it, on the eight cores of this machine with nothing
else running (the ring, pump, trim and model benches run two ngspice processes each, the jitter
bench two side by side, the others one):

=========  =====  =====  =====  ==============================================  =====  ======  =======  =======  =====  =====
Corner     ring   pump   trim   loop (fit + settling + transistor + model)      model  jitter  divider  doubler  logic  sum
=========  =====  =====  =====  ==============================================  =====  ======  =======  =======  =====  =====
typical    826    286    2126   953 (69 + 244 + 628 + 12)                       335    443     54       155      14     5192
slow       782    266    1481   929 (55 + 248 + 618 + 8)                        280            53       133             3924
fast       778    308    1971   1020 (94 + 242 + 676 + 8)                       338            51       158             4624
=========  =====  =====  =====  ==============================================  =====  ======  =======  =======  =====  =====

The whole ``.ci/run`` of 2026-12-23 on a clean clone of c0be564, with the calibration's five loops
in the logic and the fit at the core's 3 ps step, ran on the same eight cores while other work
shared them (a load of 14 to 17), so its figures are higher than a quiet machine's:

=========  =====  =====  =====  ==============================================  =====  ======  =======  =======  =====  =====
Corner     ring   pump   trim   loop (fit + settling + transistor + model)      model  jitter  divider  doubler  logic  sum
=========  =====  =====  =====  ==============================================  =====  ======  =======  =======  =====  =====
typical    992    333    2540   1164 (125 + 330 + 702 + 8)                      507    527     65       220      40     6388
slow       926    321    1914   1125 (109 + 335 + 674 + 8)                      424            63       195             4968
fast       928    362    2331   1221 (158 + 326 + 728 + 9)                      489            64       201             5596
=========  =====  =====  =====  ==============================================  =====  ======  =======  =======  =====  =====

That is 16952 CPU seconds, 283 CPU minutes, and the spec check took 55 minutes of wall time. The
flow bench, merged after that run, adds about 9 CPU minutes (552 s in its own run of 2026-12-23,
``doc/flow.rst``).

The whole ``.ci/run`` of 2026-12-24 on a clean clone of dbcb921, with nothing beside it, cost 14107
CPU seconds (235 CPU minutes) on the same shared cores: ring 861, 822 and 814 at typical, slow and
fast, pump 288, 294 and 327, trim 1891, 1396 and 1696, loop 889, 867 and 923, model 453, 373 and
438, doubler 181, 161 and 193, divider 55, 54 and 46, jitter 597, logic 36 and flow 452. It took 39
minutes of wall time.

The whole ``.ci/run`` of 2026-12-24 on a clean clone of b103940, with the locked files beside it
and nothing else running on the eight cores, after the cuts below and the closed trim run's new
form, cost 18034 CPU seconds (300 CPU minutes) in the benches: ring 1003, 944 and 986 at typical,
slow and fast, pump 337, 325 and 346, trim 2655, 1791 and 2217, loop 1098, 1071 and 1143, model
642, 542 and 632, doubler 264, 257 and 304, divider 58, 59 and 54, jitter 722, logic 44 and flow
541. The spec check took 40 minutes of wall time and the whole run 54. The doubler bench, whose
decks changed only in k's load length, cost 264 CPU s at typical against 155 in the run of
f4cbabe, so much of the rise is the machine's speed on the day rather than the benches.

The quiet run's sum is 13740 CPU seconds, 229 CPU minutes, against the 120 that the spec check may use
(``ci_time`` in ``signoff/pending``); the FO4 deck, which signoff runs itself, adds a few seconds
and prints no time. The spec check took 33 minutes of wall time on the eight cores and the whole
``.ci/run`` about 40. Held to two cores, as CI may be, it would take about two hours. Against the
run of b6682ea (103 CPU minutes, held to two cores, before the calibration's blocks) the trim
bench is three to five times dearer: it now runs twelve windows of the whole chain, sensor
included, for each of 16 seeds at every corner (1.2 ns of settle and read a window), and one
picked-code run a seed. The ring bench is 2.7 to 3 times dearer: the tap buffers grew from 20 to
57 devices each with their trims, the sensor adds 262 devices to every deck of the chain, and the
tap-trim sweeps of ph180's two trims at a 2 ps step cost about 100 to 150 s a corner each. The
loop bench's transistor run went from 390 to 424 s a corner to 618 to 676 s with the new blocks,
in spite of its shorter pre-run (13 ns, the quick form). KLU, on the chain's decks, gives the sparse solver's waveforms to ten digits
for about 8% less CPU. The doubler bench, with the write clock's trim sweep, went from 27 to 52 s
a corner to 133 to 158 s. Two things would cut most: dummies of only the first stages on the odd taps (about a
seventh of the devices of the ring's decks) and a sensor with fewer, larger devices after its exchange, which
the calibration needs anyway (Calibration above); the trim bench's twelve windows a seed are what
the replay needs. The jitter bench spends most of its time on its two impulse-sensitivity
transients, and the logic bench's 50 cases take 14 s.

The trim bench's closed run at typical is now two transients of 53.5 ns each, one a checked
decision. On seed 50 alone (``SLIQ_TRIM_SEEDS=50 signoff sim signoff/sliq.toml trim --corner
typical``, 2026-12-24, one core for the bench) they cost 571 CPU s with both ngspice processes on
that core, and 296 and 288 s when their decks were rerun one at a time by hand, against 380 s for
the single 78 ns transient they replace, run the same way the same day. The logic's 52 ns from
the change to the strobe, once for each decision, sets most of it. The 16 seeds' run of the same day cost 2390 CPU s in all, 651 of them in the closed run.

The flow bench came after that run and was run on its own, held to two cores on the same machine
while other benches ran beside it. It has no corner, since the flow times its slow and fast
libraries in one session:

=====  =====  ======================================================================
Bench  CPU s  Run
=====  =====  ======================================================================
flow   552    ``signoff sim signoff/sliq.toml flow --out /tmp/flow_runs/run1``, 2026-12-23
=====  =====  ======================================================================

Two thirds of it is the detailed router (355 s) and another 61 s global routing. It takes the
spec check to about 238 CPU minutes.

The ring and model benches were profiled deck by deck against their shares of 350 and 150 CPU
seconds a corner, with ``taskset -c 3 signoff sim signoff/sliq.toml ring --corner typical`` (and
``model``, and both at slow), before and after the ring bench's change (Ring oscillator above), on
core 3 of this machine while other work of the day shared it, 2026-12-24, schematic blocks. Nearly
every time step of either bench runs at its largest step, and every step costs 25 to 30 ms of CPU
at typical (4.2 Newton iterations, 92% of it in the device models). About 0.3 s of an ngspice
process goes to loading, and looser absolute tolerances left the iterations as they were. The count of largest
steps is therefore the cost, and the CPU seconds move by up to 15% with the load on the core (the
model bench's runs at vmid, the same decks in both runs at typical, took 132 and 153 s):

=========  =======  ==============  ===============  ==============  ===============
Bench      Corner   Steps, before   Steps, after     CPU s, before   CPU s, after
=========  =======  ==============  ===============  ==============  ===============
ring       typical  31685           28608            831             841
ring       slow     32960           29330            862             770
model      typical  16402           (not changed)    465
model      slow     14229           (not changed)    421
=========  =======  ==============  ===============  ==============  ===============

The ring bench's steps fell by 9.7% at typical and 11.0% at slow, all of it in the band runs
(17507 to 14430 at typical). Its two trim sweeps take 11240 steps at a 2 ps largest step, 35 to
40% of the bench, and its 48 band windows take what their figures need: a settling, a period
for where the first edge falls and the counted periods. The share of 350 s is not met, and the
bench would need to read fewer periods or take coarser steps to meet it, which moves figures
beyond the tolerances below. The model bench is as before, since a closer reading of its curves
moved its band search off ties (Design failures, Loop model and model bench).

The ring bench's printed figures were held to these tolerances against the run before the change:

==============================================================  ==========  ============  ============
Figures                                                         Tolerance   Largest       Largest
                                                                            change,       change,
                                                                            typical       slow
==============================================================  ==========  ============  ============
f_low_ghz, f_high_ghz                                           0.05%       0.032%        0.012%
overlap_pct                                                     0.1 points  0.046 points  0
lock vctrl, duties, write-clock cycles, trims, sweeps, power    equal       0             0
==============================================================  ==========  ============  ============

The figures read on the bands that carry duties come from the same decks as before and are equal
to the last digit. The tuning curve of a band read for frequency alone moved by up to 0.076% (band
15 at 0.5 vdd, typical) and 0.078% (band 14 at 0.7 vdd, slow), where the run before read the first
period after the step.

The one-run form, cut to the settling plus 30 held cycles (``priced_cpu_s`` of the runs above),
would cost 2500 CPU seconds at typical (a 407 ns main run), 2114 at slow (363 ns) and 2651 at fast
(443 ns). Every corner is past the specification's 30 minutes, so the two-run form serves in CI at
all three. The one-run form at every corner would take about 121 CPU minutes for the loop alone,
against the 120 that the whole spec check may use. The 50 ns trial (``make trial``, typical, on
the blocks before the repair) cost 851 CPU seconds, with 4.7 CPU seconds a nanosecond in its main
run.

The trim bench's cost
~~~~~~~~~~~~~~~~~~~~~

Two thirds to three quarters of the trim bench is its windows deck, one a seed, and no cheaper
form of that deck was found that keeps the replay's codes. The decks of one seed at typical cost as below. The
counts are ngspice's own for seed 1 (the bench's decks rerun by hand with ``rusage``, 2026-12-24),
and one Newton iteration of the chain cost 5.5 to 6.2 ms of CPU on this machine as its load
rose from 12 to 24.

========================  =========  ======  ==========  =====  ==================
Deck                      Simulated  Time    Newton      CPU s  Decks a corner
                          (ns)       points  iterations
========================  =========  ======  ==========  =====  ==================
windows                   15.58      3195    13915       87     16
picked codes, before      1.72       357     1521        9.1    16
picked codes, now         1.56       325     1382        7.8    16
comparator threshold      0.52 × 30                      2.6    32
========================  =========  ======  ==========  =====  ==================

The fit and, at typical, the closed run make up the rest. Every time point of the windows deck
sits at the 5 ps largest step, with 4.4 iterations a point, and 93% of its CPU is the devices'
own evaluation. These changes were tried on seed 1 at typical:

=================================  ====================  ===================================================
Change                             Newton iterations     Largest change of a window's figures
=================================  ====================  ===================================================
largest step 7 ps                  11534 (-17%)          spacing 0.89°, duty 0.17%, averaged difference
                                                         7.0 mV, sensor 4.6 mV, period 0.52 ps
largest step 10 ps                 20028 (+44%)          spacing 3.3°, averaged difference 12 mV
reltol 2e-3, first 2 ns            -3%                   not read
reltol 1e-2, first 2 ns            -8%                   not read
abstol 1e-10, bypass, first 2 ns   none                  not read
gear, first 2 ns                   +3.5%                 not read
=================================  ====================  ===================================================

Starting ngspice with the kit's models takes 0.02 s, so running several short decks in one
process saves nothing either.

The replay's codes move with far less than any of these. Seed 1's smallest decision margin in the
replay is 0.017 mV. With random errors added to every window's averaged difference and sensor
reading the replay picked other codes in 13 of 100 draws at 0.03 mV rms, 16 at 0.1 mV and 61 at
0.3 mV, and in 27 of 100 with 0.01° on the spacings alone. A window's reads also move with where it
opens. Opened at 400 or 450 ps after its change rather than 500, a read moved by up to 0.6 mV in the
averaged difference and 0.24° in a spacing (seed 1's windows read from 150 to 500 ps after each
change). The settle is also close to what the sensor needs. After ph180's duty code moved, the
sensor read 3.6 mV off 300 ps after the change and within 0.04 mV of its 500 ps reading at 350 ps.
So a longer step or a looser tolerance would change the codes, and a shorter settle does. With a
0.4 ns settle, 8% less simulated time, the replay picked other codes on 14 of the 16 seeds, by up to
three codes, and the spacings before the calibration moved by up to 0.22° (the windows of every seed
rerun by hand at typical and replayed on the thresholds of the run before the change). The one cut
made leaves every sample of the windows deck as it was.

That cut is the picked codes' run. It now stops 2.7 ring periods after its start rather than 3.2,
which is what its reads need (a unit test moves the edges through a whole period with the ring
1% slow). Its earlier samples are the same as before and only the averaged period moves. Against
the runs before the change, with the same 16 seeds, the figures moved as below. The tolerance is
what we hold the bench to for a change that leaves the windows as they were.

========================================================  ==============  ==========  ==========
Figure                                                    Tolerance       Typical     Fast
========================================================  ==============  ==========  ==========
picked codes, every seed                                  the same        the same    the same
thresholds, sensor gains, steps and sensor errors         the same        the same    the same
spacings and duties before the calibration                the same        the same    the same
worst write-clock cycle and wck mean after                the same        the same    the same
closed run's decisions and comparator inputs              the same        the same    not run
spacing after, any seed (°)                               0.12 (0.1 ps)   0.035       0.059
phase output's duty after, any seed (%)                   0.05            0.007       0.011
residual of delay180, ring or delay270 (ps)               0.1             0.020       0.034
residual of duty180 or wck (%)                            0.05            0.013       0.022
worst spacing after over the seeds, quad_error_deg (°)    0.12            0.003       0.013
========================================================  ==============  ==========  ==========

The figures after the calibration move only because the averaged period, which places every
edge in the read, is taken over the run's whole length, and the dummies' loads make successive
periods alternate.

The runs were ``signoff sim signoff/sliq.toml trim --corner typical`` and ``--corner fast`` on
2026-12-24, before the change (folders ``baseline.typical`` and ``baseline.fast``) and after it
(``new.typical`` and ``new.fast``), each held to cores 0 and 1. Other work kept the machine's
load at 12 to 17 during the typical run before the change and at 20 to 25 during the others, and
the runs shared the two cores with each other and with the hand runs above:

=========  =======================  ===========
Corner     CPU s before the change  CPU s after
=========  =======================  ===========
typical    1885                     2155
fast       1895                     1958
=========  =======================  ===========

The runs after the change cost more although they ran fewer iterations, so the load decides these
figures. By its iterations the cut is 139 a seed, about 0.8 to 1.3 CPU s a seed and 13 to 21 a
corner, which is 1% of the bench.

Reaching 700 CPU s a corner at slow and fast would need the windows deck at about a third of its
cost, and at typical the closed run comes on top. That takes fewer windows, a shorter read or
fewer devices. The twelve windows are what the sensor's fit needs (two straight readings and one
swapped in each mode, besides the codes), two periods are what the dummies' alternating loads
need, and the devices are the design's, so none of these is a change to the bench alone.

Pump, doubler and jitter benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On 2026-12-24 we looked for CPU time in these three benches with their rows, corners, seeds,
devices and loads kept. Each was run before and after with ``taskset -c 4 signoff sim
signoff/sliq.toml BENCH --corner CORNER`` on core 4 of this machine (schematic, doubled wire
loads), and the table gives the ``cpu_s`` that each printed. The machine carried a load of about
24 on its eight cores from other work, and other runs shared core 4 at times, so the same deck
cost up to 40% more from one run to the next. For example the pump's gain run, which did not
change, printed 39.4 s before and 55.9 s after at typical, and the old pump bench printed 264 and
319 s in two runs at typical whose decks differed only in the seventh digit of some ``.ic`` values. The Newton iteration counts below do
not depend on the load.

=======  =======  ======  =====  =========================================================
Bench    Corner   Before  After  Change
=======  =======  ======  =====  =========================================================
pump     typical  264     261    one nested DC sweep a seed in place of three sweeps and
                                 five operating points
pump     fast     334     278    the same
jitter   typical  591     530    kicks 1 + 13/30 periods apart, source stepping in the
                                 noise runs' operating points
doubler  typical  204     204    none kept (a 2.5 ps step failed at fast)
doubler  fast     239     239    none kept
=======  =======  ======  =====  =========================================================

The pump bench's DC run made three sweeps of vctrl (UP, DN and idle) and then an operating point
at each level for the blocks' state between pulses. Each of the eight began from nothing and took
about 400 Newton iterations, 3873 in all for seed 1 at typical. The switches are now B sources of
one state source, a single sweep runs over the levels inside the states, and the idle points give
the state: 536 iterations, 0.6 CPU s against 3.0 s run back to back. The 17 DC runs so cost about
40 s less a corner. The 80 seed transients and the two gain runs, four fifths of the bench, are
unchanged. Each seed transient is a settle cycle and a measured cycle (10.1 ns at a 10 ps step).
Dropping the settle cycle, starting the first fb edge 1 ns sooner and stopping 1.5 ns sooner all
moved the figures (Design failures, Phase detector, charge pump and bias), so the bench stays
above its 180 s a corner.

The jitter bench's kicked and kick-free runs are 80% of its time. The kicks now come 1 + 13/30
periods apart, which shortens both runs from 16.65 to 15.41 ns, and kicks 8 and 27 are the
repeated ones so that the linearity check stays on the same two phases. The noise runs' operating
points use source stepping instead of gmin stepping: 1283 against 4116 iterations for the ring's
16 instants and 6160 against 6999 for the 39 edge nodes, with the noise densities within 3e-5.
The kick count, the 1.538 ps step (200 steps a cycle) and the guards are kept. The two runs went
from 469 to 436 CPU s and the noise runs from 84 to 55 s. The kick-free run must span the kicked
one, since the ring's period still drifts with the band banks through the run, so the bench stays
above its 250 s. The jitter rows are judged at typical only, so no second corner was run. The ISF
peak moved most because the kicks now sample the period at slightly other phases (the widest gap
went from 0.067 to 0.043 of a period).

The doubler bench's time is the channel 13 run, whose write-clock trim sweep holds each of the 32
codes 460 ps at a 2 ps step (72% of the bench), and the channel 10 run. The hold is what the read
edges need after the bits settle (Taps, doubler and output buffer above), and a 2.5 ps step
moved the trim's steps by up to 0.03% at fast (Design failures, Doubler and output buffer), so
the bench stays at about 200 s against its 100.

Starting ngspice with the corner's header, the OSDI model and one device takes 0.02 s, so running
several short decks in one process would save nothing measurable in these benches.

Every printed figure was compared with the run before. Tolerances and the largest changes found:

==============================================  ==============  ===========  ===========
Figure                                          Tolerance       Typical      Fast
==============================================  ==============  ===========  ===========
pump offsets, means and 3σ (ps)                 0.01            0.0003       0.92, see below
pump currents, mismatch, overlap, gain ratio    last digit      1e-5         0
pump ripple and spur                            0.1%            0            0
jitter ISF rms and mean (ps/fC)                 2%              1.7%         not run
jitter ISF peak (ps/fC)                         5%              4.7%         not run
jitter linearity ratios, at the same phase      0.05            0.021        not run
jitter edge rms, terms and total (ps rms)       2%              1.6%         not run
jitter ring L at 1 MHz (dB)                     0.2             0.12         not run
==============================================  ==============  ===========  ===========

At fast the seed transients are not repeatable to that tolerance, before or after the change.
The DC state reaches each transient as ``.ic`` values of six digits. Our sweep's state differs
from the operating points' in the ninth digit, which flips the sixth in some nets, and 13 of the
80 seed runs moved by up to 4.2 ps (the 3σ at 0.6 vdd by 0.92 ps and the most positive offset by
0.66 ps, while the row's worst offset stayed at 15.94 ps, and one run that had stopped at 10 ps no
longer stopped). The gain runs and the printed ripple and spur did not move. The old bench with the same values written
to seven digits moved 27 runs by up to 8.4 ps and a 3σ by 1.9 ps, and at typical nothing by more
than 1e-5 ps.
The fast offsets thus carry a few ps of numerical scatter at the 10 ps step, well inside the 40 ps
row, and the change stays within it.

Loop bench
~~~~~~~~~~

The loop bench's two-run form at typical (``taskset -c 2 signoff sim signoff/sliq.toml loop
--corner typical``, 2026-12-24, schematic, one process on core 2 while other benches ran on the
other cores) cost 909 CPU seconds before the changes below. Every deck is bound by its largest
step and not by ngspice's error control, since 98 to 99.8% of each run's time points sit at that
step:

====================  =======================================  =========  ====  ===========  ======
Run                   Deck                                     Simulated  Step  Time points  CPU s
                                                               (ns)       (ps)
====================  =======================================  =========  ====  ===========  ======
fit                   ring bench deck, five vctrl levels       13.2       3                  89
fit at the preset     ring bench deck, one level               2.8        3                  18
settling pre-run      162 transistors, behavioural ring        70         4     17523        25
settling main run     the same                                 550        4     139004       202
transistor pre-run    whole core (1359 transistors) and loads  13         3     4371         115
transistor main run   the same                                 48.4       3     16301        452
model blocks          pump, filter and PFD decks                                             7
====================  =======================================  =========  ====  ===========  ======

The fit's two figures are the logs' wall times, since the bench prints only their sum (107 s).

The settling run costs what its transistors cost at a small step. Its 162 transistors (the PFD
54, the pump with its replica amplifier 65, the bias generator 29, the filter 10 and the four
tuning loads) cost 1.45 ms a time point. The behavioural ring and divider are cheap: with vctrl
held by a source they ran the 70 ns pre-run alone for 0.08 CPU seconds (hand run). What they need
is the step, since the feedback edge takes about 35 ps and the PFD's edges 20 ps, and the held
cycles ask for the feedback period within 0.4 ps. Nothing in the run needs 3 ps, but 4 ps is as
coarse as it goes. At 6 ps the main run cost 141 to 146 CPU seconds against about 200 and held
43, 30 and 62 cycles at typical, slow and fast against 43, 31 and 55 at 4 ps, and at 8 ps it
stopped (Design failures, Loop bench). The pre-run has no reference edge and only places the
step. At 10 ps its feedback edges lie within 0.33, 0.40 and 0.63 ps of those at 4 ps at typical,
slow and fast, for about 12 CPU seconds against 25 (hand runs). At 20 ps it stopped at fast.

The transistor part simulates 61.4 ns for ten counted cycles (42 ns). The rest is the 13 ns
pre-run and the 6.35 ns before the step in the main run. Those 6.35 ns come from the divider. The ring
starts at once (its first period is 389 ps and the next 333 ps), but from initial conditions the
divider gives a start-up edge at 0.06 ns and begins its first full feedback period at 2.47 ns
(2.36 ns at slow), so the clearing edge is paired with that edge and the step comes at the next
one. Better initial conditions from the fit or the settling run would not move it. Only initial
conditions on the divider's own state could, and those would change the start-up that the
pre-run reads. The pre-run's lock windows end with the run, and the baseline's pre-run waveform
cut at 10.5 ns (hand reading, typical) put the lock point 11 µV higher (11 ppm) and the vctrl
shift 0.01 mV higher, so the pre-run now ends at 10.5 ns. At 3 ps the whole core costs 26 to 28 ms
a time point, and the ten cycles alone cost about 380 CPU seconds.

The fit repeats no other run of the bench. Its five levels give the behavioural ring's curve, the
``fit_ghz`` figures and the divider delay of the model, and the transistor pre-run reads the
core's ring at one vctrl only, after the settling run that needs the curve. What is repeated is
the settling main run's first 60 ns, which are the pre-run's (about 23 CPU seconds), and
the transistor main run's first 6.35 ns, which are the pre-run's at a vctrl a few millivolts
higher. Taking out the first would need every node of the PFD, the pump and the behavioural phase
carried over as initial conditions, and it was not done.

The same command before and after, one corner after another on core 2 (2026-12-24, schematic):

=========  ======  ===  ==============  ===============  =====  =====
Corner     Run     Fit  Settling        Transistor       Model  Total
                        (its pre-run)   (its pre-run)
=========  ======  ===  ==============  ===============  =====  =====
typical    before  107  228 (about 25)  567 (115)        7      909
typical    after   121  229 (10)        559 (93)         7      915
slow       before  116  233 (about 25)  517 (108)        7      872
slow       after   106  259 (13)        602 (101)        8      976
=========  ======  ===  ==============  ===============  =====  =====

The two pre-runs cost 37 CPU seconds less at typical and 19 less at slow. The totals do not show
it, since the machine was busier during the "after" runs: the fit's deck did not change and cost
107 and 121 s at typical, so CPU seconds here move by 10% or more from run to run. Hand runs
shared core 2 with parts of both "before" runs. The bench was not rerun at fast on its final form,
whose 10 ps pre-run ran there only by hand.

The decks, rows and corners are the same, and the printed figures stay within these tolerances
of the "before" runs (largest change at typical and slow):

==========================================================  ==============  ===============================
Figures                                                     Tolerance       Largest change
==========================================================  ==============  ===============================
fit, preset, gain and the model's block figures             exact           none
``held_cycles``, ``settle_ns``, ``settled_vctrl_v``         exact           none
``initial_phase_error_ps``, ``final_phase_error_ps``        1 ps            +0.33 ps (typical, initial)
``tr_free_run_error_ppm``                                   20 ppm          +13.2 ppm (slow)
``tr_kick_mv``, ``tr_relax_tau_ns``, ``tr_c2_share``        exact           none
``tr_vctrl_shift_mv``, ``tr_c1top_shift_mv``                0.02 mV         -0.015 mV (slow)
``tr_initial_phase_error_ps``, ``tr_final_phase_error_ps``  0.5 ps          +0.32 ps (slow, final)
``tr_vctrl_change_mv``                                      0.02 mV         +0.008 mV (slow)
``tr_cycles``, ``tr_count_errors``, ``tr_correction_ok``    exact           none
``power_mw``                                                0.1%            below 0.001%
``tr_wck_duty_*_pct``, ``tr_wck_split_ps``                  0.05 (% or ps)  -0.015 ps (typical, split)
``model_error_*_pct``                                       0.5 points      -0.32 points (slow, transistor)
==========================================================  ==============  ===============================

The model agreement (the row model_agreement) read 1.61% at typical and 3.96% at slow after
the changes, against 1.61% and 4.28% before. ``tr_free_run_error_ppm`` moves with the pre-run's
end (11 ppm at typical), and the settling figures with the step's placement, now within about
1 ps of 500 ps.

The loop bench's share of the spec check is 450 CPU seconds a corner, and it still costs about
900. The ten counted cycles on the whole core at 3 ps cost 380 to 420 CPU seconds alone, and the
step's lead and the fit, settling and pre-runs that the rows and figures need add the rest, so
the share cannot be met by the bench's structure with the core as it stands. The one-run form
(``make lock-full``) runs the same decks as before and was not rerun (it takes about an hour a
corner).

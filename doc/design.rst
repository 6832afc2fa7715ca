SLIQ design notes
=================

SLIQ locks a four-stage differential ring to N times a 250 MHz reference, with N from 10 to 13,
and doubles the ring clock into the write clock. These notes explain the blocks as they stand on
the schematic, the loop they form, and how the loop is simulated. Sizes and the reasons for them
sit beside the devices in ``spice/``.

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
(10.75 fF to 86 fF, ideal and scaled by cscale), with NMOS switches sized for an RC near 2 ps. A
higher band code adds capacitance and lowers the frequency.

The quadrature trim (``trim_load``) is a 5-bit binary set of long-channel NMOS gate loads on each
node. qa = 15 + c loads the four nodes of stages 1 and 2, and qb = 15 - c loads stages 3 and 4.
The sum qa + qb is 30 at every code, so the total load, and with it the ring frequency, does not
move with the trim while the 0°-to-90° spacing does.

With ``en`` low every stage holds outp low and outn high, which is one instant of the wanted mode,
so the ring always starts in the right mode when ``en`` rises.

Taps, doubler and output buffer
-------------------------------

Every tap drives an identical non-inverting ``tap_buffer`` (4+4 then 12+12 fins), so every ring
node carries the same load. The buffered 0° phase drives the doubler, the divider and an outside
phase load, and the buffered 90° phase drives the doubler and an outside load. Dummies give every
quadrature phase the same load: a second doubler across ph180 and ph270, and a copy of the first
divider cell on ph90, ph180 and ph270.

The doubler forms XNOR(0°, 90°) as NAND(NAND(b, d), NAND(bbar, dbar)). Both complements are made
from the 0° and 90° taps by inverters, and the true inputs pass through always-on pass gates whose
delay matches the inverters at the NAND outputs. Without the pass gates every second write-clock
pulse would come one inverter delay late, which the averaged duty cannot see. The output NAND has
its pull-down in both stacking orders so both pulses of a ring period end alike.

``out_buffer`` splits the doubled clock into wck (an inverter) and wckb (a pass gate matched to
it), with a cross-coupled pair aligning the complementary edges, and drives the serializer clock
root (8+8 fins and 10 fF on each output).

Divider
-------

Three cascaded 2/3 cells divide by N = 8 + 4 p2 + 2 p1 + p0. The first cell is true single-phase
clock logic, the other two static CMOS master-slave. The feedback clock is the first cell's
modulus output, so it is retimed by the ring clock and comes at a fixed delay after a ring edge
(27 ps at typical, divider bench). The divider needs no reset and counts correctly from its second output edge.

Phase detector, charge pump and filter
--------------------------------------

The PFD is tristate, with matched two-inverter input buffers on ref and fb and a reset delay that
removes the dead zone at the slow corner. Its outputs are complementary pairs for the
current-steering pump.

In the pump the UP source and the DN sink stay on, and switches steer each between vctrl and a
dump node that ``replica_amp`` (a rail-to-rail follower) holds at vctrl. Icp is 20 µA, twice the
reference current of ``bias_gen``. bias_gen makes the reference as vmid over a resistor that scales
like the filter resistor, so Icp times R holds over rscale. The pump's ``en`` opens switches at the
supply ends of the source and the sink, so the sequencer can keep the pump off while the ring and
divider start and the band is searched.

The filter is R = 7 kΩ in series with C1 = 18 pF, with C2 = 0.88 pF across, all ideal and scaled by
rscale and cscale. While ``preset`` is high both ends of R are tied to vmid, and while ``en`` is
low vctrl is pulled to vss.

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

The whole core on transistors costs about 25 CPU minutes a corner (see CPU cost below). CI has two
cores for every bench at once and aims at 30 minutes, so ``benches/loop.py`` runs the
specification's two-run form at each corner:

1. **Fit.** The ring bench's own deck (the ring with its real loads: tap buffers, doubler,
   divider input, trims, dummies) runs the preset band at vctrl = 0.3, 0.4, 0.5, 0.6 and 0.7 vdd
   at the corner. The preset vctrl is where that curve meets N times 250 MHz.
2. **Settling run.** PFD, charge pump, replica amplifier, loop filter and bias generator on
   transistors, instantiated as in ``sliq_core``, with the gates of the ring's four tuning devices
   as the load on vctrl. The ring and the divider are one behavioural block: the feedback phase
   integrates the fitted frequency over N, and fb rises as it passes each whole cycle. A 70 ns
   pre-run with the pump off lets the bias loop settle and finds the feedback edges; in the main
   run one clearing reference edge empties the PFD, the pump comes on, and the next reference edge
   arrives 500 ps ahead of the next feedback edge. After 650 ns the bench counts the reference
   cycles at the end in which the phase error stays within 40 ps and the feedback period within
   100 ppm of 4 ns (loop.held_cycles, the rows lock_typical and lock_corners).
3. **Transistor run.** The whole ``sliq_core`` on transistors with its outside loads, started in
   lock: vctrl, the filter, the bias generator, the pump and the replica amplifier begin at the
   settling run's final node voltages. An 11 ns pre-run finds the feedback edges once the ring and
   divider have started; the main run puts the feedback 100 ps late at the first reference edge
   and runs ten reference cycles. It gives the number of ring cycles in each feedback cycle
   (row loop_divide_count), whether vctrl rose and the error shrank (row loop_correction_sign),
   and the core's supply power over the last nine cycles (loop.power_mw, the row power).

Both runs start from initial conditions (uic) with the supplies on and in the initial
conditions, since the PFD's dynamic nodes leave no operating point at -40 °C. The largest time
step is 3 ps in both; in a settling run made by hand at 12 ps the run stopped at fast with
"timestep too small" at the reference input. ``SLIQ_LOOP_FORM=full`` (``make lock-full``) runs the earlier single transistor
run of the whole settling instead.

The single transistor run (the bench before the two-run form) locked at all three corners in the
whole signoff run of 2026-12-21 (schematic, channel 12, 650 ns runs):

=========  ======  ========  =====================  ==========  ======  =======
Corner     Band    vctrl     Within 40 ps for good  Final       Held    Core
           preset  preset    after the step         error       cycles  power
=========  ======  ========  =====================  ==========  ======  =======
typical    4       0.345 V   64 ns                  -2.4 ps     89      1.99 mW
slow       0       0.288 V   72 ns                  -7.6 ps     111     1.32 mW
fast       13      0.386 V   177 ns                 0.0 ps      76      3.09 mW
=========  ======  ========  =====================  ==========  ======  =======

At fast the loop gain is highest (Icp 26 µA with rscale 0.8, relative gain 1.02 /V) and the phase
error overshoots to about -110 ps before it settles, which is why it takes longest there. The
final errors are the static offsets of the pump at the lock point, with no mismatch. The ring at
the lock point draws 1.46 mW at typical (ring bench), the tap buffers 0.11 mW, the doubler,
out_buffer and their loads 0.20 mW (doubler bench), and the divider 14 µW (divider bench).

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

The loop bench in the ``.ci/run`` of 2026-12-22 on a clean clone, held to two cores by taskset (schematic,
channel 12; the settling run's ring and divider are behavioural, fitted at the corner):

=========  ====  ======  =========  ======  ==========  ======  ==========  ======  ======
Corner     Band  Preset  Ring gain  Held    Within      Final   Transistor  vctrl   Core
                 vctrl   at preset  cycles  40 ps for   error   run: error  change  power
                 (V)     (/V)               good (ns)   (ps)    after 10    (mV)    (mW)
                                                                (ps)
=========  ====  ======  =========  ======  ==========  ======  ==========  ======  ======
typical    4     0.346   1.00       64      208         -4.0    37.4        +2.9    1.99
slow       0     0.288   0.87       54      248         -9.4    81.4        +4.5    1.32
fast       12    0.349   1.11       81      160         -2.7    5.5         +1.9    2.99
=========  ====  ======  =========  ======  ==========  ======  ==========  ======  ======

Each transistor run starts with the feedback 100 ps late. In every one of them each of the 11
feedback cycles held 12 ring cycles. The settling run undershoots to about -80 ps at typical, where the single
transistor run of 2026-12-21 undershot to about -25 ps; that run started 3.5 mV below its lock
point (its preset came from a coarser lock-point estimate), the settling run at the fitted lock
point, so the two are not the same case. model_agreement, once the model lands, compares like with
like.

CPU cost
--------

CPU seconds of each bench in the ``.ci/run`` of 2026-12-22 above (two cores shared by all benches;
the ring bench runs two ngspice processes side by side, the others one):

=========  =====  ===================================  =======  =======
Corner     ring   loop (fit + settling + transistor)   divider  doubler
=========  =====  ===================================  =======  =======
typical    468    726 (35 + 404 + 286)                 92       19
slow       621    698 (28 + 404 + 267)                 105      18
fast       345    701 (28 + 383 + 290)                 94       18
=========  =====  ===================================  =======  =======

The spec check took 2101 s and the whole ``.ci/run`` 35 minutes of wall time, against the
specification's aim of 30 minutes. The ring bench now takes a largest step of 5 ps (in runs made by hand, the
ring frequency read 0.1% below the 1 ps figure on band 4 at typical, for 30% of the CPU time), three
vctrl levels (0.3, 0.5 and 0.7 vdd) and six counted periods a level; its relative gain figure is
now the slope over the whole window (kvco_span_rel_per_v), and the loop bench gives the gain at the
lock point. Both loop runs keep a 3 ps largest step: in a settling run made by hand at 6 ps the
held cycles at typical fell from 64 to 45, since the 100 ppm test asks for the feedback period
within 0.4 ps.

Before the two-run form, in the whole signoff run of 2026-12-21 with 8 cores, the ring bench
(1 ps steps, five levels, ten periods) cost 2094, 2497 and 1236 CPU seconds and the single
transistor loop run (70 ns pre-run, 650 ns run, 3 ps largest step) 1558, 1447 and 1547 at typical,
slow and fast. On the two cores of CI that run passed the loop bench's 60-minute time-out.
The 50 ns trial (``make trial``) at typical cost 110 CPU seconds with 18 ns of pre-run, on the
blocks before the quadrature dummies were added.

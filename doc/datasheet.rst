SLIQ datasheet
==============

SLIQ is a quadrature clock generator for the LPDDR PHY of an application processor, on the ASAP7
FinFET kit at 0.7 V. A charge-pump loop locks a four-stage differential ring of skewed P-latch
cells to N times a 250 MHz reference (N = 10 to 13), so the ring runs at 2.5 to 3.25 GHz and gives
four quadrature phases for strobe placement. Three NAND2 gates form the XNOR of the 0° and 90°
phases and double the ring clock into the 5.0 to 6.5 GHz write clock for the serializers. After
lock a calibration of five trim loops sets the phases' spacings, ph180's duty and the write
clock's duty through one comparator. The logic that starts the loop, watches lock and runs the
calibration has an APB register block.

SLIQ is a pre-layout design. Nothing analog is drawn, so no analog figure here comes from an
extracted layout. Every analog figure is from the schematic (ngspice with the kit's BSIM-CMG
models, estimated junction areas and wire loads), from the loop model whose parameters the model
bench measures on the schematic, or, for the jitter, an estimate built from schematic runs. Each
table says which and names its run. The only layout is the logic's, routed by the kit's stock
OpenROAD flow.

::

    ref 250 MHz ─┬─► pfd ─► charge_pump ─► loop_filter ─vctrl─► ring_vco ─8 taps─► tap_buffer x8 ──┬─► ph0 ph90 ph180 ph270
                 │    ▲     (replica_amp)                       band qa qb         t180 t270 u180  │
                 │    └──── fb ◄── divider /10 to /13 ◄── ph0 ◄────────────────────────────────────┤
                 │          │                                                                      ├─► doubler ─► out_buffer (k) ─┬─► wck wckb
                 │          │     dout ◄── duty_detector ◄── pa pb ◄── quad_sensor ◄───────────────┘                              │
                 │          │       │            ▲                                                                                │
                 │          │       │            └── wck wckb ◄───────────────────────────────────────────────────────────────────┘
                 ▼          ▼       ▼
    APB ◄──► sliq_logic (sequencer, band search, lock detector, trim loops, registers)
                 │
                 └─► en preset pump_en band ndiv qa qb t180 t270 u180 k qs_en qs_mode qs_swap det_sel chop dclk ─► sliq_core

    bias_gen ─► ibias to the pump, vmid to the preset

Pins and ports
--------------

The analog core is the subcircuit ``sliq_core``. Every control pin is driven by the logic port of
the same function (SLIQ logic, Ports), and the calibration words arrive in offset binary with code
0 at the middle of the word.

=========================  ======  =====  ===================================================  ===============
Core pin                   Dir     Width  Function                                             Logic port
=========================  ======  =====  ===================================================  ===============
ref                        in      1      reference, 250 MHz                                   clk (same net)
en                         in      1      bias, ring, divider and detector on                  en
pump_en                    in      1      charge pump on                                       pump_en
preset                     in      1      vctrl and the filter's integral node held at vmid    preset
b0 to b3                   in      4      band code, a higher code lowers the frequency        band
n0 to n2                   in      3      divider code, N − 8                                  ndiv
qa0 to qa4, qb0 to qb4     in      5, 5   ring trim words, 15 + c and 15 − c                   qa, qb
t180_0 to t180_5           in      6      ph180 delay trim                                     t180
t270_0 to t270_5           in      6      ph270 delay trim                                     t270
u180_0 to u180_5           in      6      ph180 duty trim                                      u180
k_0 to k_4                 in      5      write-clock duty trim                                k
qs_en                      in      1      quadrature sensor on                                 qs_en
qs_m0, qs_m1               in      2      sensor mode 0 to 3                                   qs_mode
qs_swap                    in      1      sensor inputs exchanged                              qs_swap
det_sel                    in      1      comparator reads pa, pb (1) or wck, wckb (0)         det_sel
chop                       in      1      comparator inputs exchanged                          chop
dclk                       in      1      comparator clock, fref/16 while trimming             dclk
fb                         out     1      feedback clock from the divider, also into the PFD   fb
dout                       out     1      comparator's latched decision, asynchronous          dout
ph0, ph90, ph180, ph270    out     4      quadrature phases, 2.5 to 3.25 GHz
wck, wckb                  out     2      write clock and its complement, 5.0 to 6.5 GHz
vdd, vss                   supply         0.7 V and ground
=========================  ======  =====  ===================================================  ===============

The benches load each quadrature phase with a 4+4-fin inverter and 5 fF of route, and wck and
wckb each with the serializer clock root, an 8+8-fin inverter and 10 fF. The logic has these
ports besides the ones above:

=====================  =========  =====  ==================================================
Logic port             Dir        Width  Function
=====================  =========  =====  ==================================================
clk                    in         1      reference, 250 MHz, rising edge active
rst_n                  in         1      asynchronous reset, active low
psel, penable, pwrite  in         1      APB
paddr                  in         8      APB byte address
pwdata                 in         32     APB write data
prdata                 out        32     APB read data
pready                 out        1      always 1
pslverr                out        1      unmapped address or refused write
locked                 out        1      STATUS.LOCKED
=====================  =========  =====  ==================================================

Operating conditions
--------------------

==================================  ===================================================================
Condition                           Range
==================================  ===================================================================
Supply                              0.7 V within 5% (0.665 to 0.735 V)
Temperature                         −40 to 125 °C
Reference                           250 MHz, driven in the benches through 200 Ω with 20 ps edges
Resistors and capacitors            ideal, with a 20% spread (rscale, cscale)
Wire load                           0.15 fF a local net in the specification, doubled to 0.30 fF in
                                    every figure here, with two or three loads on the nets that run
                                    between blocks
Mismatch                            threshold offset of 15 mV σ for one fin, over √nfin
Control window                      vctrl from 0.30 to 0.70 of vdd
==================================  ===================================================================

The three corners pair the process with the supply, the temperature and the passives:

=========  =======  ===========  ===========  ===============
Corner     Process  Supply (V)   Temperature  rscale, cscale
=========  =======  ===========  ===========  ===============
typical    tt       0.700        25 °C        1.0
slow       ss       0.665        125 °C       1.2
fast       ff       0.735        −40 °C       0.8
=========  =======  ===========  ===========  ===============

Four further crossings of these ranges (slow and cold, fast and hot at the low supply, and the
passives against the process) were run once outside CI with each block's shortest bench, before
the calibration's five loops were added. At slow and cold and at fast and hot the doubler and
ring, trim and loop benches were rerun on 2026-12-24 with the band banks started where they
settle there. Rows of the calibration's trims are missed there (tap_delay_monotonic at slow and
cold, tap_delay_step at fast and hot, and the trim bench stops on four seeds at slow and cold), as
Crossings of the ranges records.

The band search picks the band at the temperature and supply of the start, and one band tunes
over only part of the ring's move across these ranges. A wide move of temperature or supply after
lock can therefore take the channel out of the held band's reach inside the control window, and
lock is lost; SLIQ register map, Loss of lock, gives what the logic and software do then. No run
here holds a band while temperature or supply moves, so no figure is given for the move a band
holds. The crossings show how far the ring moves in bands: in their runs of 2026-12-23
(schematic, Crossings of the ranges, Bench changes), slow's band for channel 13 (band 0 in the
Frequency plan below) needed vctrl outside the window at slow and cold, where only the temperature
differs (−40 against 125 °C), and the search took band 1 there; at fast and hot at the low supply,
channel 10 took band 9 where the Frequency plan gives band 15 at fast.

Frequency plan
--------------

The channel sets the divider, and the band search picks one of 16 bands at vmid before the pump
comes on. The bands below are the ones the model's band search kept in the model bench of the
whole ``.ci/run`` on a clean clone of b103940 (2026-12-24, model on schematic parameters).

=========  ==========  ===========  =================================
Channel N  Ring clock  Write clock  Band at typical, slow, fast
           (GHz)       (GHz)
=========  ==========  ===========  =================================
10         2.50        5.00         7, 2, 15
11         2.75        5.50         5, 1, 14
12         3.00        6.00         4, 1, 12
13         3.25        6.50         3, 0, 10
=========  ==========  ===========  =================================

In that run the ring at vmid spanned 4.59 to 1.56 GHz from band 0 to band 15 at typical, 3.34 to
0.93 GHz at slow and 6.15 to 2.63 GHz at fast. Each band moves by about a quarter of its
frequency over the control window. The rows ring_low, ring_high and band_overlap below give the
ends of the range and the overlap of adjacent bands at every corner.

Rows at every corner
--------------------

The tables below hold every row that signoff judges, from the whole ``.ci/run`` on a clean clone
of b103940 on 2026-12-24 (``signoff run signoff/sliq.toml``, eight cores, nothing else running),
which ended SIGNOFF OPEN. setup_slack, hold_slack and route_violations are timed on the routed
logic with the stock flow's own extraction (SLIQ logic layout, Results). Every net carried the doubled wire load. The pump and trim rows are the
worst of 16 mismatch seeds. static_phase_error is an offset with no trim, and duty_cycle and
quadrature are after the calibration. The loop bench ran channel 12 at typical, 13 at slow and 10
at fast, the channel that puts vctrl nearest an end of the window.

The first table holds the rows of the specification's locked limits.

.. include:: datasheet_tables.rst
   :start-after: .. datasheet-specification
   :end-before: .. datasheet-project

The second holds the project's own rows.

.. include:: datasheet_tables.rst
   :start-after: .. datasheet-project
   :end-before: .. datasheet-calibration

One row is missed and stands open in the pending list:

- **trim_saturated is missed at every corner.** On 7, 12 and 2 of the 16 seeds at typical, slow
  and fast a loop ran into an end of its word in one order (4, 12 and 1 in the run of c0be564,
  before the benches started the band banks where they settle). The quadrature sensor's offsets
  after its exchange, common to both orders, take one order of a delay loop past the end of its
  trim. Three recorded attempts at sizing the sensor's paths after the exchange did not end it
  (Trim saturation, attempts 1 to 3). Where an order saturates, the kept midpoint misses the
  null, yet quadrature and duty_cycle still hold in this run.

At typical the whole core's ring still runs 0.025% above N times 250 MHz at the loop bench's
refitted preset vctrl, a cause not yet found (SLIQ design notes, Loop bench).

Tuning, lock and phase noise
----------------------------

.. image:: plots/tuning_typical.png

Tuning curves of the 16 bands at typical over the control window (ring bench of the whole
``.ci/run`` on a clean clone of b6682ea, 2026-12-23, schematic, doubled wire loads). That run came
before the tap buffers' trims and the quadrature sensor were added. The CI run above reads the
same ends at typical within 0.5% (1.37 GHz for band 15 at the bottom of the window, 5.08 GHz for band 0 at the
top).

.. image:: plots/lock_full_typical.png

Lock transient at typical with every block on transistors, from a preset vctrl and a 500 ps phase
step (``make lock-full``, 2026-12-23, schematic, doubled wire loads). The same command gave at
each corner (the slow and fast transients are in ``plots/lock_full_slow.png`` and
``plots/lock_full_fast.png``):

=========  =======  ====  ==============  ===========  ======  ============  =====  =========
Corner     Channel  Band  Within 40 ps    Final error  Held    Core power    Model  CPU (s)
                          for good (ns)   (ps)         cycles  (mW)          diff.
=========  =======  ====  ==============  ===========  ======  ============  =====  =========
typical    12       4     188             −4.4         68      3.10          1.9%   6596
slow       13       0     232             −10.8        60      2.32          2.5%   6493
fast       10       15    152             −2.9         82      4.17          4.2%   6842
=========  =======  ====  ==============  ===========  ======  ============  =====  =========

The settle time is counted from the step. The model difference compares the loop model, on the
model bench's parameter files of the same day, with each run (SLIQ design notes, Model against
the transistor runs). From cold start, band search included, the model locks every channel in
1.76 to 2.17 µs at every corner (model bench in the CI run above), most of it the logic's own
counts (2.17 µs on fast channel 12, whose search needs its final trial). A start that times out and retries on the alternate band takes longer, up to 5.93 µs by
the logic's counts (SLIQ register map, Wait for lock), and no model start needed one.

.. image:: plots/phase_noise_typical.png

Phase noise at wck by source at typical, channel 13 (jitter bench of the whole ``.ci/run`` on a
clean clone of 607e228, 2026-12-23, schematic, doubled wire loads). This is an estimate, not a
noise simulation. ngspice has no periodic noise analysis and its devices make no noise in a
transient, so the jitter bench combines the ring's impulse sensitivity, measured with charge kicks
in a transient, with device noise from ``.noise`` at frozen instants of the cycle, and feeds the
sources through the loop model. The device noise rests on BSIM-CMG's default noise parameters,
because the kit's model cards have no noise section. The CI run above, whose bench reads the
ISF from 30 kicks with the band banks started, printed these terms:

============================================  ==============
Source at wck, 10 kHz to 125 MHz              Jitter (ps rms)
============================================  ==============
ring, thermal and flicker                     0.684
charge pump and its bias                      0.231
loop filter resistor                          0.923
divider and ph0 tap buffer                    0.064
doubler, out_buffer, ph90 and ph270 buffers   0.030
total                                         1.175
============================================  ==============

In the CI run the free-running ring's phase noise was −94.7 dBc/Hz at 1 MHz from 3.25 GHz, −95.8
dBc/Hz of it thermal (−94.9 and −96.0 in the run of the plot, on 20 kicks). That part gives a
figure of merit of 164.5 dB against 165.2 dB for an ideal ring, so close
to the bound that the ring term may be too small. A time-domain check with seeded noise in the
ring (``make jitter-td``, 2026-12-23, on 20 kicks) agreed with the estimate's cycle-to-cycle walk to within its
12% error, so if the term is too small the cause is the default device noise (Jitter, Results).

Power
-----

Power by supply at channel 13 with the picked codes and the sensor off, mean of the 16 seeds
(trim bench of the CI run above, schematic). The PFD, pump, filter and bias are not in this bench
and have no figure of their own. The whole core's power, with them, comes from the loop bench's
transistor run on its own channel.

=================================================  =========  =========  =========
Block                                              Typical    Slow       Fast
                                                   (mW)       (mW)       (mW)
=================================================  =========  =========  =========
ring                                               1.43       0.89       2.41
eight tap buffers                                  1.29       1.06       1.69
doubler, out_buffer and divider                    0.25       0.22       0.30
dummy doubler, dummy divider cells, outside loads  0.07       0.07       0.08
duty detector between decisions                    0.001      0.002      0.001
quadrature sensor, while the calibration runs      0.11       0.09       0.12
whole core in lock, loop bench                     3.10       2.33       4.18
=================================================  =========  =========  =========

The loop bench's whole core runs channel 12 at typical, 13 at slow and 10 at fast. The
specification sets power at typical only, where the row's limit is 16 mW. The logic's power
has not been estimated.

Calibration
-----------

The five loops run in order after lock. Each steps its word one code a comparator decision until
the decision reverses, first straight and then with its input exchanged, and keeps the code midway
between the two reversals (SLIQ design notes, Calibration). The trim bench runs the chain (ring,
tap buffers, sensor, doubler, out_buffer and detector) on transistors at channel 13 for each seed,
at every code 0 and at the codes that the loops pick when replayed on that seed's figures.

.. include:: datasheet_tables.rst
   :start-after: .. datasheet-calibration
   :end-before: .. datasheet-area

Each loop's row is the quantity that it nulls. The phase outputs' own duties are not trimmed,
except ph180's against ph0's, and the write clock's single cycles are read only at the picked
codes. The worst single cycle at slow, 48.24%, is 0.24% inside the duty_cycle limit.
The comparator's offset, largest over the seeds at −4.98, −5.18 and −4.98 mV, is cancelled by the
two orders and is not trimmed.

The 64-seed sweep (``make trim-sweep`` at each corner on a clone of 1888212, 2026-12-23,
schematic, doubled wire loads, Long sweeps) recorded only the figures after the calibration. The
worst seed is in parentheses.

===================================================  ===========  ===========  ===========
Figure after the calibration, 64 seeds               Typical      Slow         Fast
===================================================  ===========  ===========  ===========
worst spacing off 90° (°)                            1.46 (35)    2.75 (40)    1.25 (12)
seeds over 2°                                        0            6            0
worst single write-clock cycle (%)                   51.60 (35)   52.32 (35)   51.04 (12)
seeds with a loop at an end of its word              24           45           9
of which delay180, delay270, duty180, wck            18, 5, 0, 6  28, 15, 5,   5, 3, 0, 2
                                                                  13
longest calibration (µs)                             16.1         19.2         14.3
===================================================  ===========  ===========  ===========

**duty_cycle is missed on seed 35 at slow in the sweep** (52.32% against 52%), where the write
clock's own loop ran into the end of k. It stands open in the pending list. The static phase error,
an offset that no loop trims, was 17.5, 27.7 and 15.9 ps at worst over the same 64 seeds and five
vctrl levels (``make pump-sweep``, 2026-12-23, schematic).

Calibration time
~~~~~~~~~~~~~~~~

The calibration runs in reference cycles, so its time is the same at every corner wherever the
nulls are the same. At slow and fast the worst channel's band search takes one trial more, which
adds 0.13 µs to the time from ENABLE.

================================  ===================  ==========================================================
Figure                            Time (µs)            Source (run)
================================  ===================  ==========================================================
ENABLE to TRIM_DONE, nulls at 0   3.64, 3.77, 3.77     model, model bench of the CI run above, worst channel at
                                                       typical, slow and fast
ENABLE to TRIM_DONE, longest      14.39, 14.52, 14.52  the same, with the comparator's offset at 9 mV and each null
                                                       a code inside its word's range
loops alone, 16 seeds             15.74, 16.38, 14.46  longest seed at typical, slow and fast, the loops replayed on
                                                       each seed's schematic figures (trim bench of the CI run above)
loops alone, bounds               1.28 to 24.7         every null at its start code, and every order run to the far
                                                       end (the logic's counts, SLIQ logic, Trim loops)
================================  ===================  ==========================================================

The trim bench's seeds take longer than the model bench's longest part, because an order that
saturates runs to the end of its word.

Registers
---------

Software reaches SLIQ through eleven 32-bit APB registers at byte addresses 0x00 to 0x28, on the
reference clock. It picks the channel, sets ENABLE and waits for LOCKED and then TRIM_DONE, and the
logic runs the start and the calibration by itself. The SLIQ register map gives every field, the
bring-up sequence and the errors.

=======  ==============  ========================================================
Address  Register        Contents
=======  ==============  ========================================================
0x00     CTRL            ENABLE, AUTO_RELOCK, TRIM_BYPASS, BAND_OVR, TRIM_OVR
0x04     CHANNEL         N, 10 to 13
0x08     STATUS          LOCKED, LOSS_OF_LOCK, BAND_FAIL, TRIM_SAT, TRIM_DONE,
                         STATE, SATURATED
0x0C     BAND            band in use
0x10     TRIM            ring trim code c and its words qa and qb
0x14     COUNT           fb edges of the last band trial or lock window
0x18     OVERRIDE        band and ring code for the overrides
0x1C     ID              0x534C4951 ("SLIQ")
0x20     CODES           t180, t270, u180 and k
0x24     OVERRIDE_CODES  t180, t270, u180 and k for TRIM_OVR
0x28     RERUN           reruns one loop from its present code
=======  ==============  ========================================================

Area
----

The logic, placed and routed by the kit's stock OpenROAD flow, takes 278.06 µm² of cells, 2434
cells with 182 tap and 252 tie cells among them, in a core of 606 µm² at 40% utilization (flow
bench of 2026-12-23, SLIQ logic layout, Results).

The analog core is not drawn, so its area is estimated from its devices in ``spice/``, walked
down from ``sliq_core`` with the dummies included:

- A transistor takes its fins times the 27 nm fin pitch times a gate pitch of 54 nm plus its
  drawn length past 20 nm, times 3 for diffusion breaks, wells, guard rings and local routing.
  The pitches are the kit's (the cells' netlists give 27 nm of width a fin and gates 54 nm
  apart). By the same measure, with their sizes from the platform's LEF, the kit's INVx2 takes
  3.3 times its fins, NAND2x2 2.8 times and DFFHQNx1 5.0 times.
- R and C are ideal in this design and the kit has no capacitor or resistor device, so they are
  costed at assumed densities of 2 fF/µm² (a metal finger capacitor) and 10 kΩ/µm².
- Wire loads stand for wires and are left out.

.. include:: datasheet_tables.rst
   :start-after: .. datasheet-area
   :end-before: .. datasheet-end

The doubler row holds the dummy doubler on ph180 and ph270 as well, and div23_tspc the three
dummy cells on ph90, ph180 and ph270 beside the divider's first cell. The capacitors are 99% of
the estimate and the loop filter's 18 pF C1 alone is 9000 µm², so the analog area scales almost
as one over the capacitor density. At 4 fF/µm² it would be about half. The estimate has no
placement, no routing between blocks and no supply decoupling. With the logic's core, SLIQ comes
to about 12100 µm² (0.012 mm²).

SLIQ logic
==========

The logic starts the loop, keeps it locked and runs the calibration's five trim loops. It runs on
the 250 MHz reference (``clk``), with the APB port on the same clock, and only a 7-bit Gray
counter runs on ``fb``. The SystemVerilog is in ``rtl/``, one module a file. The top
``sliq_logic`` holds the sequencer (``sliq_sequencer``), the band search (``sliq_band_search``),
the fb counter (``sliq_fb_counter``), the lock detector (``sliq_lock_detect``), the trim loops
(``sliq_trim``) and the APB registers (``sliq_apb_regs``). Every flop has an asynchronous
active-low reset. ``sliq/logic.py`` is the register-level model of the same logic, one ``step()``
a rising edge of ``clk``, and the RTL must match it cycle for cycle on every output and register.
The model's trim part is ``trim.Calibrator`` in ``sliq/trim.py``, the same five-loop stepper that
the trim bench replays through ``calibrate()``, with the same timing.

Operation
---------

After reset the logic sits in OFF with everything powered down. Writing CTRL.ENABLE starts the
sequence below. Times are in reference cycles of 4 ns.

#. PRESET. ``en`` powers the bias, ring, divider and detector, and ``preset`` holds vctrl at vmid
   with the pump off for 100 cycles.
#. SEARCH. ``preset`` stays high while the band search picks the band whose ring is nearest the
   target at vmid.
#. ACQUIRE. ``preset`` drops, the pump comes on one cycle later and the PFD pulls the loop in.
   The lock detector starts from scratch here and asserts LOCKED after four exact windows.
#. TRIM. The five trim loops run one after another with the loop locked, each leaving its word
   midway between its two orders.
#. LOCKED. TRIM_DONE is set and the lock detector watches for drift.

``pump_en`` is low in every cycle in which ``preset`` is high or ``band`` or ``ndiv`` differs from
the cycle before. Both only change in states where the pump is off, and the pump comes on one cycle
after ACQUIRE is entered.

Band search
~~~~~~~~~~~

We search from the top bit down. Each trial sets ``band`` to the code found so far with the trial
bit added, waits 5 cycles and counts fb edges over a window of 32 cycles for bits 3 and 2 or 64
cycles for bits 1 and 0. A count above the window length means the ring is still too fast at
vmid, so the bit is kept and the band gets more capacitance.

The binary search alone leaves c, the slowest band that is still fast, which can put vctrl outside
the window. We therefore keep whichever band of the pair c and c+1 has the 64-cycle count nearer
64, c on a tie, and keep the other as the alternate for a retry. A 32-cycle count moves in steps
of 3% and is never used for this. The bit 1 and bit 0 trials have already counted both bands of
the pair over 64 cycles when c ends in binary 01 or 10, and the choice is made at the end of the
bit 0 trial. Otherwise a final 64-cycle trial counts the band that has no such count yet:

==========  ===========================  ===========================  ==========
c ends in   64-cycle count of c          64-cycle count of c+1        Search
==========  ===========================  ===========================  ==========
00          final trial (band 0 itself)  bit 0 trial                  281 cycles
01          bit 0 trial                  bit 1 trial                  212 cycles
10          bit 1 trial                  bit 0 trial                  212 cycles
11          bit 0 trial                  final trial                  281 cycles
==========  ===========================  ===========================  ==========

When the search ends on band 15 there is no band c+1, so band 15 is kept with 14 as the alternate
after 212 cycles.

Two examples on channel 12. Band 8 counts 29 of 32 (slow, bit dropped), band 4 counts 35 (fast,
kept), band 6 counts 65 of 64 (kept) and band 7 counts 62 (dropped), so c is 6. Both bands of the
pair have 64-cycle counts, and band 6, 1 from 64 against band 7's 2, is kept with 7 as the
alternate. The second is the logic bench's ``band_step_5``, where band 4 runs 5% fast at vmid and
band 5 3% slow (register-level model on the bench's plant at typical). Band 8 counts 25 of 32, band
4 counts 33, and bands 6 and 5 count 58 and 62 of 64, so c is 4 and the final trial counts band 4,
at 68. Band 5 is nearer, and the search keeps it. Doubled, the 32-cycle count of band 4 would have
tied with band 5's 62 and kept band 4.

A trial lasts 5 + 32 or 5 + 64 cycles. Because of the two samples on the way into the ``clk``
domain (see below), the edges a trial counts start 3.5 cycles (14 ns) after the band changes.

Lock detection
~~~~~~~~~~~~~~

The Gray counter on ``fb`` is sampled on the falling edge of ``clk``, half a period from the
rising edges where ``fb`` sits in lock, and sampled again on the rising edge. The count of a cycle
is the difference of two successive rising-edge samples. An ``fb`` rising edge therefore reaches
the count one or two cycles late:

==========================================================  ======================
``fb`` rising edge at t after rising edge k − 1 of ``clk``  Counted at rising edge
==========================================================  ======================
0 ≤ t < T/2                                                 k + 1
T/2 ≤ t < T                                                 k + 2
==========================================================  ======================

An edge exactly at T/2 races the falling-edge sample, so testbenches keep ``fb`` edges off it. In
lock every cycle counts exactly one edge, even with ``fb`` 50 ps either side of the reference edge.

Four back-to-back windows of 32 cycles, each with a count of exactly 32, assert LOCKED. From the
next cycle on every cycle must count exactly one edge. In lock ``fb`` sits within picoseconds of
the reference edge, half a period from the sample, so a cycle that counts none or two means that
``fb`` has drifted a whole cycle against the reference. That clears LOCKED, sets LOSS_OF_LOCK and
starts the four windows again. A slip is seen once ``fb`` has moved half a period, so a ring pinned
1.8% slow drops lock 28 cycles after the pin when ``fb`` sat 50 ps late, and one pinned 1.8% fast in
29 cycles. At 0.5% it takes 98 and 104 cycles and at 3% 17 and 18 (register-level model,
``test_loss_of_lock_on_a_one_cycle_drift`` in ``tests/test_logic.py``). The windows keep running
while lock holds, so COUNT reads 32 every 32 cycles in a healthy loop.

Trim loops
~~~~~~~~~~

The five loops run in the order of the architecture, each on its own word and through the same
comparator. A loop steps its word one code a decision until a decision reverses the last step,
then does the same in the exchanged order, starting where the first order stopped, and keeps
(s0 + s1 + 2) >> 2, with s0 and s1 twice the codes the two orders settled on. This is their
midpoint rounded half up, and it cancels what lies after the exchange (the comparator's offset,
and for the sensor's loops the sensor's own mismatch). An order that asks past an end of its word
stops there and sets the loop's saturated flag. Loops are numbered from 0, as in RERUN and
STATUS.SATURATED.

====  ========  ====  ========  ====================  ====================  ===============
Loop  Name      Word  Codes     Sensor mode, order 1  det_sel, chop         Step after high
====  ========  ====  ========  ====================  ====================  ===============
0     delay180  t180  −32..31   0, qs_swap 1          1, 0                  −1
1     ring      c     −15..15   1, qs_swap 1          1, 0                  +1
2     delay270  t270  −32..31   2, qs_swap 1          1, 0                  −1
3     duty180   u180  −32..31   3, qs_swap 1          1, 0                  +1
4     wck       k     −16..15   sensor off            0, chop 1 in order 1  −1
====  ========  ====  ========  ====================  ====================  ===============

"Step after high" is the code step after a high decision in the straight order; the exchanged
order steps the other way. While a sensor loop runs, ``qs_en`` and ``det_sel`` are high,
``qs_mode`` is the loop's mode and ``qs_swap`` is the order. The write-clock loop turns the
sensor off and reads wck against wckb with ``chop`` as its order. Outside TRIM the sensor is off
and ``det_sel``, ``chop`` and ``dclk`` are low.

``dout`` comes from the comparator's latch, which is asynchronous to ``clk``, so it passes two
synchroniser flops before the trim uses it. A frame is 16 cycles and ``dclk`` is high for its
first 4. The comparator strobes as ``dclk`` rises after the edge that starts the frame (frame
cycle 0), ``dout`` is taken by the first flop at the next edge, and the decision moves the code
and the selector at the edge that ends frame cycle 2, three cycles (12 ns) after the strobe. The
next strobe comes 13 cycles (52 ns) later. A start or a rerun sets frame cycle 3 as a decision
does and keeps ``dclk`` low, so the first strobe of every loop and every order also comes 52 ns
after the change before it, where the averagers need 32 ns. The same holds at a restart after a
channel write or a relock, where every word jumps to 0 at the start while the averagers still
hold the old codes. Each loop starts at the edge of the previous loop's last decision, with no
idle frame.

Every decision therefore takes exactly 16 cycles, and a loop with n decisions takes 16n cycles
(64n ns). A full calibration of N decisions sets TRIM_DONE 16N cycles after the edge that entered
TRIM. Each order needs one decision a code it moves plus the reversing one. The counts below come
from ``trim.calibrate()`` on a linear detector (no lag, one unit a code), as the logic runs them:

==========================================  ==========================  ========================
Loop's input                                Decisions (6-bit, 5-bit)    Cycles (6-bit, 5-bit)
==========================================  ==========================  ========================
null at the start code, no offset           4, 4                        64, 64
null 10 codes from the start, no offset     13, 13                      208, 208
null past an end of the word                33 to 34, 17 to 18          528 to 544, 272 to 288
offset past both ends (longest)             96 to 97, 47 to 49          1536 to 1552, 752 to 784
==========================================  ==========================  ========================

A full calibration with every null at code 0 takes 20 decisions (320 cycles, 1.28 µs), and the
longest, with every order running to the far end, 386 decisions (6176 cycles, 24.7 µs). From the
ENABLE write to TRIM_DONE, the model bench gives up to 3.77 µs on the worst channel with every null
at 0, and 14.52 µs for the longest calibration of a part that still calibrates (the comparator's offset
at 9 mV and every null a code inside its range, ``doc/design.rst``, Model bench).

A full calibration, after lock and after every channel write or relock, starts every word at
code 0, so its result does not depend on the codes of a channel it has left. A rerun of one loop
(RERUN) starts that loop from its present code and holds the other four words. Its null has
usually moved little since the last calibration (with temperature or supply), so it settles in a
few decisions, and the word never swings through its range while the write clock is in use.

Cold start
~~~~~~~~~~

Counted from the rising edge that takes the CTRL write, for a loop that settles as soon as the
pump comes on:

================================  ==========  ==========
Step                              Cycles      Time
================================  ==========  ==========
CTRL write seen by the sequencer  1           0.004 µs
Preset                            100         0.40 µs
Band search                       212 or 281  0.85 or 1.12 µs
Acquisition                       0 to 372    0 to 1.49 µs
Lock detection                    128         0.51 µs
Total                             441 to 882  1.76 to 3.53 µs
================================  ==========  ==========

Acquisition and detection together must fit the 500-cycle (2 µs) timeout, which bounds the total
at 3.53 µs against the specification's 5 µs. A start that needs the retry takes at least 1041 or
1110 cycles (4.16 or 4.44 µs) by the length of the search, which leaves at least 0.56 µs for
acquisition on the alternate band. The calibration runs after LOCKED and is not part of the lock
time. It adds 1.28 to 24.7 µs before TRIM_DONE (see Trim loops).

Special cases
-------------

Retry and FAIL
  With no lock 500 cycles after ACQUIRE was entered, the logic goes back through PRESET with the
  alternate band and acquires again. A second timeout sets BAND_FAIL and stops in FAIL, with
  ``en`` and ``preset`` high, the pump off and the band held. FAIL is left only by clearing ENABLE
  or by a CHANNEL write.

Loss of lock
  The sequencer counts losses of lock from the last fresh start, which is ENABLE set in OFF or a
  CHANNEL write. The count has no time window, and it is kept through auto-relock restarts and
  their band searches, through LOST and through a timeout's retry, so that a band that reaches
  the channel only at the rail and slips every few microseconds cannot pass as locked.

  At the first loss, with AUTO_RELOCK set, the sequence restarts at PRESET and searches and trims
  again. Without it the logic waits in LOST with the pump on, and the detector qualifies again over
  four windows. LOCKED then returns and the state goes back to LOCKED with the trim codes kept, or to
  TRIM if the loss had interrupted the trim. A channel that the held band no longer reaches, as
  after a wide move of temperature or supply since the start, never qualifies, and the logic then
  stays in LOST until software writes CHANNEL or clears ENABLE.

  The second loss retries the search's alternate band whatever AUTO_RELOCK says. It goes through
  PRESET to ACQUIRE with the alternate, as a timeout does, with TRIM_DONE and TRIM_SAT cleared, and
  the trim runs again after lock. The third loss sets BAND_FAIL and stops in FAIL. Two runs have no
  neighbour left to retry, so their second loss sets BAND_FAIL at once: one with BAND_OVR, and one
  that already moved to the alternate after a timeout.

Band at the rail
  A band that is just short of the channel with vctrl at the rail still qualifies lock, because
  four windows of 32 cycles can count exactly while the ring loses a cycle only every few hundred.
  The loss count ends it. In the logic bench (RTL in Icarus on the loop model's plant at typical,
  ``signoff sim signoff/sliq.toml logic``, 2026-12-23), with band 0 scaled 0.1% short of channel 12
  at the rail, the search keeps band 0, LOCKED is high for 432 cycles in two spells, and the retry
  on band 1 times out into FAIL 1927 cycles after the ENABLE write. With AUTO_RELOCK the first loss
  searches again, and FAIL comes after 2221 cycles with LOCKED high for 121. At 0.3% short FAIL
  comes after 1672 and 2259 cycles.

Channel change
  A valid CHANNEL write in any state but OFF clears LOCKED, TRIM_DONE, TRIM_SAT and BAND_FAIL and
  restarts at PRESET, whatever AUTO_RELOCK says. The write lands at one edge and the restart, the
  new ``ndiv`` and the pump turning off come at the next. In OFF a write only updates ``ndiv``.

Overrides
  BAND_OVR skips the search. The OVERRIDE band is loaded during PRESET and the logic goes straight
  to ACQUIRE, and a timeout there goes to FAIL with no retry, since there is no alternate. TRIM_OVR
  loads all five codes at lock (c from OVERRIDE, where −16 is taken as −15, and the other four
  from OVERRIDE_CODES) and skips the trim loops, and TRIM_BYPASS skips them with every code 0.
  TRIM_OVR wins when both are set. TRIM_DONE stays low in both cases, and the sensor and ``dclk``
  stay off.

Rerun of one loop
  A RERUN write of a loop number 0 to 4 is taken only in LOCKED with TRIM_BYPASS and TRIM_OVR
  clear. The sequencer sees it one edge after the write lands, goes to TRIM, clears TRIM_DONE and
  that loop's saturated flag, runs the loop alone from its present code and returns to LOCKED with
  TRIM_DONE set. A RERUN write in any other state (a trim running, not locked, OFF), with an
  override set or of a number above 4 raises pslverr and changes nothing. A write that was taken
  but meets a loss of lock, a CHANNEL write or ENABLE cleared at the sequencer's edge is dropped,
  since the sequencer leaves LOCKED there. A loss of lock during a rerun is handled as in a full
  trim, and without AUTO_RELOCK the requalification then runs the full calibration, since
  TRIM_DONE is clear.

ENABLE cleared
  The logic goes to OFF at the next edge from any state, with LOCKED cleared, band and every code
  at 0 and the sensor, ``det_sel``, ``chop`` and ``dclk`` low. The other flags keep the last run's
  result until ENABLE is set again, and the start that follows counts losses of lock from zero.

Ports
-----

The calibration words leave the logic as the analog core takes them (``spice/sliq_core.sp``):
offset binary with code 0 at the word's middle (100000 for a 6-bit word, 10000 for ``k``), bit 0
of a port on the core's ``_0`` pin. The ring's code c goes out as the two 5-bit words qa and qb.

=====================  =========  =====  ===============================================  ======================
Port                   Direction  Width  Function                                         sliq_core pins
=====================  =========  =====  ===============================================  ======================
clk                    in         1      reference, 250 MHz, rising edge active           ref
rst_n                  in         1      asynchronous reset, active low
fb                     in         1      feedback clock from the divider                  fb
dout                   in         1      comparator's latched decision, asynchronous      dout
psel, penable, pwrite  in         1      APB
paddr                  in         8      APB byte address
pwdata                 in         32     APB write data
prdata                 out        32     APB read data, 0 outside reads
pready                 out        1      always 1
pslverr                out        1      unmapped address or refused write
en                     out        1      bias, ring, divider and detector on              en
pump_en                out        1      charge pump on                                   pump_en
preset                 out        1      vctrl held at vmid                               preset
band                   out        4      band code                                        b0 to b3
ndiv                   out        3      divider code, channel − 8                        n0 to n2
qa, qb                 out        5      ring trim words, 15 + c and 15 − c               qa0 to qa4, qb0 to qb4
t180                   out        6      ph180 delay trim, offset binary                  t180_0 to t180_5
t270                   out        6      ph270 delay trim, offset binary                  t270_0 to t270_5
u180                   out        6      ph180 duty trim, offset binary                   u180_0 to u180_5
k                      out        5      write-clock duty trim, offset binary             k_0 to k_4
qs_en                  out        1      quadrature sensor on                             qs_en
qs_mode                out        2      sensor mode 0 to 3                               qs_m0 (bit 0), qs_m1
qs_swap                out        1      sensor inputs exchanged                          qs_swap
det_sel                out        1      comparator reads pa, pb (1) or wck, wckb (0)     det_sel
chop                   out        1      comparator inputs exchanged                      chop
dclk                   out        1      comparator clock, fref/16 while trimming         dclk
locked                 out        1      STATUS.LOCKED
=====================  =========  =====  ===============================================  ======================

Every output but prdata, pready and pslverr comes straight from a flop, and every flop holds its
reset value while ``rst_n`` is low. At reset every word is at code 0 (qa and qb 15, t180, t270
and u180 32, k 16). The fb counter's flops are reset from an ``always_comb`` copy of ``rst_n``.
SystemVerilog evaluates an ``always_comb`` once at time zero, after the flops' processes have
started, so the counter and its samples are reset with no edge at all, also when ``rst_n`` is low
from time zero and ``fb`` is still (as it is while ``en`` is low). The other flops then take their
reset at the first edge of ``clk``.

Registers
---------

Registers are 32 bits at byte addresses, and unused bits read 0. A write takes effect at the
rising edge of its access phase, and prdata and pslverr are valid during that phase. An unmapped
address (including one that is not a multiple of 4, or one above 0x28) raises pslverr, reads 0
and writes nothing. A CHANNEL write of any word but 10 to 13 raises pslverr and is ignored, and so
is a RERUN write that is refused (see Rerun of one loop). Writes to read-only registers are
ignored without an error. Codes are two's complement.

Every field, with its bits, reset value and access, is listed in the SLIQ register map, which
also gives the sequence that software follows.

LOSS_OF_LOCK is sticky and is cleared by writing 1 to it. A loss in the same cycle as the clear
wins. COUNT holds the raw count, so a 32-cycle trial reads about 32 near the target. The codes
read back the words on the ports, which move while a trim runs. For example, after a calibration
that left t180 at 7, t270 at −11, u180 at 5 and k at −3, CODES reads 0x1D05_3507.

========  =======  ===============================================
STATE     Name     Outputs
========  =======  ===============================================
0         OFF      en 0, pump off, band 0, every code 0
1         PRESET   en 1, preset 1, pump off
2         SEARCH   en 1, preset 1, pump off, band stepping
3         ACQUIRE  en 1, preset 0, pump on from the second cycle
4         TRIM     pump on, dclk running, sensor on in loops 0 to 3
5         LOCKED   pump on
6         LOST     pump on, lock detector qualifying
7         FAIL     en 1, preset 1, pump off, band held
========  =======  ===============================================

Timing figures
--------------

==================================  ============================
Figure                              Value
==================================  ============================
Preset                              100 cycles (400 ns)
Wait after each band change         5 cycles (20 ns)
Band trial windows                  32 cycles (bits 3, 2), 64 cycles (bits 1, 0, final)
Lock windows                        4 of 32 cycles, count exactly 32
Loss of lock                        drift of 1 fb edge from lock
Losses of lock                      the second retries the alternate band, the third sets BAND_FAIL
Acquisition timeout                 500 cycles (2 µs), one retry
Trim frame                          16 cycles, dclk high for 4
dout synchroniser                   2 flops, decision acted on 3 cycles after the strobe
Wait before every strobe            13 cycles (52 ns) after a code or selector change
==================================  ============================

Checks
------

``tests/test_logic.py`` runs the model against a stand-in plant that gives fb edges from a fixed
ratio for each band and a lag-free linear comparator for each loop, and checks exact bands and
exact cycles: the search on and between bands and at both ends, with the final trial for each
ending of c, the retry and FAIL, lock after four windows, loss on a one-cycle drift at 0.5%, 1.8%
and 3% either way, the loss count (the retry on the second loss and FAIL on the third, with and
without AUTO_RELOCK, started again by a CHANNEL write or ENABLE, and the second loss with BAND_OVR
or after a timeout's retry), a ring 0.1% and 0.3% short whatever the band, fb 50 ps either side of
the reference edge, channel changes, the five loops against ``sliq.trim.calibrate()`` decision by
decision and cycle by cycle, the 52 ns wait before every strobe, each loop's saturation, reruns and
their refusals, the overrides, and every register. ``tests/test_plant.py`` checks the plant's
comparator: the averagers' two sections, each loop's sense, the offsets that cancel and the one
that does not, and a strobe on the edge of a code change reading the old code.

The RTL synthesises in Yosys (``read_slang``, ``synth``) with no latch and passes
``verilator --lint-only -Wall``. The cycle-for-cycle comparison of the RTL with the model is the
logic bench's job (``verif/``), and its cases are listed in ``doc/design.rst``.

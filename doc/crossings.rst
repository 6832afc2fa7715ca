Crossings of the ranges
=======================

The three sign-off corners pair the slow process with the low supply and heat (slow) and the fast
process with the high supply and cold (fast). The specification's ranges (0.7 V within 5%, -40 to
125 °C, passives within 20%) also allow pairings that none of those corners covers, so the shortest
bench of every block was run once at four of them, outside CI:

=================  =======  ======  ===========  ===============  =======================================
Crossing           Process  Supply  Temperature  rscale, cscale   Why
=================  =======  ======  ===========  ===============  =======================================
slow_cold          ss       0.665   -40 °C       1.2              slow devices and cold
fast_hot_low       ff       0.665   125 °C       0.8              fast devices, hot, at the low supply
slow_passive_low   ss       0.665   125 °C       0.8              slow devices against low passives
fast_passive_high  ff       0.735   -40 °C       1.2              fast devices against high passives
=================  =======  ======  ===========  ===============  =======================================

Every run uses the doubled wire loads (0.30 fF a net, ``spice/wire_doubled.spice``), which is the
state that signoff judges. The benches and their blocks are those of ``signoff/sliq.toml``:
divider (div23_tspc, div23), doubler (the ring's cells driving the doubler and out_buffer), ring
(ring cell, band bank, trim load and tap buffer, with the ring's range rows), pump (PFD, replica
amplifier, charge pump, loop filter and bias, 16 seeds), trim (StrongARM, duty detector and trim
loop, 16 seeds), loop (the closed loop in its two-run form) and fo4.

Running a crossing
------------------

A crossing is a named corner with one or two of its settings moved by ``--at``, for example::

    signoff sim signoff/sliq.toml ring --corner fast --at vdd=0.665 --at temp=125 \
        --out build/signoff/crossings.fast_hot_low.ring

``--at`` can be given twice. In that fast_hot_low run of the divider, the bench process's
environment held SIGNOFF_CORNER=fast, SIGNOFF_PROCESS=ff, SIGNOFF_VDD=0.665, SIGNOFF_TEMP=125.0,
SIGNOFF_RSCALE=0.8 and SIGNOFF_CSCALE=0.8 (read from ``/proc`` while it ran), and its
``header.spice`` carried the FF models, ``.temp 125.0``, ``vdd=0.665``, ``rscale=0.8`` and
``cscale=0.8``. The table generator reads every run's header and refuses a run whose process,
supply, temperature or passive scales are not the crossing's, so each figure below was made where
its column says.

Note that SIGNOFF_CORNER keeps the name of the corner the crossing starts from. A bench that keys a
constant on that name gets the named corner's value, which at a crossing can be far off. Against
the doubler's table point for channel 10, the ring ran 13% fast at slow_cold, 10% fast at
slow_passive_low, 25% slow at fast_hot_low and 26% slow at fast_passive_high (the band capacitors
scale with cscale, so the passive crossings move the ring too).

The band banks' start (``ring.BANK_SETTLE_V``) is keyed on corner, temperature and supply for that
reason, and a bench that uses it stops wherever it has not been measured. It is measured at
slow_cold and fast_hot_low, and the passive crossings take their corners' values, since cscale 1.2
did not move it at fast (``doc/failures.rst``, Crossings).

Bench changes
-------------

Three benches take the ring's lock band from a table of the named corners: the doubler (band and
vctrl of channels 10 and 13), the trim bench (band of channel 13) and the loop bench (channel and
band). At the crossings the doubler refused every run, because the ring ran more than 2% off the
channel, and the trim and loop benches would have stopped at three of the four on a band that
cannot reach the channel inside the control window. The benches now keep their tables but check them against a first
measurement:

- The doubler runs the table's point as before. When the ring is more than 2% off there, it
  searches for the lock point and reruns at it.
- The trim bench fits the table's band as before. When that needs vctrl outside 0.3 to 0.7 vdd, it
  searches, and its fit gets one rerun with longer steps when a step is too short for its periods,
  as the ring bench's own runs do.
- The loop bench fits the table's band as before. When the preset falls outside the window, it
  searches and fits the band found.

The search (``ring.lock_search``) runs one band over the ring bench's three vctrl levels, as the
ring bench does, and reads vctrl off that curve. A band that misses the window gives way to the
band whose period meets the target at mid-window, with the period taken as linear in the band
code between the last two bands tried (one code at a time after the first band). It stops with a
failure when no band reaches the target. At the named corners the tables still hold, so nothing
is searched there and CI's runs and figures do not change.

In the crossing runs of 2026-12-23 (schematic, doubled wire loads, each bench's
``command.log``) the bands found agree with the ring bench's own lock points (``lock_band_n10``
and ``lock_band_n13``) at every crossing:

=================  ==================  ==================  ================  ====================
Crossing           Doubler, channel    Doubler, channel    Trim, channel     Loop channel and
                   10 (vctrl/vdd)      13 (vctrl/vdd)      13 (vctrl/vdd)    band (preset/vdd)
=================  ==================  ==================  ================  ====================
slow_cold          3 (0.451)           1 (0.454)           1 (0.454)         13, 1 (0.466)
fast_hot_low       9 (0.455)           5 (0.525)           5 (0.525)         10, 9 (0.460)
slow_passive_low   3 (0.448)           0 (0.398, table)    0 (0.422, table)  13, 0 (0.424, table)
fast_passive_high  10 (0.472)          6 (0.461)           6 (0.461)         10, 10 (0.477)
=================  ==================  ==================  ================  ====================

The loop bench keeps the named corner's channel (13 at the slow crossings, 10 at the fast ones)
on the band that reaches it, and every lock point above lies between 0.39 and 0.53 of vdd.

Results
-------

The doubler, ring, trim and loop benches start the band banks' floating nodes where they settle.
That start moves with temperature, so these benches stopped at slow_cold and fast_hot_low until it
was measured there, -0.07 V and -0.12 V (``doc/failures.rst``, Crossings). They were rerun at
those two crossings on 2026-12-24, one at a time on one core, each with its make target under
``taskset -c 7`` (for example ``make crossing.slow_cold.ring``). The folders of the other runs
were not at hand, so the table was written by ``python3 -m sliq.crossings build/signoff
doc/crossings_table.rst`` with a ``--not-run`` reason for each run that was not repeated, and their
figures stand in the runs of 2026-12-23 below. The tables hold every row that each bench judges,
with signoff's verdict.

.. include:: crossings_table.rst

The ring runs at both crossings and the doubler run at fast_hot_low were made before the ring
bench's frequency-only bands were chained (doc/design.rst, CPU cost), and the doubler at
slow_cold, the trim bench at both crossings and the loop bench at both crossings after that and
after k's loads went from 56 to 60 nm, the loop bench with the core's bank start for initial
conditions (``ring.BANK_SETTLE_UIC_V``). They miss these rows, which every named corner meets
(figures in parentheses from the whole ``.ci/run`` on a clean clone of f4cbabe, 2026-12-24,
schematic):

- tap_delay_monotonic reads 0 at slow_cold, where one carry of ph180's delay trim steps back by
  0.399 ps.
- tap_delay_step reads 0.249 ps at fast_hot_low against at most 0.2 (0.171 ps at slow).
- The trim bench stops at slow_cold on seeds 7, 9, 11 and 16, where mode 0's two straight
  windows, at two codes of ph180's delay trim, lie less than the sensor fit's 8 mV apart in their
  ideal readings, so none of its rows has a figure there. Whether the delay trim's carry above is
  the cause was not checked.
- trim_saturated reads 1 at fast_hot_low (2 at fast), which ``signoff/pending`` lists with three
  recorded attempts, with duty_cycle at 49.28% and quadrature at 0.89 degrees.

The first doubler run at slow_cold, on k's 56 nm loads, read wck_trim_range_high 1.983% against
at least 2, and the rerun on 60 nm reads 2.131%. These stand in ``doc/failures.rst``
(Crossings) and in ``signoff/pending`` (``crossing_misses``), and no trim was changed for them.
Every other row of these runs holds. As in the runs of 2026-12-23 the doubler ran 13% fast at
slow_cold and 25% slow at fast_hot_low at its table's points, and its search found the ring
bench's own lock bands for channels 10 and 13 (3 and 1 at slow_cold, 9 and 5 at fast_hot_low).
The loop bench met every row at both crossings, with model_agreement at 5.36% and 3.76% and
53 and 47 cycles held at slow_cold and fast_hot_low (14.03% and 11.71% in the runs of
2026-12-23).

Runs of 2026-12-23
------------------

These runs came before the calibration's five loops were added to the benches and before the
benches started the band banks where they settle.

.. include:: crossings_table_2026-12-23.rst

Every row of the divider, doubler, ring, pump and loop benches holds at every crossing. The
figures in parentheses below come from the whole run with doubled wire loads at the named corners
(``signoff run signoff/sliq.toml``, 2026-12-23, schematic), and the crossings that come nearest a
limit are these:

- static_phase_error is worst at slow_passive_low (26.1 ps against 40, 25.7 at slow).
- model_agreement is 14.0% at slow_cold against 20 (11.6% at slow, 10.2% at typical).
- duty_cycle after trim is lowest at slow_passive_low (48.63% against 48, 48.69% at slow).
- ring_high is lowest at slow_passive_low (3.707 GHz against 3.25, 3.657 at slow), since band 0
  has every band capacitor switched out and cscale hardly moves it.

The pump bench's gain run moved to a 2 ps step and reltol 1e-3 while these runs were made. The
fast_hot_low and fast_passive_high pump runs in the table were repeated with it. The first runs,
at 5 ps and reltol 3e-3, had read pump_gain_ratio 1.03 and 0.91 there against 1.07 and 1.21 now,
with the same static phase error and spur. The slow_cold and slow_passive_low pump runs are from
the earlier settings, which the change found within 0.001 of the finer ones at slow.

The pump bench's reference spur uses a ring gain typed in for each named corner (0.87 /V at slow,
1.11 /V at fast), so at a crossing the spur figure carries the named corner's gain. The ring
bench's span gain there was 0.72 to 0.94 /V, which moves the spur by at most 4 dB against a margin
of more than 20 dB.

The trim bench holds duty_cycle at every crossing and misses quadrature there as at every named
corner (4.36°, 3.60°, 4.91° and 4.53° at slow_cold, fast_hot_low, slow_passive_low and
fast_passive_high, against 3.81°, 4.90° and 4.42° at typical, slow and fast), which
``signoff/pending`` already lists with three recorded attempts.

Trim bench at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~

The trim bench stopped at slow_cold in the comparator's offset bisection. A step about 0.7 mV
from the threshold of seed 1 (input -7.8 mV, swapped order) left the StrongARM's two sides at
0.135 and 0.652 V when they were read, 200 ps after the clock edge, and the bench takes a side
above 0.2 vdd (0.133 V) as an unresolved comparator. The same deck (``offset_seed1.sp`` of that
run) was rerun in ngspice outside the bench with the read moved to 500 ps and to 1 ns
(2026-12-23, schematic, doubled wire loads). Both reruns resolved every step fully and agreed on
every decision, and they put the threshold 1.6 mV further out (-8.40 to -8.59 mV against
-6.84 mV). The output latch's dout had also read 0.51 V at 250 ps in that step, where the later
reads found it low, so the 250 ps bisection was wrong at this crossing as well as refused.
The comparator therefore resolves well inside its 64 ns clock period, and the read time is the
bench's own, the same that stopped the first 64-seed sweep at slow (``doc/sweeps.rst``). A
500 ps read cost 6.4 CPU seconds for that deck against 3.3 s, about 50 s more for the 16 seeds of
a corner. The bench now reads at 500 ps and fails a step whose latch is still switching, and
``make crossing.slow_cold.trim`` was rerun with it (2026-12-23, schematic, doubled wire loads):
every step resolved, duty_cycle held at 48.70% and quadrature read 4.36°, the figures in the
table of 2026-12-23 above.

Not run
-------

- fo4 at slow_passive_low and fast_passive_high. signoff refuses ``--at rscale`` and
  ``--at cscale`` on a deck that uses neither, and the FO4 deck has no resistor or capacitor that
  the passive spread scales, so those runs would repeat slow and fast.
- trim_replay and the other typical-only rows. The trim bench runs its closed transient at typical
  alone, so trim_replay has no figure at any crossing. power, lock_typical and parasitic_estimate
  are judged at typical only in CI and are shown at the crossings for reference.
- The one-run loop (``make lock-full``), about an hour of CPU a run. The crossings run the two-run
  form that CI runs.
- The divider, FO4 and pump benches, which do not start the band banks, were not rerun at
  slow_cold and fast_hot_low, and no bench was rerun at the passive crossings.

CPU time
--------

The runs of 2026-12-24 went one at a time on one core, with the two ngspice processes of a run
sharing it. The doubler took 617 and 697 CPU seconds at slow_cold and fast_hot_low, four times its
runs of 2026-12-23, which had no sweep of the write clock's duty trim, the ring 1004 and 856, and the
loop 1119 at slow_cold. The twelve hand runs that found the bank start took 1825 CPU seconds.

The runs of 2026-12-23 kept to two ngspice processes at a time (two of the one-process benches side by side,
or one ring, pump or trim run alone) on a machine that also ran two whole sign-off runs. The CPU column of each table is the whole ``signoff sim``
command's, and those runs took 134 CPU minutes, of which the four loop runs took 57. About 17
CPU minutes more went into runs that were repeated (the doubler's four first runs, refused by its
table, the two first fast pump runs, and four divider, one doubler and two FO4 runs made before
the CPU time was recorded) and into the three reruns of the comparator deck.

The whole set is one make target, ``make crossings``, which runs every bench at every crossing
and then writes ``doc/crossings_table.rst``. A run that misses a row or stops still leaves its
folder, and the table records it.

Margins with doubled wire loads
===============================

Nothing analog is drawn for SLIQ, so the layout step is replaced by doubling the wire load on
every net. The specification's estimate is 0.15 fF for a local net; the doubled load, 0.30 fF, is
what ``signoff run`` judges in CI (``spice/wire_doubled.spice``). ``make single-loads`` runs the
whole check with the single load (``spice/wire_single.spice``) into its own folder, and
``make margins`` writes the table below from the two runs. The entry ``wire`` of ``[vars]`` in
``signoff/sliq.toml`` picks the file, so the netlists of both runs are the same apart from that
one parameter.

Nets with more than one wire load
---------------------------------

Each net carries its wire load at the block that drives it. A net that runs across a block or
between blocks is longer than a local net, so it carries more than one:

=====================================  =====  ==================================================
Net                                    Loads  Why
=====================================  =====  ==================================================
ring taps ``p0`` to ``p315``           2      each runs to two ring cells (input and skew input),
                                              its band bank, its trim load and two tap buffers,
                                              across the ring's four stages
phase outputs ``ph0`` to ``ph315``     2      from the ring to the doubler, the divider and the
                                              phase outputs (the tap buffer's output)
``vctrl``                              3      from the charge pump to the loop filter and on to
                                              the four ring cells
``fb``                                 2      from the divider at the ring to the PFD
=====================================  =====  ==================================================

The ring taps are the most exposed nets. Their load sets the ring's frequency together with the
band banks and the trim loads, and the quadrature trim works by moving load between them, so
the trim's step and the tap buffers' switching point both see the wire. The doubler's inner nets
and the out_buffer's split nets each carry one load, but every one of them is on the write
clock's edge, so the doubler rows are the next most exposed. The trim loads add no net of their
own (each bit is a gate on the tap with its source and drain on the control line), so their
exposure shows in the trim rows through the taps.

How the margins move
--------------------

Doubling the load moves most rows by little. The table below gives every row, from the two
runs it names, and these are the moves worth knowing.

- Ring range. The fastest band at the top of the window slows by 1.0 to 1.2% (ring_high 3.70 to
  3.66 GHz at slow, 0.41 GHz above its limit), and the slowest band hardly moves, since its band
  capacitors outweigh the wire. The overlap of adjacent bands grows by 0.7 to 1.7 points.
- Taps. The phase outputs' duty and the single write-clock cycles move by 0.24% at most. The
  write-clock duty after trim at slow falls 0.18% to 48.69%, 0.69% inside its limit, and
  quadrature moves by 0.04° or less, still missed at every corner as with single loads.
- Doubler. The complement skew grows by up to 0.05 ps and is 0.34 ps at slow against 0.5. The
  rise and fall skew moves by about 0.2 ps either way and is 0.53 ps at fast against 0.8.
- Trim. The frequency shift a trim code is unchanged. The closed trim run's decisions, which
  matched the replay's with single loads, differ in one of two with doubled loads (trim_replay,
  ``doc/failures.rst``, Doubled wire loads).
- Pump. The static phase error grows by 1 to 4.6 ps, and it is 25.7 ps at slow against 40. The
  PFD's reset overlap in the 64-seed sweeps grew by 4 to 7 ps over the single-load sweeps
  (``doc/sweeps.rst``).
- Loop. Bandwidth, phase margin and lock time move by 1.1% or less, the held cycles by four or
  fewer, and power rises 1.4%.
- Jitter does not move (1.17 ps at typical).

The FO4 check (parasitic_estimate) compares the hand-written inverter with the kit's extracted
cell, so with the doubled load it is closer to the kit (5.8% faster against 10.2%).

.. include:: margins_table.rst

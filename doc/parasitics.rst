Parasitic estimate
==================

Nothing analog is drawn for SLIQ, so every schematic carries estimated parasitics. Each net gets a
wire capacitor of ``cwire`` from the block that drives it, and each device carries source and
drain junction geometry scaled by its fin count (``ajunc`` and ``pjunc`` per fin). The junction
figures live in ``spice/wire.spice``, and ``cwire`` in ``spice/wire_doubled.spice`` (0.30 fF, what
CI judges) or ``spice/wire_single.spice`` (0.15 fF, the specification's estimate for a local net),
picked by the entry ``wire`` of ``[vars]``; signoff includes both after the corner's models. The
nets that run across a block or between blocks carry two or three wire loads
(``doc/margins.rst``).

Check against the kit
---------------------

We checked the estimate with a fan-out-of-4 chain, ``benches/fo4.sp``: a hand-written inverter of
6+6 fins (the fin count of the kit's INVx2) with ``cwire`` and the junction geometry, against the
kit's extracted INVx2 netlist, both driving four copies of themselves at typical. The figure is the
mean of the rising and falling delays of the stage under test.

============================================  ===========  ============  ==================
Estimate                                      Kit INVx2    Hand-written  Hand-written faster
============================================  ===========  ============  ==================
bare fin junctions (1.2e-15 m², 88 nm a fin)  10.75 ps     8.18 ps       23.9%
doubled junctions (2.4e-15 m², 176 nm a fin)  10.75 ps     9.66 ps       10.2%
doubled junctions, doubled wire load (0.30)   10.75 ps                   5.8%
============================================  ===========  ============  ==================

All rows are schematic figures from ngspice at typical. The first row was run by hand with the
same deck before ``spice/wire.spice`` was changed, and the second is what the fo4 bench of
``signoff/sliq.toml`` printed with the single wire load of 0.15 fF. The third is the fo4 row of
the whole ``.ci/run`` of 2026-12-23 with the doubled load, which gives only the difference. The bare estimate was already inside the 25% allowed, but only
just, and the kit's cell holds contact and local-interconnect capacitance that a bare fin junction
leaves out. We doubled the per-fin junction figures, so the junction terms now stand in for that
local wiring too, and the hand-written inverter sat within about 10% of the kit with the single
wire load. The row
``parasitic_estimate`` of ``signoff/sliq.toml`` holds the difference under 25% in every CI run.

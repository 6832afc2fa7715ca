Parasitic estimate
==================

Nothing analog is drawn for SLIQ, so every schematic carries estimated parasitics. Each net gets one
wire capacitor of ``cwire`` (0.15 fF) from the block that drives it, and each device carries source
and drain junction geometry scaled by its fin count (``ajunc`` and ``pjunc`` per fin). Both live in
``spice/wire.spice``, which signoff includes after the corner's models.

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
============================================  ===========  ============  ==================

Both rows are schematic figures from ngspice at typical. The first row was run by hand with the
same deck before ``spice/wire.spice`` was changed; the second is what ``make fo4`` (the fo4 bench of
``signoff/sliq.toml``) prints now. The bare estimate was already inside the 25% allowed, but only
just, and the kit's cell holds contact and local-interconnect capacitance that a bare fin junction
leaves out. We doubled the per-fin junction figures, so the junction terms now stand in for that
local wiring too, and the hand-written inverter sits within about 10% of the kit. The row
``parasitic_estimate`` of ``signoff/sliq.toml`` holds the difference under 25% in every CI run.

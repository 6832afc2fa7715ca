* Parasitic estimates shared by every block
* cwire: wire load on every net, owned by the block that drives the net
* ajunc, pjunc: junction area and perimeter per fin, on each source and drain
* The junction figures were doubled from the bare fin geometry so that a hand-written
* inverter at fan-out of 4 sits within 10% of the kit's extracted INVx2 (doc/parasitics.rst).
.param cwire=0.15f
.param ajunc=2.4e-15 pjunc=176n

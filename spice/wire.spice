* Parasitic estimates shared by every block
* ajunc, pjunc: junction area and perimeter per fin, on each source and drain
* The junction figures were doubled from the bare fin geometry so that a hand-written
* inverter at fan-out of 4 sits within 10% of the kit's extracted INVx2 (doc/parasitics.rst).
* The wire load cwire comes from wire_doubled.spice (what signoff judges) or wire_single.spice
* (make single-loads), chosen by the entry wire of [vars] in signoff/sliq.toml.
.param ajunc=2.4e-15 pjunc=176n

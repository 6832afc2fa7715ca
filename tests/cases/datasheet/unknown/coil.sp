* test input for sliq.datasheet: an inductor, which the area estimate does not know
.subckt coil a b
L1 a b 1n
.ends coil

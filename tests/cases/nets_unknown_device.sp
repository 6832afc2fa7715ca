* test input for sliq.ngspice.subckt_nets: a device kind it cannot read
.subckt cell a b
L1 a b 1n
.ends cell

* behavioural XNOR doubler (scaffolding)
.subckt doubler b d bbar dbar out vdd vss
B1 drive vss V = v(vdd)/2*(1+tanh(20*(v(b)-v(vdd)/2))*tanh(20*(v(d)-v(vdd)/2)))
R1 drive out 1k
C1 out vss 5f
.ends doubler

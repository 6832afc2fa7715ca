* behavioural inverting tap buffer (scaffolding)
.subckt tap_buffer in out vdd vss
B1 drive vss V = v(vdd)/2*(1-tanh(20*(v(in)-v(vdd)/2)))
R1 drive out 1k
C1 out vss 8f
.ends tap_buffer

* behavioural differential tap buffer, out in phase with inp (scaffolding)
.subckt tap_buffer inp inn t0 t1 t2 t3 t4 t5 u0 u1 u2 u3 u4 u5 out vdd vss
B1 drive vss V = v(vdd)/2*(1+tanh(20*(v(inp)-v(inn))))
R1 drive out 1k
C1 out vss 8f
.ends tap_buffer

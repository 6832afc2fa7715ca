* behavioural output buffer (scaffolding)
.subckt out_buffer in k0 k1 k2 k3 k4 wck wckb vdd vss
B1 p vss V = v(vdd)/2*(1+tanh(20*(v(in)-v(vdd)/2)))
B2 n vss V = v(vdd)/2*(1-tanh(20*(v(in)-v(vdd)/2)))
R1 p wck 200
R2 n wckb 200
.ends out_buffer

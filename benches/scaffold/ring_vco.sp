* behavioural ring: amplitude-held quadrature oscillator, eight tanh taps (scaffolding)
.subckt ring_vco vctrl en b0 b1 b2 b3 qa0 qa1 qa2 qa3 qa4 qb0 qb1 qb2 qb3 qb4
+ p0 p45 p90 p135 p180 p225 p270 p315 vdd vss
.param fmax=4.44e9 fstep=0.12 krel=0.95 sharp=8
Bcode code 0 V = (v(b0)>v(vdd)/2) + 2*(v(b1)>v(vdd)/2) + 4*(v(b2)>v(vdd)/2) + 8*(v(b3)>v(vdd)/2)
Bw w 0 V = 6.2831853e-9*fmax/(1+fstep*v(code))*(1+krel*(v(vctrl)-v(vdd)/2))
* state in units of 1 pF, time in ns through the 1e-9 factor in w
Cx x 0 1p
Cy y 0 1p
Bx 0 x I = 1e-3*(-v(w)*v(y) + 1.0*(1-v(x)*v(x)-v(y)*v(y))*v(x))
By 0 y I = 1e-3*(v(w)*v(x) + 1.0*(1-v(x)*v(x)-v(y)*v(y))*v(y))
Ikick 0 x pulse(0 20m 0 1p 1p 50p 1)
B0 t0 vss V = v(vdd)/2*(1+tanh(sharp*v(y)))
B45 t45 vss V = v(vdd)/2*(1+tanh(sharp*(0.70711*v(y)-0.70711*v(x))))
B90 t90 vss V = v(vdd)/2*(1+tanh(sharp*(-v(x))))
B135 t135 vss V = v(vdd)/2*(1+tanh(sharp*(-0.70711*v(y)-0.70711*v(x))))
B180 t180 vss V = v(vdd)/2*(1-tanh(sharp*v(y)))
B225 t225 vss V = v(vdd)/2*(1-tanh(sharp*(0.70711*v(y)-0.70711*v(x))))
B270 t270 vss V = v(vdd)/2*(1-tanh(sharp*(-v(x))))
B315 t315 vss V = v(vdd)/2*(1-tanh(sharp*(-0.70711*v(y)-0.70711*v(x))))
R0 t0 p0 100
R45 t45 p45 100
R90 t90 p90 100
R135 t135 p135 100
R180 t180 p180 100
R225 t225 p225 100
R270 t270 p270 100
R315 t315 p315 100
.ends ring_vco

* SLIQ core: ring, taps, doubler, divider, loop, quadrature sensor and duty detector
.subckt sliq_core ref en pump_en preset chop dclk b0 b1 b2 b3 qa0 qa1 qa2 qa3 qa4 qb0 qb1 qb2 qb3 qb4
+ t180_0 t180_1 t180_2 t180_3 t180_4 t180_5 u180_0 u180_1 u180_2 u180_3 u180_4 u180_5
+ t270_0 t270_1 t270_2 t270_3 t270_4 t270_5 k_0 k_1 k_2 k_3 k_4
+ qs_en qs_m0 qs_m1 qs_swap det_sel
+ n0 n1 n2 fb ph0 ph90 ph180 ph270 wck wckb dout vdd vss

* ring and tap buffers
* ph180 and ph270 take the calibration's delay trims and ph180 its duty trim; every other trim
* word is held at mid-code (100000), so all eight buffers load the ring alike.
xring vctrl en b0 b1 b2 b3 qa0 qa1 qa2 qa3 qa4 qb0 qb1 qb2 qb3 qb4
+ p0 p45 p90 p135 p180 p225 p270 p315 vdd vss ring_vco
xtap0 p0 p180 vss vss vss vss vss vdd vss vss vss vss vss vdd ph0 vdd vss tap_buffer
xtap45 p45 p225 vss vss vss vss vss vdd vss vss vss vss vss vdd ph45 vdd vss tap_buffer
xtap90 p90 p270 vss vss vss vss vss vdd vss vss vss vss vss vdd ph90 vdd vss tap_buffer
xtap135 p135 p315 vss vss vss vss vss vdd vss vss vss vss vss vdd ph135 vdd vss tap_buffer
xtap180 p180 p0 t180_0 t180_1 t180_2 t180_3 t180_4 t180_5 u180_0 u180_1 u180_2 u180_3 u180_4 u180_5
+ ph180 vdd vss tap_buffer
xtap225 p225 p45 vss vss vss vss vss vdd vss vss vss vss vss vdd ph225 vdd vss tap_buffer
xtap270 p270 p90 t270_0 t270_1 t270_2 t270_3 t270_4 t270_5 vss vss vss vss vss vdd ph270 vdd vss tap_buffer
xtap315 p315 p135 vss vss vss vss vss vdd vss vss vss vss vss vdd ph315 vdd vss tap_buffer

* Dummies give the four quadrature phases the loads of ph0 (a true and a complement doubler input,
* divider clock).
xdumdbl ph180 ph270 ph0 ph90 dumdbl vdd vss doubler
xdumdiv90 ph90 vss vss dummod90 dumout90 vdd vss div23_tspc
xdumdiv180 ph180 vss vss dummod180 dumout180 vdd vss div23_tspc
xdumdiv270 ph270 vss vss dummod270 dumout270 vdd vss div23_tspc

* write clock
xdbl ph0 ph90 ph180 ph270 dbl vdd vss doubler
xob dbl k_0 k_1 k_2 k_3 k_4 wck wckb vdd vss out_buffer

* feedback
xdiv ph0 n0 n1 n2 fb vdd vss divider
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl ibias pump_en vdd vss charge_pump
xlf vctrl preset en vmid vss vdd loop_filter
xbias en ibias vmid vdd vss bias_gen

* quadrature sensor and duty detector, both used only while calibrating
xsensor ph0 ph90 ph180 ph270 qs_en qs_m0 qs_m1 qs_swap pa pb vdd vss quad_sensor
xdet wck wckb pa pb det_sel dclk chop dout vdd vss duty_detector
.ends sliq_core

* Fan-out-of-4 delay: hand-written inverter with the wire and junction estimates against the kit's extracted INVx2
.subckt hand_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Nn y a vss vss nmos_rvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Cw_y y vss {cwire}
.ends hand_inv

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 20p 20p 480p 1n)

* kit chain: driver, stage under test, four loads, their own loads
xk1 0 vdd in k1 INVx2_ASAP7_75t_R
xk2 0 vdd k1 k2 INVx2_ASAP7_75t_R
xk3a 0 vdd k2 k3a INVx2_ASAP7_75t_R
xk3b 0 vdd k2 k3b INVx2_ASAP7_75t_R
xk3c 0 vdd k2 k3c INVx2_ASAP7_75t_R
xk3d 0 vdd k2 k3d INVx2_ASAP7_75t_R
xk4a 0 vdd k3a k4a INVx2_ASAP7_75t_R
xk4b 0 vdd k3a k4b INVx2_ASAP7_75t_R
xk4c 0 vdd k3a k4c INVx2_ASAP7_75t_R
xk4d 0 vdd k3a k4d INVx2_ASAP7_75t_R

* hand-written chain, same fins
xh1 in h1 vdd 0 hand_inv
xh2 h1 h2 vdd 0 hand_inv
xh3a h2 h3a vdd 0 hand_inv
xh3b h2 h3b vdd 0 hand_inv
xh3c h2 h3c vdd 0 hand_inv
xh3d h2 h3d vdd 0 hand_inv
xh4a h3a h4a vdd 0 hand_inv
xh4b h3a h4b vdd 0 hand_inv
xh4c h3a h4c vdd 0 hand_inv
xh4d h3a h4d vdd 0 hand_inv

.control
tran 0.1p 1.2n
meas tran kit_fall trig v(k1) val=0.35 rise=1 targ v(k2) val=0.35 fall=1
meas tran kit_rise trig v(k1) val=0.35 fall=1 targ v(k2) val=0.35 rise=1
meas tran hand_fall trig v(h1) val=0.35 rise=1 targ v(h2) val=0.35 fall=1
meas tran hand_rise trig v(h1) val=0.35 fall=1 targ v(h2) val=0.35 rise=1
let kit_ps = (kit_fall + kit_rise) / 2 * 1e12
let hand_ps = (hand_fall + hand_rise) / 2 * 1e12
let hand_faster_pct = 100 * (kit_ps - hand_ps) / kit_ps
print kit_ps hand_ps hand_faster_pct
.endc
.end

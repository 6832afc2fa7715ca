* Four-bit switched capacitor bank on one ring node
.subckt band_bank node b0 b1 b2 b3 vss

* 16 switch fins per 11.25 fF put the on-resistance times C near 3 ps, still short against the
* ring's 80 ps edges. The off switches' junctions stay in series with every capacitor, and at 23
* fins a unit they held slow band 0 within 2.4% of 3.25 GHz once the differential tap buffers
* were on the node. At 16 fins it reaches 3.7 GHz there.
C0 node x0 {11.25f*cscale}
Nsw0 x0 b0 vss vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
C1 node x1 {22.5f*cscale}
Nsw1 x1 b1 vss vss nmos_slvt l=20n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}
C2 node x2 {45f*cscale}
Nsw2 x2 b2 vss vss nmos_slvt l=20n nfin=64 asej={64*ajunc} adej={64*ajunc} psej={64*pjunc} pdej={64*pjunc}
C3 node x3 {90f*cscale}
Nsw3 x3 b3 vss vss nmos_slvt l=20n nfin=128 asej={128*ajunc} adej={128*ajunc} psej={128*pjunc} pdej={128*pjunc}

Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}

.ends band_bank

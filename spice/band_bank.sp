* Four-bit switched capacitor bank on one ring node
.subckt band_bank node b0 b1 b2 b3 vss

* 23 switch fins per 10.75 fF keep the on-resistance times C near 2 ps.
C0 node x0 {10.75f*cscale}
Nsw0 x0 b0 vss vss nmos_slvt l=20n nfin=23 asej={23*ajunc} adej={23*ajunc} psej={23*pjunc} pdej={23*pjunc}
C1 node x1 {21.5f*cscale}
Nsw1 x1 b1 vss vss nmos_slvt l=20n nfin=46 asej={46*ajunc} adej={46*ajunc} psej={46*pjunc} pdej={46*pjunc}
C2 node x2 {43f*cscale}
Nsw2 x2 b2 vss vss nmos_slvt l=20n nfin=92 asej={92*ajunc} adej={92*ajunc} psej={92*pjunc} pdej={92*pjunc}
C3 node x3 {86f*cscale}
Nsw3 x3 b3 vss vss nmos_slvt l=20n nfin=184 asej={184*ajunc} adej={184*ajunc} psej={184*pjunc} pdej={184*pjunc}

Cw_x0 x0 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_x3 x3 vss {cwire}

.ends band_bank

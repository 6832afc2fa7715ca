* Tap buffer, two inverters, so it does not invert
.subckt tap_buffer in out vdd vss

* A small first stage keeps the ring node load light and isolates it from the output load.
Nin_p mid in vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nin_n mid in vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nout_p out mid vdd vdd pmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}
Nout_n out mid vss vss nmos_lvt l=20n nfin=12 asej={12*ajunc} adej={12*ajunc} psej={12*pjunc} pdej={12*pjunc}

Cw_mid mid vss {cwire}
Cw_out out vss {cwire}

.ends tap_buffer

* Second-order passive loop filter with preset and disable
.subckt loop_filter vctrl preset en vmid vss vdd

* filter
R1 vctrl c1top {7k*rscale}
C1 c1top vss {18p*cscale}  $ refit for the measured ring gain, 0.95/V at 3 GHz, with Icp 20 uA
C2 vctrl vss {0.88p*cscale}

* control inverters
Npresetbp presetb preset vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Npresetbn presetb preset vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* preset to vmid
* Both ends of R1 are switched, so C1 charges as fast as vctrl.
* RVT devices keep the off-state leakage on vctrl under 1 nA at 125 C.
Nprevctrln vctrl preset vmid vss nmos_rvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Nprevctrlp vctrl presetb vmid vdd pmos_rvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Nprec1topn c1top preset vmid vss nmos_rvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Nprec1topp c1top presetb vmid vdd pmos_rvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}

* pull-down while disabled
Noffvctrl vctrl enb vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Noffc1top c1top enb vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* wire load
Cw_c1top c1top vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_enb enb vss {cwire}
.ends loop_filter

* Current-steering charge pump
.subckt charge_pump up upb dn dnb vctrl ibias en vdd vss

* UP source bias
Nnref1 pgate ibias nref1 vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}  $ 20 uA, the same copy as the DN sink
Nnref2 nref1 ibias nref2 vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}
Nnref3 nref2 ibias nref3 vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}
Nnref4 nref3 ibias nref4 vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}
Nnref5 nref4 ibias nref5 vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}
Nnref6 nref5 ibias nrefen vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}
Npdiode1 pgate pgate pdiode1 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Npdiode2 pdiode1 pgate pdiode2 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Npdiode3 pdiode2 pgate pdiode3 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Npdiode4 pdiode3 pgate pdiode4 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Npdiode5 pdiode4 pgate pden vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}

* UP source and DN sink, always on
* Stacks of short devices act as long ones. They keep the current flat down to 0.2 V
* of headroom and average the threshold offsets.
Nup1 psrc pgate upst1 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Nup2 upst1 pgate upst2 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Nup3 upst2 pgate upst3 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Nup4 upst3 pgate upst4 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Nup5 upst4 pgate upen vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Ndn1 nsrc ibias dnst1 vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}  $ Icp is 2 Iref, 20 fins against the 10 of the bias_gen diode
Ndn2 dnst1 ibias dnst2 vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}
Ndn3 dnst2 ibias dnst3 vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}
Ndn4 dnst3 ibias dnst4 vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}
Ndn5 dnst4 ibias dnst5 vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}
Ndn6 dnst5 ibias dnen vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}

* enable
* The switches sit at the supply ends of the UP source and DN sink, and each reference
* stack carries an always-on copy, so the mirrors still match when enabled.
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nupen upen enb vdd vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Npden pden vss vdd vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Ndnen dnen en vss vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}
Nnrefen nrefen vdd vss vss nmos_lvt l=20n nfin=20 asej={20*ajunc} adej={20*ajunc} psej={20*pjunc} pdej={20*pjunc}

* steering switches
Nupon vctrl upb psrc vdd pmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nupoff dump up psrc vdd pmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Ndnon vctrl dn nsrc vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Ndnoff dump dnb nsrc vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}

* dump node held at vctrl
* The wire load of dump is the Cw_out of replica_amp.
Xhold vctrl dump dump ibias vdd vss replica_amp
Cdump dump vss {1p*cscale}  $ absorbs the steering steps, so the amplifier only supplies the average

* wire load
Cw_pgate pgate vss {cwire}
Cw_nref1 nref1 vss {cwire}
Cw_nref2 nref2 vss {cwire}
Cw_nref3 nref3 vss {cwire}
Cw_nref4 nref4 vss {cwire}
Cw_nref5 nref5 vss {cwire}
Cw_pdiode1 pdiode1 vss {cwire}
Cw_pdiode2 pdiode2 vss {cwire}
Cw_pdiode3 pdiode3 vss {cwire}
Cw_pdiode4 pdiode4 vss {cwire}
Cw_psrc psrc vss {cwire}
Cw_upst1 upst1 vss {cwire}
Cw_upst2 upst2 vss {cwire}
Cw_upst3 upst3 vss {cwire}
Cw_upst4 upst4 vss {cwire}
Cw_nsrc nsrc vss {cwire}
Cw_dnst1 dnst1 vss {cwire}
Cw_dnst2 dnst2 vss {cwire}
Cw_dnst3 dnst3 vss {cwire}
Cw_dnst4 dnst4 vss {cwire}
Cw_dnst5 dnst5 vss {cwire}
* vctrl runs from the pump to the loop filter and on to the four ring cells: three wire loads.
Cw_vctrl vctrl vss {3*cwire}
Cw_enb enb vss {cwire}
Cw_upen upen vss {cwire}
Cw_pden pden vss {cwire}
Cw_dnen dnen vss {cwire}
Cw_nrefen nrefen vss {cwire}
.ends charge_pump

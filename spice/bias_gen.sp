* Pump reference current and mid-supply preset level
.subckt bias_gen en ibias vmid vdd vss

* enable
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* mid-supply divider
* The divider is stiff because it charges the whole loop filter through the preset switches.
Ndivtop divtop enb vdd vdd pmos_lvt l=20n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}  $ header and footer sized for equal drops, so vmid sits at mid-supply
Rdivtop divtop vmid {3k*rscale}
Rdivbot vmid divbot {3k*rscale}
Ndivbot divbot en vss vss nmos_lvt l=20n nfin=24 asej={24*ajunc} adej={24*ajunc} psej={24*pjunc} pdej={24*pjunc}
Nvmidoff vmid enb vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* amplifier tail
* A resistor sets the tail, so the reference loop needs no start-up circuit.
Rtail vdd tailref {150k*rscale}
Ntailref tailref tailref tailsw vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ntailsw tailsw en vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ntail tail tailref vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* reference amplifier
Ninfb amir rtop tail vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}  $ large pair and mirror, because their offset sets the spread of Icp
Ninref gate vmid tail vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Namir amir amir vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Naout gate amir vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ccomp gate vdd {500f*cscale}
Ngateoff gate en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* reference current and diode
* Iref = vmid/Rref, 10 uA at typical. Rref scales like the filter resistor, so Icp*R holds over rscale.
Npref1 rtop gate pref1 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Npref2 pref1 gate pref2 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Npref3 pref2 gate pref3 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Npref4 pref3 gate vdd vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Rref rtop vss {35k*rscale}
Npcopy1 ibias gate pcopy1 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Npcopy2 pcopy1 gate pcopy2 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Npcopy3 pcopy2 gate pcopy3 vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Npcopy4 pcopy3 gate vdd vdd pmos_lvt l=20n nfin=48 asej={48*ajunc} adej={48*ajunc} psej={48*pjunc} pdej={48*pjunc}
Nndiode1 ibias ibias ndiode1 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}  $ ibias node, mirrored by the pump and replica_amp
Nndiode2 ndiode1 ibias ndiode2 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nndiode3 ndiode2 ibias ndiode3 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nndiode4 ndiode3 ibias ndiode4 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nndiode5 ndiode4 ibias ndiode5 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nndiode6 ndiode5 ibias ndiode6 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nndiodefoot ndiode6 vdd vss vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}  $ always-on copy of the enable switch under the pump DN sink
Nibiasoff ibias enb vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* wire load
Cw_enb enb vss {cwire}
Cw_divtop divtop vss {cwire}
Cw_divbot divbot vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_tailref tailref vss {cwire}
Cw_tailsw tailsw vss {cwire}
Cw_tail tail vss {cwire}
Cw_amir amir vss {cwire}
Cw_gate gate vss {cwire}
Cw_rtop rtop vss {cwire}
Cw_pref1 pref1 vss {cwire}
Cw_pref2 pref2 vss {cwire}
Cw_pref3 pref3 vss {cwire}
Cw_ibias ibias vss {cwire}
Cw_pcopy1 pcopy1 vss {cwire}
Cw_pcopy2 pcopy2 vss {cwire}
Cw_pcopy3 pcopy3 vss {cwire}
Cw_ndiode1 ndiode1 vss {cwire}
Cw_ndiode2 ndiode2 vss {cwire}
Cw_ndiode3 ndiode3 vss {cwire}
Cw_ndiode4 ndiode4 vss {cwire}
Cw_ndiode5 ndiode5 vss {cwire}
Cw_ndiode6 ndiode6 vss {cwire}
.ends bias_gen

* Write-clock buffer: complementary wck and wckb for the serializer clock root
.subckt out_buffer in k0 k1 k2 k3 k4 wck wckb vdd vss

* input stage
* It isolates the doubler from the split below and gives the pass gate sharp edges to pass.
Ninputp drive in vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Ninputn drive in vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

* split: inverter towards wck, pass gate matched to it towards wckb
Nsplitp wck_split drive vdd vdd pmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Nsplitn wck_split drive vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Npassn wckb_split vdd drive vss nmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Npassp wckb_split vss drive vdd pmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}

* middle stages
* Sized apart on purpose. Each path's P to N ratios are set so that its own rise and fall
* delays add up to the same total, and the wckb path starts from the pass gate's slower edges.
Nwckmidp wck_mid wck_split vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nwckmidn wck_mid wck_split vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nwckbmidp wckb_mid wckb_split vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nwckbmidn wckb_mid wckb_split vss vss nmos_lvt l=20n nfin=7 asej={7*ajunc} adej={7*ajunc} psej={7*pjunc} pdej={7*pjunc}

* cross-coupled pair aligning the complementary edges
Nlockap wckb_mid wck_mid vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nlockan wckb_mid wck_mid vss vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nlockbp wck_mid wckb_mid vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nlockbn wck_mid wckb_mid vss vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}

* output drivers, each into an 8+8 fin inverter and 10 fF of route
Nwckp wck wck_mid vdd vdd pmos_lvt l=20n nfin=21 asej={21*ajunc} adej={21*ajunc} psej={21*pjunc} pdej={21*pjunc}
Nwckn wck wck_mid vss vss nmos_lvt l=20n nfin=18 asej={18*ajunc} adej={18*ajunc} psej={18*pjunc} pdej={18*pjunc}
Nwckbp wckb wckb_mid vdd vdd pmos_lvt l=20n nfin=21 asej={21*ajunc} adej={21*ajunc} psej={21*pjunc} pdej={21*pjunc}
Nwckbn wckb wckb_mid vss vss nmos_lvt l=20n nfin=18 asej={18*ajunc} adej={18*ajunc} psej={18*pjunc} pdej={18*pjunc}

Cw_drive drive vss {cwire}
Cw_wck_split wck_split vss {cwire}
Cw_wckb_split wckb_split vss {cwire}
Cw_wck_mid wck_mid vss {cwire}
Cw_wckb_mid wckb_mid vss {cwire}
Cw_wck wck vss {cwire}
Cw_wckb wckb vss {cwire}
.ends out_buffer

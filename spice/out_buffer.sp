* Write-clock buffer with duty trim: complementary wck and wckb for the serializer clock root
.subckt out_buffer in k0 k1 k2 k3 k4 wck wckb vdd vss

* input stage
* The pull-ups here and in the trim stage are slvt because their current moves least over the
* corners, which holds the trim step within about 10% from slow to fast (27% with lvt). The
* pull-downs are the stronger side, so a trim node under its full load settles to vss within
* half a cycle and the next rising edge starts from the rail.
Ninputp fall_trim in vdd vdd pmos_slvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ninputn fall_trim in vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}

* trim stage, sized like the input stage so both trim nodes see the same driver
Ntrimp rise_trim fall_trim vdd vdd pmos_slvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ntrimn rise_trim fall_trim vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}

* drive stage
* It restores the edges before the split. Fed straight from a trim node, the inverter and the
* pass gate answered the trimmed edge rates differently and wck and wckb drifted 1.3 ps apart.
Ndrivep drive rise_trim vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Ndriven drive rise_trim vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

* trim word, inverted and buffered, each inverter sized with its bit's weight
* The trim loads draw their channel charge through these inverters, never through the k lines.
* Bit 0 gets 2 fins like bit 1, since its wire load rather than its trim load sets its speed.
Nkbarp0 kbar0 k0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nkbarn0 kbar0 k0 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nkbarp1 kbar1 k1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nkbarn1 kbar1 k1 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nkbarp2 kbar2 k2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nkbarn2 kbar2 k2 vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nkbarp3 kbar3 k3 vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nkbarn3 kbar3 k3 vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nkbarp4 kbar4 k4 vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nkbarn4 kbar4 k4 vss vss nmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nkbufp0 kbuf0 kbar0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nkbufn0 kbuf0 kbar0 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nkbufp1 kbuf1 kbar1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nkbufn1 kbuf1 kbar1 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nkbufp2 kbuf2 kbar2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nkbufn2 kbuf2 kbar2 vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nkbufp3 kbuf3 kbar3 vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nkbufn3 kbuf3 kbar3 vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nkbufp4 kbuf4 kbar4 vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nkbufn4 kbuf4 kbar4 vss vss nmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}

* trim loads, binary PMOS gate loads with source and drain on a bit
* A PMOS whose channel side is high inverts while its gate is low, so it loads the rising edge of
* its node far more than the falling one. On fall_trim the loads are on for k high and delay
* wck's falling edge, and on rise_trim they are on for k low and delay its rising edge. The
* total trim load is the same at every code, which keeps the steps even. With one device type on
* both nodes, code 0 sat 0.5 ps above the untrimmed buffer at every corner, within 0.03 ps, at
* l=56n. PMOS and NMOS loads on one node instead gave a step that grew by a third from slow to fast
* and moved code 0 by up to 2 ps. l=60n sets the step. We take the longest that keeps slow's largest
* step clear of 0.2% (0.184%, and 0.197% at l=64n), since k has to take up about twice ph0's own
* duty error once the ph180 duty loop has run.
Nfall0 kbuf0 fall_trim kbuf0 vdd pmos_slvt l=60n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nfall1 kbuf1 fall_trim kbuf1 vdd pmos_slvt l=60n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nfall2 kbuf2 fall_trim kbuf2 vdd pmos_slvt l=60n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nfall3 kbuf3 fall_trim kbuf3 vdd pmos_slvt l=60n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nfall4 kbuf4 fall_trim kbuf4 vdd pmos_slvt l=60n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nrise0 kbar0 rise_trim kbar0 vdd pmos_slvt l=60n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nrise1 kbar1 rise_trim kbar1 vdd pmos_slvt l=60n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nrise2 kbar2 rise_trim kbar2 vdd pmos_slvt l=60n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nrise3 kbar3 rise_trim kbar3 vdd pmos_slvt l=60n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nrise4 kbar4 rise_trim kbar4 vdd pmos_slvt l=60n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}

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

Cw_fall_trim fall_trim vss {cwire}
Cw_rise_trim rise_trim vss {cwire}
Cw_drive drive vss {cwire}
Cw_kbar0 kbar0 vss {cwire}
Cw_kbar1 kbar1 vss {cwire}
Cw_kbar2 kbar2 vss {cwire}
Cw_kbar3 kbar3 vss {cwire}
Cw_kbar4 kbar4 vss {cwire}
Cw_kbuf0 kbuf0 vss {cwire}
Cw_kbuf1 kbuf1 vss {cwire}
Cw_kbuf2 kbuf2 vss {cwire}
Cw_kbuf3 kbuf3 vss {cwire}
Cw_kbuf4 kbuf4 vss {cwire}
Cw_wck_split wck_split vss {cwire}
Cw_wckb_split wckb_split vss {cwire}
Cw_wck_mid wck_mid vss {cwire}
Cw_wckb_mid wckb_mid vss {cwire}
Cw_wck wck vss {cwire}
Cw_wckb wckb vss {cwire}
.ends out_buffer

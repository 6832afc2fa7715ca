* Rail-to-rail follower amplifier for the pump dump node
.subckt replica_amp inp inn out ibias vdd vss

* bias branches
Nbref1 pbias ibias bref1 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}  $ copy of the bias_gen diode, 10 uA
Nbref2 bref1 ibias bref2 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nbref3 bref2 ibias bref3 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nbref4 bref3 ibias bref4 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nbref5 bref4 ibias bref5 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nbref6 bref5 ibias bref6 vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nbreffoot bref6 vdd vss vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}  $ always-on copy of the bias_gen diode's foot, so the two stacks match
Npdiode1 pbias pbias pdiode1 vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Npdiode2 pdiode1 pbias vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Npcopy1 nbias pbias pcopy1 vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Npcopy2 pcopy1 pbias vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nndiode1 nbias nbias ndiode1 vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nndiode2 ndiode1 nbias vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

* The NMOS half works in the upper part of the window and the PMOS half in the lower part.
* Their output currents add on out, so the follower holds across the whole window.
* Each tail carries 20 uA. The gain and gm set how closely dump follows vctrl, and that
* error times the switch node capacitance is charge shared onto vctrl every cycle.

* nmos input half
Nntail1 ntail nbias ntail1 vss nmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nntail2 ntail1 nbias vss vss nmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nninp1 nmir inp ninp1 vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nninp2 ninp1 inp ntail vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nninn1 out inn ninn1 vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nninn2 ninn1 inn ntail vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Npmir1 nmir nmir pmir1 vdd pmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Npmir2 pmir1 nmir vdd vdd pmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Npout1 out nmir pout1 vdd pmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Npout2 pout1 nmir vdd vdd pmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}

* pmos input half
Nptail1 ptail pbias ptail1 vdd pmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nptail2 ptail1 pbias vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Npinp1 pmir inp pinp1 vdd pmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Npinp2 pinp1 inp ptail vdd pmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Npinn1 out inn pinn1 vdd pmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Npinn2 pinn1 inn ptail vdd pmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nnmir1 pmir pmir nmir1 vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nnmir2 nmir1 pmir vss vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nnout1 out pmir nout1 vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nnout2 nout1 pmir vss vss nmos_slvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}

* wire load
Cw_pbias pbias vss {cwire}
Cw_bref1 bref1 vss {cwire}
Cw_bref2 bref2 vss {cwire}
Cw_bref3 bref3 vss {cwire}
Cw_bref4 bref4 vss {cwire}
Cw_bref5 bref5 vss {cwire}
Cw_bref6 bref6 vss {cwire}
Cw_pdiode1 pdiode1 vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pcopy1 pcopy1 vss {cwire}
Cw_ndiode1 ndiode1 vss {cwire}
Cw_ntail ntail vss {cwire}
Cw_ntail1 ntail1 vss {cwire}
Cw_nmir nmir vss {cwire}
Cw_ninp1 ninp1 vss {cwire}
Cw_out out vss {cwire}
Cw_ninn1 ninn1 vss {cwire}
Cw_pmir1 pmir1 vss {cwire}
Cw_pout1 pout1 vss {cwire}
Cw_ptail ptail vss {cwire}
Cw_ptail1 ptail1 vss {cwire}
Cw_pmir pmir vss {cwire}
Cw_pinp1 pinp1 vss {cwire}
Cw_pinn1 pinn1 vss {cwire}
Cw_nmir1 nmir1 vss {cwire}
Cw_nout1 nout1 vss {cwire}
.ends replica_amp

* Tristate phase-frequency detector for the current-steering pump
.subckt pfd ref fb up upb dn dnb vdd vss

* ref input buffer
Nbufu1p clkub ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nbufu1n clkub ref vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nbufu2p clku clkub vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nbufu2n clku clkub vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* up flip-flop, D tied high
Npreu1 preu clku vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npreu2 xu rst preu vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nclru xu rst vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nsetup qbu xu vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nsetu1 qbu clku evalu vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nsetu2 evalu xu vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
* Weak keepers hold qbu while it is not driven, so no node floats at dc.
Nkeepup1 kpu qbui vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nkeepup2 qbu qbui kpu vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nkeepun1 qbu qbui knu vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nkeepun2 knu qbui vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* up and upb
* The pass gate stands in for an inverter, so up and upb both come two stages after qbu.
Npassun qbud vdd qbu vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npassup qbud vss qbu vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvup up0 qbud vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvun up0 qbud vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvub1p qbui qbu vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvub1n qbui qbu vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvub2p upb qbui vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvub2n upb qbui vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
* up drives the dump-side switch. The last pass gate makes it lag the vctrl side
* by a few ps, so the charge of the switch overlap lands on dump rather than on vctrl.
Nlagun up vdd up0 vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlagup up vss up0 vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* fb input buffer
Nbufd1p clkdb fb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nbufd1n clkdb fb vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nbufd2p clkd clkdb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nbufd2n clkd clkdb vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* dn flip-flop, D tied high
Npred1 pred clkd vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npred2 xd rst pred vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nclrd xd rst vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nsetdp qbd xd vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nsetd1 qbd clkd evald vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nsetd2 evald xd vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
* Weak keepers hold qbd while it is not driven, so no node floats at dc.
Nkeepdp1 kpd qbdi vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nkeepdp2 qbd qbdi kpd vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nkeepdn1 qbd qbdi knd vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nkeepdn2 knd qbdi vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* dn and dnb
* The pass gate stands in for an inverter, so dn and dnb both come two stages after qbd.
Npassdn qbdd vdd qbd vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npassdp qbdd vss qbd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvdp dn qbdd vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvdn dn qbdd vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvdb1p qbdi qbd vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvdb1n qbdi qbd vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvdb2p dnb qbdi vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndrvdb2n dnb qbdi vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* reset when both are set
Nnorp1 norm qbu vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nnorp2 rstn qbd norm vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nnorn1 rstn qbu vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nnorn2 rstn qbd vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* reset delay
* Two inverters set the UP and DN overlap: about 30 ps at fast and cold, where the pump still
* sees full pulses, and under 60 ps at slow, where overlap times UP/DN mismatch becomes offset.
* The NOR only drives the first inverter, which keeps the loop fast enough for the slow bound.
Ndly1p rstd rstn vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndly1n rstd rstn vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndly2p rst rstd vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Ndly2n rst rstd vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

* wire load
Cw_clkub clkub vss {cwire}
Cw_clku clku vss {cwire}
Cw_preu preu vss {cwire}
Cw_xu xu vss {cwire}
Cw_qbu qbu vss {cwire}
Cw_evalu evalu vss {cwire}
Cw_kpu kpu vss {cwire}
Cw_knu knu vss {cwire}
Cw_qbud qbud vss {cwire}
Cw_up0 up0 vss {cwire}
Cw_qbui qbui vss {cwire}
Cw_upb upb vss {cwire}
Cw_up up vss {cwire}
Cw_clkdb clkdb vss {cwire}
Cw_clkd clkd vss {cwire}
Cw_pred pred vss {cwire}
Cw_xd xd vss {cwire}
Cw_qbd qbd vss {cwire}
Cw_evald evald vss {cwire}
Cw_kpd kpd vss {cwire}
Cw_knd knd vss {cwire}
Cw_qbdd qbdd vss {cwire}
Cw_dn dn vss {cwire}
Cw_qbdi qbdi vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_norm norm vss {cwire}
Cw_rstn rstn vss {cwire}
Cw_rstd rstd vss {cwire}
Cw_rst rst vss {cwire}
.ends pfd

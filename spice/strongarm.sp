* StrongARM latch comparator, outputs precharged high while clk is low
.subckt strongarm inp inn clk outp outn vdd vss

* tail and input pair
Ntail tail clk vss vss nmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
* 4 fins a side puts the pair's offset near 7.5 mV sigma (15 mV over the root of the fin count)
Ninp diffp inp tail vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Ninn diffn inn tail vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}

* cross-coupled latch
Nlatchnp outn outp diffp vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nlatchnn outp outn diffn vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nlatchpp outn outp vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nlatchpn outp outn vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* precharge
Nresetoutp outp clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetoutn outn clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetdiffp diffp clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nresetdiffn diffn clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

Cw_tail tail vss {cwire}
Cw_diffp diffp vss {cwire}
Cw_diffn diffn vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends strongarm

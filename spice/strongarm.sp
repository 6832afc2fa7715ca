* StrongARM latch comparator, outputs precharged high while clk is low
.subckt strongarm inp inn clk outp outn vdd vss

* tail and input pair
* A wider tail decides faster but kicks the inputs harder. At 16 fins the slowest decision,
* at ss, 0.665 V and -40 C, still comes within 0.3 ns of the clock edge.
Ntail tail clk vss vss nmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
* The pair carries most of the offset. At 192 fins a side it is 1.5 mV sigma for the pair,
* against 2.57 mV for the whole detector. Its kickback goes into the 25 fF at each input in
* duty_detector.
Ninp diffp inp tail vss nmos_lvt l=20n nfin=192 asej={192*ajunc} adej={192*ajunc} psej={192*pjunc} pdej={192*pjunc}
Ninn diffn inn tail vss nmos_lvt l=20n nfin=192 asej={192*ajunc} adej={192*ajunc} psej={192*pjunc} pdej={192*pjunc}

* cross-coupled latch
* The latch NMOS pass about 0.17 of their threshold shift to the input whatever their width, so
* their share falls as the root of the fins: 0.9 mV sigma for the two at 16 fins. The PMOS pass
* almost nothing.
Nlatchnp outn outp diffp vss nmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nlatchnn outp outn diffn vss nmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nlatchpp outn outp vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nlatchpn outp outn vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}

* precharge
Nresetoutp outp clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetoutn outn clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetdiffp diffp clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetdiffn diffn clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

Cw_tail tail vss {cwire}
Cw_diffp diffp vss {cwire}
Cw_diffn diffn vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends strongarm

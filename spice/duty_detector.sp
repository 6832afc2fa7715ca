* Duty and quadrature detector: averaged wck against averaged wckb
.subckt duty_detector wck wckb pa pb sel clk chop dout vdd vss

* two-pole averagers
* Two 2 ns sections leave about 0.25 mV p-p of 6.5 GHz ripple between the comparator inputs
* (0.6 mV at the fast corner), under 0.05 ps of duty. They settle to 1% of a trim step in
* 25 ns (35 ns at slow), inside one comparator period.
Rwck1 wck avg_wck1 {10k*rscale}
Cwck1 avg_wck1 vss {200f*cscale}
Rwck2 avg_wck1 avg_wck {10k*rscale}
Cwck2 avg_wck vss {200f*cscale}
Rwckb1 wckb avg_wckb1 {10k*rscale}
Cwckb1 avg_wckb1 vss {200f*cscale}
Rwckb2 avg_wckb1 avg_wckb {10k*rscale}
Cwckb2 avg_wckb vss {200f*cscale}

* input swap, straight with chop low
Nchopbp chopb chop vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nchopbn chopb chop vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nstraightpn inp chopb avg_wck vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nstraightpp inp chop avg_wck vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nstraightnn inn chopb avg_wckb vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nstraightnp inn chop avg_wckb vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nswappn inp chop avg_wckb vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nswappp inp chopb avg_wckb vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nswapnn inn chop avg_wck vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nswapnp inn chopb avg_wck vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* comparator
xcomparator inp inn clk outp outn vdd vss strongarm

* NAND set/reset latch, set by outn falling
Nsetpa dout outn vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nsetpb dout doutb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nsetna dout outn set_stack vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nsetnb set_stack doutb vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetpa doutb outp vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetpb doutb dout vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetna doutb outp reset_stack vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetnb reset_stack dout vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

Cw_avg_wck1 avg_wck1 vss {cwire}
Cw_avg_wck avg_wck vss {cwire}
Cw_avg_wckb1 avg_wckb1 vss {cwire}
Cw_avg_wckb avg_wckb vss {cwire}
Cw_chopb chopb vss {cwire}
Cw_inp inp vss {cwire}
Cw_inn inn vss {cwire}
Cw_set_stack set_stack vss {cwire}
Cw_reset_stack reset_stack vss {cwire}
Cw_dout dout vss {cwire}
Cw_doutb doutb vss {cwire}
.ends duty_detector

* Duty and quadrature detector: averaged wck against wckb, or pa against pb
.subckt duty_detector wck wckb pa pb sel clk chop dout vdd vss

* two-pole averagers
* Each pair has its own, so a change of sel only has to settle the comparator inputs.
Rwck1 wck avg_wck1 {10k*rscale}
Cwck1 avg_wck1 vss {200f*cscale}
Rwck2 avg_wck1 avg_wck {10k*rscale}
Cwck2 avg_wck vss {200f*cscale}
Rwckb1 wckb avg_wckb1 {10k*rscale}
Cwckb1 avg_wckb1 vss {200f*cscale}
Rwckb2 avg_wckb1 avg_wckb {10k*rscale}
Cwckb2 avg_wckb vss {200f*cscale}
* The sensor's averagers have the same 2 ns sections at five times the resistance. Its pa and pb
* drivers (about 600 ohm) sag into 10 kohm by 6% of the averager's lag behind a change of code,
* which the trim bench's short windows would read as an offset; into 50 kohm the share is 1.2%.
Rpa1 pa avg_pa1 {50k*rscale}
Cpa1 avg_pa1 vss {40f*cscale}
Rpa2 avg_pa1 avg_pa {50k*rscale}
Cpa2 avg_pa vss {40f*cscale}
Rpb1 pb avg_pb1 {50k*rscale}
Cpb1 avg_pb1 vss {40f*cscale}
Rpb2 avg_pb1 avg_pb {50k*rscale}
Cpb2 avg_pb vss {40f*cscale}

* selector, wck and wckb with sel low
* It sits at the averagers' DC outputs, where no current flows and switch mismatch adds nothing.
Nselbp selb sel vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nselbn selb sel vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Npickwckn first selb avg_wck vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npickwckp first sel avg_wck vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npickwckbn second selb avg_wckb vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npickwckbp second sel avg_wckb vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npickpan first sel avg_pa vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npickpap first selb avg_pa vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npickpbn second sel avg_pb vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npickpbp second selb avg_pb vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* input swap, straight with chop low
* The 2-fin switches are 6 kohm at worst (ss, -40 C, mid-rail), small beside the filter's 40 kohm.
Nchopbp chopb chop vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nchopbn chopb chop vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nstraightpn orderp chopb first vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nstraightpp orderp chop first vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nstraightnn ordern chopb second vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nstraightnp ordern chop second vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nswappn orderp chop second vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nswappp orderp chopb second vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nswapnn ordern chop first vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nswapnp ordern chopb first vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* input filter
* The capacitor at each comparator gate takes the kickback of the 192-fin pair. Fed straight
* through the switches, the kick gave their mismatch about 0.1 mV of offset for each mV of
* threshold shift. The pole also cuts the 3.25 GHz ripple of pa and pb, which the averagers alone
* leave at about 1 mV (2.6 mV at fast). The capacitor is kept small because after a swap its charge
* settles with the averagers' slow pole: 0.4% of the swap is left 31.5 ns later at slow.
Rinp orderp inp {40k*rscale}
Rinn ordern inn {40k*rscale}
Cinp inp vss {25f*cscale}
Cinn inn vss {25f*cscale}

* comparator
xcomparator inp inn clk outp outn vdd vss strongarm

* output buffers
* Equal inverters on both comparator outputs, so neither sees a load that depends on the
* state of the latch behind them.
Nbufsetp set outn vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nbufsetn set outn vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nbufresetp reset outp vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nbufresetn reset outp vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* NOR set/reset latch, set when outn falls
* The set gate drives doutb and the reset gate dout.
Nresetpa dout_stack reset vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetpb dout doutb dout_stack vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetna dout reset vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nresetnb dout doutb vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nsetpa doutb_stack set vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nsetpb doutb dout doutb_stack vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nsetna doutb set vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nsetnb doutb dout vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

Cw_avg_wck1 avg_wck1 vss {cwire}
Cw_avg_wck avg_wck vss {cwire}
Cw_avg_wckb1 avg_wckb1 vss {cwire}
Cw_avg_wckb avg_wckb vss {cwire}
Cw_avg_pa1 avg_pa1 vss {cwire}
Cw_avg_pa avg_pa vss {cwire}
Cw_avg_pb1 avg_pb1 vss {cwire}
Cw_avg_pb avg_pb vss {cwire}
Cw_selb selb vss {cwire}
Cw_first first vss {cwire}
Cw_second second vss {cwire}
Cw_chopb chopb vss {cwire}
Cw_orderp orderp vss {cwire}
Cw_ordern ordern vss {cwire}
Cw_inp inp vss {cwire}
Cw_inn inn vss {cwire}
Cw_set set vss {cwire}
Cw_reset reset vss {cwire}
Cw_dout_stack dout_stack vss {cwire}
Cw_doutb_stack doutb_stack vss {cwire}
Cw_doutb doutb vss {cwire}
* dout runs out to the logic: two wire loads.
Cw_dout dout vss {2*cwire}
.ends duty_detector

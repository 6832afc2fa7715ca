* test input for sliq.datasheet's area: a level with no parts of its own and two blocks
.subckt inverter a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=10
Nn y a vss vss nmos_lvt l=40n nfin=10  $ 20 nm longer than the kit's least
Cw_y y vss {cwire}
.ends inverter
.subckt filter in out vss
R1 in out {10k*rscale}
C1 out vss {2p*cscale}
Cw_out out vss {2*cwire}
xbuf out
+ spare vdd vss inverter
.ends filter
.subckt level in out vdd vss
xa in mid vdd vss inverter
xb mid out vdd vss inverter
.ends level
.subckt top in out vdd vss
xlevel in mid vdd vss level
xfilter mid out vss filter
.ends top

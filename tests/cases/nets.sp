* test input for sliq.ngspice.subckt_nets: one cell with a child
.subckt child a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a mid vss nmos_lvt l=20n nfin=2  $ comment
Nn2 mid a vss vss nmos_lvt l=20n nfin=2
.ends child
.subckt top in out vdd vss
R1 in node1 {1k*rscale}
C1 node1 vss {1p*cscale}
xc node1
+ out vdd vss child
.ends top

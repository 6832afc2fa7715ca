* behavioural filter: R and C1 in series, C2 across, no switches (scaffolding)
.subckt loop_filter vctrl preset en vmid vss vdd
R1 vctrl c1top {7k*rscale}
C1 c1top vss {18p*cscale}
C2 vctrl vss {0.88p*cscale}
.ends loop_filter

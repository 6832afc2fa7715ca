* behavioural filter: R and C1 in series, C2 across, no switches (scaffolding)
.subckt loop_filter vctrl preset en vmid vss
R1 vctrl zero {7k*rscale}
C1 zero vss {22p*cscale}
C2 vctrl vss {0.88p*cscale}
.ends loop_filter

* behavioural pump: 20 uA per direction (scaffolding)
.subckt charge_pump up upb dn dnb vctrl ibias en vdd vss
Bpump vss vctrl I = 20u*(v(up)-v(dn))/0.7*(v(en)>0.35)
.ends charge_pump

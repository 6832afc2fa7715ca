* 2/3 modulus cell in true single-phase clock logic, the divider's first cell
.subckt div23_tspc clk modin p modout out vdd vss

* prescaler flip-flop, D = nor(out, modout and p)
Nq1_pb q1_top qb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nq1_ps q1_top swallow_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nq1_pc q1 clk q1_top vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nq1_nb q1 qb q1_bottom vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nq1_ns q1_bottom swallow_b vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
* The clocked device sits at the foot of the evaluation stack, so that q2 shares
* no charge with the stack node when it has to stay high.
Nq2_pc q2 clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nq2_nd q2 q1 q2_bottom vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nq2_nc q2_bottom clk vss vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
* q2 falls just after the clock edge, and until it does the last stage pulls qb
* down. One fin in that pull-down keeps the dip on qb under a third of vdd.
Nqb_p qb q2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nqb_nc qb clk qb_bottom vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nqb_nd qb_bottom q2 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nout_p out qb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nout_n out qb vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* modulus flip-flop, D = modin and out
Nm1_pm m1_top modin vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nm1_po m1_top out vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nm1_pc m1 clk m1_top vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nm1_nm m1 modin m1_bottom vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nm1_no m1_bottom out vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nm2_pc m2 clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nm2_nd m2 m1 m2_bottom vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nm2_nc m2_bottom clk vss vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nmb_p mb m2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nmb_nc mb clk mb_bottom vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nmb_nd mb_bottom m2 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
* modout is also the divider output and drives the PFD input buffer
Nmodout_p modout mb vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nmodout_n modout mb vss vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}

* swallow request
Nswallow_pm swallow_b modout vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nswallow_pp swallow_b p vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nswallow_nm swallow_b modout swallow_bottom vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nswallow_np swallow_bottom p vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* wiring
Cw_q1_top q1_top vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q1_bottom q1_bottom vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q2_bottom q2_bottom vss {cwire}
Cw_qb qb vss {cwire}
Cw_qb_bottom qb_bottom vss {cwire}
Cw_out out vss {cwire}
Cw_m1_top m1_top vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m1_bottom m1_bottom vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_m2_bottom m2_bottom vss {cwire}
Cw_mb mb vss {cwire}
Cw_mb_bottom mb_bottom vss {cwire}
Cw_modout modout vss {cwire}
Cw_swallow_b swallow_b vss {cwire}
Cw_swallow_bottom swallow_bottom vss {cwire}

.ends div23_tspc

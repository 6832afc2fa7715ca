* Differential-to-single-ended tap buffer with delay and duty trims, out in phase with inp
.subckt tap_buffer inp inn t0 t1 t2 t3 t4 t5 u0 u1 u2 u3 u4 u5 out vdd vss

* input inverters
* The ring node sees these two gates from each of its two buffers (inp of one, inn of the
* complementary one). 10+10 fins cost the ring about 1% at band 0 against 6+6 and bring the
* threshold mismatch down by a quarter. Mismatch here sets most of the buffer's delay and duty
* spread, since the ring's edges are slow (7 to 9 mV/ps at the crossing).
Nin_a_p a inp vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nin_a_n a inp vss vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nin_b_p b inn vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nin_b_n b inn vss vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}

* first cross-coupled pair
* As strong as the input inverters, so a and b switch together where inp and inn cross and the
* single-ended duty of the ring (57 to 60%) does not reach the output. At half this strength
* the output duty still moved 0.4% over the control window.
Nx1_a_p b a vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nx1_a_n b a vss vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nx1_b_p a b vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nx1_b_n a b vss vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}

* second stage and its cross-coupled pair
Nmid_a_p c a vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nmid_a_n c a vss vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nmid_b_p d b vdd vdd pmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nmid_b_n d b vss vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nx2_c_p d c vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Nx2_c_n d c vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Nx2_d_p c d vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Nx2_d_n c d vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

* delay trim on c and d
* A PMOS gate load whose source and drain sit on a high bit forms a channel while its node is
* low, and one on a low bit never does, so a higher code adds load. Both edges of out come
* from d, and c and d swap roles between the two edges, so equal loads on both move the two
* edges of out together. The gate loads don't scale with cscale, unlike a capacitor.
Ntc0 t0 c t0 vdd pmos_lvt l=80n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntc1 t1 c t1 vdd pmos_lvt l=80n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ntc2 t2 c t2 vdd pmos_lvt l=80n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Ntc3 t3 c t3 vdd pmos_lvt l=80n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Ntc4 t4 c t4 vdd pmos_lvt l=80n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Ntc5 t5 c t5 vdd pmos_lvt l=80n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}
Ntd0 t0 d t0 vdd pmos_lvt l=80n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ntd1 t1 d t1 vdd pmos_lvt l=80n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ntd2 t2 d t2 vdd pmos_lvt l=80n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Ntd3 t3 d t3 vdd pmos_lvt l=80n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Ntd4 t4 d t4 vdd pmos_lvt l=80n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Ntd5 t5 d t5 vdd pmos_lvt l=80n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}

* fall path: r1, then dd with the duty trim
* dd is pulled up from r1 through 4 fins and loaded with the u gate loads, so u sets when it
* rises. Its pull-down waits for late, so dd falls only after dr has switched y, and out's
* rising edge never sees u.
Nr1_p r1 d vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nr1_n r1 d vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Ndd_p dd r1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Ndd_n dd r1 dd_stack vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ndd_late dd_stack late vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Nu0 u0 dd u0 vdd pmos_lvt l=80n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nu1 u1 dd u1 vdd pmos_lvt l=80n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nu2 u2 dd u2 vdd pmos_lvt l=80n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nu3 u3 dd u3 vdd pmos_lvt l=80n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nu4 u4 dd u4 vdd pmos_lvt l=80n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nu5 u5 dd u5 vdd pmos_lvt l=80n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}

* rise path: replica of dd at code 0, then dr
* rr is dd's twin with its gate loads held at code 0, so out's rising edge is as late as its
* falling edge at code 0 on every corner. With a bare inverter pair in its place the duty
* at code 0 sat 4.6% high at typical.
Nrr_p rr d vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nrr_n rr d vss vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nrr_on vdd rr vdd vdd pmos_lvt l=80n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}
Nrr_off vss rr vss vdd pmos_lvt l=80n nfin=31 asej={31*ajunc} adej={31*ajunc} psej={31*pjunc} pdej={31*pjunc}
Ndr_p dr rr vdd vdd pmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Ndr_n dr rr vss vss nmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Nlate_p late dr vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nlate_n late dr vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* output OAI21, y = not(dd and (d or dr)), and two inverters to out
* y falls when dr falls, with d already low, and rises when dd rises, with d already high.
* The OAI is kept small so it loads dd and dr lightly, and the 21p/18n driver gives out the
* edges of the plain buffer. 11p/10n in the middle centres the duty at code 0 (49.9 to 50.1%
* over corners). A fin either way there moves it by about 0.5%.
Ny_pd y_pstack d vdd vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Ny_pr y dr y_pstack vdd pmos_lvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Ny_pdd y dd vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ny_ndd y dd y_nstack vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ny_nd y_nstack d vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ny_nr y_nstack dr vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nyb_p yb y vdd vdd pmos_lvt l=20n nfin=11 asej={11*ajunc} adej={11*ajunc} psej={11*pjunc} pdej={11*pjunc}
Nyb_n yb y vss vss nmos_lvt l=20n nfin=10 asej={10*ajunc} adej={10*ajunc} psej={10*pjunc} pdej={10*pjunc}
Nout_p out yb vdd vdd pmos_lvt l=20n nfin=21 asej={21*ajunc} adej={21*ajunc} psej={21*pjunc} pdej={21*pjunc}
Nout_n out yb vss vss nmos_lvt l=20n nfin=18 asej={18*ajunc} adej={18*ajunc} psej={18*pjunc} pdej={18*pjunc}

Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
Cw_d d vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_dd dd vss {cwire}
Cw_dd_stack dd_stack vss {cwire}
Cw_rr rr vss {cwire}
Cw_dr dr vss {cwire}
Cw_late late vss {cwire}
Cw_y_pstack y_pstack vss {cwire}
Cw_y_nstack y_nstack vss {cwire}
Cw_y y vss {cwire}
Cw_yb yb vss {cwire}
* The output runs from the ring to the doubler, the divider and the phase outputs: two wire loads.
Cw_out out vss {2*cwire}

.ends tap_buffer

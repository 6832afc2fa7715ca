* Differential-to-single-ended tap buffer, out in phase with inp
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

* output driver on d, and a dummy on c so both halves carry the same gate load
* 21p against 18n centres the duty of a phase output with its doubler, divider and phase
* loads (49.9 to 50.3% over corners, bands and the window). Each PMOS fin moves it about 0.1%.
Nout_p out d vdd vdd pmos_lvt l=20n nfin=21 asej={21*ajunc} adej={21*ajunc} psej={21*pjunc} pdej={21*pjunc}
Nout_n out d vss vss nmos_lvt l=20n nfin=18 asej={18*ajunc} adej={18*ajunc} psej={18*pjunc} pdej={18*pjunc}
Ndum_p spare c vdd vdd pmos_lvt l=20n nfin=21 asej={21*ajunc} adej={21*ajunc} psej={21*pjunc} pdej={21*pjunc}
Ndum_n spare c vss vss nmos_lvt l=20n nfin=18 asej={18*ajunc} adej={18*ajunc} psej={18*pjunc} pdej={18*pjunc}

Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
Cw_d d vss {cwire}
* The output runs from the ring to the doubler, the divider and the phase outputs: two wire loads.
Cw_out out vss {2*cwire}
Cw_spare spare vss {cwire}

.ends tap_buffer

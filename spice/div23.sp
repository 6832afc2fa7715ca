* 2/3 modulus cell in static CMOS, the divider's second and third cells
.subckt div23 clk modin p modout out vdd vss

* clock complement
Nclk_b_p clk_b clk vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nclk_b_n clk_b clk vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* next prescaler state and its complement
Nnext_q_po next_q_top out vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nnext_q_pm next_q modout next_q_top vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nnext_q_pp next_q p next_q_top vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nnext_q_no next_q out vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nnext_q_nm next_q modout next_q_bottom vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nnext_q_np next_q_bottom p vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nnext_q_b_p next_q_b next_q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nnext_q_b_n next_q_b next_q vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* next modulus state, complemented
Nnext_m_b_pm next_m_b modin vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nnext_m_b_po next_m_b out vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nnext_m_b_nm next_m_b modin next_m_b_bottom vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nnext_m_b_no next_m_b_bottom out vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* prescaler flip-flop
Nq_master_pass_n next_q_b clk_b q_master vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_master_pass_p next_q_b clk q_master vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_master_inv_p q_master_b q_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_master_inv_n q_master_b q_master vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_master_hold_p q_master_hold_top q_master_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_master_hold_pc q_master clk_b q_master_hold_top vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_master_hold_nc q_master clk q_master_hold_bottom vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_master_hold_n q_master_hold_bottom q_master_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_slave_pass_n q_master_b clk q_slave vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_slave_pass_p q_master_b clk_b q_slave vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_slave_inv_p q_slave_b q_slave vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_slave_inv_n q_slave_b q_slave vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_slave_hold_p q_slave_hold_top q_slave_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_slave_hold_pc q_slave clk q_slave_hold_top vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_slave_hold_nc q_slave clk_b q_slave_hold_bottom vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nq_slave_hold_n q_slave_hold_bottom q_slave_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nout_p out q_slave_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nout_n out q_slave_b vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* modulus flip-flop
Nm_master_pass_n next_m_b clk_b m_master vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_master_pass_p next_m_b clk m_master vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_master_inv_p m_master_b m_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_master_inv_n m_master_b m_master vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_master_hold_p m_master_hold_top m_master_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_master_hold_pc m_master clk_b m_master_hold_top vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_master_hold_nc m_master clk m_master_hold_bottom vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_master_hold_n m_master_hold_bottom m_master_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_slave_pass_n m_master_b clk m_slave vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_slave_pass_p m_master_b clk_b m_slave vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_slave_inv_p m_slave_b m_slave vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_slave_inv_n m_slave_b m_slave vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_slave_hold_p m_slave_hold_top m_slave_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_slave_hold_pc m_slave clk m_slave_hold_top vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_slave_hold_nc m_slave clk_b m_slave_hold_bottom vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm_slave_hold_n m_slave_hold_bottom m_slave_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nmodout_p modout m_slave_b vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nmodout_n modout m_slave_b vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* wiring
Cw_clk_b clk_b vss {cwire}
Cw_next_q_top next_q_top vss {cwire}
Cw_next_q next_q vss {cwire}
Cw_next_q_bottom next_q_bottom vss {cwire}
Cw_next_q_b next_q_b vss {cwire}
Cw_next_m_b next_m_b vss {cwire}
Cw_next_m_b_bottom next_m_b_bottom vss {cwire}
Cw_q_master q_master vss {cwire}
Cw_q_master_b q_master_b vss {cwire}
Cw_q_master_hold_top q_master_hold_top vss {cwire}
Cw_q_master_hold_bottom q_master_hold_bottom vss {cwire}
Cw_q_slave q_slave vss {cwire}
Cw_q_slave_b q_slave_b vss {cwire}
Cw_q_slave_hold_top q_slave_hold_top vss {cwire}
Cw_q_slave_hold_bottom q_slave_hold_bottom vss {cwire}
Cw_m_master m_master vss {cwire}
Cw_m_master_b m_master_b vss {cwire}
Cw_m_master_hold_top m_master_hold_top vss {cwire}
Cw_m_master_hold_bottom m_master_hold_bottom vss {cwire}
Cw_m_slave m_slave vss {cwire}
Cw_m_slave_b m_slave_b vss {cwire}
Cw_m_slave_hold_top m_slave_hold_top vss {cwire}
Cw_m_slave_hold_bottom m_slave_hold_bottom vss {cwire}
Cw_out out vss {cwire}
Cw_modout modout vss {cwire}

.ends div23

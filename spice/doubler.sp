* XNOR frequency doubler on the 0 and 90 degree taps
.subckt doubler b d out vdd vss

* complements
Nbinvp bbar b vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nbinvn bbar b vss vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Ndinvp dbar d vdd vdd pmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Ndinvn dbar d vss vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}

* Always-on pass gates give the true inputs the complements' delay, so both NANDs switch
* together and the two write-clock periods of a ring period stay equal. The sizes match the
* arrival at the NAND outputs, not at the pass-gate outputs, because the pass gates' slower
* edges slow the NAND that they drive.
Nbpassn btrue vdd b vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nbpassp btrue vss b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndpassn dtrue vdd d vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ndpassp dtrue vss d vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* NAND(b, d) and NAND(bbar, dbar), later input at the top of each stack
Ntruepd nand_true dtrue vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ntruepb nand_true btrue vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ntruend nand_true dtrue nand_true_stack vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ntruenb nand_true_stack btrue vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ncomppd nand_comp dbar vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ncomppb nand_comp bbar vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ncompnd nand_comp dbar nand_comp_stack vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ncompnb nand_comp_stack bbar vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

* output NAND
* Its pull-down is two stacks with the inputs in both orders, so both write-clock pulses of a
* ring period end through the same mix of top and bottom devices. The 9-fin pull-ups leave the
* doubled clock about 0.5 ps long at half swing, which the out_buffer's input stage takes back.
Noutpt out nand_true vdd vdd pmos_lvt l=20n nfin=9 asej={9*ajunc} adej={9*ajunc} psej={9*pjunc} pdej={9*pjunc}
Noutpc out nand_comp vdd vdd pmos_lvt l=20n nfin=9 asej={9*ajunc} adej={9*ajunc} psej={9*pjunc} pdej={9*pjunc}
Noutnta out nand_true out_stack_a vss nmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Noutnca out_stack_a nand_comp vss vss nmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Noutncb out nand_comp out_stack_b vss nmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Noutntb out_stack_b nand_true vss vss nmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}

Cw_bbar bbar vss {cwire}
Cw_dbar dbar vss {cwire}
Cw_btrue btrue vss {cwire}
Cw_dtrue dtrue vss {cwire}
Cw_nand_true nand_true vss {cwire}
Cw_nand_true_stack nand_true_stack vss {cwire}
Cw_nand_comp nand_comp vss {cwire}
Cw_nand_comp_stack nand_comp_stack vss {cwire}
Cw_out_stack_a out_stack_a vss {cwire}
Cw_out_stack_b out_stack_b vss {cwire}
Cw_out out vss {cwire}
.ends doubler

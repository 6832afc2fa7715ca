* XNOR frequency doubler on the 0 and 90 degree phases and their complements
.subckt doubler b d bbar dbar out vdd vss

* NAND(b, d) and NAND(bbar, dbar), later input at the top of each stack
* The complements are the 180 and 270 degree phase outputs, not inverters on b and d. Every
* rising edge of out comes from a rising edge of d or dbar through identical NANDs, so the two
* write-clock cycles of a ring period stay equal whatever the tap duty. Inverters with matched
* always-on pass gates drifted apart over corners and mismatch: on the ring-driven doubler bench's
* deck at 3.25 GHz (schematic, 2026-12-22) their worst single cycle was 4.05% off 50% at slow over
* 8 seeds, against 1.84% here.
Ntruepd nand_true d vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ntruepb nand_true b vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ntruend nand_true d nand_true_stack vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ntruenb nand_true_stack b vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ncomppd nand_comp dbar vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ncomppb nand_comp bbar vdd vdd pmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ncompnd nand_comp dbar nand_comp_stack vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}
Ncompnb nand_comp_stack bbar vss vss nmos_lvt l=20n nfin=6 asej={6*ajunc} adej={6*ajunc} psej={6*pjunc} pdej={6*pjunc}

* output NAND
* Its pull-down is two stacks with the inputs in both orders, so both write-clock pulses of a
* ring period end through the same mix of top and bottom devices. The 9-fin pull-ups leave the
* doubled clock about 0.3 ps short at typical and 0.6 ps long at fast, which the out_buffer passes on.
Noutpt out nand_true vdd vdd pmos_lvt l=20n nfin=9 asej={9*ajunc} adej={9*ajunc} psej={9*pjunc} pdej={9*pjunc}
Noutpc out nand_comp vdd vdd pmos_lvt l=20n nfin=9 asej={9*ajunc} adej={9*ajunc} psej={9*pjunc} pdej={9*pjunc}
Noutnta out nand_true out_stack_a vss nmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Noutnca out_stack_a nand_comp vss vss nmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Noutncb out nand_comp out_stack_b vss nmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}
Noutntb out_stack_b nand_true vss vss nmos_lvt l=20n nfin=5 asej={5*ajunc} adej={5*ajunc} psej={5*pjunc} pdej={5*pjunc}

Cw_nand_true nand_true vss {cwire}
Cw_nand_true_stack nand_true_stack vss {cwire}
Cw_nand_comp nand_comp vss {cwire}
Cw_nand_comp_stack nand_comp_stack vss {cwire}
Cw_out_stack_a out_stack_a vss {cwire}
Cw_out_stack_b out_stack_b vss {cwire}
Cw_out out vss {cwire}
.ends doubler

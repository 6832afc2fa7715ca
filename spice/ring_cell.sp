* Skewed P-latch delay cell of the quadrature ring
.subckt ring_cell inp inn skp skn outp outn vctrl en vdd vss

* enable
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nenb_n enb en vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
* Each side has its own header, so the reset below finds no path from outn through
* the pull-ups to outp.
Nhead_p top_p enb vdd vdd pmos_lvt l=20n nfin=250 asej={250*ajunc} adej={250*ajunc} psej={250*pjunc} pdej={250*pjunc}
Nhead_n top_n enb vdd vdd pmos_lvt l=20n nfin=250 asej={250*ajunc} adej={250*ajunc} psej={250*pjunc} pdej={250*pjunc}

* pull-ups from two stages back, and the latch
* The ring core runs at twice the minimum length to keep flicker noise down.
Nup_p outp skp top_p vdd pmos_lvt l=40n nfin=62 asej={62*ajunc} adej={62*ajunc} psej={62*pjunc} pdej={62*pjunc}
Nup_n outn skn top_n vdd pmos_lvt l=40n nfin=62 asej={62*ajunc} adej={62*ajunc} psej={62*pjunc} pdej={62*pjunc}
Nlatch_p outp outn top_p vdd pmos_lvt l=40n nfin=31 asej={31*ajunc} adej={31*ajunc} psej={31*pjunc} pdej={31*pjunc}
Nlatch_n outn outp top_n vdd pmos_lvt l=40n nfin=31 asej={31*ajunc} adej={31*ajunc} psej={31*pjunc} pdej={31*pjunc}

* pull-downs from the previous stage
Ndown_p outp inn tail vss nmos_lvt l=40n nfin=93 asej={93*ajunc} adej={93*ajunc} psej={93*pjunc} pdej={93*pjunc}
Ndown_n outn inp tail vss nmos_lvt l=40n nfin=93 asej={93*ajunc} adej={93*ajunc} psej={93*pjunc} pdej={93*pjunc}

* tail
* The fixed path (25 fins) against the vctrl path (32 fins) sets how far vctrl
* moves a band, about a quarter of its frequency over the window.
Nfix tail en vss vss nmos_lvt l=40n nfin=25 asej={25*ajunc} adej={25*ajunc} psej={25*pjunc} pdej={25*pjunc}
Ntune tail vctrl foot vss nmos_slvt l=40n nfin=32 asej={32*ajunc} adej={32*ajunc} psej={32*pjunc} pdej={32*pjunc}
Nfoot foot en vss vss nmos_lvt l=20n nfin=128 asej={128*ajunc} adej={128*ajunc} psej={128*pjunc} pdej={128*pjunc}

* Disabled, every cell holds outp low and outn high, which is one instant of the
* wanted mode, so the ring starts in that mode when en rises.
Nreset_p outp enb vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nreset_n outn en vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* balance the reset devices so outp and outn carry the same load
Ndummy_p outp vdd vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ndummy_n outn vss vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* Each tap runs across the ring to two ring cells (input and skew input), its band bank, its
* trim load and two tap buffers, so it carries two wire loads.
Cw_outp outp vss {2*cwire}
Cw_outn outn vss {2*cwire}
Cw_enb enb vss {cwire}
Cw_top_p top_p vss {cwire}
Cw_top_n top_n vss {cwire}
Cw_tail tail vss {cwire}
Cw_foot foot vss {cwire}

.ends ring_cell

* Quadrature sensor: rising-edge spacing of the phase outputs as the duty of pa against pb
.subckt quad_sensor ph0 ph90 ph180 ph270 en m0 m1 swap pa pb vdd vss

* pass gates at the phase outputs
* Every channel node carries exactly two gates and every phase output drives two into a channel in
* every setting. With 2+2 fins of slvt the gate lag is about 4 ps and its spread 0.12 ps at typical
* and 0.17 ps at slow (one sigma, gate alone). Four gates on a node, or lvt devices, raised it by half.
* Channels x1 and x2 serve modes 00 and 11, y1 and y2 mode 10, z1 to z4 mode 01. Channels x3, x4, y3
* and y4 are loads only, so x3, x4 and y3 have one gate that never turns on.
Npass_x1_ph0n x1 half_straight ph0 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x1_ph0p x1 half_straight_b ph0 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x1_ph180n x1 half_swapped ph180 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x1_ph180p x1 half_swapped_b ph180 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x2_ph180n x2 half_straight ph180 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x2_ph180p x2 half_straight_b ph180 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x2_ph0n x2 half_swapped ph0 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x2_ph0p x2 half_swapped_b ph0 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y1_ph90n y1 half_straight ph90 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y1_ph90p y1 half_straight_b ph90 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y1_ph270n y1 half_swapped ph270 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y1_ph270p y1 half_swapped_b ph270 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y2_ph270n y2 half_straight ph270 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y2_ph270p y2 half_straight_b ph270 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y2_ph90n y2 half_swapped ph90 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y2_ph90p y2 half_swapped_b ph90 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z1_ph0n z1 quarter_straight ph0 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z1_ph0p z1 quarter_straight_b ph0 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z1_ph90n z1 quarter_swapped ph90 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z1_ph90p z1 quarter_swapped_b ph90 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z2_ph90n z2 quarter_straight ph90 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z2_ph90p z2 quarter_straight_b ph90 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z2_ph180n z2 quarter_swapped ph180 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z2_ph180p z2 quarter_swapped_b ph180 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z3_ph90n z3 quarter_straight ph90 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z3_ph90p z3 quarter_straight_b ph90 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z3_ph0n z3 quarter_swapped ph0 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z3_ph0p z3 quarter_swapped_b ph0 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z4_ph180n z4 quarter_straight ph180 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z4_ph180p z4 quarter_straight_b ph180 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z4_ph90n z4 quarter_swapped ph90 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_z4_ph90p z4 quarter_swapped_b ph90 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x3_ph0n x3 enable ph0 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x3_ph0p x3 en_b ph0 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x3_ph180n x3 vss ph180 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x3_ph180p x3 vdd ph180 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x4_ph180n x4 enable ph180 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x4_ph180p x4 en_b ph180 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x4_ph0n x4 vss ph0 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_x4_ph0p x4 vdd ph0 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y3_ph270n y3 enable ph270 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y3_ph270p y3 en_b ph270 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y3_ph90n y3 vss ph90 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y3_ph90p y3 vdd ph90 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y4_ph90n y4 half ph90 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y4_ph90p y4 half_off ph90 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y4_ph270n y4 quarter ph270 vss nmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Npass_y4_ph270p y4 quarter_off ph270 vdd pmos_slvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* stubs, always off, so that every phase output carries eight pass gates
* One 4-fin or 8-fin stub stands for two or four 2-fin gates and has the same junction and overlap load.
Nstub_ph0n vss vss ph0 vss nmos_slvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nstub_ph0p vss vdd ph0 vdd pmos_slvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nstub_ph180n vss vss ph180 vss nmos_slvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nstub_ph180p vss vdd ph180 vdd pmos_slvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nstub_ph270n vss vss ph270 vss nmos_slvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}
Nstub_ph270p vss vdd ph270 vdd pmos_slvt l=20n nfin=8 asej={8*ajunc} adej={8*ajunc} psej={8*pjunc} pdej={8*pjunc}

* channel inverters and idle pull-downs
* Every channel has the same first gate, so that a channel that is only a load looks like one in use.
Nx1_invertp x1_b x1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nx1_invertn x1_b x1 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_x1 x1 half_off vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nx2_invertp x2_b x2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nx2_invertn x2_b x2 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_x2 x2 half_off vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ny1_invertp y1_b y1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ny1_invertn y1_b y1 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_y1 y1 half_off vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ny2_invertp y2_b y2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ny2_invertn y2_b y2 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_y2 y2 half_off vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nz1_invertp z1_b z1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nz1_invertn z1_b z1 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_z1 z1 quarter_off vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nz2_invertp z2_b z2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nz2_invertn z2_b z2 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_z2 z2 quarter_off vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nz3_invertp z3_b z3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nz3_invertn z3_b z3 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_z3 z3 quarter_off vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nz4_invertp z4_b z4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nz4_invertn z4_b z4 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_z4 z4 quarter_off vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nx3_invertp x3_b x3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nx3_invertn x3_b x3 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_x3 x3 en_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nx4_invertp x4_b x4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nx4_invertn x4_b x4 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_x4 x4 en_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ny3_invertp y3_b y3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ny3_invertn y3_b y3 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_y3 y3 en_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Ny4_invertp y4_b y4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Ny4_invertn y4_b y4 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nidle_y4 y4 en_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* falling edges for mode 11
Nx1_fall_invertp x1_fall x1_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nx1_fall_invertn x1_fall x1_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nx2_fall_invertp x2_fall x2_b vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nx2_fall_invertn x2_fall x2_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* input select
* A latch input always reaches its pulse generator through the same gates in both orders of a loop.
* Latch b mirrors latch a in every mode, so the set and reset delays cancel within each reading.
* The selects have 4-fin drivers because a shared 1-fin select let one latch's edge move the other's.
Na_set_mode00n a_set_low m0_b x1_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_mode00p a_set_low m0_select x1_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_mode01n a_set_low m0_select z1_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_mode01p a_set_low m0_b z1_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_mode10n a_set_high m0_b y1_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_mode10p a_set_high m0_select y1_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_mode11n a_set_high m0_select x1_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_mode11p a_set_high m0_b x1_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_lown a_set_in m1_b a_set_low vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_lowp a_set_in m1_select a_set_low vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_highn a_set_in m1_select a_set_high vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_highp a_set_in m1_b a_set_high vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_mode00n a_reset_low m0_b x2_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_mode00p a_reset_low m0_select x2_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_mode01n a_reset_low m0_select z2_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_mode01p a_reset_low m0_b z2_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_mode10n a_reset_high m0_b y2_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_mode10p a_reset_high m0_select y2_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_mode11n a_reset_high m0_select x1_fall vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_mode11p a_reset_high m0_b x1_fall vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_lown a_reset_in m1_b a_reset_low vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_lowp a_reset_in m1_select a_reset_low vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_highn a_reset_in m1_select a_reset_high vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_highp a_reset_in m1_b a_reset_high vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_mode00n b_set_low m0_b x2_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_mode00p b_set_low m0_select x2_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_mode01n b_set_low m0_select z3_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_mode01p b_set_low m0_b z3_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_mode10n b_set_high m0_b y2_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_mode10p b_set_high m0_select y2_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_mode11n b_set_high m0_select x2_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_mode11p b_set_high m0_b x2_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_lown b_set_in m1_b b_set_low vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_lowp b_set_in m1_select b_set_low vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_highn b_set_in m1_select b_set_high vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_highp b_set_in m1_b b_set_high vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_mode00n b_reset_low m0_b x1_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_mode00p b_reset_low m0_select x1_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_mode01n b_reset_low m0_select z4_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_mode01p b_reset_low m0_b z4_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_mode10n b_reset_high m0_b y1_b vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_mode10p b_reset_high m0_select y1_b vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_mode11n b_reset_high m0_select x2_fall vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_mode11p b_reset_high m0_b x2_fall vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_lown b_reset_in m1_b b_reset_low vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_lowp b_reset_in m1_select b_reset_low vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_highn b_reset_in m1_select b_reset_high vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_highp b_reset_in m1_b b_reset_high vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
* pulse generators
* A pulse lasts three inverter delays (30 to 36 ps at typical with the wire load). That flips the latch,
* and the pulse ends before the other input's edge a quarter period later at slow.
Na_set_delay1p a_set_d1 a_set_in vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_delay1n a_set_d1 a_set_in vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_delay2p a_set_d2 a_set_d1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_set_delay2n a_set_d2 a_set_d1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_set_delay3p a_set_d3 a_set_d2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_set_delay3n a_set_d3 a_set_d2 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_set_delay4p a_set_d4 a_set_d3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_set_delay4n a_set_d4 a_set_d3 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_set_pulsep0 a_set_pulse_b a_set_d1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_pulsep1 a_set_pulse_b a_set_d4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_pulsen0 a_set_pulse_b a_set_d1 a_set_pulse_b_stack vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_set_pulsen1 a_set_pulse_b_stack a_set_d4 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_delay1p a_reset_d1 a_reset_in vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_reset_delay1n a_reset_d1 a_reset_in vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_reset_delay2p a_reset_d2 a_reset_d1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_reset_delay2n a_reset_d2 a_reset_d1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_reset_delay3p a_reset_d3 a_reset_d2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_reset_delay3n a_reset_d3 a_reset_d2 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_reset_pulsen0 a_reset_pulse a_reset_in vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_reset_pulsen1 a_reset_pulse a_reset_d3 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Na_reset_pulsep0 a_reset_pulse a_reset_in a_reset_pulse_stack vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Na_reset_pulsep1 a_reset_pulse_stack a_reset_d3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_delay1p b_set_d1 b_set_in vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_delay1n b_set_d1 b_set_in vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_delay2p b_set_d2 b_set_d1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_set_delay2n b_set_d2 b_set_d1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_set_delay3p b_set_d3 b_set_d2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_set_delay3n b_set_d3 b_set_d2 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_set_delay4p b_set_d4 b_set_d3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_set_delay4n b_set_d4 b_set_d3 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_set_pulsep0 b_set_pulse_b b_set_d1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_pulsep1 b_set_pulse_b b_set_d4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_pulsen0 b_set_pulse_b b_set_d1 b_set_pulse_b_stack vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_set_pulsen1 b_set_pulse_b_stack b_set_d4 vss vss nmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_delay1p b_reset_d1 b_reset_in vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_reset_delay1n b_reset_d1 b_reset_in vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_reset_delay2p b_reset_d2 b_reset_d1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_reset_delay2n b_reset_d2 b_reset_d1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_reset_delay3p b_reset_d3 b_reset_d2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_reset_delay3n b_reset_d3 b_reset_d2 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_reset_pulsen0 b_reset_pulse b_reset_in vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_reset_pulsen1 b_reset_pulse b_reset_d3 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nb_reset_pulsep0 b_reset_pulse b_reset_in b_reset_pulse_stack vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}
Nb_reset_pulsep1 b_reset_pulse_stack b_reset_d3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ajunc} adej={2*ajunc} psej={2*pjunc} pdej={2*pjunc}

* latches
* Set pulls q up and reset pulls it down, so both edges of pa start at the same node. The rvt keeper
* gives way to the 4-fin set and 3-fin reset devices at every corner.
Nlatch_set_a q_a a_set_pulse_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nlatch_reset_a q_a a_reset_pulse vss vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nlatch_clear_a q_a en_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlatch_keep_ap keep_a q_a vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlatch_keep_an keep_a q_a vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlatch_hold_ap q_a keep_a vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlatch_hold_an q_a keep_a vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlatch_set_b q_b b_set_pulse_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nlatch_reset_b q_b b_reset_pulse vss vss nmos_lvt l=20n nfin=3 asej={3*ajunc} adej={3*ajunc} psej={3*pjunc} pdej={3*pjunc}
Nlatch_clear_b q_b en_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlatch_keep_bp keep_b q_b vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlatch_keep_bn keep_b q_b vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlatch_hold_bp q_b keep_b vdd vdd pmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nlatch_hold_bn q_b keep_b vss vss nmos_rvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}

* output drivers
* 16 fins hold pa and pb within about 20 mV of the rails into the 10 kOhm averager.
Npre_ap drive_a q_a vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Npre_an drive_a q_a vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Npre_bp drive_b q_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Npre_bn drive_b q_b vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nout_ap pa drive_a vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nout_an pa drive_a vss vss nmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nout_bp pb drive_b vdd vdd pmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}
Nout_bn pb drive_b vss vss nmos_lvt l=20n nfin=16 asej={16*ajunc} adej={16*ajunc} psej={16*pjunc} pdej={16*pjunc}

* mode decoder
Nen_invertp en_b en vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nen_invertn en_b en vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nenable_drivep enable en_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nenable_driven enable en_b vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nswap_invertp swap_b swap vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nswap_invertn swap_b swap vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nm0_invertp m0_b m0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nm0_invertn m0_b m0 vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nm0_drivep m0_select m0_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nm0_driven m0_select m0_b vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nm1_invertp m1_b m1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nm1_invertn m1_b m1 vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nm1_drivep m1_select m1_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nm1_driven m1_select m1_b vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_decoden0 quarter_mode m0_b vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nquarter_decoden1 quarter_mode m1 vss vss nmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nquarter_decodep0 quarter_mode m0_b quarter_mode_stack vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nquarter_decodep1 quarter_mode_stack m1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ajunc} adej={1*ajunc} psej={1*pjunc} pdej={1*pjunc}
Nquarter_off_decodep0 quarter_off en vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_off_decodep1 quarter_off quarter_mode vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_off_decoden0 quarter_off en quarter_off_stack vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_off_decoden1 quarter_off_stack quarter_mode vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_drivep quarter quarter_off vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_driven quarter quarter_off vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_decoden0 half en_b vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_decoden1 half quarter_mode vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_decodep0 half en_b half_stack vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_decodep1 half_stack quarter_mode vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_off_drivep half_off half vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_off_driven half_off half vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
* select lines
* Phase edges kick the select lines through the pass gates, so every line has its own driver.
Nhalf_straight_decoden0 half_straight half_off vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_straight_decoden1 half_straight swap vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_straight_decodep0 half_straight half_off half_straight_stack vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_straight_decodep1 half_straight_stack swap vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_straight_drivep half_straight_b half_straight vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_straight_driven half_straight_b half_straight vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_swapped_decodep0 half_swapped_b half vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_swapped_decodep1 half_swapped_b swap vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_swapped_decoden0 half_swapped_b half half_swapped_b_stack vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_swapped_decoden1 half_swapped_b_stack swap vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_swapped_drivep half_swapped half_swapped_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nhalf_swapped_driven half_swapped half_swapped_b vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_straight_decoden0 quarter_straight quarter_off vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_straight_decoden1 quarter_straight swap vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_straight_decodep0 quarter_straight quarter_off quarter_straight_stack vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_straight_decodep1 quarter_straight_stack swap vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_straight_drivep quarter_straight_b quarter_straight vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_straight_driven quarter_straight_b quarter_straight vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_swapped_decodep0 quarter_swapped_b quarter vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_swapped_decodep1 quarter_swapped_b swap vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_swapped_decoden0 quarter_swapped_b quarter quarter_swapped_b_stack vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_swapped_decoden1 quarter_swapped_b_stack swap vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_swapped_drivep quarter_swapped quarter_swapped_b vdd vdd pmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
Nquarter_swapped_driven quarter_swapped quarter_swapped_b vss vss nmos_lvt l=20n nfin=4 asej={4*ajunc} adej={4*ajunc} psej={4*pjunc} pdej={4*pjunc}
* decoupling on the quarter lines
* Two ph90 gates sit on each quarter line, and their kick sped the ph90 edges by up to 0.08 ps.
Cdecouple_quarter_straight quarter_straight vss {4f*cscale}
Cdecouple_quarter_straight_b quarter_straight_b vss {4f*cscale}
Cdecouple_quarter_swapped quarter_swapped vss {4f*cscale}
Cdecouple_quarter_swapped_b quarter_swapped_b vss {4f*cscale}

* wire
Cw_x1 x1 vss {cwire}
Cw_half_straight half_straight vss {cwire}
Cw_half_straight_b half_straight_b vss {cwire}
Cw_half_swapped half_swapped vss {cwire}
Cw_half_swapped_b half_swapped_b vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_z1 z1 vss {cwire}
Cw_quarter_straight quarter_straight vss {cwire}
Cw_quarter_straight_b quarter_straight_b vss {cwire}
Cw_quarter_swapped quarter_swapped vss {cwire}
Cw_quarter_swapped_b quarter_swapped_b vss {cwire}
Cw_z2 z2 vss {cwire}
Cw_z3 z3 vss {cwire}
Cw_z4 z4 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_enable enable vss {cwire}
Cw_en_b en_b vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_y4 y4 vss {cwire}
Cw_half half vss {cwire}
Cw_half_off half_off vss {cwire}
Cw_quarter quarter vss {cwire}
Cw_quarter_off quarter_off vss {cwire}
Cw_x1_b x1_b vss {cwire}
Cw_x2_b x2_b vss {cwire}
Cw_y1_b y1_b vss {cwire}
Cw_y2_b y2_b vss {cwire}
Cw_z1_b z1_b vss {cwire}
Cw_z2_b z2_b vss {cwire}
Cw_z3_b z3_b vss {cwire}
Cw_z4_b z4_b vss {cwire}
Cw_x3_b x3_b vss {cwire}
Cw_x4_b x4_b vss {cwire}
Cw_y3_b y3_b vss {cwire}
Cw_y4_b y4_b vss {cwire}
Cw_x1_fall x1_fall vss {cwire}
Cw_x2_fall x2_fall vss {cwire}
Cw_a_set_low a_set_low vss {cwire}
Cw_m0_b m0_b vss {cwire}
Cw_m0_select m0_select vss {cwire}
Cw_a_set_high a_set_high vss {cwire}
Cw_a_set_in a_set_in vss {cwire}
Cw_m1_b m1_b vss {cwire}
Cw_m1_select m1_select vss {cwire}
Cw_a_reset_low a_reset_low vss {cwire}
Cw_a_reset_high a_reset_high vss {cwire}
Cw_a_reset_in a_reset_in vss {cwire}
Cw_b_set_low b_set_low vss {cwire}
Cw_b_set_high b_set_high vss {cwire}
Cw_b_set_in b_set_in vss {cwire}
Cw_b_reset_low b_reset_low vss {cwire}
Cw_b_reset_high b_reset_high vss {cwire}
Cw_b_reset_in b_reset_in vss {cwire}
Cw_a_set_d1 a_set_d1 vss {cwire}
Cw_a_set_d2 a_set_d2 vss {cwire}
Cw_a_set_d3 a_set_d3 vss {cwire}
Cw_a_set_d4 a_set_d4 vss {cwire}
Cw_a_set_pulse_b a_set_pulse_b vss {cwire}
Cw_a_set_pulse_b_stack a_set_pulse_b_stack vss {cwire}
Cw_a_reset_d1 a_reset_d1 vss {cwire}
Cw_a_reset_d2 a_reset_d2 vss {cwire}
Cw_a_reset_d3 a_reset_d3 vss {cwire}
Cw_a_reset_pulse a_reset_pulse vss {cwire}
Cw_a_reset_pulse_stack a_reset_pulse_stack vss {cwire}
Cw_b_set_d1 b_set_d1 vss {cwire}
Cw_b_set_d2 b_set_d2 vss {cwire}
Cw_b_set_d3 b_set_d3 vss {cwire}
Cw_b_set_d4 b_set_d4 vss {cwire}
Cw_b_set_pulse_b b_set_pulse_b vss {cwire}
Cw_b_set_pulse_b_stack b_set_pulse_b_stack vss {cwire}
Cw_b_reset_d1 b_reset_d1 vss {cwire}
Cw_b_reset_d2 b_reset_d2 vss {cwire}
Cw_b_reset_d3 b_reset_d3 vss {cwire}
Cw_b_reset_pulse b_reset_pulse vss {cwire}
Cw_b_reset_pulse_stack b_reset_pulse_stack vss {cwire}
Cw_q_a q_a vss {cwire}
Cw_keep_a keep_a vss {cwire}
Cw_q_b q_b vss {cwire}
Cw_keep_b keep_b vss {cwire}
Cw_drive_a drive_a vss {cwire}
Cw_drive_b drive_b vss {cwire}
Cw_swap_b swap_b vss {cwire}
Cw_quarter_mode quarter_mode vss {cwire}
Cw_quarter_mode_stack quarter_mode_stack vss {cwire}
Cw_quarter_off_stack quarter_off_stack vss {cwire}
Cw_half_stack half_stack vss {cwire}
Cw_half_straight_stack half_straight_stack vss {cwire}
Cw_half_swapped_b_stack half_swapped_b_stack vss {cwire}
Cw_quarter_straight_stack quarter_straight_stack vss {cwire}
Cw_quarter_swapped_b_stack quarter_swapped_b_stack vss {cwire}
Cw_pa pa vss {2*cwire}
Cw_pb pb vss {2*cwire}
.ends quad_sensor

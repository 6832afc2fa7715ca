* behavioural tristate PFD with 40 ps reset delay (scaffolding)
.subckt pfd ref fb up upb dn dnb vdd vss
ain [ref fb] [refd fbd] pfd_adc
ahigh high pfd_one
alow low pfd_zero
aup high refd low reset qup qupb pfd_flop
adn high fbd low reset qdn qdnb pfd_flop
aand [qup qdn] reset pfd_and
aout [qup qupb qdn qdnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup(load=0)
.model pfd_zero d_pulldown(load=0)
.model pfd_flop d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_and d_and(rise_delay=40e-12 fall_delay=5e-12)
.model pfd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=15e-12 t_fall=15e-12)
.ends pfd

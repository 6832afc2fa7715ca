* behavioural divider by the deck's nscaffold (scaffolding)
.subckt divider clk p0 p1 p2 out vdd vss
aclk [clk] [clkd] div_adc
adiv clkd outd div_count
aout [outd] [out] div_dac
.model div_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=1e-12 fall_delay=1e-12)
.model div_count d_fdiv(div_factor={nscaffold} high_cycles=2 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
.model div_dac dac_bridge(out_low=0 out_high=0.7 t_rise=20e-12 t_fall=20e-12)
.ends divider

# sliq_logic constraints. asap7 reads times in ps and loads in fF.
current_design sliq_logic

# clocks
set period 4000
create_clock -name clk -period $period [get_ports clk]

# fb is the divider's output, 250 MHz in lock but faster on a fast band before it. The fastest
# ring of the ring bench (6.88 GHz, band 0 at the top of vctrl at fast) gives 1.45 ns at N = 10,
# and 1 ns leaves room.
set fb_period 1000
create_clock -name fb -period $fb_period [get_ports fb]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# APB host, reset and the comparator
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock clk -max 1200 $apb_inputs
set_input_delay -clock clk -min 100 $apb_inputs
set_input_delay -clock clk -max 1200 [get_ports rst_n]
set_input_delay -clock clk -min 100 [get_ports rst_n]
set_input_delay -clock clk -max 0 [get_ports dout]
set_input_delay -clock clk -min 0 [get_ports dout]

set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_output_delay -clock clk -max 1200 $apb_outputs
set_output_delay -clock clk -min 0 $apb_outputs

# analog core
set core_outputs [get_ports {en pump_en preset band[*] ndiv[*] qa[*] qb[*] t180[*] t270[*] u180[*] k[*]
    qs_en qs_mode[*] qs_swap det_sel chop dclk locked}]
set_output_delay -clock clk -max 800 $core_outputs
set_output_delay -clock clk -min 0 $core_outputs

# Asynchronous inputs. dout comes from the comparator's latch at any time and is taken only
# by the first of two synchroniser flops, so its path there is false.
set_false_path -from [get_ports dout]

# The Gray count crosses from fb into the falling-edge sample of clk. Only one bit moves an fb
# edge, so the crossing is bounded to one fb period with no clock latency, and has no hold check.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]

# fb is still while en is low, which holds through the release of rst_n, so the counter's
# asynchronous clear has no recovery or removal check against fb.
set_false_path -from [get_ports rst_n] -to [get_clocks fb]

* behavioural detector, decision held low (scaffolding)
.subckt duty_detector wck wckb pa pb sel clk chop dout vdd vss
R1 dout vss 1k
.ends duty_detector

* behavioural bias: vmid at half supply (scaffolding)
.subckt bias_gen en ibias vmid vdd vss
R1 vdd vmid 10k
R2 vmid vss 10k
R3 ibias vss 10k
.ends bias_gen

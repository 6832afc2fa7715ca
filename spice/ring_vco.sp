* Four-stage quadrature ring with band banks and quadrature trim loads
.subckt ring_vco vctrl en b0 b1 b2 b3 qa0 qa1 qa2 qa3 qa4 qb0 qb1 qb2 qb3 qb4
+ p0 p45 p90 p135 p180 p225 p270 p315 vdd vss

* stages: inp inn skp skn outp outn
Xstage1 p0 p180 p135 p315 p45 p225 vctrl en vdd vss ring_cell
Xstage2 p45 p225 p180 p0 p90 p270 vctrl en vdd vss ring_cell
Xstage3 p90 p270 p225 p45 p135 p315 vctrl en vdd vss ring_cell
Xstage4 p135 p315 p270 p90 p180 p0 vctrl en vdd vss ring_cell

* band banks
Xband0 p0 b0 b1 b2 b3 vss band_bank
Xband45 p45 b0 b1 b2 b3 vss band_bank
Xband90 p90 b0 b1 b2 b3 vss band_bank
Xband135 p135 b0 b1 b2 b3 vss band_bank
Xband180 p180 b0 b1 b2 b3 vss band_bank
Xband225 p225 b0 b1 b2 b3 vss band_bank
Xband270 p270 b0 b1 b2 b3 vss band_bank
Xband315 p315 b0 b1 b2 b3 vss band_bank

* quadrature trim, qa on stages 1 and 2, qb on stages 3 and 4
* A node's load mostly delays the stages that it drives. Raising qa takes load off
* stages 1 and 2 and puts it on 3 and 4, which narrows the 0-to-90 spacing.
Xtrim45 p45 qa0 qa1 qa2 qa3 qa4 vss trim_load
Xtrim225 p225 qa0 qa1 qa2 qa3 qa4 vss trim_load
Xtrim90 p90 qa0 qa1 qa2 qa3 qa4 vss trim_load
Xtrim270 p270 qa0 qa1 qa2 qa3 qa4 vss trim_load
Xtrim135 p135 qb0 qb1 qb2 qb3 qb4 vss trim_load
Xtrim315 p315 qb0 qb1 qb2 qb3 qb4 vss trim_load
Xtrim180 p180 qb0 qb1 qb2 qb3 qb4 vss trim_load
Xtrim0 p0 qb0 qb1 qb2 qb3 qb4 vss trim_load

.ends ring_vco

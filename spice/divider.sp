* Programmable divider, N = 8 + 4 p2 + 2 p1 + p0, from three 2/3 cells
.subckt divider clk p0 p1 p2 out vdd vss

* The output is the first cell's modulus pulse. It is retimed by the input clock, so
* its rising edge keeps the same delay from an input edge on every channel.
Xcell1 clk modin1 p0 out clk2 vdd vss div23_tspc
Xcell2 clk2 modin2 p1 modin1 clk3 vdd vss div23
Xcell3 clk3 vdd p2 modin2 spare vdd vss div23

* The output runs from the ring's edge to the PFD: a second wire load beside the cell's own.
Cw_fb out vss {cwire}
.ends divider

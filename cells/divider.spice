.subckt divider fin p0 p1 p2 div vdd vss
* The last cell's output is taken as div because it stays high for four
* input periods at every ratio, where the first cell's mod_out is high for one.
x0 fin mod1 p0 f0 mod0 vdd vss div_cell
x1 f0 mod2 p1 f1 mod1 vdd vss div_cell
x2 f1 vdd p2 div mod2 vdd vss div_cell

* WIRE LOADS
* Estimated routing between the cells.
cf0 f0 vss 2f
cf1 f1 vss 2f
cm1 mod1 vss 1f
cm2 mod2 vss 1f
.ends

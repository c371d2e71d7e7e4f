.subckt div_cell fin mod_in p fout mod_out vdd vss

* COUNT FLOP: a <= !a & !(mod_out & p)
* Every input of this flop enters its first stage, where a change during the
* evaluate phase can only pull the node low. A late rising input on the second
* stage stack would discharge it and add a count.
xa1 a1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ three-high pmos stack, doubled
xa2 a2 mod_out a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ three-high pmos stack, doubled
xa3 a2 p a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ three-high pmos stack, doubled
xa4 xa fin a2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ three-high pmos stack, doubled
xa5 xa a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ discharges xa within half a period
xa6 xa mod_out a3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ discharges xa within half a period
xa7 a3 p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ discharges xa within half a period
xa8 ya fin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ precharge, one clock-low phase
xa9 ya xa a4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ two-high stack, fast evaluate
xa10 a4 fin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ two-high stack, fast evaluate
xa11 a ya vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the inverter and both flop inputs on a
xa12 a fin a5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ two-high stack matched to the pmos
xa13 a5 ya vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ two-high stack matched to the pmos

* MODULUS FLOP: mod_out <= a & mod_in
* mod_in moves only just after a rises, when xm is low, so it may sit in the
* second stage stack.
xm1 m1 an vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two-high pmos stack
xm2 xm fin m1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two-high pmos stack
xm3 xm an vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ single nmos, half the pmos pair
xm4 ym fin vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ precharge, one clock-low phase
xm5 ym xm m2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high stack, widened
xm6 m2 mod_in m3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high stack, widened
xm7 m3 fin vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high stack, widened
xm8 mod_out ym vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ loads this cell's count flop and the faster cell
xm9 mod_out fin m4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two-high stack
xm10 m4 ym vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two-high stack

* OUTPUT INVERTERS
xi1 an a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light load on a
xi2 an a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ light load on a
xi3 fout an vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ clocks the next cell, about 25 fF
xi4 fout an vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ clocks the next cell, about 25 fF

* WIRE LOADS
* Estimated routing of the cell's internal nets.
ca a vss 1f
can an vss 1f
cm mod_out vss 0.5f
.ends

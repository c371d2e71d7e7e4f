.subckt clk_buffer in out vdd vss

* TAPERED CHAIN
* Four stages with a taper of about 3.4 from a 5 fF input to the 1 pF
* clock tree. The last stage is held to 40/100 um, which gives edges of
* 100 to 130 ps, because its own gate and junction charge adds to the load's.
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 5 fF on the ring's restorer
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 5 fF on the ring's restorer
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.8 nf=2 as=1.972 ad=0.986 ps=14.76 pd=7.38 $ taper 3.4
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.4 as=0.986 ad=0.986 ps=7.38 pd=7.38 $ taper 3.4
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=30 nf=4 as=6.525 ad=4.35 ps=46.74 pd=31.16 $ taper 3.5, pmos wider to match the edges
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58 $ taper 3.5
xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=100 nf=10 as=17.4 ad=14.5 ps=123.5 pd=102.9 $ 1 pF in about 125 ps, within the power budget
xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16 $ 1 pF in about 100 ps, within the power budget

* WIRE LOADS
* Estimated routing between the stages, which widen toward the output.
cw2 n2 vss 1f
cw3 n3 vss 3f
.ends

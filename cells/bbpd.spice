.subckt bbpd ref div lead vdd vss

* INPUT BUFFERS
* ref and div see the same first inverter, so their drivers see the same load.
* The data chain is four stages long so that the dp and dn edges reach the
* latch when it samples, about 120 ps after ref. The clock driver's width
* trims what is left, and the two paths scale alike over the corners. A wider
* driver makes the clock later, because its gates load the reference inverter
* more than its drive speeds clk.
* Both chains are four times wider than speed needs: their delay mismatch,
* not the latch's, sets the offset spread (4.7 ps sigma at a quarter of this width).
xr1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 as=1.949 ad=1.949 ps=14.02 pd=14.02 $ same as the div input
xr2 refb ref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ same as the div input
xr3 clk refb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=28 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ sets the clock delay for zero offset at tt, extracted
xr4 clk refb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=14 as=4.06 ad=4.06 ps=28.58 pd=28.58 $ sets the clock delay for zero offset at tt, extracted
xd1 d1 div vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 as=1.949 ad=1.949 ps=14.02 pd=14.02 $ same as the ref input
xd2 d1 div vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.36 as=0.9744 ad=0.9744 ps=7.3 pd=7.3 $ same as the ref input
xd3 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ delay stage, wide for matching
xd4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ delay stage, wide for matching
xd5 d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ delay stage, wide for matching
xd6 d3 d2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ delay stage, wide for matching
xd7 dp d3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ drives one input gate and the dn inverter
xd8 dp d3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives one input gate and the dn inverter
xd9 dn dp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as the dp inverter
xd10 dn dp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as the dp inverter

* STRONGARM LATCH
xs1 tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ tail, fast integration at ss
xs2 pp dp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ input pair, 8 mV sigma of Vt each
xs3 pn dn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ input pair, 8 mV sigma of Vt each
xs4 sn rn pp vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ regeneration pair
xs5 rn sn pn vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ regeneration pair
xs6 sn rn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ regeneration pair
xs7 rn sn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ regeneration pair
xs8 sn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ precharge within a few hundred ps
xs9 rn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ precharge within a few hundred ps
xs10 pp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ precharge, clears the last decision
xs11 pn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ precharge, clears the last decision

* LATCH OUTPUT BUFFERS
* The NAND inputs load sn and rn by an amount that depends on the stored
* state, which gave about 2 ps of hysteresis. An inverter's gate does not.
xb1 s1 sn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ small, equal load on both latch outputs
xb2 s1 sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, equal load on both latch outputs
xb3 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ drives one NAND input
xb4 s2 s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ drives one NAND input
xb5 r1 rn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ small, equal load on both latch outputs
xb6 r1 rn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ small, equal load on both latch outputs
xb7 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ drives one NAND input
xb8 r2 r1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ drives one NAND input

* SR LATCH
xl1 q s2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light, the decision has 5 ns to settle
xl2 q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ light, the decision has 5 ns to settle
xl3 q s2 l1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two-high stack
xl4 l1 qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two-high stack
xl5 qb r2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of the q gate
xl6 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of the q gate
xl7 qb r2 l2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of the q gate
xl8 l2 q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of the q gate

* RETIMING FLOP
* Master open while ref is high, slave open while ref is low, so lead moves
* just after the falling edge of ref.
xf1 q clk m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 100 MHz
xf2 q refb m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 100 MHz
xf3 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xf4 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xf5 mf mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak keeper
xf6 mf mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak keeper
xf7 mf refb m vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 100 MHz
xf8 mf clk m vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 100 MHz
xf9 mb refb s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 100 MHz
xf10 mb clk s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 100 MHz
xf11 sb s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xf12 sb s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xf13 sf sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak keeper
xf14 sf sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak keeper
xf15 sf clk s vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 100 MHz
xf16 sf refb s vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, 100 MHz

* OUTPUT
xo1 lead s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the logic input and 100 um of wire
xo2 lead s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the logic input and 100 um of wire

.ends

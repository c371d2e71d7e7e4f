.subckt bias_gen en pbias pcas vdda vssa

* ENABLE
xen1 enb en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum inverter
xen2 enb en vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum inverter
xoff1 pgate en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the mirror off while disabled
xoff2 ngate enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the multiplier off while disabled
xoff3 vg enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ discharges the triode gate while disabled
xoff4 praw en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ takes the line to vdda through the closed bypass while disabled
xoff5 nout enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the output mirror off while disabled
xoff6 pcas en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the cascodes off while disabled

* BETA MULTIPLIER
* The source resistance is poly in series with a triode nmos. The nmos part
* rises with temperature as mobility falls and cancels the multiplier's own
* rise in current, so at typical the ring frequency moves under 3 % from -40
* to 125 C.
xn1 ngate ngate vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=4 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long for low output conductance
xn2 pgate ngate nsrc vssa sky130_fd_pr__nfet_01v8 L=2 W=4 m=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ K = 4 against xn1
xr1 nsrc ntri vssa sky130_fd_pr__res_high_po_1p41 l=11.5 $ poly share of the source resistance, wide for matching
xrt ntri vg vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=1.8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ triode share, about half the source resistance
xp1 ngate pgate vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same unit as the DAC sources
xp2 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror diode, same unit as the DAC sources

* TRIODE GATE
* Two gate-source drops from a copy of the bias current hold the triode gate
* at 1.3 to 1.6 V. At -40 C and 1.71 V xp3 runs short of headroom, and the
* gate then follows the supply by about 8 %.
xp3 vg pgate vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the branch current is enough
xg1 vg vg gmid vssa sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide for a low gate-source drop
xg2 gmid gmid vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide for a low gate-source drop

* START-UP
xs1 kick enb vdda vdda sky130_fd_pr__pfet_01v8 L=20 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-up, under 1 uA
xs2 kick ngate vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ overpowers xs1 even at -40 C
xs3 kick enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clears the kick while disabled
xs4 pgate kick vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ draws a few uA through the mirror diode

* OUTPUT MIRROR
* The copy is taken from pgate through an nmos pair of its own, because the
* large output mirror on ngate slowed the multiplier's settling to 35 ns.
xp5 nout pgate vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ twice the branch current
xn4 nout nout vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=2 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ short of the multiplier's length, so nout settles in a few ns
xn3 praw nout vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=2 m=36 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nine times xn4, 18 times the branch current
xp4 praw praw vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=91 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ sets the DAC unit current; strong, so the line charges fast through the bypass

* QUIET LINE
* The line is sized by its noise. 3.7 Mohm with 13.4 pF on pbias (the
* capacitor below and about 2.8 pF of DAC gates) puts the resistor's own
* noise and the multiplier's under the ring's devices at 1 MHz. The
* capacitor is the gate of a pmos in inversion, three times the density of
* MIM, referred to vdda like the source gates.
xrf praw pbias vssa sky130_fd_pr__res_high_po_0p35 l=3700 $ 3.7 Mohm at typical
xcf vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 L=10 W=10 m=16 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 10.2 pF

* FAST START
* The bypass shorts the resistor until the timer ends. The switch and its
* dummy sit in a p-well of their own on praw, in deep n-well, because their
* junctions to the substrate leaked 46 pA out of pbias at ss and 125 C, which
* held the line 2.6 codes low. The dummy's width cancels the switch's charge
* to within 0.02 code at all three corners; a 0.2 um error in it costs about
* 0.4 code.
xsw praw bypass pbias praw sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 300 ohm at ss and 125 C, under the diode's 600 ohm
xsd pbias bypassb pbias praw sky130_fd_pr__nfet_01v8 L=0.15 W=1.07 as=0.31 ad=0.31 ps=2.76 pd=2.76 $ dummy, about half the switch

* TIMER
* A copy of the unit current charges the ramp once the output mirror
* conducts, so the bypass opens later where the line settles slower: 350,
* 480 and 260 ns after the enable at tt, ss_hot and ff_cold.
xt1 ramp praw vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one DAC unit of current
xt2 ramp enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clears the ramp while disabled
xct ramp vssa sky130_fd_pr__cap_mim_m3_1 W=20.5 L=20.5 m=1 $ 0.87 pF
xa1 run ramp vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, to keep the crowbar current of the slow ramp small
xa2 run ramp vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, to keep the crowbar current of the slow ramp small
xa3 runb run vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xa4 runb run vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
xa5 bypass runb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xa6 bypass runb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42
xa7 bypassb bypass vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xa8 bypassb bypass vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42

* CASCODE BIAS
* A copy of the quiet line's current flows through a self-cascode replica of
* one DAC source and its cascode. xr4 runs in triode at the source's edge of
* saturation, so the DAC sources get their saturation voltage plus a little
* (0.34 V at ss, 1.71 V and -40 C, 0.44 V at tt) and the cascodes the rest.
* pcas is fed from the quiet line because a cascode gate fed from the
* multiplier brings its noise back through the sources' output conductance.
xq qn pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=12 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 12 units, for a low impedance on pcas
xqn1 qn qn vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=4 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long and large, against flicker noise on pcas
xqn2 pcas qn vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=4 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ saturated down to pcas of 0.23 V
xr4 rx pcas vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4.5 as=1.31 ad=1.31 ps=9.58 pd=9.58 $ sets the sources' drain voltage
xr3 pcas pcas rx vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=12 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ same density as the DAC cascodes

* WIRE LOADS
cwpraw praw vssa 10f
cwramp ramp vssa 5f
.ends

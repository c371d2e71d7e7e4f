.subckt bias_gen en pbias vdda vssa

* ENABLE
xen1 enb en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum inverter
xen2 enb en vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum inverter
xoff1 pgate en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the mirror off while disabled
xoff2 ngate enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the multiplier off while disabled
xoff3 vg enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ discharges the triode gate while disabled
xoff5 pbias en vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long, so its leakage across the filter resistor stays under 10 uV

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
xn3 praw ngate vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=4 m=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ six times xn1
xp4 praw praw vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=31 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ sets the unit current of the DAC at six times the branch current over 31 units
xoff4 praw en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the mirror diode off while disabled

* PBIAS FILTER
* The multiplier puts about 100 nV/rtHz on praw at 1 MHz, and every nV there
* moves the whole ring current. The filter corner is therefore set near 5 kHz.
* The resistor is long enough that its own noise into the capacitor stays
* under 1 nV/rtHz at 1 MHz. The capacitor is the gate of a pmos in inversion
* (about 6.4 fF/um^2, three times the density of MIM), referred to vdda like
* the source gates, so 15 pF takes 2400 um^2.
xrf praw pbias vssa sky130_fd_pr__res_high_po_0p35 l=2000 $ about 2 Mohm
xcf vdda pbias vdda vdda sky130_fd_pr__pfet_01v8 L=10 W=10 m=24 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 15 pF

* START TIMERS
* Two pfet units on praw charge two MIM plates, so the timers run only once
* the output mirror conducts and scale with its current. The short one ends
* the boost, the long one ends the bypass.
xt1 ramp1 praw vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one DAC unit of current
xt2 ramp1 enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clears the ramp while disabled
xct1 ramp1 vssa sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=1 $ ends the boost about 150 ns after the enable at typical
xt3 ramp2 praw vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one DAC unit of current
xt4 ramp2 enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ clears the ramp while disabled
xct2 ramp2 vssa sky130_fd_pr__cap_mim_m3_1 W=21 L=21 m=1 $ ends the bypass about 410 ns after the enable at typical
xa1 run1 ramp1 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xa2 run1 ramp1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xa3 run2 ramp2 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xa4 run2 ramp2 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26

* boost = en & run1
xg1n boostb run1 gx1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xg2n gx1 en vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xg1p boostb run1 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xg2p boostb en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xg3p boost boostb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xg3n boost boostb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bypass = en & run2
xh1n bypassb run2 hx1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xh2n hx1 en vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xh1p bypassb run2 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xh2p bypassb en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xh3p bypass bypassb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26
xh3n bypass bypassb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42

* FAST START
* The filter capacitor starts at vdda and needs 18 pC to reach its level,
* 240 ns of the output mirror's current. A six-times copy of the mirror pulls
* it down first, and the bypass then lets praw alone set the final level
* before the filter resistor takes over. The boost borrows ngate through a
* switch and is grounded afterwards, rather than switched at its source: a
* source switch kicks ngate as it opens, and whatever error praw still has
* when the bypass opens stays on pbias for the filter's 35 us.
xbg ngate boost nboost vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ lends ngate to the boost
xbd nboost boostb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ grounds the boost gate after
xbn pboost nboost vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=4 m=45 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ short, to keep ngate's load small; about six times xn3
xbp pboost pboost vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=186 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ six times xp4
xbc pboost boost pbias vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 m=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsw praw bypass pbias vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ small, so its charge at opening moves pbias by 0.1 mV

.ends

.subckt bias_gen en pbias vdda vssa

* ENABLE
xen1 enb en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum inverter
xen2 enb en vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum inverter
xoff1 pgate en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the mirror off while disabled
xoff2 ngate enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the multiplier off while disabled
xoff3 vg enb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ discharges the triode gate while disabled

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
* A six-times copy of the branch current sets pbias through its own diode, so
* the charge that the DAC drains couple into the bias line leaves through a
* low impedance and the multiplier never sees it.
xn3 praw ngate vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=4 m=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ six times xn1
xp4 praw praw vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=31 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ sets the unit current of the DAC at six times the branch current over 31 units
xoff4 praw en vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the DAC off while disabled

* PBIAS FILTER
xrf praw pbias vssa sky130_fd_pr__res_high_po_1p41 l=9 $ about 2 kohm
xcf pbias vdda sky130_fd_pr__cap_mim_m3_1 W=45 L=45 m=1 $ 4.1 pF, referred to vdda like the source gates

.ends

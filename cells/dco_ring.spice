.subckt dco_ring vring b0 b1 b2 b3 b4 b5 dco_clk vdda vssa

* RING
xp1 n1 n3 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=15 m=4 as=2.17 ad=2.17 ps=15.6 pd=15.6 $ sets vring near 1.1 V at the nominal current
xn1 n1 n3 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 m=4 as=1.09 ad=1.09 ps=8.08 pd=8.08 $ balances the pmos edge
xp2 n2 n1 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=15 m=4 as=2.17 ad=2.17 ps=15.6 pd=15.6 $ sets vring near 1.1 V at the nominal current
xn2 n2 n1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 m=4 as=1.09 ad=1.09 ps=8.08 pd=8.08 $ balances the pmos edge
xp3 n3 n2 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=15 m=4 as=2.17 ad=2.17 ps=15.6 pd=15.6 $ sets vring near 1.1 V at the nominal current
xn3 n3 n2 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 m=4 as=1.09 ad=1.09 ps=8.08 pd=8.08 $ balances the pmos edge

* BAND BANK
* A set bit grounds its capacitors and lowers the frequency. A clear bit
* holds the open plate at vring through a weak lvt pmos. Left floating, the
* plate drifted with leakage after every band change and moved the frequency
* by up to 2 permil for hundreds of ns.
xc10 n1 s10 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1 $ unit array, weight 1
xs10 s10 b0 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ on resistance well under the capacitor reactance
xq10 s10 b0 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc11 n1 s11 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=2 $ unit array, weight 2
xs11 s11 b1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ on resistance well under the capacitor reactance
xq11 s11 b1 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc12 n1 s12 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=4 $ unit array, weight 4
xs12 s12 b2 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ on resistance well under the capacitor reactance
xq12 s12 b2 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc13 n1 s13 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=8 $ unit array, weight 8
xs13 s13 b3 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ on resistance well under the capacitor reactance
xq13 s13 b3 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc14 n1 s14 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=16 $ unit array, weight 16
xs14 s14 b4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=16 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ on resistance well under the capacitor reactance
xq14 s14 b4 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc15 n1 s15 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=32 $ unit array, weight 32
xs15 s15 b5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=32 as=9.28 ad=9.28 ps=64.6 pd=64.6 $ on resistance well under the capacitor reactance
xq15 s15 b5 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc20 n2 s20 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1 $ unit array, weight 1
xs20 s20 b0 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ on resistance well under the capacitor reactance
xq20 s20 b0 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc21 n2 s21 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=2 $ unit array, weight 2
xs21 s21 b1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ on resistance well under the capacitor reactance
xq21 s21 b1 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc22 n2 s22 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=4 $ unit array, weight 4
xs22 s22 b2 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ on resistance well under the capacitor reactance
xq22 s22 b2 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc23 n2 s23 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=8 $ unit array, weight 8
xs23 s23 b3 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ on resistance well under the capacitor reactance
xq23 s23 b3 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc24 n2 s24 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=16 $ unit array, weight 16
xs24 s24 b4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=16 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ on resistance well under the capacitor reactance
xq24 s24 b4 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc25 n2 s25 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=32 $ unit array, weight 32
xs25 s25 b5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=32 as=9.28 ad=9.28 ps=64.6 pd=64.6 $ on resistance well under the capacitor reactance
xq25 s25 b5 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc30 n3 s30 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1 $ unit array, weight 1
xs30 s30 b0 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ on resistance well under the capacitor reactance
xq30 s30 b0 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc31 n3 s31 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=2 $ unit array, weight 2
xs31 s31 b1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ on resistance well under the capacitor reactance
xq31 s31 b1 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc32 n3 s32 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=4 $ unit array, weight 4
xs32 s32 b2 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ on resistance well under the capacitor reactance
xq32 s32 b2 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc33 n3 s33 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=8 $ unit array, weight 8
xs33 s33 b3 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ on resistance well under the capacitor reactance
xq33 s33 b3 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc34 n3 s34 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=16 $ unit array, weight 16
xs34 s34 b4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=16 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ on resistance well under the capacitor reactance
xq34 s34 b4 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc35 n3 s35 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=32 $ unit array, weight 32
xs35 s35 b5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=32 as=9.28 ad=9.28 ps=64.6 pd=64.6 $ on resistance well under the capacitor reactance
xq35 s35 b5 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz

* LEVEL RESTORER
xcc n3 ri sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 100 fF, about fifteen times the restorer input
xrf ro ri vssa sky130_fd_pr__res_high_po_0p35 l=100 $ about 95 kohm, droops ri under 0.1 V in a 1 ns half period
xr1p ro ri vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ biased at its own trip point
xr1n ro ri vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ biased at its own trip point
xr2p rb ro vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ squares the edge
xr2n rb ro vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ squares the edge
xr3p dco_clk rb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=8 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives about 40 fF of buffer, divider and wire
xr3n dco_clk rb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives about 40 fF of buffer, divider and wire

* WIRE LOADS
* Estimated routing of each ring node to its bank and the next stage.
cwn1 n1 vssa 25f
cwn2 n2 vssa 25f
cwn3 n3 vssa 25f
cwvring vring vssa 5f
.ends

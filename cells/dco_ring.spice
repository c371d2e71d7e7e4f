.subckt dco_ring vring b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 dco_clk vdda vssa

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
xs10 s10 b0 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq10 s10 b0 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc11 n1 s11 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=2 $ unit array, weight 2
xs11 s11 b1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq11 s11 b1 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc12 n1 s12 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=4 $ unit array, weight 4
xs12 s12 b2 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq12 s12 b2 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc13 n1 s13 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=8 $ unit array, weight 8
xs13 s13 b3 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq13 s13 b3 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc14 n1 s14 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=16 $ unit array, weight 16
xs14 s14 b4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq14 s14 b4 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc15 n1 s15 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=32 $ unit array, weight 32
xs15 s15 b5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=16 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq15 s15 b5 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc20 n2 s20 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1 $ unit array, weight 1
xs20 s20 b0 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq20 s20 b0 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc21 n2 s21 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=2 $ unit array, weight 2
xs21 s21 b1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq21 s21 b1 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc22 n2 s22 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=4 $ unit array, weight 4
xs22 s22 b2 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq22 s22 b2 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc23 n2 s23 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=8 $ unit array, weight 8
xs23 s23 b3 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq23 s23 b3 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc24 n2 s24 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=16 $ unit array, weight 16
xs24 s24 b4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq24 s24 b4 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc25 n2 s25 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=32 $ unit array, weight 32
xs25 s25 b5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=16 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq25 s25 b5 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc30 n3 s30 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1 $ unit array, weight 1
xs30 s30 b0 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq30 s30 b0 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc31 n3 s31 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=2 $ unit array, weight 2
xs31 s31 b1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq31 s31 b1 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc32 n3 s32 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=4 $ unit array, weight 4
xs32 s32 b2 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq32 s32 b2 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc33 n3 s33 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=8 $ unit array, weight 8
xs33 s33 b3 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq33 s33 b3 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc34 n3 s34 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=16 $ unit array, weight 16
xs34 s34 b4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=8 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq34 s34 b4 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz
xc35 n3 s35 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=32 $ unit array, weight 32
xs35 s35 b5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=16 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ half the first cut's width, whose junctions loaded band 0; still under a fifth of the reactance
xq35 s35 b5 vring vring sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the open plate, about 60 kohm against its 10 kohm at 1 GHz

* TRACKING BANK
* Drift tracking moves this word one unit at a time while the band bank
* holds. Every plate rests at vr, held there by its switch when the unit is
* set and by its own poly line when it is clear, so a move changes no plate's
* DC level and the ring supplies no charge to settle it.
xtc1_0 n1 tp1_0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_0 tp1_0 tg0 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_0 tp1_0 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_1 n1 tp1_1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_1 tp1_1 tg1 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_1 tp1_1 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_2 n1 tp1_2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_2 tp1_2 tg2 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_2 tp1_2 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_3 n1 tp1_3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_3 tp1_3 tg3 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_3 tp1_3 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_4 n1 tp1_4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_4 tp1_4 tg4 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_4 tp1_4 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_5 n1 tp1_5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_5 tp1_5 tg5 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_5 tp1_5 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_6 n1 tp1_6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_6 tp1_6 tg6 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_6 tp1_6 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_7 n1 tp1_7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_7 tp1_7 tg7 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_7 tp1_7 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_8 n1 tp1_8 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_8 tp1_8 tg8 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_8 tp1_8 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_9 n1 tp1_9 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_9 tp1_9 tg9 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_9 tp1_9 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_10 n1 tp1_10 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_10 tp1_10 tg10 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_10 tp1_10 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_11 n1 tp1_11 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_11 tp1_11 tg11 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_11 tp1_11 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_12 n1 tp1_12 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_12 tp1_12 tg12 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_12 tp1_12 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_13 n1 tp1_13 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_13 tp1_13 tg13 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_13 tp1_13 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_14 n1 tp1_14 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_14 tp1_14 tg14 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_14 tp1_14 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc1_15 n1 tp1_15 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts1_15 tp1_15 tg15 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth1_15 tp1_15 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_0 n2 tp2_0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_0 tp2_0 tg0 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_0 tp2_0 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_1 n2 tp2_1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_1 tp2_1 tg1 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_1 tp2_1 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_2 n2 tp2_2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_2 tp2_2 tg2 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_2 tp2_2 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_3 n2 tp2_3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_3 tp2_3 tg3 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_3 tp2_3 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_4 n2 tp2_4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_4 tp2_4 tg4 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_4 tp2_4 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_5 n2 tp2_5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_5 tp2_5 tg5 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_5 tp2_5 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_6 n2 tp2_6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_6 tp2_6 tg6 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_6 tp2_6 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_7 n2 tp2_7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_7 tp2_7 tg7 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_7 tp2_7 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_8 n2 tp2_8 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_8 tp2_8 tg8 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_8 tp2_8 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_9 n2 tp2_9 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_9 tp2_9 tg9 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_9 tp2_9 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_10 n2 tp2_10 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_10 tp2_10 tg10 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_10 tp2_10 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_11 n2 tp2_11 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_11 tp2_11 tg11 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_11 tp2_11 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_12 n2 tp2_12 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_12 tp2_12 tg12 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_12 tp2_12 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_13 n2 tp2_13 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_13 tp2_13 tg13 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_13 tp2_13 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_14 n2 tp2_14 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_14 tp2_14 tg14 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_14 tp2_14 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc2_15 n2 tp2_15 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts2_15 tp2_15 tg15 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth2_15 tp2_15 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_0 n3 tp3_0 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_0 tp3_0 tg0 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_0 tp3_0 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_1 n3 tp3_1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_1 tp3_1 tg1 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_1 tp3_1 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_2 n3 tp3_2 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_2 tp3_2 tg2 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_2 tp3_2 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_3 n3 tp3_3 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_3 tp3_3 tg3 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_3 tp3_3 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_4 n3 tp3_4 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_4 tp3_4 tg4 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_4 tp3_4 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_5 n3 tp3_5 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_5 tp3_5 tg5 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_5 tp3_5 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_6 n3 tp3_6 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_6 tp3_6 tg6 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_6 tp3_6 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_7 n3 tp3_7 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_7 tp3_7 tg7 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_7 tp3_7 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_8 n3 tp3_8 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_8 tp3_8 tg8 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_8 tp3_8 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_9 n3 tp3_9 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_9 tp3_9 tg9 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_9 tp3_9 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_10 n3 tp3_10 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_10 tp3_10 tg10 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_10 tp3_10 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_11 n3 tp3_11 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_11 tp3_11 tg11 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_11 tp3_11 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_12 n3 tp3_12 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_12 tp3_12 tg12 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_12 tp3_12 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_13 n3 tp3_13 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_13 tp3_13 tg13 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_13 tp3_13 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_14 n3 tp3_14 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_14 tp3_14 tg14 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_14 tp3_14 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate
xtc3_15 n3 tp3_15 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 m=1 $ one unit, about 30 codes at the slow corner's lock band
xts3_15 tp3_15 tg15 vr vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, its junction is part of the clear unit's load
xth3_15 tp3_15 vr vssa sky130_fd_pr__res_high_po_0p35 l=40 $ linear holder, 46 kohm; longer lines add more capacitance than they isolate

* TRACKING LINES
* Each line reaches its three switches through a poly line whose own
* capacitance and theirs delay it about 1.2 ns at ss and 125 C, as long as
* the DAC takes to move the ring by a code change. A set unit and the code
* that re-centres it then act together, where the bare line let the unit
* act 0.6 ns ahead and moved the phase by 9 ps.
xtd0 t0 tg0 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd1 t1 tg1 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd2 t2 tg2 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd3 t3 tg3 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd4 t4 tg4 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd5 t5 tg5 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd6 t6 tg6 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd7 t7 tg7 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd8 t8 tg8 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd9 t9 tg9 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd10 t10 tg10 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd11 t11 tg11 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd12 t12 tg12 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd13 t13 tg13 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd14 t14 tg14 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF
xtd15 t15 tg15 vssa sky130_fd_pr__res_high_po_0p35 l=80 $ 90 kohm into about 8 fF

* RESTING LEVEL
* vr sits a gate-source drop below vring, near half of it at every corner,
* so a clear plate swings between the rails of the ring and no junction
* conducts. The follower's p-well is its own, in deep n-well, tied to vr.
xvf vdda vring vr vr sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ wide, so vr follows vring less about 0.55 V
xvl vr vssa vssa sky130_fd_pr__res_high_po_0p35 l=60 $ about 8 uA of follower current
xvc vdda vr vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=10 m=24 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ about 4 pF, takes the plates' ring-frequency current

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
* Estimated routing of each ring node to its two banks and the next stage.
cwn1 n1 vssa 30f
cwn2 n2 vssa 30f
cwn3 n3 vssa 30f
cwvring vring vssa 5f
cwvr vr vssa 10f
.ends

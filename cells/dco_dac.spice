.subckt dco_dac pbias d0 d1 d2 d3 d4 d5 d6 d7 vring vdda vssa

* BASE CURRENT
xbase vring pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=430 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit source; carries the ring's base current

* BINARY LSBS
xi0p s0b d0 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ one inverting stage, as the decoder
xi0n s0b d0 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ one inverting stage, as the decoder
xi1p s1b d1 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ one inverting stage, as the decoder
xi1n s1b d1 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ one inverting stage, as the decoder
xi2p s2b d2 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ one inverting stage, as the decoder
xi2n s2b d2 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ one inverting stage, as the decoder
xi3p s3b d3 vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ one inverting stage, as the decoder
xi3n s3b d3 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ one inverting stage, as the decoder
xu00 c0_0 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source; 4 in series make weight 1
xu01 c0_1 pbias c0_0 vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source; 4 in series make weight 1
xu02 c0_2 pbias c0_1 vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source; 4 in series make weight 1
xu03 c0 pbias c0_2 vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source; 4 in series make weight 1
xw0 vring s0b c0 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, drop under 10 mV
xz0 vssa d0 c0 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, keeps the source saturated
xu10 c1_0 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source; 2 in series make weight 2
xu11 c1 pbias c1_0 vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source; 2 in series make weight 2
xw1 vring s1b c1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, drop under 10 mV
xz1 vssa d1 c1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, keeps the source saturated
xu20 c2 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source, weight 4
xw2 vring s2b c2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, drop under 10 mV
xz2 vssa d2 c2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, keeps the source saturated
xu30 c3 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source, weight 8
xw3 vring s3b c3 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, drop under 10 mV
xz3 vssa d3 c3 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, keeps the source saturated

* THERMOMETER MSBS
* Each gate gives the inverted line, which steers its unit into vring when low.
* Units that are off dump into vssa rather than stop, so that no source
* leaves saturation and pulls channel charge through its gate at a code change.

* LINE 1: d7 | d6 | d5 | d4
xdn1 t1b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdn2 t1b d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdn3 t1b d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdn4 t1b d4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdp5 t1b_p1 d7 t1b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 as=0.974 ad=0.974 ps=7.3 pd=7.3 $ decoder, sized for a 60 ps edge
xdp6 t1b_p2 d6 t1b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 as=0.974 ad=0.974 ps=7.3 pd=7.3 $ decoder, sized for a 60 ps edge
xdp7 t1b_p3 d5 t1b_p2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 as=0.974 ad=0.974 ps=7.3 pd=7.3 $ decoder, sized for a 60 ps edge
xdp8 vdda d4 t1b_p3 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 as=0.974 ad=0.974 ps=7.3 pd=7.3 $ decoder, sized for a 60 ps edge
xm1 m1 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt1p t1 t1b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt1n t1 t1b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv1 vring t1b m1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy1 vssa t1 m1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 2: d7 | d6 | d5
xdn9 t2b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdn10 t2b d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdn11 t2b d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdp12 t2b_p1 d7 t2b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp13 t2b_p2 d6 t2b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp14 vdda d5 t2b_p2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xm2 m2 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt2p t2 t2b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt2n t2 t2b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv2 vring t2b m2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy2 vssa t2 m2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 3: d7 | d6 | d5 & d4
xdn15 t3b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn16 t3b d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn17 t3b d5 t3b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn18 t3b_n1 d4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp19 t3b_p1 d7 t3b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp20 t3b_p2 d6 t3b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp21 vdda d5 t3b_p2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp22 vdda d4 t3b_p2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xm3 m3 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt3p t3 t3b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt3n t3 t3b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv3 vring t3b m3 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy3 vssa t3 m3 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 4: d7 | d6
xdn23 t4b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdn24 t4b d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdp25 t4b_p1 d7 t4b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp26 vdda d6 t4b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xm4 m4 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt4p t4 t4b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt4n t4 t4b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv4 vring t4b m4 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy4 vssa t4 m4 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 5: d7 | d6 & (d5 | d4)
xdn27 t5b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn28 t5b d6 t5b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn29 t5b_n1 d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn30 t5b_n1 d4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp31 t5b_p1 d7 t5b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp32 vdda d6 t5b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp33 t5b_p1_p1 d5 t5b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp34 vdda d4 t5b_p1_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xm5 m5 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt5p t5 t5b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt5n t5 t5b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv5 vring t5b m5 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy5 vssa t5 m5 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 6: d7 | d6 & d5
xdn35 t6b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn36 t6b d6 t6b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn37 t6b_n1 d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp38 t6b_p1 d7 t6b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp39 vdda d6 t6b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp40 vdda d5 t6b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xm6 m6 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt6p t6 t6b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt6n t6 t6b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv6 vring t6b m6 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy6 vssa t6 m6 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 7: d7 | d6 & d5 & d4
xdn41 t7b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn42 t7b d6 t7b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn43 t7b_n1 d5 t7b_n2 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn44 t7b_n2 d4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdp45 t7b_p1 d7 t7b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp46 vdda d6 t7b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp47 vdda d5 t7b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp48 vdda d4 t7b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xm7 m7 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt7p t7 t7b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt7n t7 t7b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv7 vring t7b m7 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy7 vssa t7 m7 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 8: d7
xdn49 t8b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdp50 vdda d7 t8b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xm8 m8 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt8p t8 t8b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt8n t8 t8b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv8 vring t8b m8 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy8 vssa t8 m8 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 9: d7 & (d6 | d5 | d4)
xdn51 t9b d7 t9b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn52 t9b_n1 d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn53 t9b_n1 d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn54 t9b_n1 d4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp55 vdda d7 t9b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp56 t9b_p1 d6 t9b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp57 t9b_p2 d5 t9b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp58 vdda d4 t9b_p2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xm9 m9 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt9p t9 t9b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt9n t9 t9b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv9 vring t9b m9 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy9 vssa t9 m9 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 10: d7 & (d6 | d5)
xdn59 t10b d7 t10b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn60 t10b_n1 d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn61 t10b_n1 d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp62 vdda d7 t10b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp63 t10b_p1 d6 t10b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp64 vdda d5 t10b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xm10 m10 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt10p t10 t10b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt10n t10 t10b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv10 vring t10b m10 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy10 vssa t10 m10 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 11: d7 & (d6 | d5 & d4)
xdn65 t11b d7 t11b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn66 t11b_n1 d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn67 t11b_n1 d5 t11b_n1_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn68 t11b_n1_n1 d4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdp69 vdda d7 t11b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp70 t11b_p1 d6 t11b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp71 vdda d5 t11b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp72 vdda d4 t11b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xm11 m11 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt11p t11 t11b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt11n t11 t11b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv11 vring t11b m11 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy11 vssa t11 m11 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 12: d7 & d6
xdn73 t12b d7 t12b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn74 t12b_n1 d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp75 vdda d7 t12b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp76 vdda d6 t12b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xm12 m12 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt12p t12 t12b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt12n t12 t12b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv12 vring t12b m12 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy12 vssa t12 m12 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 13: d7 & d6 & (d5 | d4)
xdn77 t13b d7 t13b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn78 t13b_n1 d6 t13b_n2 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn79 t13b_n2 d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn80 t13b_n2 d4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdp81 vdda d7 t13b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp82 vdda d6 t13b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp83 t13b_p1 d5 t13b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp84 vdda d4 t13b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xm13 m13 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt13p t13 t13b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt13n t13 t13b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv13 vring t13b m13 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy13 vssa t13 m13 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 14: d7 & d6 & d5
xdn85 t14b d7 t14b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn86 t14b_n1 d6 t14b_n2 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn87 t14b_n2 d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdp88 vdda d7 t14b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp89 vdda d6 t14b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp90 vdda d5 t14b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xm14 m14 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt14p t14 t14b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt14n t14 t14b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv14 vring t14b m14 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy14 vssa t14 m14 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated

* LINE 15: d7 & d6 & d5 & d4
xdn91 t15b d7 t15b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdn92 t15b_n1 d6 t15b_n2 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdn93 t15b_n2 d5 t15b_n3 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdn94 t15b_n3 d4 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp95 vdda d7 t15b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp96 vdda d6 t15b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp97 vdda d5 t15b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp98 vdda d4 t15b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xm15 m15 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xt15p t15 t15b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt15n t15 t15b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv15 vring t15b m15 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, drop under 10 mV
xy15 vssa t15 m15 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the source saturated


* WIRE LOADS
* Estimated routing of the bias line across the source array.
cwpbias pbias vssa 20f
.ends

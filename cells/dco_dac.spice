.subckt dco_dac pbias pcas d0 d1 d2 d3 d4 d5 d6 d7 vring vdda vssa

* BASE CURRENT
* Every source is cascoded on pcas. A code change moves vring by a few mV,
* and through the sources' gate-drain capacitance that reached the slow
* pbias line; the cascode cuts the move at the sources' drains about 30 times.
xbase cb pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=430 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ unit source; carries the ring's base current
xkb vring pcas cb vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=430 as=0.435 ad=0.435 ps=3.29 pd=3.29 $ 3 um a unit saturates near 0.1 V; L 0.25, as L 0.15 has a gain under 8; fingers share diffusions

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
xk0 k0 pcas c0 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=0.75 as=0.217 ad=0.217 ps=2.08 pd=2.08 $ cascode, same density as xkb
xw0 vring s0b k0 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair
xz0 vssa d0 k0 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, keeps the cascode conducting
xu10 c1_0 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source; 2 in series make weight 2
xu11 c1 pbias c1_0 vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source; 2 in series make weight 2
xk1 k1 pcas c1 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=1.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ cascode, same density as xkb
xw1 vring s1b k1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair
xz1 vssa d1 k1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, keeps the cascode conducting
xu20 c2 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source, weight 4
xk2 k2 pcas c2 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xw2 vring s2b k2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair
xz2 vssa d2 k2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, keeps the cascode conducting
xu30 c3 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit source, weight 8
xk3 k3 pcas c3 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xw3 vring s3b k3 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair
xz3 vssa d3 k3 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ steering pair, keeps the cascode conducting

* THERMOMETER MSBS
* Each gate gives the inverted line, which steers its unit into vring when low.
* Units that are off dump into vssa rather than stop, so that no source
* leaves saturation and pulls channel charge through its gate at a code change.
* The dump node sits about 0.1 V below vring and a steered node about 0.1 V
* above it, so the cascode's drain moves by only 0.2 V as a unit is steered.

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
xkm1 km1 pcas m1 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt1p t1 t1b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt1n t1 t1b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv1 vring t1b km1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy1 vssa t1 km1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

* LINE 2: d7 | d6 | d5
xdn9 t2b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdn10 t2b d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdn11 t2b d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdp12 t2b_p1 d7 t2b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp13 t2b_p2 d6 t2b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xdp14 vdda d5 t2b_p2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ decoder, sized for a 60 ps edge
xm2 m2 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xkm2 km2 pcas m2 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt2p t2 t2b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt2n t2 t2b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv2 vring t2b km2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy2 vssa t2 km2 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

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
xkm3 km3 pcas m3 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt3p t3 t3b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt3n t3 t3b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv3 vring t3b km3 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy3 vssa t3 km3 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

* LINE 4: d7 | d6
xdn23 t4b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdn24 t4b d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdp25 t4b_p1 d7 t4b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp26 vdda d6 t4b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xm4 m4 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xkm4 km4 pcas m4 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt4p t4 t4b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt4n t4 t4b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv4 vring t4b km4 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy4 vssa t4 km4 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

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
xkm5 km5 pcas m5 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt5p t5 t5b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt5n t5 t5b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv5 vring t5b km5 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy5 vssa t5 km5 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

* LINE 6: d7 | d6 & d5
xdn35 t6b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn36 t6b d6 t6b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn37 t6b_n1 d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp38 t6b_p1 d7 t6b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp39 vdda d6 t6b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp40 vdda d5 t6b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xm6 m6 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xkm6 km6 pcas m6 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt6p t6 t6b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt6n t6 t6b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv6 vring t6b km6 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy6 vssa t6 km6 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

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
xkm7 km7 pcas m7 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt7p t7 t7b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt7n t7 t7b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv7 vring t7b km7 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy7 vssa t7 km7 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

* LINE 8: d7
xdn49 t8b d7 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ decoder, sized for a 60 ps edge
xdp50 vdda d7 t8b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xm8 m8 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xkm8 km8 pcas m8 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt8p t8 t8b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt8n t8 t8b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv8 vring t8b km8 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy8 vssa t8 km8 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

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
xkm9 km9 pcas m9 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt9p t9 t9b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt9n t9 t9b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv9 vring t9b km9 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy9 vssa t9 km9 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

* LINE 10: d7 & (d6 | d5)
xdn59 t10b d7 t10b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn60 t10b_n1 d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn61 t10b_n1 d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp62 vdda d7 t10b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp63 t10b_p1 d6 t10b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xdp64 vdda d5 t10b_p1 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ decoder, sized for a 60 ps edge
xm10 m10 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xkm10 km10 pcas m10 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt10p t10 t10b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt10n t10 t10b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv10 vring t10b km10 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy10 vssa t10 km10 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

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
xkm11 km11 pcas m11 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt11p t11 t11b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt11n t11 t11b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv11 vring t11b km11 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy11 vssa t11 km11 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

* LINE 12: d7 & d6
xdn73 t12b d7 t12b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdn74 t12b_n1 d6 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp75 vdda d7 t12b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp76 vdda d6 t12b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xm12 m12 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xkm12 km12 pcas m12 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt12p t12 t12b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt12n t12 t12b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv12 vring t12b km12 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy12 vssa t12 km12 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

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
xkm13 km13 pcas m13 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt13p t13 t13b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt13n t13 t13b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv13 vring t13b km13 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy13 vssa t13 km13 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

* LINE 14: d7 & d6 & d5
xdn85 t14b d7 t14b_n1 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn86 t14b_n1 d6 t14b_n2 vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdn87 t14b_n2 d5 vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ decoder, sized for a 60 ps edge
xdp88 vdda d7 t14b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp89 vdda d6 t14b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xdp90 vdda d5 t14b vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ decoder, sized for a 60 ps edge
xm14 m14 pbias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=1 m=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ four units, weight 16
xkm14 km14 pcas m14 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt14p t14 t14b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt14n t14 t14b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv14 vring t14b km14 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy14 vssa t14 km14 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting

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
xkm15 km15 pcas m15 vdda sky130_fd_pr__pfet_01v8 L=0.25 W=3 m=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ cascode, same density as xkb
xt15p t15 t15b vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ true line for the dump switch
xt15n t15 t15b vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ true line for the dump switch
xv15 vring t15b km15 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair
xy15 vssa t15 km15 vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ steering pair, keeps the cascode conducting


* WIRE LOADS
* Estimated routing of the bias line across the source array.
cwpbias pbias vssa 20f
cwpcas pcas vssa 20f $ the cascode gate line runs beside pbias
.ends

.subckt pll_core ref_in ref_clk div lead code0 code1 code2 code3 code4 code5 code6 code7
+ band0 band1 band2 band3 band4 band5 ratio0 ratio1 ratio2 bias_en clk_out vdda vssa

* REFERENCE BUFFER
* clkbuf_4 gives the detector and the logic one sharp reference edge
xrefbuf ref_in vssa vssa vdda vdda ref_clk sky130_fd_sc_hd__clkbuf_4

* LOGIC TO ANALOG INTERFACE
* buf_2 drives the few fF of a DAC switch or bank switch gate with a 60 ps edge
xbc0 code0 vssa vssa vdda vdda d0 sky130_fd_sc_hd__buf_2
xbc1 code1 vssa vssa vdda vdda d1 sky130_fd_sc_hd__buf_2
xbc2 code2 vssa vssa vdda vdda d2 sky130_fd_sc_hd__buf_2
xbc3 code3 vssa vssa vdda vdda d3 sky130_fd_sc_hd__buf_2
xbc4 code4 vssa vssa vdda vdda d4 sky130_fd_sc_hd__buf_2
xbc5 code5 vssa vssa vdda vdda d5 sky130_fd_sc_hd__buf_2
xbc6 code6 vssa vssa vdda vdda d6 sky130_fd_sc_hd__buf_2
xbc7 code7 vssa vssa vdda vdda d7 sky130_fd_sc_hd__buf_2
xbb0 band0 vssa vssa vdda vdda b0 sky130_fd_sc_hd__buf_2
xbb1 band1 vssa vssa vdda vdda b1 sky130_fd_sc_hd__buf_2
xbb2 band2 vssa vssa vdda vdda b2 sky130_fd_sc_hd__buf_2
xbb3 band3 vssa vssa vdda vdda b3 sky130_fd_sc_hd__buf_2
xbb4 band4 vssa vssa vdda vdda b4 sky130_fd_sc_hd__buf_2
xbb5 band5 vssa vssa vdda vdda b5 sky130_fd_sc_hd__buf_2
xbr0 ratio0 vssa vssa vdda vdda p0 sky130_fd_sc_hd__buf_2
xbr1 ratio1 vssa vssa vdda vdda p1 sky130_fd_sc_hd__buf_2
xbr2 ratio2 vssa vssa vdda vdda p2 sky130_fd_sc_hd__buf_2
xben bias_en vssa vssa vdda vdda en sky130_fd_sc_hd__buf_2

* OSCILLATOR
xbias en pbias pcas vdda vssa bias_gen
xdac pbias pcas d0 d1 d2 d3 d4 d5 d6 d7 vring vdda vssa dco_dac
xring vring b0 b1 b2 b3 b4 b5 dco_clk vdda vssa dco_ring

* DIVIDER AND DETECTOR
xdiv dco_clk p0 p1 p2 div vdda vssa divider
xpd ref_clk div lead vdda vssa bbpd

* OUTPUT
xout dco_clk clk_out vdda vssa clk_buffer

* WIRE ESTIMATES
* about 100 um of minimum metal 1 to 2 between blocks, 0.1 fF/um
cw_dco dco_clk vssa 10f
cw_div div vssa 10f
cw_ref ref_clk vssa 10f
cw_lead lead vssa 5f
cw_pbias pbias vssa 10f
cw_pcas pcas vssa 10f
cw_vring vring vssa 5f
.ends

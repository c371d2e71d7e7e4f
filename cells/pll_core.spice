.subckt pll_core ref_in ref_clk div lead code0 code1 code2 code3 code4 code5 code6 code7
+ band0 band1 band2 band3 band4 band5 ratio0 ratio1 ratio2 bias_en
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 clk_out vdda vssa

* REFERENCE BUFFER
* clkbuf_4 gives the detector and the logic one sharp reference edge
xrefbuf ref_in vssa vssa vdda vdda ref_clk sky130_fd_sc_hd__clkbuf_4

* LOGIC TO ANALOG INTERFACE
* The logic's own output cells drive the code, band, tracking, ratio and enable lines,
* so the lines enter the blocks directly; a deck that stands in for the logic
* drives each through its output resistance.

* OSCILLATOR
xbias bias_en pbias pcas vdda vssa bias_gen
xdac pbias pcas code0 code1 code2 code3 code4 code5 code6 code7 vring vdda vssa dco_dac
xring vring band0 band1 band2 band3 band4 band5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 dco_clk vdda vssa dco_ring

* DIVIDER AND DETECTOR
xdiv dco_clk ratio0 ratio1 ratio2 div vdda vssa divider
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

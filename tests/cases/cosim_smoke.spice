Smoke test of the co-simulated pll_ctrl under d_cosim

* Run from the repository root after make cosim, which builds the library.

* BRIDGE AND LOGIC MODELS
.model adc18 adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model dac18 dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=10p t_fall=10p
.model logic d_cosim simulation="build/cosim/pll_ctrl_cosim.so" delay=10p

* CLOCKS, RESET AND DETECTOR
vref ref 0 pulse(0 1.8 5n 20p 20p 4.98n 10n)
vdiv div 0 pulse(0 1.8 5.1n 20p 20p 4.98n 10n)
vrst rst_n 0 pwl(0 0 20n 0 20.02n 1.8)
vlead lead 0 pwl(0 0 800n 0 800.02n 1.8)
vzero zero 0 0

* REGISTER WRITES
* One write a cycle on the edges at 55, 65, 75 and 85 ns, with data changing on
* falling edges: BAND_PRESET = 20, CODE_PRESET = 100, GAIN_I = 0, CTRL = 0x0d
* (ratio 10, preset, enable). GAIN_I = 0 holds the integral word at the preset,
* so the code sits at the preset plus or minus the proportional step, 6 codes
* in the first rung.
vwe we 0 pwl(0 0 50n 0 50.02n 1.8 90n 1.8 90.02n 0)
va0 a0 0 pwl(0 0 50n 0 50.02n 1.8 60n 1.8 60.02n 0)
va1 a1 0 pwl(0 0 60n 0 60.02n 1.8 70n 1.8 70.02n 0)
va2 a2 0 pwl(0 0 70n 0 70.02n 1.8 80n 1.8 80.02n 0)
vw0 w0 0 pwl(0 0 80n 0 80.02n 1.8 90n 1.8 90.02n 0)
vw2 w2 0 pwl(0 0 50n 0 50.02n 1.8 70n 1.8 70.02n 0 80n 0 80.02n 1.8 90n 1.8 90.02n 0)
vw3 w3 0 pwl(0 0 80n 0 80.02n 1.8 90n 1.8 90.02n 0)
vw4 w4 0 pwl(0 0 50n 0 50.02n 1.8 60n 1.8 60.02n 0)
vw5 w5 0 pwl(0 0 60n 0 60.02n 1.8 70n 1.8 70.02n 0)
vw6 w6 0 pwl(0 0 60n 0 60.02n 1.8 70n 1.8 70.02n 0)

* LOGIC
* d_cosim vectors run from the most significant bit down.
ain [ref div lead rst_n we a0 a1 a2 zero w0 zero w2 w3 w4 w5 w6 zero]
+ [ref_d div_d lead_d rst_n_d we_d a0_d a1_d a2_d a3_d w0_d w1_d w2_d w3_d w4_d w5_d w6_d w7_d] adc18
acore [w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d a3_d a2_d a1_d a0_d we_d rst_n_d lead_d div_d ref_d]
+ [t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+ rd7_d rd6_d rd5_d rd4_d rd3_d rd2_d rd1_d rd0_d cal_fail_d locked_d bias_en_d
+ p2_d p1_d p0_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d b5_d b4_d b3_d b2_d b1_d b0_d] logic
aout [bias_en_d p2_d p1_d p0_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d b5_d b4_d b3_d b2_d b1_d b0_d]
+ [bias_en p2 p1 p0 c7 c6 c5 c4 c3 c2 c1 c0 b5 b4 b3 b2 b1 b0] dac18
atrack [t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] dac18

.control
set num_threads=1
tran 20p 900n
let code = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7)) / 1.8
let band = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5)) / 1.8
let ratio = (v(p0) + 2*v(p1) + 4*v(p2)) / 1.8
let bias = v(bias_en) / 1.8
let track = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5) + 64*v(t6) + 128*v(t7) + 256*v(t8) + 512*v(t9) + 1024*v(t10) + 2048*v(t11) + 4096*v(t12) + 8192*v(t13) + 16384*v(t14) + 32768*v(t15)) / 1.8
meas tran bias_en_before find bias at=94n
meas tran bias_en_after find bias at=96n
meas tran band_start find band at=96n
meas tran code_start find code at=96n
meas tran ratio_start find ratio at=96n
meas tran code_wake_end find code at=744n
meas tran code_lead_low find code at=746n
meas tran code_before find code at=804n
meas tran code_after find code at=806n
meas tran band_end find band at=890n
meas tran track_start find track at=96n
meas tran track_end find track at=890n
let code_step = code_after - code_before
echo "bias_en_before = $&bias_en_before"
echo "bias_en_after = $&bias_en_after"
echo "band_start = $&band_start"
echo "code_start = $&code_start"
echo "ratio_start = $&ratio_start"
echo "code_wake_end = $&code_wake_end"
echo "code_lead_low = $&code_lead_low"
echo "code_before = $&code_before"
echo "code_after = $&code_after"
echo "code_step = $&code_step"
echo "band_end = $&band_end"
echo "track_start = $&track_start"
echo "track_end = $&track_end"
.endc

.end

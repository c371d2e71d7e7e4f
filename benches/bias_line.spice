bias_line: settling of the quiet bias line after the enable and after a code hop

.param vdd=1.8
.param rsrc=500 tedge=50p
.param ten=20n thop=20n
.param en_from=1 code_from=128 code_to=128

* SUPPLIES
vdac vdda 0 {vdd}
vaux vdd_aux 0 {vdd}

* LOGIC DRIVE
ven en_src 0 pwl(0 {vdd*en_from} {ten} {vdd*en_from} {ten+tedge} {vdd})
ren en_src en_in {rsrc}
xen en_in 0 0 vdd_aux vdd_aux en sky130_fd_sc_hd__buf_2

* Bit k of the code steps from code_from to code_to at thop.
.param f0={code_from-2*floor(code_from/2)} t0={code_to-2*floor(code_to/2)}
.param f1={floor(code_from/2)-2*floor(code_from/4)} t1={floor(code_to/2)-2*floor(code_to/4)}
.param f2={floor(code_from/4)-2*floor(code_from/8)} t2={floor(code_to/4)-2*floor(code_to/8)}
.param f3={floor(code_from/8)-2*floor(code_from/16)} t3={floor(code_to/8)-2*floor(code_to/16)}
.param f4={floor(code_from/16)-2*floor(code_from/32)} t4={floor(code_to/16)-2*floor(code_to/32)}
.param f5={floor(code_from/32)-2*floor(code_from/64)} t5={floor(code_to/32)-2*floor(code_to/64)}
.param f6={floor(code_from/64)-2*floor(code_from/128)} t6={floor(code_to/64)-2*floor(code_to/128)}
.param f7={floor(code_from/128)} t7={floor(code_to/128)}
vc0 c_src0 0 pwl(0 {vdd*f0} {thop} {vdd*f0} {thop+tedge} {vdd*t0})
vc1 c_src1 0 pwl(0 {vdd*f1} {thop} {vdd*f1} {thop+tedge} {vdd*t1})
vc2 c_src2 0 pwl(0 {vdd*f2} {thop} {vdd*f2} {thop+tedge} {vdd*t2})
vc3 c_src3 0 pwl(0 {vdd*f3} {thop} {vdd*f3} {thop+tedge} {vdd*t3})
vc4 c_src4 0 pwl(0 {vdd*f4} {thop} {vdd*f4} {thop+tedge} {vdd*t4})
vc5 c_src5 0 pwl(0 {vdd*f5} {thop} {vdd*f5} {thop+tedge} {vdd*t5})
vc6 c_src6 0 pwl(0 {vdd*f6} {thop} {vdd*f6} {thop+tedge} {vdd*t6})
vc7 c_src7 0 pwl(0 {vdd*f7} {thop} {vdd*f7} {thop+tedge} {vdd*t7})
rc0 c_src0 c_in0 {rsrc}
rc1 c_src1 c_in1 {rsrc}
rc2 c_src2 c_in2 {rsrc}
rc3 c_src3 c_in3 {rsrc}
rc4 c_src4 c_in4 {rsrc}
rc5 c_src5 c_in5 {rsrc}
rc6 c_src6 c_in6 {rsrc}
rc7 c_src7 c_in7 {rsrc}
xc0 c_in0 0 0 vdd_aux vdd_aux d0 sky130_fd_sc_hd__buf_2
xc1 c_in1 0 0 vdd_aux vdd_aux d1 sky130_fd_sc_hd__buf_2
xc2 c_in2 0 0 vdd_aux vdd_aux d2 sky130_fd_sc_hd__buf_2
xc3 c_in3 0 0 vdd_aux vdd_aux d3 sky130_fd_sc_hd__buf_2
xc4 c_in4 0 0 vdd_aux vdd_aux d4 sky130_fd_sc_hd__buf_2
xc5 c_in5 0 0 vdd_aux vdd_aux d5 sky130_fd_sc_hd__buf_2
xc6 c_in6 0 0 vdd_aux vdd_aux d6 sky130_fd_sc_hd__buf_2
xc7 c_in7 0 0 vdd_aux vdd_aux d7 sky130_fd_sc_hd__buf_2

* BIAS AND DAC
xbias en pbias pcas vdda 0 bias_gen
xdac pbias pcas d0 d1 d2 d3 d4 d5 d6 d7 vring vdda 0 dco_dac
cw_pbias pbias 0 10f
cw_pcas pcas 0 10f
cw_vring vring 0 5f

* RING STAND-IN
* A diode-connected pmos stands in for the ring's supply. Checked once at tt
* against the ring at band 18 (schematic, ring, DAC and bias with the
* divider and output buffer): the ring held vring at 1.099, 1.103 and 1.106 V
* for DAC currents of 1.095, 1.113 and 1.132 mA at codes 96, 128 and 160
* (185 ohm), and this diode holds 1.096 and 1.103 V for 1.096 and 1.135 mA
* at codes 96 and 160 (189 ohm). The capacitor is an estimate of the ring's
* own load on vring.
vmeter vring ring_top 0
xload ring_gnd ring_gnd ring_top ring_top sky130_fd_pr__pfet_01v8 L=0.15 W=5 m=7 as=1.45 ad=1.45 ps=10.58 pd=10.58
xcring ring_top 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1
vload ring_gnd 0 0

* Gear rather than trap: at a 0.1 ns step trap left an artificial drift of
* up to 1.7 codes for microseconds after a code change, which gear and a
* 20 ps trap step both remove.
.options klu
.option method=gear

.control
set num_threads=1
let wait = 640n
let hold = 1u
let settle = 2u
set wait = "$&wait"
set hold = "$&hold"
set settle = "$&settle"

* SETTLED CURRENTS
* Operating points with the bias on give the settled current at each code,
* and at code 128 the power of the bias and DAC less the current they pass
* to the ring.
foreach code 96 128 160
  alterparam code_from=$code
  alterparam code_to=$code
  reset
  op
  let settled = i(vmeter)
  set settled_{$code} = "$&settled"
  if $code = 128
    let dac_bias_power_mw = (-i(vdac) - i(vmeter)) * v(vdda) * 1e3
    print dac_bias_power_mw
  end
end
let per_code = ($settled_160 - $settled_96) / 64
set per_code = "$&per_code"
let dac_ua_per_code = per_code * 1e6
print dac_ua_per_code

* COLD START
* From the operating point with the bias off, the enable rises at ten, and
* the line is judged for 1 us from the end of the 64-cycle wait.
alterparam en_from=0
alterparam code_from=128
alterparam code_to=128
reset
tran 0.1n 1.7u 0 0.1n
let vth = mean(v(vdda)) / 2
meas tran enabled when v(en)=$&vth rise=1
meas tran opened when v(xbias.bypass)=$&vth fall=1
let fast_start_ns = (opened - enabled) * 1e9
print fast_start_ns
let error = abs(i(vmeter) - $settled_128) / $per_code
let from = enabled + $wait
let to = from + $hold
meas tran wait_error_codes max error from=$&from to=$&to

* HOPS
* Each hop starts from the operating point at its first code and is judged
* 2 us after the code change against the settled current at the new code.
alterparam en_from=1
alterparam code_from=96
alterparam code_to=160
reset
tran 0.1n 2.05u 0 0.1n
let vth = mean(v(vdda)) / 2
meas tran hopped when v(d7)=$&vth rise=1
let at = hopped + $settle
meas tran after_up find i(vmeter) at=$&at
let hop_up_codes = abs(after_up - $settled_160) / $per_code
print hop_up_codes
set hop_up = "$&hop_up_codes"

alterparam code_from=160
alterparam code_to=96
reset
tran 0.1n 2.05u 0 0.1n
let vth = mean(v(vdda)) / 2
meas tran hopped when v(d7)=$&vth fall=1
let at = hopped + $settle
meas tran after_down find i(vmeter) at=$&at
let hop_down_codes = abs(after_down - $settled_96) / $per_code
print hop_down_codes
let hop_error_codes = ($hop_up + hop_down_codes + abs($hop_up - hop_down_codes)) / 2
print hop_error_codes
.endc

.end

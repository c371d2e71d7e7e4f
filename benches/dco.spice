dco: band and fine-code sweep of the oscillator

* A set band bit switches its capacitors in, so band 0 is the fastest and
* band 63 the slowest.

.param vdd=1.8
.param t0=20n tseg=20n tedge=50p rsrc=1k quarter=0 low=0 vring0=1.1 word=0

* SUPPLIES
vdac vdda_dac 0 {vdd}
vring vdda_ring 0 {vdd}
vaux vdd_aux 0 {vdd}

* LOGIC DRIVE
* The logic's output cells drive the code, band and enable lines through
* about 1 kohm, as in the loop and model decks.
ven en_src 0 {vdd}
ren en_src en {rsrc}

* Code 0 and 255 alternate in pairs against the band steps, so that band and
* code never change on the same edge.
vcode code_src 0 pulse(0 {vdd} {t0+tseg} {tedge} {tedge} {2*tseg-tedge} {4*tseg})
rc0 code_src d0 {rsrc}
rc1 code_src d1 {rsrc}
rc2 code_src d2 {rsrc}
rc3 code_src d3 {rsrc}
rc4 code_src d4 {rsrc}
rc5 code_src d5 {rsrc}
rc6 code_src d6 {rsrc}
rc7 code_src d7 {rsrc}

* Band bit k is bit k of the segment number divided by two, and the top two
* bits select the quarter of the bank. The low bits start from low, which
* only the carry runs set.
vb0 b_src0 0 pulse({vdd*(low-2*floor(low/2))} {vdd} {t0+2*tseg} {tedge} {tedge} {2*tseg-tedge} {4*tseg})
vb1 b_src1 0 pulse({vdd*(floor(low/2)-2*floor(low/4))} {vdd} {t0+4*tseg} {tedge} {tedge} {4*tseg-tedge} {8*tseg})
vb2 b_src2 0 pulse({vdd*(floor(low/4)-2*floor(low/8))} {vdd} {t0+8*tseg} {tedge} {tedge} {8*tseg-tedge} {16*tseg})
vb3 b_src3 0 pulse({vdd*floor(low/8)} {vdd} {t0+16*tseg} {tedge} {tedge} {16*tseg-tedge} {32*tseg})
vb4 b_src4 0 {vdd*(quarter-2*floor(quarter/2))}
vb5 b_src5 0 {vdd*floor(quarter/2)}
rb0 b_src0 b0 {rsrc}
rb1 b_src1 b1 {rsrc}
rb2 b_src2 b2 {rsrc}
rb3 b_src3 b3 {rsrc}
rb4 b_src4 b4 {rsrc}
rb5 b_src5 b5 {rsrc}

* The tracking word sits at one end for a whole sweep, every unit clear
* (word 0) or every unit set (word 1).
vt t_src 0 {vdd*word}
rt0 t_src t0 {rsrc}
rt1 t_src t1 {rsrc}
rt2 t_src t2 {rsrc}
rt3 t_src t3 {rsrc}
rt4 t_src t4 {rsrc}
rt5 t_src t5 {rsrc}
rt6 t_src t6 {rsrc}
rt7 t_src t7 {rsrc}
rt8 t_src t8 {rsrc}
rt9 t_src t9 {rsrc}
rt10 t_src t10 {rsrc}
rt11 t_src t11 {rsrc}
rt12 t_src t12 {rsrc}
rt13 t_src t13 {rsrc}
rt14 t_src t14 {rsrc}
rt15 t_src t15 {rsrc}

* OSCILLATOR
xbias en pbias pcas vdda_dac 0 bias_gen
xdac pbias pcas d0 d1 d2 d3 d4 d5 d6 d7 vring vdda_dac 0 dco_dac
xring vring b0 b1 b2 b3 b4 b5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 dco_clk vdda_ring 0 dco_ring

* LOADS
* Output buffer into the converter clock tree, and the divider's first cell
* dividing by two.
xout dco_clk clk_out vdd_aux 0 clk_buffer
cload clk_out 0 1p
xdiv dco_clk vdd_aux 0 f0 mod0 vdd_aux 0 div_cell
cf0 f0 0 25f
cwire dco_clk 0 10f

* One ring node is held low to start the ring, and vring at its running value
* so that the start couples no step into pbias.
.ic v(xring.n1)=0 v(vring)={vring0}

.options klu
.option method=trap

* Only the measured nodes are kept, which runs about a tenth faster with
* every core busy.
.save v(dco_clk) v(vdda_ring) v(vring)

.control
set num_threads=1

* Both ends of the tracking word run the whole sweep, word 0 first.
foreach word 0 1
alterparam word=$word
alterparam quarter=0
alterparam tseg=20n
reset

* PROBE
* Band 0 and code 0 hold until the first code edge at 40 ns.
tran 20p 38n
let vth = mean(v(vdda_ring)) / 2
meas tran pa when v(dco_clk)=$&vth rise=1 td=24n
meas tran pb when v(dco_clk)=$&vth rise=2 td=24n
let probe_cycles = floor((37n - pa) / (pb - pa))
let probe_rises = probe_cycles + 1
meas tran pn when v(dco_clk)=$&vth rise=$&probe_rises td=24n
meas tran vring_run avg v(vring) from=24n to=37n
let f_fast = probe_cycles / (pn - pa)
set vth = "$&vth"
set f_fast = "$&f_fast"
alterparam vring0=$&vring_run
echo "quarter t0 tseg tsettle vth" > dco_segments{$word}.txt

* SWEEP
* Each quarter of the bank runs as a transient of its own, timed from the
* frequency at its fast end. Every period then gets about 50 steps, and every
* segment settles for half a nanosecond and one period of its slowest band
* and leaves one and a half periods to measure. Within a quarter the slowest
* band runs above half the fastest in the first and above 0.6 times in the
* others, and code 255 at up to 1.15 times code 0. model.dco_figures measures
* the bands from the waves and the timing written here.
foreach quarter 0 1 2 3
  let f_fast = $f_fast
  let slow = 1.4
  if $quarter = 0
    let slow = 2
  end
  if $quarter = 1
    let slow = 1.6
  end
  let tsettle = 0.5n + slow / f_fast
  let tseg = 1e-11 * ceil((tsettle + 1.5 * slow / f_fast) / 1e-11)
  let tstep = 1 / (50 * 1.15 * f_fast)
  let tstop = 20n + 32 * tseg + 0.2n
  let tlast = tstop - 0.2n - 2.5 * slow / f_fast
  set tsettle = "$&tsettle"
  set tseg = "$&tseg"
  set tlast = "$&tlast"
  alterparam tseg=$&tseg
  alterparam quarter=$quarter
  reset
  tran $&tstep $&tstop 0 $&tstep
  wrdata dco_wave{$word}_{$quarter}.txt v(dco_clk)
  echo "$quarter 20e-9 $tseg $tsettle $vth" >> dco_segments{$word}.txt

* The last band here, at code 0, times the next quarter.
  meas tran ta when v(dco_clk)=$vth rise=1 td=$tlast
  meas tran tb when v(dco_clk)=$vth rise=2 td=$tlast
  let f_next = 1 / (tb - ta)
  set f_fast = "$&f_next"
end
end

* CARRY
* Bands 30 to 33 about the carry into the top bit, where every bit changes
* state, each run at code 0 and word 0 from its own operating point, so that
* every open plate sits where a settled hop leaves it. The sweep's windows of one and a
* half periods, taken nanoseconds after a band change, read a band step only
* to a few codes, and the step misfit needs a fraction of one.
echo "band start stop vth" > dco_carry.txt
alterparam t0=1
alterparam word=0
foreach band 30 31 32 33
  let quarter = floor($band / 16)
  let low = $band - 16 * quarter
  alterparam quarter=$&quarter
  alterparam low=$&low
  reset
  tran 15p 36n 0 15p
  wrdata dco_carry{$band}.txt v(dco_clk)
  echo "$band 24e-9 35.8e-9 $vth" >> dco_carry.txt
end
.endc

.end

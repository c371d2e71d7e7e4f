* divider: division ratios, output pulse width and power of the 2/3 chain

.param fmhz=1000
.param tin={1u/fmhz}
.option method=trap
.include ../cells/divider.spice

* SUPPLIES
* Each divider has its own supply, so that its power can be read alone.
vdd vdd 0 {vdd}
vdd8 vdd8 0 {vdd}
vdd9 vdd9 0 {vdd}
vdd10 vdd10 0 {vdd}

* OSCILLATOR CLOCK
* A source with 10 % edges through a resistor and a kit clock buffer, one
* buffer for each divider.
vosc osc 0 pulse(0 {vdd} {tin} {0.1*tin} {0.1*tin} {0.4*tin} {tin})
rosc8 osc in8 200
rosc9 osc in9 200
rosc10 osc in10 200
xbuf8 in8 0 0 vdd vdd fin8 sky130_fd_sc_hd__clkbuf_4
xbuf9 in9 0 0 vdd vdd fin9 sky130_fd_sc_hd__clkbuf_4
xbuf10 in10 0 0 vdd vdd fin10 sky130_fd_sc_hd__clkbuf_4
cwfin8 fin8 0 10f
cwfin9 fin9 0 10f
cwfin10 fin10 0 10f

* DIVIDERS, RATIOS 8, 9 AND 10
xdiv8 fin8 0 0 0 div8 vdd8 0 divider
xdiv9 fin9 vdd 0 0 div9 vdd9 0 divider
xdiv10 fin10 0 vdd 0 div10 vdd10 0 divider

* LOADS
* div drives the detector's div input and the clock of the logic's counter.
* The detectors' ref is held low, since their div input is an inverter
* whose load does not depend on the clock.
xpd8 0 div8 lead8 vdd 0 bbpd
xpd9 0 div9 lead9 vdd 0 bbpd
xpd10 0 div10 lead10 vdd 0 bbpd
xcount8 div8 vdd 0 0 vdd vdd count8 sky130_fd_sc_hd__dfxtp_1
xcount9 div9 vdd 0 0 vdd vdd count9 sky130_fd_sc_hd__dfxtp_1
xcount10 div10 vdd 0 0 vdd vdd count10 sky130_fd_sc_hd__dfxtp_1
cwdiv8 div8 0 10f
cwdiv9 div9 0 10f
cwdiv10 div10 0 10f

.tran {tin/50} {80*tin}

.control
run
let vhalf = 0.5 * v(vdd)[0]

* INPUT PERIOD
meas tran fin_first when v(fin10)=$&vhalf rise=10
meas tran fin_last when v(fin10)=$&vhalf rise=50
let period = (fin_last - fin_first) / 40

* RATIOS
* Every divided period from the second edge on is printed, so that a single
* wrong count fails.
foreach ratio 8 9 10
  let edge = 2
  while edge < 6
    let next = edge + 1
    meas tran start when v(div$ratio)=$&vhalf rise=$&edge
    meas tran stop when v(div$ratio)=$&vhalf rise=$&next
    let ratio_$ratio = (stop - start) / period
    print ratio_$ratio
    let edge = edge + 1
  end
  meas tran fall when v(div$ratio)=$&vhalf fall=1 from=$&start
  let div_high_ns = (fall - start) * 1e9
  let div_duty = (fall - start) / (stop - start)
  print div_high_ns div_duty
end

* POWER AT RATIO 10
meas tran start when v(div10)=$&vhalf rise=2
meas tran stop when v(div10)=$&vhalf rise=6
meas tran supply avg i(vdd10) from=$&start to=$&stop
let divider_power_mw = -supply * v(vdd)[0] * 1e3
print divider_power_mw

* DELAY FROM fin TO div
* Cell by cell, since the whole ripple can pass a period of fin at ss.
meas tran divedge when v(div10)=$&vhalf rise=3
meas tran f1edge when v(xdiv10.f1)=$&vhalf rise=last to=$&divedge
meas tran f0edge when v(xdiv10.f0)=$&vhalf rise=last to=$&f1edge
meas tran finedge when v(fin10)=$&vhalf rise=last to=$&f0edge
let fin_to_div_ps = (divedge - finedge) * 1e12
print fin_to_div_ps
.endc

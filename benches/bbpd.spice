* bbpd: static phase error of the bang-bang detector

.param tdel=0
.param tedge=100p
.option method=trap

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE AND DIVIDED CLOCKS
* Both come through the same source resistance and kit clock buffer. div is
* delayed from ref by tdel at the sources. Its only edge meets the second
* reference edge, so the first decision is always 0.
vrsrc rsrc 0 pulse(0 {vdd} 1n {tedge} {tedge} {5n-tedge} 10n)
rref rsrc rin 200
xbref rin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
vdsrc dsrc 0 pwl(0 0 {11n+tdel} 0 {11n+tdel+tedge} {vdd} {15n+tdel} {vdd} {15n+tdel+tedge} 0)
rdiv dsrc din 200
xbdiv din 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4

* DETECTOR
xdut ref div lead vdd 0 bbpd

* LOADS
* lead goes to the logic's sampling flop, and ref clocks it as it does the logic.
xlogic ref lead 0 0 vdd vdd leadq sky130_fd_sc_hd__dfxtp_1
cwref ref 0 10f
cwdiv div 0 10f
cwlead lead 0 5f

.save v(ref) v(div) v(lead) v(vdd)

.control

* BISECTION ON THE DIV DELAY
* lead = 1 means div was already high at the reference edge, so the
* balance point lies at a later div. Seven halvings of +-32 ps leave 0.5 ps,
* within 0.25 ps of the balance point. An offset beyond the range reads at
* its end, which is still outside the row's limit.
let low = -32
let high = 32
let step = 0
while step < 7
  let middle = (low + high) / 2
  let seconds = middle * 1e-12
  alterparam tdel = $&seconds
  reset
  tran 2p 17.5n 0 5p
  let vhalf = 0.5 * v(vdd)[0]
  meas tran leadv find v(lead) at=17.5n
  meas tran refedge when v(ref)=$&vhalf rise=2
  meas tran divedge when v(div)=$&vhalf rise=1
  let skew = (divedge - refedge) * 1e12 - middle
  if leadv > vhalf
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end

* Offset at the ports, since the two source buffers are loaded differently.
let offset_ps = (low + high) / 2 + skew
print offset_ps

* LEAD TIMING
* A clear early div, so lead rises after the second falling edge of ref.
alterparam tdel = -200p
reset
tran 2p 17.5n 0 5p
let vhalf = 0.5 * v(vdd)[0]
meas tran refrise when v(ref)=$&vhalf rise=2
meas tran reffall when v(ref)=$&vhalf fall=2
meas tran leadrise when v(lead)=$&vhalf rise=1
let lead_delay_ns = (leadrise - refrise) * 1e9
let lead_after_fall_ps = (leadrise - reffall) * 1e12
print lead_delay_ns lead_after_fall_ps
.endc

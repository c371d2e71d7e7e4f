raw reader case: 250 MHz sine and a 2 mA load on a 1.8 V supply
vsig sig 0 sin(0.9 0.9 250meg 0 0 0)
rsig sig 0 1k
vsup sup 0 dc 1.8
iload sup 0 dc 2m
.option method=trap
.control
set filetype=binary
tran 10p 20n
write $rawfile v(sig) i(vsup)
quit
.endc
.end

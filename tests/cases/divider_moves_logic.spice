Co-simulated alignment moves of the divider_moves bench

* $library is replaced by the path of divider_moves_cosim.so.

.model adc18 adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model dac18 dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p
.model logic d_cosim simulation="$library" delay=3n

* STIMULUS
* Reference edges every 10 ns from 10 ns, divided edges every 10 ns from
* 13 ns. The program is 010 (ratio 10). move is high over the reference edge
* at 20 ns with later high, over the edge at 60 ns with later low, and over
* the edge at 100 ns with later high again, which toggles the later bit back.
vref ref 0 pulse(0 1.8 10n 50p 50p 4.95n 10n)
vdiv div 0 pulse(0 1.8 13n 50p 50p 4.95n 10n)
vmove move 0 pwl(0 0 15n 0 15.05n 1.8 25n 1.8 25.05n 0 55n 0 55.05n 1.8 65n 1.8 65.05n 0
+ 95n 0 95.05n 1.8 105n 1.8 105.05n 0)
vlater later 0 pwl(0 1.8 50n 1.8 50.05n 0 90n 0 90.05n 1.8)
vbase1 base1 0 1.8
vzero zero 0 0

ain [ref div move later zero base1 zero] [ref_d div_d move_d later_d base0_d base1_d base2_d] adc18
alogic [base2_d base1_d base0_d later_d move_d div_d ref_d] [p2_d p1_d p0_d] logic
aout [p0_d p1_d p2_d] [p0 p1 p2] dac18

.control
set num_threads=1
tran 20p 140n
let program = (v(p0) + 2*v(p1) + 4*v(p2)) / 1.8
meas tran before find program at=18n
meas tran later_waits find program at=35n
meas tran later find program at=40n
meas tran later_after find program at=50n
meas tran earlier_waits find program at=75n
meas tran earlier find program at=80n
meas tran earlier_after find program at=90n
meas tran again_waits find program at=115n
meas tran again find program at=120n
meas tran again_after find program at=130n
meas tran later_at when v(p0)=0.9 rise=1
meas tran later_end when v(p0)=0.9 fall=1
.endc
.end

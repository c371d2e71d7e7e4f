Digital nodes read with eprint while a transient is paused
.model source d_source(input_file="pause_events.txt")
asource [d_s0 d_s1 d_s2] source
.model invert d_inverter(rise_delay=10p fall_delay=10p)
ainvert d_s2 d_n2 invert
v1 a 0 sin(0 1 123meg)
r1 a b 1k
c1 b 0 1p
.save v(b)
.end

Sine into an RC, run with and without pauses
v1 a 0 sin(0 1 123meg)
r1 a b 1k
c1 b 0 1p
.save v(b)
.end

* one diode-connected npn13G2 at 0.5 mA
I1 0 b dc 0.5m
X1 b b 0 0 npn13G2 Nx=1
.control
op
print v(b)
print v(x1.t)
.endc
.end

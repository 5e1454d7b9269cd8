* an rppd body at a voltage against its substrate terminal
V1 a 0 dc {vbody}
X1 a a 0 rppd w=1e-6 l=10e-6 m=1 b=0
.control
op
print v(a)
.endc
.end

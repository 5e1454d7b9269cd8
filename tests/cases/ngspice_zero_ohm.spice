* a resistor of 0 ohm, which ngspice sets to 1e-12 ohm
V1 a 0 dc 1
R1 a b 0
R2 b 0 1k
.control
op
print v(b)
.endc
.end

* a diode model with a parameter that the diode model does not have
V1 a 0 dc 1
R1 a b 1k
D1 b 0 dmod
.model dmod d is=1e-14 nosuch=1
.control
op
print v(b)
.endc
.end

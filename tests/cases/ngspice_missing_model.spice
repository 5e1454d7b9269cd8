* a diode whose model is not defined
V1 a 0 dc 1
R1 a b 1k
D1 b 0 nomodel
.control
op
print v(b)
.endc
.end

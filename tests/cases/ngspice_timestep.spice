* a diode with no series resistance, ramped to 100 V
V1 a 0 pwl(0 0 1n 100)
D1 a 0 dmod
.model dmod d is=1e-14 rs=0
.control
tran 1p 1n
print i(v1)
.endc
.end

* cascode core short-circuit current gain from S-parameters, the second simulation behind the ft bench
.subckt core C BCB BCE E SUB
XQCE1 MID BCE E SUB npn13G2 Nx=8
XQCB1 C BCB MID SUB npn13G2 Nx=8
.ends
Xdut c bcb bce e e core

* bias tees put the DC of the ft bench behind the two 50 ohm ports
Ecc csup 0 e 0 1
Vc csupply csup {vdd}
Lc csupply c 1
Cc c p2 1
Vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
Ecb bcb xb e 0 1
Vcb xb 0 {vdd}
Lb 0 bce 1
Cb bce p1 1
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Ibias e 0 dc {ibias}
Cground e 0 1

.control
sp dec 50 1e9 1e12
let h21 = mag(-2 * s_2_1 / ((1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1))
* meas on an sp plot ends ngspice 45 with a segmentation fault, so the crossing is found by the test
wrdata sp_h21.txt h21
.endc
.end

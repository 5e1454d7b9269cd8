* cascode core of eight emitters at 3 mA between two 50 ohm ports, by .sp noise and .sp to Touchstone
XQCE1 mid bce e e npn13G2 Nx=8
XQCB1 c bcb mid e npn13G2 Nx=8

* bias tees: the emitter is pulled down by the bias current and grounded for RF
Ibias e 0 dc 3m
Cground e 0 1
Ecc supply 0 e 0 1
Vcc feed supply 1.71
Lfeed feed c 1
Ecb bcb cbsupply e 0 1
Vcb cbsupply 0 1.71
Lbase 0 bce 1

Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Cin in bce 1
Cout c out 1
Vport2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 10 57e9 66e9 1
wrdata band_cascode_nf.txt NF
* wrs2p refuses to write without an Rbase vector
let Rbase = 50
wrs2p band_cascode.s2p
.endc
.end

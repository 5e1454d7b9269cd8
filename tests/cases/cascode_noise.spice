* cascode core of eight emitters at 3 mA between a noiseless 50 ohm source, with the series inductor lin, and a
* noiseless 50 ohm load, by .noise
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

Vsource source 0 dc 0 ac 1
Rsource source tuned 50 noisy=0
Linput tuned in {lin}
Cin in bce 1
Cout c out 1
Rload out 0 50 noisy=0

.control
noise v(out) Vsource lin 10 57e9 66e9
setplot noise1
wrdata cascode_noise.txt inoise_spectrum
.endc
.end

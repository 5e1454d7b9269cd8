* the LNA between two 50 ohm ports, its supply fed through a package stand-in: bias, S-parameters and noise parameters
* Each operating point starts by gmin stepping with every node held at zero first. From ngspice's own
* start, the first Newton steps at 85 C can take the npn13G2 thermal nodes to NaN and meet singular matrices.
.option noopiter
.nodeset all=0
.include inductor.lib
.include lna.spice

Xdut rfin rfout vdd 0 iref1 iref2 iref3 lna
Vsupply supply 0 {vdd}
Lpackage supply pin 1n
Rpackage pin vdd 1
Iref1 supply iref1 {iref1}
Iref2 supply iref2 {iref2}
Iref3 supply iref3 {iref3}
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set noaskquit
op
let first = @q.xdut.xs1.xcore.xqce1.qnpn13g2[ic]
let second = @q.xdut.xs2.xcore.xqce1.qnpn13g2[ic]
let third = @q.xdut.xs3.xcore.xqce1.qnpn13g2[ic]
let supply = -i(vsupply)
echo $&first $&second $&third $&supply > bias.txt

* the band in 1 GHz steps, with the noise parameters
sp lin 10 57e9 66e9 1
let Rbase = 50
wrdata band.txt NF NFmin SOpt Rn
wrs2p band.s2p
setplot const
destroy all

* 1 to 200 GHz in 1 GHz steps, for the peak, K and mu
sp lin 200 1e9 200e9
let Rbase = 50
wrs2p wide.s2p
.endc
.end

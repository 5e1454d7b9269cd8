* stage 1 between two 50 ohm ports, its supply fed through a package stand-in: bias, band noise and S-parameters
* Each operating point starts by gmin stepping with every node held at zero first. From ngspice's own
* start, the first Newton steps at 85 C can take the npn13G2 thermal nodes to NaN and meet singular matrices.
.option noopiter
.nodeset all=0
.include inductor.lib
.include stage.spice

Xdut rfin rfout vdd 0 iref stage1
Vsupply supply 0 {vdd}
Lpackage supply pin 1n
Rpackage pin vdd 1
Iref supply iref {iref}
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set noaskquit
op
let collector = @q.xdut.xcore.xqce1.qnpn13g2[ic]
let base = @q.xdut.xcore.xqce1.qnpn13g2[ib]
let supply = -i(vsupply)
echo $&collector $&base $&supply > bias.txt

* the band in 1 GHz steps, with the noise parameters
sp lin 10 57e9 66e9 1
let Rbase = 50
wrdata band.txt NF NFmin SOpt Rn
wrs2p band.s2p
setplot const
destroy all

* 1 to 200 GHz in 1 GHz steps, for the peak and for K and mu
sp lin 200 1e9 200e9 1
let Rbase = 50
wrs2p wide.s2p
.endc
.end

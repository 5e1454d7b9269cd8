* one stage of the LNA alone between two 50 ohm ports, DC blocked at its input, its supply fed as in the LNA's bench
* Each operating point starts by gmin stepping with every node held at zero first. From ngspice's own
* start, the first Newton steps at 85 C can take the npn13G2 thermal nodes to NaN and meet singular matrices.
.option noopiter
.nodeset all=0
.include inductor.lib
.include lna.spice

Xdut rfin rfout vdd 0 iref STAGE
Vsupply supply 0 {vdd}
Lpackage supply pin 1n
Rpackage pin vdd 1
Iref supply iref {iref}
Vport1 port 0 dc 0 ac 1 portnum 1 z0 50
Cblock port rfin 1
* a stage that starts with a series cmim leaves rfin with no other DC path
Rfloat rfin 0 1e9
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set noaskquit
sp lin 10 57e9 66e9 1
let Rbase = 50
wrdata band.txt NF NFmin SOpt Rn
wrs2p band.s2p
setplot const
destroy all
sp lin 200 1e9 200e9
let Rbase = 50
wrs2p wide.s2p
.endc
.end

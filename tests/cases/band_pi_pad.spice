* matched symmetric pi attenuator between two 50 ohm ports, by .sp to Touchstone
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Rshunt1 in 0 {rshunt}
Rseries in out {rseries}
Rshunt2 out 0 {rshunt}
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 200 1e9 200e9 1
* wrs2p refuses to write without an Rbase vector
let Rbase = 50
wrs2p band_pi_pad.s2p
.endc
.end

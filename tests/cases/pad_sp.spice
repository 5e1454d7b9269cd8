* matched 3.01 dB T pad between two 50 ohm ports, by .sp noise
Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Rin in mid 8.578643762690485
Rshunt mid 0 141.4213562373095
Rout mid out 8.578643762690485
Vport2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 10 57e9 66e9 1
wrdata pad_sp.txt NF
.endc
.end

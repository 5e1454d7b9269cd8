* cascode core between two 50 ohm ports: noise parameters, S-parameters and h21 over a list of bias points
* The emitter starts one Vbe below the grounded base. From ngspice's own start of 0 V, 25 of the 216
* runs met singular matrices at 85 C on their way to the operating point.
.nodeset v(e)=-0.85
.include core.spice
.include points.spice

Xdut c bcb bce edut e cascode_core
Ldegeneration edut e 1e-18

* bias tees: the emitter is pulled down by the bias current and grounded for RF, and both bases and the
* collector sit at their DC levels behind 1 H chokes and 1 F blocks
Ibias e 0 dc 1m
Cground e 0 1
Ecc supply 0 e 0 1
Vcc feed supply {vdd}
Lfeed feed c 1
Ecb bcb cbsupply e 0 1
Vcb cbsupply 0 {vdd}
Lbase 0 bce 1

Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Cin in bce 1
Cout c out 1
Vport2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
set noaskquit
let index = 0
while index < length(currents)
  let current = currents[index]
  let inductance = inductances[index]
  alter ibias dc = $&current
  alter ldegeneration = $&inductance
  op
  let collector = abs(i(vcc))
  echo $&index $&current $&collector $&inductance >> bias.txt

  * the band in 1 GHz steps
  sp lin 10 57e9 66e9 1
  wrdata band_{$&index}.txt NF NFmin SOpt Rn S_1_1 S_1_2 S_2_1 S_2_2

  * h21 for the unity current-gain frequency
  sp dec 20 1e9 1e12
  let h21 = mag(-2 * s_2_1 / ((1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1))
  wrdata h21_{$&index}.txt h21

  setplot const
  destroy all
  let index = index + 1
end
.endc
.end

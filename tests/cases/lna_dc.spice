* the LNA at its operating point, each stage's reference current at its design value
.include ../../models/inductor.lib
.include ../../build/stages/lna.spice

Xdut rfin rfout vdd 0 iref1 iref2 iref3 lna
Vsupply vdd 0 {vdd}
Iref1 vdd iref1 0.5m
Iref2 vdd iref2 0.375m
Iref3 vdd iref3 0.4m
Rsource rfin 0 50
Rload rfout 0 50

.control
op
let first = @q.xdut.xs1.xcore.xqce1.qnpn13g2[ic]
let second = @q.xdut.xs2.xcore.xqce1.qnpn13g2[ic]
let third = @q.xdut.xs3.xcore.xqce1.qnpn13g2[ic]
print first second third
.endc
.end

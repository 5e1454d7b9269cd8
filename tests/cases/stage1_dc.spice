* stage 1 at its operating point, with the reference current of its design value
.include ../../models/inductor.lib
.include ../../build/stages/stage1.spice

Xdut rfin rfout vdd 0 iref stage1
Vsupply vdd 0 {vdd}
Iref vdd iref 0.5m
Rsource rfin 0 50
Rload rfout 0 50

.control
op
let collector = @q.xdut.xcore.xqce1.qnpn13g2[ic]
print collector
.endc
.end

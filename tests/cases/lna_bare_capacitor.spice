** a trimmed copy of build/stages/lna.spice with a bare capacitor and inductor in the stage-2 core
.subckt lna RFIN RFOUT VDD VSS IREF1 IREF2 IREF3
*.PININFO RFIN:B RFOUT:B VDD:B VSS:B IREF1:B IREF2:B IREF3:B
xs2 RFIN RFOUT VDD VSS IREF2 stage2
.ends

.subckt stage2 RFIN RFOUT VDD VSS IREF
*.PININFO RFIN:B RFOUT:B VDD:B VSS:B IREF:B
XWi RFIN bce VSS lead l=20e-6 w=6e-6
xcore RFOUT IREF bce e VSS stage2_core
XWe e VSS VSS lead l=20e-6 w=8e-6
.ends

.subckt stage2_core C BCB BCE E SUB
*.PININFO C:B BCB:B BCE:B E:B SUB:B
XQCE1 MID BCE E SUB npn13G2 Nx=4
XQCB1 C BCB MID SUB npn13G2 Nx=4
Cpar C SUB 5f
Lpar E SUB 20p
.ends

* the coil model's lead, inlined: its own R, L and C cards are the model
.subckt lead A B SUB l=20e-6 w=6e-6
.param rmetal = {0.011*l/w}
R0 A n0 {rmetal}
L0 n0 B 20p
C1 A SUB 5f
C2 B SUB 5f
.ends lead

** a trimmed copy of build/stages/lna.spice with a bare resistor in the stage-1 core
.subckt lna RFIN RFOUT VDD VSS IREF1 IREF2 IREF3
*.PININFO RFIN:B RFOUT:B VDD:B VSS:B IREF1:B IREF2:B IREF3:B
xs1 RFIN RFOUT VDD VSS IREF1 stage1
.ends

.subckt stage1 RFIN RFOUT VDD VSS IREF
*.PININFO RFIN:B RFOUT:B VDD:B VSS:B IREF:B
XCin RFIN in1 cap_cmim w=26e-6 l=26e-6 m=1
XWin1 in1 in2 VSS lead l=20e-6 w=4e-6
XLin in2 bce VSS inductor w=4e-6 s=2e-6 d=73e-6 nr_r=1
xcore RFOUT IREF bce VSS VSS stage1_core
XRB IREF bce VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
.ends

.subckt stage1_core C BCB BCE E SUB
*.PININFO C:B BCB:B BCE:B E:B SUB:B
.param emitters=6
* R2 MID SUB 50
XQCE1 MID BCE E SUB npn13G2
+ Nx={emitters}
XQCB1 C BCB MID SUB npn13G2 Nx={emitters}
R1 MID SUB 50
.ends

* floorplan case: a stage block called twice, around gamlay's stage1_core cell
.subckt pair IN OUT VDD VSS
xfirst IN MID VDD VSS stage
xsecond MID OUT VDD VSS stage
.ends

.subckt stage IN OUT VDD VSS
XL IN VDD VSS inductor w=4e-6 s=2e-6 d=27.5e-6 nr_r=1
XW IN OUT VSS lead l=20e-6 w=4e-6
xcore OUT VDD IN VSS VSS stage1_core
.ends

.subckt stage1_core C BCB BCE E SUB
XQCE1 MID BCE E SUB npn13G2 Nx=6
XQCB1 C BCB MID SUB npn13G2 Nx=6
.ends

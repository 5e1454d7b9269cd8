* floorplan case: one coil, one lead, one cap and one resistor
.subckt tiny A B VSS
XL A m VSS inductor w=4e-6 s=2e-6 d=27.5e-6 nr_r=1
XW m n VSS lead l=20e-6 w=4e-6
XC n B cap_cmim w=26e-6 l=26e-6 m=1
XR B VSS VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
.ends

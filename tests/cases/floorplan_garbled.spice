* floorplan case: a lead whose width does not read as a number
.subckt odd A B VSS
XW A B VSS lead l=20e-6 w=4e-6x
.ends

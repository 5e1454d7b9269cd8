* floorplan case: a cap with no w=
.subckt odd A B VSS
XC A B cap_cmim l=10e-6 m=1
.ends

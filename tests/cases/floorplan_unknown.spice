* floorplan case: a device that the floorplan does not size
.subckt odd A B VSS
XW A B VSS lead l=20e-6 w=4e-6
XM A B VSS VSS sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1
.ends

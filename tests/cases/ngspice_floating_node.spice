* a node reached through a capacitor only, so it has no DC path
V1 a 0 dc 1
R1 a 0 1k
C1 a c 1p
.control
op
print v(c)
.endc
.end

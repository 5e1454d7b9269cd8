v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RFIN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=RFOUT dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=IREF dir=inout}
T {RFIN} -75 -26 0 0 0.2 0.2 {}
T {RFOUT} 75 -26 0 1 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {IREF} -75 24 0 0 0.2 0.2 {}
T {@symname} -75 -85 0 0 0.25 0.25 {}
T {@name} -75 65 0 0 0.25 0.25 {}

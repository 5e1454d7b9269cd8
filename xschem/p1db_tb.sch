v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Compression of the LNA at 60 GHz. A 50 ohm source drives RFIN with v(env) sin(2 pi 60 GHz t), where v(env) steps up
through eight available input powers (pin1 to pin8, in dBm) and holds each for whole nanoseconds, so that the last
two 1 ns windows of every level can be compared. RFOUT is loaded by 50 ohm, and the supply is fed through the
package stand-in of 1 nH and 1 ohm.} 20 -460 0 0 0.3 0.3 {}
C {lna.sym} 600 -200 0 0 {name=xdut}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l1 lab=rfin}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l2 lab=rfout}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 600 -90 0 0 {name=l4 lab=0}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l5 lab=iref1}
C {devices/lab_pin.sym} 500 -150 0 0 {name=l6 lab=iref2}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l7 lab=iref3}
C {devices/vsource.sym} 100 -60 0 0 {name=Vsupply value=\{vdd\}}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l8 lab=supply}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l9 lab=0}
C {devices/ind.sym} 220 -60 0 0 {name=Lpackage value=1n m=1}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l10 lab=supply}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l11 lab=pin}
C {devices/res.sym} 340 -60 0 0 {name=Rpackage value=1 m=1}
C {devices/lab_pin.sym} 340 -90 0 0 {name=l12 lab=pin}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l13 lab=vdd}
C {devices/isource.sym} 100 -240 0 0 {name=Iref1 value=\{iref1\}}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l14 lab=supply}
C {devices/lab_pin.sym} 100 -210 0 0 {name=l15 lab=iref1}
C {devices/isource.sym} 220 -240 0 0 {name=Iref2 value=\{iref2\}}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l16 lab=supply}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l17 lab=iref2}
C {devices/isource.sym} 340 -240 0 0 {name=Iref3 value=\{iref3\}}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l18 lab=supply}
C {devices/lab_pin.sym} 340 -210 0 0 {name=l19 lab=iref3}
C {devices/vsource.sym} 800 -60 0 0 {name=Venv value="pwl(0 0 0.1n \{a1\} 3n \{a1\} 3.1n \{a2\} 6n \{a2\} 6.1n \{a3\} 9n \{a3\} 9.1n \{a4\} 12n \{a4\} 12.1n \{a5\} 16n \{a5\} 16.1n \{a6\} 20n \{a6\} 20.1n \{a7\} 25n \{a7\} 25.1n \{a8\} 30n \{a8\})"}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l20 lab=env}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l21 lab=0}
C {devices/bsource.sym} 920 -60 0 0 {name=Bdrive VAR=V FUNC="v(env)*sin(2*pi*60e9*time)" m=1}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l22 lab=drive}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l23 lab=0}
C {devices/res.sym} 1040 -120 1 0 {name=Rsource value=50 m=1}
C {devices/lab_pin.sym} 1010 -120 0 0 {name=l24 lab=drive}
C {devices/lab_pin.sym} 1070 -120 0 1 {name=l25 lab=rfin}
C {devices/res.sym} 1160 -60 0 0 {name=Rload value=50 m=1}
C {devices/lab_pin.sym} 1160 -90 0 0 {name=l26 lab=rfout}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l27 lab=0}
C {devices/code_shown.sym} 20 40 0 0 {name=sweep only_toplevel=true value="
.param vdd=1.8 iref1=0.5e-3 iref2=0.375e-3 iref3=0.4e-3
.param pin1=-50 pin2=-42 pin3=-38 pin4=-36 pin5=-34.5 pin6=-33 pin7=-32 pin8=-31
.param a1=\{sqrt(0.4*pow(10, pin1/10))\} a2=\{sqrt(0.4*pow(10, pin2/10))\} a3=\{sqrt(0.4*pow(10, pin3/10))\} a4=\{sqrt(0.4*pow(10, pin4/10))\} a5=\{sqrt(0.4*pow(10, pin5/10))\} a6=\{sqrt(0.4*pow(10, pin6/10))\} a7=\{sqrt(0.4*pow(10, pin7/10))\} a8=\{sqrt(0.4*pow(10, pin8/10))\}
.control
set noaskquit
set num_threads=1
tran 5.2083333333333e-13 30n 0 5.2083333333333e-13
linearize v(env) v(rfout) i(vsupply)
wrdata p1db.txt v(env) v(rfout) i(vsupply)
.endc
"}

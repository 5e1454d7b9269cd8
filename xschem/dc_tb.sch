v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point of the LNA with every stage's reference current at 0, 1/15 and 15/15 of its design value, the
bias codes 0, 1 and 15 of the DAC to come. Both RF ports are terminated in 50 ohm, so that no node floats at DC.
The deck writes its flattened netlist and every node voltage at each code, and the post script walks the npn13G2 devices.} 20 -460 0 0 0.3 0.3 {}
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
C {devices/isource.sym} 100 -240 0 0 {name=Iref1 value=\{iref1*code/15\}}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l14 lab=supply}
C {devices/lab_pin.sym} 100 -210 0 0 {name=l15 lab=iref1}
C {devices/isource.sym} 220 -240 0 0 {name=Iref2 value=\{iref2*code/15\}}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l16 lab=supply}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l17 lab=iref2}
C {devices/isource.sym} 340 -240 0 0 {name=Iref3 value=\{iref3*code/15\}}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l18 lab=supply}
C {devices/lab_pin.sym} 340 -210 0 0 {name=l19 lab=iref3}
C {devices/res.sym} 800 -60 0 0 {name=Rsource value=50 m=1}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l20 lab=rfin}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l21 lab=0}
C {devices/res.sym} 920 -60 0 0 {name=Rload value=50 m=1}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l22 lab=rfout}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l23 lab=0}
C {devices/code_shown.sym} 20 40 0 0 {name=sweep only_toplevel=true value="
.param vdd=1.8 iref1=0.5e-3 iref2=0.375e-3 iref3=0.4e-3 code=15
.control
set noaskquit
set num_threads=1
listing expand > listing.txt
alterparam code = 0
reset
op
print all > nodes0.txt
alterparam code = 1
reset
op
print all > nodes1.txt
alterparam code = 15
reset
op
print all > nodes15.txt
print @q.xdut.xs1.xcore.xqce1.qnpn13g2[ic] @q.xdut.xs2.xcore.xqce1.qnpn13g2[ic] @q.xdut.xs3.xcore.xqce1.qnpn13g2[ic] > collectors.txt
.endc
"}

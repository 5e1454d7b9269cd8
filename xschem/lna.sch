v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=IREF1}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=IREF2}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=IREF3}
T {three cascode stages, stagger tuned; each stage's output network is the match into the next} 0 -420 0 0 0.3 0.3 {}
C {stage1.sym} 200 -200 0 0 {name=xs1}
C {devices/lab_pin.sym} 100 -220 0 0 {name=l1 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l2 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l5 sig_type=std_logic lab=IREF1}
C {stage2.sym} 600 -200 0 0 {name=xs2}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l6 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l7 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 600 -280 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l10 sig_type=std_logic lab=IREF2}
C {stage3.sym} 1000 -200 0 0 {name=xs3}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l11 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1100 -220 0 1 {name=l12 sig_type=std_logic lab=RFOUT}
C {devices/lab_pin.sym} 1000 -280 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l15 sig_type=std_logic lab=IREF3}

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
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=IREF}
T {input: lead to the base, and the shunt stub whose cold end is the bypassed bias node} 0 -390 0 0 0.3 0.3 {}
C {gamlay_lead.sym} 150 -300 0 0 {name=Wi spiceprefix=X l=20e-6 w=6e-6}
C {devices/lab_pin.sym} 90 -320 0 0 {name=l1 sig_type=std_logic lab=RFIN}
C {devices/lab_pin.sym} 90 -300 0 0 {name=l2 sig_type=std_logic lab=bce}
C {devices/lab_pin.sym} 90 -280 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {gamlay_lead.sym} 350 -300 0 0 {name=Ws1 spiceprefix=X l=20e-6 w=4e-6}
C {devices/lab_pin.sym} 290 -320 0 0 {name=l4 sig_type=std_logic lab=bce}
C {devices/lab_pin.sym} 290 -300 0 0 {name=l5 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 290 -280 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {gamlay_inductor.sym} 550 -300 0 0 {name=Ls model=inductor spiceprefix=X w=4e-6 s=2e-6 d=63.5e-6 nr_r=2}
C {devices/lab_pin.sym} 490 -320 0 0 {name=l7 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 490 -300 0 0 {name=l8 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 490 -280 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {gamlay_lead.sym} 750 -300 0 0 {name=Ws2 spiceprefix=X l=10e-6 w=4e-6}
C {devices/lab_pin.sym} 690 -320 0 0 {name=l10 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 690 -300 0 0 {name=l11 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 690 -280 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 950 -300 0 0 {name=Csb
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 950 -330 0 0 {name=l13 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 950 -270 0 0 {name=l14 sig_type=std_logic lab=sbl}
C {gamlay_lead.sym} 1150 -300 0 0 {name=Wsb spiceprefix=X l=10e-6 w=10e-6}
C {devices/lab_pin.sym} 1090 -320 0 0 {name=l15 sig_type=std_logic lab=sbl}
C {devices/lab_pin.sym} 1090 -300 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1090 -280 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1350 -300 0 0 {name=Csd
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1350 -330 0 0 {name=l18 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1350 -270 0 0 {name=l19 sig_type=std_logic lab=sbd}
C {sg13g2_pr/rppd.sym} 1550 -300 0 0 {name=Rsd
w=10e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1550 -330 0 0 {name=l20 sig_type=std_logic lab=sbd}
C {devices/lab_pin.sym} 1550 -270 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {cascode core and its emitter return} 0 -130 0 0 0.3 0.3 {}
C {stage2_core.sym} 150 -40 0 0 {name=xcore}
C {devices/lab_pin.sym} 90 -80 0 0 {name=l22 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 90 -60 0 0 {name=l23 sig_type=std_logic lab=bcb}
C {devices/lab_pin.sym} 90 -40 0 0 {name=l24 sig_type=std_logic lab=bce}
C {devices/lab_pin.sym} 90 -20 0 0 {name=l25 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 90 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {gamlay_lead.sym} 350 -40 0 0 {name=We spiceprefix=X l=20e-6 w=8e-6}
C {devices/lab_pin.sym} 290 -60 0 0 {name=l27 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 290 -40 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 290 -20 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {base bias: RB from the reference into the stub's cold end, four times RB in the reference's base} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 150 220 0 0 {name=RB
w=0.5e-6
l=5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 150 190 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 150 250 0 0 {name=l31 sig_type=std_logic lab=sb}
C {sg13g2_pr/rppd.sym} 350 220 0 0 {name=RN1
w=0.5e-6
l=5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 350 190 0 0 {name=l32 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 350 250 0 0 {name=l33 sig_type=std_logic lab=rn1}
C {sg13g2_pr/rppd.sym} 550 220 0 0 {name=RN2
w=0.5e-6
l=5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 550 190 0 0 {name=l34 sig_type=std_logic lab=rn1}
C {devices/lab_pin.sym} 550 250 0 0 {name=l35 sig_type=std_logic lab=rn2}
C {sg13g2_pr/rppd.sym} 750 220 0 0 {name=RN3
w=0.5e-6
l=5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 750 190 0 0 {name=l36 sig_type=std_logic lab=rn2}
C {devices/lab_pin.sym} 750 250 0 0 {name=l37 sig_type=std_logic lab=rn3}
C {sg13g2_pr/rppd.sym} 950 220 0 0 {name=RN4
w=0.5e-6
l=5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 950 190 0 0 {name=l38 sig_type=std_logic lab=rn3}
C {devices/lab_pin.sym} 950 250 0 0 {name=l39 sig_type=std_logic lab=bref}
C {sg13g2_pr/npn13G2.sym} 1150 220 0 0 {name=Qref
model=npn13G2
spiceprefix=X
Nx=1}
C {devices/lab_pin.sym} 1170 190 0 0 {name=l40 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1130 220 0 0 {name=l41 sig_type=std_logic lab=bref}
C {devices/lab_pin.sym} 1170 250 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 220 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1350 220 0 0 {name=Cref
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1350 190 0 0 {name=l44 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1350 250 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {CB base: feed, bypass and damping} 0 390 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 150 480 0 0 {name=Rcb
w=0.5e-6
l=2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 150 450 0 0 {name=l46 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 150 510 0 0 {name=l47 sig_type=std_logic lab=xb}
C {cmim_array.sym} 350 480 0 0 {name=xbypass}
C {devices/lab_pin.sym} 290 460 0 0 {name=l48 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 290 480 0 0 {name=l49 sig_type=std_logic lab=xbl}
C {devices/lab_pin.sym} 290 500 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {gamlay_lead.sym} 550 480 0 0 {name=Wb spiceprefix=X l=10e-6 w=10e-6}
C {devices/lab_pin.sym} 490 460 0 0 {name=l51 sig_type=std_logic lab=xbl}
C {devices/lab_pin.sym} 490 480 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 490 500 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 750 480 0 0 {name=Rd1
w=10e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 750 450 0 0 {name=l54 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 750 510 0 0 {name=l55 sig_type=std_logic lab=bcb}
C {sg13g2_pr/rppd.sym} 950 480 0 0 {name=Rd2
w=10e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 950 450 0 0 {name=l56 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 950 510 0 0 {name=l57 sig_type=std_logic lab=bcb}
C {sg13g2_pr/rppd.sym} 1150 480 0 0 {name=Rd3
w=10e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1150 450 0 0 {name=l58 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1150 510 0 0 {name=l59 sig_type=std_logic lab=bcb}
C {sg13g2_pr/rppd.sym} 1350 480 0 0 {name=Rd4
w=10e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1350 450 0 0 {name=l60 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1350 510 0 0 {name=l61 sig_type=std_logic lab=bcb}
T {collector feed and its shunt resistor} 0 650 0 0 0.3 0.3 {}
C {gamlay_lead.sym} 150 740 0 0 {name=Wc1 spiceprefix=X l=20e-6 w=8e-6}
C {devices/lab_pin.sym} 90 720 0 0 {name=l62 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 90 740 0 0 {name=l63 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 90 760 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {gamlay_inductor.sym} 350 740 0 0 {name=Lc model=inductor spiceprefix=X w=8e-6 s=2e-6 d=85e-6 nr_r=1}
C {devices/lab_pin.sym} 290 720 0 0 {name=l65 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 290 740 0 0 {name=l66 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 290 760 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {gamlay_lead.sym} 550 740 0 0 {name=Wc2 spiceprefix=X l=20e-6 w=8e-6}
C {devices/lab_pin.sym} 490 720 0 0 {name=l68 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 490 740 0 0 {name=l69 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 490 760 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 750 740 0 0 {name=Rp
w=0.5e-6
l=13.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 750 710 0 0 {name=l71 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 750 770 0 0 {name=l72 sig_type=std_logic lab=vs}
T {supply: a lead from the rail to the stage's own node, its RF bypass and its damped decoupling} 0 910 0 0 0.3 0.3 {}
C {gamlay_lead.sym} 150 1000 0 0 {name=Wv spiceprefix=X l=30e-6 w=6e-6}
C {devices/lab_pin.sym} 90 980 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 90 1000 0 0 {name=l74 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 90 1020 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 350 1000 0 0 {name=Crf1
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 350 970 0 0 {name=l76 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 350 1030 0 0 {name=l77 sig_type=std_logic lab=vr}
C {sg13g2_pr/cap_cmim.sym} 550 1000 0 0 {name=Crf2
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 550 970 0 0 {name=l78 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 550 1030 0 0 {name=l79 sig_type=std_logic lab=vr}
C {sg13g2_pr/cap_cmim.sym} 750 1000 0 0 {name=Crf3
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 750 970 0 0 {name=l80 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 750 1030 0 0 {name=l81 sig_type=std_logic lab=vr}
C {sg13g2_pr/cap_cmim.sym} 950 1000 0 0 {name=Crf4
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 950 970 0 0 {name=l82 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 950 1030 0 0 {name=l83 sig_type=std_logic lab=vr}
C {gamlay_lead.sym} 1150 1000 0 0 {name=Wr spiceprefix=X l=10e-6 w=30e-6}
C {devices/lab_pin.sym} 1090 980 0 0 {name=l84 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1090 1000 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1090 1020 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1350 1000 0 0 {name=Cdec
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1350 970 0 0 {name=l87 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 1350 1030 0 0 {name=l88 sig_type=std_logic lab=dec}
C {sg13g2_pr/rppd.sym} 1550 1000 0 0 {name=Rdec
w=10e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1550 970 0 0 {name=l89 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 1550 1030 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {output: series cmim into the next stage, and a resistor behind a cmim that loads the low frequencies} 0 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 150 1260 0 0 {name=Cout
model=cap_cmim
w=2.7e-6
l=2.7e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 150 1230 0 0 {name=l91 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 150 1290 0 0 {name=l92 sig_type=std_logic lab=RFOUT}
C {sg13g2_pr/rppd.sym} 350 1260 0 0 {name=Rout
w=0.5e-6
l=5.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 350 1230 0 0 {name=l93 sig_type=std_logic lab=RFOUT}
C {devices/lab_pin.sym} 350 1290 0 0 {name=l94 sig_type=std_logic lab=rl}
C {sg13g2_pr/cap_cmim.sym} 550 1260 0 0 {name=Cl
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 550 1230 0 0 {name=l95 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 550 1290 0 0 {name=l96 sig_type=std_logic lab=VSS}

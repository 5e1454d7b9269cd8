* models/inductor.lib, written by `python3 -m gamlay.inductor.library` from gamlay's coil model; do not edit
* LA and LB are the coil's ends and SUB the substrate under it
.subckt inductor LA LB SUB w=6e-6 s=2e-6 d=40e-6 nr_r=1 shunt=1
.param pitch = {w + s}
.param dout = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param davg = {(d + dout)/2}
.param band = {nr_r*w + (nr_r - 1)*s}
.param second = {min(1, max(0, nr_r - 1))}
.param third = {min(1, max(0, nr_r - 2))}
.param r0 = {d/2 + w/2 - 0.5*w}
.param r1 = {r0 + pitch}
.param r2 = {r0 + 2*pitch}
.param own0 = {r0*(1.0027340018128335*ln(8*r0/(w + 3e-06)) + -0.5007900414236979)}
.param own1 = {r1*(1.0027340018128335*ln(8*r1/(w + 3e-06)) + -0.5007900414236979)}
.param own2 = {r2*(1.0027340018128335*ln(8*r2/(w + 3e-06)) + -0.5007900414236979)}
.param m01 = {2*sqrt(r0*r1)*(1.0027340018128335*ln(8*sqrt(r0*r1)/pitch) + -1.922515319474435)}
.param m12 = {2*sqrt(r1*r2)*(1.0027340018128335*ln(8*sqrt(r1*r2)/pitch) + -1.922515319474435)}
.param m02 = {2*sqrt(r0*r2)*(1.0027340018128335*ln(8*sqrt(r0*r2)/(2*pitch)) + -1.922515319474435)}
.param lcoil = {1.2566370614359173e-06*(own0 + second*(own1 + m01) + third*(own2 + m12 + m02) + 0.42371118270426594*nr_r*w)}
.param e0 = {16*0.41421356237309503*w/ln(1 + 2*w/d)}
.param e1 = {16*0.41421356237309503*w/ln(1 + 2*w/(d + 2*pitch))}
.param e2 = {16*0.41421356237309503*w/ln(1 + 2*w/(d + 4*pitch))}
.param track = {e0 + second*e1 + third*e2 - s + (nr_r - 1)*2*pitch*(1.4142135623730951 - 1) + 2*1e-06}
.param cuts = {max(1, floor((w - 2*5e-07 + 1.06e-06)/(9e-07 + 1.06e-06) + 1e-6))}
.param pad = {cuts*9e-07 + (cuts - 1)*1.06e-06 + 2*5e-07}
.param under = {(nr_r - 1)*(2*pitch*(1.4142135623730951 - 0.5) + pad - pitch + 1.4142135623730951*pitch)}
.param rtop = {0.011*(track - under)/w}
.param rpass = {0.018*under/w}
.param rmetal = {rtop + rpass}
.param rdc = {rmetal + 2*(nr_r - 1)*1.1/(cuts*cuts)}
.param line = {16*0.41421356237309503*(nr_r*(d + w)/2 + pitch*nr_r*(nr_r - 1)/2) - s + (nr_r - 1)*2*pitch*(1.4142135623730951 - 1)}
.param cox = {3.6300810311287506e-11*line*(1.15*w/1.1229999999999998e-05 + 2.80*pow(3e-06/1.1229999999999998e-05, 0.222))}
.param radius = {davg*4*0.41421356237309503/3.141592653589793}
.param spread = {min(band + 2*1.1229999999999998e-05, 2*radius)}
.param ring = {4*(dout/2 + max(9.999999999999999e-06, 0.3*dout))/3.141592653589793}
.param kprime = {(ring - radius)/(ring + radius)}
.param elliptic = {ln(4/kprime) + kprime*kprime/4*(ln(4/kprime) - 1)}
.param rgeometry = {(ln(32*radius/spread)/radius + ln(32*ring/5e-07)/ring - 2*elliptic/(radius + ring))/(2*3.141592653589793*3.141592653589793)}
.param sigma = {2.0 + (5.0 - 2.0)*min(1, 3.75e-06/radius)}
.param rsub = {rgeometry/sigma}
.param csi = {1.0536483497232001e-10/rgeometry}
.param wide = {(w/(w + 3e-06) - 0.4)/(0.8 - 0.4)}
.param narrow = {1 - wide}
.param curvature = {w/davg}
.param proximity = {(nr_r - 1)*w/pitch}
.param crowding = {proximity*w/pitch}
.param fs3 = {10000000000.0}
.param rs3 = {(1e-06 + 0.5657324835316204*wide + 0.25248284528189924*crowding)*rmetal}
.param ls3 = {rs3/(2*3.141592653589793*fs3)}
.param fs4 = {31622776601.683792}
.param rs4 = {(1e-06 + 0.8382369312598601*narrow + 1.6605161277652873*wide + 1.2058399189930002*crowding)*rmetal}
.param ls4 = {rs4/(2*3.141592653589793*fs4)}
.param fs5 = {100000000000.0}
.param rs5 = {(1e-06 + 1.2551251025301373*narrow + 0.8348232403622212*wide + 1.3181117570111918*crowding)*rmetal}
.param ls5 = {rs5/(2*3.141592653589793*fs5)}
.param fs6 = {316227766016.83795}
.param rs6 = {(1e-06 + 0.7959675959229461*wide + 0.06619843981015595*curvature + 4.907362054792856*crowding)*rmetal}
.param ls6 = {rs6/(2*3.141592653589793*fs6)}
.param fs10 = {12000.0/w}
.param rs10 = {(1e-06 + 0.02917254104214607*wide + 0.0720681317443202*curvature + 0.19708003137246471*crowding)*rmetal}
.param ls10 = {rs10/(2*3.141592653589793*fs10)}
.param fs11 = {37947.33192202055/w}
.param rs11 = {(1e-06 + 0.23082294854314722*wide + 1.8023153068456856*curvature + 0.5437221790858289*crowding)*rmetal}
.param ls11 = {rs11/(2*3.141592653589793*fs11)}
.param fs12 = {120000.0/w}
.param rs12 = {(1e-06 + 0.3085152053081565*narrow + 0.17746391509134066*wide)*rmetal}
.param ls12 = {rs12/(2*3.141592653589793*fs12)}
.param fs13 = {379473.3192202055/w}
.param rs13 = {(1e-06 + 0.05955234666406027*narrow + 0.2049337732826934*wide + 2.1339373881972086*curvature + 0.14278726271923134*crowding)*rmetal}
.param ls13 = {rs13/(2*3.141592653589793*fs13)}
.param fs14 = {1200000.0/w}
.param rs14 = {(1e-06 + 6.146451375111793*narrow + 1.4832939579702342*wide + 2.7259799970355822*curvature + 0.049012141887015866*crowding)*rmetal}
.param ls14 = {rs14/(2*3.141592653589793*fs14)}
.param fs15 = {3794733.1922020554/w}
.param rs15 = {(1e-06 + 6.107885824411136*wide + 4.285835902759851*curvature)*rmetal}
.param ls15 = {rs15/(2*3.141592653589793*fs15)}
.param lmain = {lcoil - (ls3/(1 + pow(60000000000.0/fs3, 2)) + ls4/(1 + pow(60000000000.0/fs4, 2)) + ls5/(1 + pow(60000000000.0/fs5, 2)) + ls6/(1 + pow(60000000000.0/fs6, 2)) + ls10/(1 + pow(60000000000.0/fs10, 2)) + ls11/(1 + pow(60000000000.0/fs11, 2)) + ls12/(1 + pow(60000000000.0/fs12, 2)) + ls13/(1 + pow(60000000000.0/fs13, 2)) + ls14/(1 + pow(60000000000.0/fs14, 2)) + ls15/(1 + pow(60000000000.0/fs15, 2)))}
R0 LA n0 {rdc}
L0 n0 n1 {lmain}
Rrs3 n1 n2 {rs3}
Lls3 n1 n2 {ls3}
Rrs4 n2 n3 {rs4}
Lls4 n2 n3 {ls4}
Rrs5 n3 n4 {rs5}
Lls5 n3 n4 {ls5}
Rrs6 n4 n5 {rs6}
Lls6 n4 n5 {ls6}
Rrs10 n5 n6 {rs10}
Lls10 n5 n6 {ls10}
Rrs11 n6 n7 {rs11}
Lls11 n6 n7 {ls11}
Rrs12 n7 n8 {rs12}
Lls12 n7 n8 {ls12}
Rrs13 n8 n9 {rs13}
Lls13 n8 n9 {ls13}
Rrs14 n9 n10 {rs14}
Lls14 n9 n10 {ls14}
Rrs15 n10 LB {rs15}
Lls15 n10 LB {ls15}
CoxLA LA sa {shunt*cox/2}
RsubLA sa SUB {2*rsub}
CsiLA sa SUB {csi/2}
CoxLB LB sb {shunt*cox/2}
RsubLB sb SUB {2*rsub}
CsiLB sb SUB {csi/2}
.ends inductor

* A and B are the lead's ends and SUB the substrate under it
.subckt lead A B SUB l=20e-6 w=6e-6
.param lbar = {1.2566370614359173e-06/(2*3.141592653589793)*l*(ln(2*l/(w + 3e-06)) + 0.5 + 0.2235*(w + 3e-06)/l)}
.param rmetal = {0.011*l/w}
.param cshunt = {3.6300810311287506e-11*l*(1.15*w/1.1229999999999998e-05 + 2.80*pow(3e-06/1.1229999999999998e-05, 0.222))}
.param wide = {(w/(w + 3e-06) - 0.4)/(0.8 - 0.4)}
.param narrow = {1 - wide}
.param fs3 = {10000000000.0}
.param rs3 = {(1e-06 + 0.42435725487116205*wide)*rmetal}
.param ls3 = {rs3/(2*3.141592653589793*fs3)}
.param fs4 = {31622776601.683792}
.param rs4 = {(1e-06 + 0.6233332378860053*narrow + 1.167133628011515*wide)*rmetal}
.param ls4 = {rs4/(2*3.141592653589793*fs4)}
.param fs5 = {100000000000.0}
.param rs5 = {(1e-06 + 0.5606576855836025*narrow + 0.5561282799461841*wide)*rmetal}
.param ls5 = {rs5/(2*3.141592653589793*fs5)}
.param fs11 = {37947.33192202055/w}
.param rs11 = {(1e-06 + 0.07112595521801558*narrow + 0.29117146710609426*wide)*rmetal}
.param ls11 = {rs11/(2*3.141592653589793*fs11)}
.param fs12 = {120000.0/w}
.param rs12 = {(1e-06 + 0.7641921214409416*narrow + 0.24732045016234117*wide)*rmetal}
.param ls12 = {rs12/(2*3.141592653589793*fs12)}
.param fs13 = {379473.3192202055/w}
.param rs13 = {(1e-06 + 0.4373606397369335*narrow + 0.6014184615433033*wide)*rmetal}
.param ls13 = {rs13/(2*3.141592653589793*fs13)}
.param fs14 = {1200000.0/w}
.param rs14 = {(1e-06 + 6.529646633665821*narrow + 1.6410945117506794*wide)*rmetal}
.param ls14 = {rs14/(2*3.141592653589793*fs14)}
.param fs15 = {3794733.1922020554/w}
.param rs15 = {(1e-06 + 6.602374798993451*wide)*rmetal}
.param ls15 = {rs15/(2*3.141592653589793*fs15)}
.param lmain = {lbar - (ls3 + ls4 + ls5 + ls11 + ls12 + ls13 + ls14 + ls15)}
R0 A n0 {rmetal}
L0 n0 n1 {lmain}
Rrs3 n1 n2 {rs3}
Lls3 n1 n2 {ls3}
Rrs4 n2 n3 {rs4}
Lls4 n2 n3 {ls4}
Rrs5 n3 n4 {rs5}
Lls5 n3 n4 {ls5}
Rrs11 n4 n5 {rs11}
Lls11 n4 n5 {ls11}
Rrs12 n5 n6 {rs12}
Lls12 n5 n6 {ls12}
Rrs13 n6 n7 {rs13}
Lls13 n6 n7 {ls13}
Rrs14 n7 n8 {rs14}
Lls14 n7 n8 {ls14}
Rrs15 n8 B {rs15}
Lls15 n8 B {ls15}
C1 A SUB {cshunt/2}
C2 B SUB {cshunt/2}
.ends lead

* models/inductor.lib, written by `python3 -m gamlay.inductor.library` from gamlay's coil model; do not edit
* LA and LB are the coil's ends and SUB the substrate under it
.subckt inductor LA LB SUB w=6e-6 s=2e-6 d=40e-6 nr_r=1 shunt=1
.param pitch = {w + s}
.param dout = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param davg = {(d + dout)/2}
.param fill = {(dout - d)/(dout + d)}
.param lcoil = {2.25*1.2566370614359173e-06*nr_r*nr_r*davg/(1 + 3.55*fill)}
.param track = {16*0.41421356237309503*(nr_r*(d + w)/2 + pitch*nr_r*(nr_r - 1)/2) - s + (nr_r - 1)*2*pitch*(1.4142135623730951 - 1)}
.param cuts = {max(1, floor((w - 2*5e-07 + 1.06e-06)/(9e-07 + 1.06e-06) + 1e-6))}
.param pad = {cuts*9e-07 + (cuts - 1)*1.06e-06 + 2*5e-07}
.param under = {(nr_r - 1)*(2*pitch*(1.4142135623730951 - 0.5) + pad - pitch + 1.4142135623730951*pitch) + 1e-09}
.param rtop = {0.011*(track - under)/w}
.param rpass = {0.018*under/w}
.param rdc = {rtop + rpass + 2*(nr_r - 1)*1.1/(cuts*cuts)}
.param cshunt = {3.6300810311287506e-11*track*(1.15*w/1.1229999999999998e-05 + 2.80*pow(3e-06/1.1229999999999998e-05, 0.222))}
.param rtop0 = {0.2222883674080416*rtop}
.param ltop0 = {rtop0/583568124.6702828}
.param rtop1 = {0.13371646907062792*rtop}
.param ltop1 = {rtop1/1845404443.8311913}
.param rtop2 = {0.32796936689109146*rtop}
.param ltop2 = {rtop2/5835681246.702828}
.param rtop3 = {0.6477303250997661*rtop}
.param ltop3 = {rtop3/18454044438.31191}
.param rtop4 = {1.4159730576595653*rtop}
.param ltop4 = {rtop4/58356812467.02828}
.param rtop5 = {2.8991879651429673*rtop}
.param ltop5 = {rtop5/184540444383.1191}
.param rtop6 = {5.208481037315397*rtop}
.param ltop6 = {rtop6/583568124670.2828}
.param rtop7 = {9.156323581852984*rtop}
.param ltop7 = {rtop7/1845404443831.1912}
.param rtop8 = {16.59952012375546*rtop}
.param ltop8 = {rtop8/5835681246702.828}
.param rtop9 = {35.19238696155*rtop}
.param ltop9 = {rtop9/18454044438311.91}
.param rpass0 = {0.2222883674080416*rpass}
.param lpass0 = {rpass0/1432394487.827058}
.param rpass1 = {0.13371646907062792*rpass}
.param lpass1 = {rpass1/4529629089.403833}
.param rpass2 = {0.32796936689109146*rpass}
.param lpass2 = {rpass2/14323944878.27058}
.param rpass3 = {0.6477303250997661*rpass}
.param lpass3 = {rpass3/45296290894.03834}
.param rpass4 = {1.4159730576595653*rpass}
.param lpass4 = {rpass4/143239448782.7058}
.param rpass5 = {2.8991879651429673*rpass}
.param lpass5 = {rpass5/452962908940.3833}
.param rpass6 = {5.208481037315397*rpass}
.param lpass6 = {rpass6/1432394487827.058}
.param rpass7 = {9.156323581852984*rpass}
.param lpass7 = {rpass7/4529629089403.833}
.param rpass8 = {16.59952012375546*rpass}
.param lpass8 = {rpass8/14323944878270.582}
.param rpass9 = {35.19238696155*rpass}
.param lpass9 = {rpass9/45296290894038.336}
.param lmain = {lcoil - (ltop0/417330.5272068336 + ltop1/41733.95272068336 + ltop2/4174.295272068337 + ltop3/418.32952720683375 + ltop4/42.732952720683365 + ltop5/5.173295272068336 + ltop6/1.4173295272068338 + ltop7/1.0417329527206833 + ltop8/1.0041732952720683 + ltop9/1.0004173295272067 + lpass0/69269.68695751282 + lpass1/6927.868695751283 + lpass2/693.6868695751284 + lpass3/70.26868695751284 + lpass4/7.926868695751283 + lpass5/1.6926868695751285 + lpass6/1.0692686869575128 + lpass7/1.0069268686957513 + lpass8/1.0006926868695751 + lpass9/1.0000692686869574)}
R0 LA n0 {rdc}
L0 n0 n1 {lmain}
Rrtop0 n1 n2 {rtop0}
Lltop0 n1 n2 {ltop0}
Rrtop1 n2 n3 {rtop1}
Lltop1 n2 n3 {ltop1}
Rrtop2 n3 n4 {rtop2}
Lltop2 n3 n4 {ltop2}
Rrtop3 n4 n5 {rtop3}
Lltop3 n4 n5 {ltop3}
Rrtop4 n5 n6 {rtop4}
Lltop4 n5 n6 {ltop4}
Rrtop5 n6 n7 {rtop5}
Lltop5 n6 n7 {ltop5}
Rrtop6 n7 n8 {rtop6}
Lltop6 n7 n8 {ltop6}
Rrtop7 n8 n9 {rtop7}
Lltop7 n8 n9 {ltop7}
Rrtop8 n9 n10 {rtop8}
Lltop8 n9 n10 {ltop8}
Rrtop9 n10 n11 {rtop9}
Lltop9 n10 n11 {ltop9}
Rrpass0 n11 n12 {rpass0}
Llpass0 n11 n12 {lpass0}
Rrpass1 n12 n13 {rpass1}
Llpass1 n12 n13 {lpass1}
Rrpass2 n13 n14 {rpass2}
Llpass2 n13 n14 {lpass2}
Rrpass3 n14 n15 {rpass3}
Llpass3 n14 n15 {lpass3}
Rrpass4 n15 n16 {rpass4}
Llpass4 n15 n16 {lpass4}
Rrpass5 n16 n17 {rpass5}
Llpass5 n16 n17 {lpass5}
Rrpass6 n17 n18 {rpass6}
Llpass6 n17 n18 {lpass6}
Rrpass7 n18 n19 {rpass7}
Llpass7 n18 n19 {lpass7}
Rrpass8 n19 n20 {rpass8}
Llpass8 n19 n20 {lpass8}
Rrpass9 n20 LB {rpass9}
Llpass9 n20 LB {lpass9}
C1 LA SUB {shunt*cshunt/2}
C2 LB SUB {shunt*cshunt/2}
.ends inductor

* A and B are the lead's ends and SUB the substrate under it
.subckt lead A B SUB l=20e-6 w=6e-6
.param lbar = {1.2566370614359173e-06/(2*3.141592653589793)*l*(ln(2*l/(w + 3e-06)) + 0.5 + 0.2235*(w + 3e-06)/l)}
.param rtop = {0.011*l/w}
.param cshunt = {3.6300810311287506e-11*l*(1.15*w/1.1229999999999998e-05 + 2.80*pow(3e-06/1.1229999999999998e-05, 0.222))}
.param rtop0 = {0.2222883674080416*rtop}
.param ltop0 = {rtop0/583568124.6702828}
.param rtop1 = {0.13371646907062792*rtop}
.param ltop1 = {rtop1/1845404443.8311913}
.param rtop2 = {0.32796936689109146*rtop}
.param ltop2 = {rtop2/5835681246.702828}
.param rtop3 = {0.6477303250997661*rtop}
.param ltop3 = {rtop3/18454044438.31191}
.param rtop4 = {1.4159730576595653*rtop}
.param ltop4 = {rtop4/58356812467.02828}
.param rtop5 = {2.8991879651429673*rtop}
.param ltop5 = {rtop5/184540444383.1191}
.param rtop6 = {5.208481037315397*rtop}
.param ltop6 = {rtop6/583568124670.2828}
.param rtop7 = {9.156323581852984*rtop}
.param ltop7 = {rtop7/1845404443831.1912}
.param rtop8 = {16.59952012375546*rtop}
.param ltop8 = {rtop8/5835681246702.828}
.param rtop9 = {35.19238696155*rtop}
.param ltop9 = {rtop9/18454044438311.91}
.param lmain = {lbar - (ltop0/417330.5272068336 + ltop1/41733.95272068336 + ltop2/4174.295272068337 + ltop3/418.32952720683375 + ltop4/42.732952720683365 + ltop5/5.173295272068336 + ltop6/1.4173295272068338 + ltop7/1.0417329527206833 + ltop8/1.0041732952720683 + ltop9/1.0004173295272067)}
R0 A n0 {rtop}
L0 n0 n1 {lmain}
Rrtop0 n1 n2 {rtop0}
Lltop0 n1 n2 {ltop0}
Rrtop1 n2 n3 {rtop1}
Lltop1 n2 n3 {ltop1}
Rrtop2 n3 n4 {rtop2}
Lltop2 n3 n4 {ltop2}
Rrtop3 n4 n5 {rtop3}
Lltop3 n4 n5 {ltop3}
Rrtop4 n5 n6 {rtop4}
Lltop4 n5 n6 {ltop4}
Rrtop5 n6 n7 {rtop5}
Lltop5 n6 n7 {ltop5}
Rrtop6 n7 n8 {rtop6}
Lltop6 n7 n8 {ltop6}
Rrtop7 n8 n9 {rtop7}
Lltop7 n8 n9 {ltop7}
Rrtop8 n9 n10 {rtop8}
Lltop8 n9 n10 {ltop8}
Rrtop9 n10 B {rtop9}
Lltop9 n10 B {ltop9}
C1 A SUB {cshunt/2}
C2 B SUB {cshunt/2}
.ends lead

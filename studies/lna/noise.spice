* the LNA between a noiseless 50 ohm source and a noiseless 50 ohm load, by .noise
* Each operating point starts by gmin stepping with every node held at zero first. From ngspice's own
* start, the first Newton steps at 85 C can take the npn13G2 thermal nodes to NaN and meet singular matrices.
.option noopiter
.nodeset all=0
.include inductor.lib
.include lna.spice

Xdut rfin rfout vdd 0 iref1 iref2 iref3 lna
Vsupply supply 0 {vdd}
Lpackage supply pin 1n
Rpackage pin vdd 1
Iref1 supply iref1 {iref1}
Iref2 supply iref2 {iref2}
Iref3 supply iref3 {iref3}
Vsource source 0 dc 0 ac 1
Rsource source rfin 50 noisy=0
Rload rfout 0 50 noisy=0

.control
set noaskquit
noise v(rfout) Vsource lin 10 57e9 66e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end

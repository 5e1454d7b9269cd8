* thermal noise of a resistor whose value follows hertz, against an ordinary 10 ohm resistor
.temp 27
Vin in 0 dc 0 ac 1
Rplain in a 10
Rload1 a 0 50
Rhertz in b r={10*sqrt(hertz/60e9)+1e-3}
Rload2 b 0 50
Rnoisy in c r={10*sqrt(hertz/60e9)+1e-3} noisy=1
Rload3 c 0 50

.control
* before any ac analysis
noise v(b) vin lin 1 60e9 60e9
echo hertz_before_ac = $&onoise_spectrum
ac lin 1 60e9 60e9
noise v(a) vin lin 1 60e9 60e9
echo plain = $&onoise_spectrum
noise v(b) vin lin 1 60e9 60e9
echo hertz = $&onoise_spectrum
noise v(c) vin lin 1 60e9 60e9
echo hertz_noisy = $&onoise_spectrum
.endc
.end

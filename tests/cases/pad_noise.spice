* matched 3.01 dB T pad between a noiseless 50 ohm source and a noiseless 50 ohm load, by .noise
Vsource source 0 dc 0 ac 1
Rsource source in 50 noisy=0
Rin in mid 8.578643762690485
Rshunt mid 0 141.4213562373095
Rout mid out 8.578643762690485
Rload out 0 50 noisy=0

.control
noise v(out) Vsource lin 10 57e9 66e9
setplot noise1
wrdata pad_noise.txt inoise_spectrum
.endc
.end

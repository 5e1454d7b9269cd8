# Stage sizing from NFmin against current density

Stage 1 is sized from the device's own noise, as in Section III-A of "A 60 GHz Broadband LNA With Joined
Variable Gain Control and Switching in 22 nm FD-SOI" (Fig. 3), but on the kit's npn13G2 CE-CB cascode
core. The study sweeps the core's emitter count Nx from 2 to 10 and its current, reads NFmin, Zopt, Rn,
the maximum gain and fT from ngspice's `.sp` noise analysis, and then matches each size the way stage 1
will be matched, with an emitter inductor Le and one series input inductor Lin. Every figure below comes
from `make study-nfmin` on commit 407a277, whose tables are in `doc/nfmin_sizing/tables.md`.

## Choice

| stage | Nx | current | rule | figures at slow_hot, extracted |
|---|---|---|---|---|
| 1 | 6 | 3.0 mA | least current whose matched NF over the band is within 0.1 dB of the least, with the bare core's maximum gain at 60 GHz at least 24 dB | NF 3.33, 3.45 and 3.75 dB at 57, 60 and 66 GHz; Le 48.9 pH, Lin 117 pH; fT 130 GHz |
| 2 | 2 | 1.5 mA | greatest maximum gain at 66 GHz at the stage's design current | MSG 25.0 dB at 66 GHz, fT 148 GHz, 11.8 mA/um2 |
| 3 | 2 | 3.0 mA | greatest maximum gain at 66 GHz at the stage's design current | MSG 26.4 dB at 66 GHz, fT 176 GHz, 23.6 mA/um2 |

At typical the same stage 1 gives 2.19, 2.26 and 2.45 dB with Le of 40.8 pH and Lin of 136 pH, and at
fast_cold 1.27, 1.30 and 1.39 dB with Le of 31.4 pH and Lin of 156 pH. On the
schematic core it gives 3.25, 3.36 and 3.62 dB at slow_hot, so the extraction costs about 0.1 dB. The
stage-2 and stage-3 currents are the design's starting points (about 1.5 and 3 mA, the latter set by
output compression), and the study chooses only their sizes.

## Bench and method

`studies/nfmin_sizing/bench.spice` holds the core between two 50 ohm ports. Bias tees with 1 H chokes and
1 F blocks put the DC behind the ports, the emitter is pulled down by a current source and grounded for
RF, and the collector and the CB base sit at the corner's vdd above the emitter (1.8 V at typical, 1.71 V
at slow_hot and 1.89 V at fast_cold). For each bias point the bench runs `.sp` with noise from 57 to 66
GHz in 1 GHz steps, and `.sp` from 1 GHz to 1 THz for h21, whose crossing of 1 gives fT. Each ngspice run
has its own folder and one thread, and a run sweeps one core's currents from a list that the study writes
beside it.

The schematic cores are netlisted by xschem from `CascodeCore(nx=N)`, and the extracted cores come from
`signoff extract` on the drawn cells. That extraction carries wiring capacitance only, because Magic's
resistance extraction fails on these cells, so the extracted figures hold no wiring resistance and no
lead inductance.

ngspice refers its `.sp` noise figure, NFmin and Rn to a source at the circuit's temperature, while a
noise figure is defined with the source at 290 K. `gamlay.rf` scales the excess noise factor and Rn by
T/290 K. A matched 3.01 dB pad reads 3.49 dB at 85 C, 2.56 dB at -40 C and 3.09 dB at 27 C after the
correction, both from `.sp` noise and from `.noise` with a noiseless source resistor, and on the cascode
core `.sp` and `.noise` agree within 0.2 dB from 57 to 66 GHz at 27 and 85 C (`tests/test_rf.py`).
NFmin, Zopt and Rn of `.sp` give the `.noise` figure of a source with 100 pH in series within 0.05 dB,
which checks the noise-parameter form that the stage-1 match below relies on.

## The bare core

NFmin at 60 GHz depends on the current density and hardly on Nx, as Fig. 3a of the 22 nm paper shows for
the FD-SOI device (`density.png`). At slow_hot the extracted core reaches its least NFmin, 3.30 dB, near
10 mA/um2, and stays within 0.1 dB of it from 6.3 to 15.7 mA/um2. At typical the least is 2.13 dB at
the same density. fT peaks at 182 GHz (slow_hot) and 253 GHz (typical) near 29 to 36 mA/um2, three times
the density of least noise.

![NFmin, Re(Zopt) and maximum gain against current density](nfmin_sizing/density.png)

Re(Zopt) is set by Nx. At 3 mA and slow_hot the schematic core of eight emitters has 50.7 ohm, and ten
emitters 40.1 ohm, which is what "gamlay architecture" expects (about 51 and 41 ohm). The extracted
cores come out 3 to 4 ohm lower (46.7 and 36.8 ohm), since the wiring capacitance adds to the input.
At these bias points the bare core has K below 1 in the band, so its maximum gain is the maximum stable
gain, 24.6 dB at 60 GHz for Nx = 6 at 3 mA.

## The matched stage 1

One series inductor can only rotate the source, so the stage's noise depends on where the emitter
inductor moves Zopt. For each size and each stage current from 1.5 to 8 mA, the study sets Le so that
Re(Zin) is 50 ohm at 60 GHz. It starts from the hand value 50 ohm / omega_T with the bare core's fT,
and after a proportional step and a secant step every point lies within 0.5 ohm of 50 ohm. The final Le
is 0.83 times the hand value at the median over all points, since Re(Zin) also holds the base
resistance, and far less for two emitters, whose base resistance is most of 50 ohm. Lin is then the
series inductor that tunes out Im(Zin) at 60 GHz, and the noise figure over the band follows from
NFmin, Zopt and Rn of the degenerated core with the source at 50 ohm plus j omega Lin. Le and Lin are
lossless here.

![greatest matched NF over the band against stage current](nfmin_sizing/match.png)

Le raises Re(Zopt): Nx = 8 goes from 46.7 to 61.1 ohm at 3 mA, and Nx = 6 from 62.9 to 73.9 ohm. The
best band NF at slow_hot is 3.68 dB (Nx = 7 at 4.5 mA), and every size from 5 to 9 emitters comes
within 0.1 dB of it, each at its own current. Below those currents the noise rises quickly, and above
them it hardly falls, so the rule spends no current past the 0.1 dB window. That is the same trade of
noise against DC power that the 22 nm paper makes in Section III-A. At 3 mA the smaller core runs nearer
the density of least NFmin, which outweighs its higher Re(Zopt), so six emitters give 3.75 dB there and
eight give 3.85 dB.

This differs from the stage table of "gamlay architecture", which starts stage 1 at 8 to 10 emitters.
That starting point looked at Re(Zopt) at 60 GHz alone. The band's upper edge, the stage current and the
extraction all favour a smaller core at 3 mA, while eight emitters at 3.5 mA (3.77 dB) or ten at
4 mA (3.89 dB) remain close choices.

## Gain and fT at slow_hot

The bare core's maximum gain at 60 GHz must be at least 24 dB, the low end of the 24 to 26 dB that the
design's gain budget leans on for 13 to 18 dB per stage once loaded to be stable. Stage 1 meets it with
24.6 dB. Its fT at slow_hot is 130 GHz, against about 180 GHz at the density of peak fT. A matched stage's
gain grows with (fT / f)^2, so if stage 1 falls short of 6 dB at 66 GHz in its own bench, 4 mA at the
same size raises fT to 145 GHz and costs no noise (3.70 dB).

## Stages 2 and 3

At a fixed current the maximum gain at 66 GHz rises as Nx falls, because the density moves toward that
of peak fT. At 1.5 mA two emitters give 25.0 dB against 22.9 dB for four, and also the lowest NFmin at
66 GHz of any size at that current (3.61 dB), which suits stage 2, whose noise matters at the band
edge. At 3 mA two emitters give 26.4 dB at 23.6 mA/um2, still below the density of peak fT. The small
cores have input impedances of about 43 - j119 ohm (stage 2) and 39 - j104 ohm (stage 3) at 60 GHz. Their
Q is close to that of the larger cores, so the inter-stage match is no narrower for them.

## What the study leaves out

Le and Lin are lossless, while the noise budget in "gamlay architecture" allows 0.2 to 0.3 dB for the
input coil. The extracted cores hold no wiring resistance and no lead inductance. The bias tees, ports
and current source are ideal. Currents are on a 0.5 mA grid. Each corner gets its own Le and Lin here,
while the drawn stage has one of each. The Le that sets Re(Zin) to 50 ohm follows fT, from 31 pH at
fast_cold to 49 pH at slow_hot, so the stage-1 match must be judged over the corners with one Le.

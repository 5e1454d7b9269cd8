# Stage 1: the noise-matched input stage

Stage 1 is the cascode core of six emitters that the sizing study chose (`doc/nfmin_sizing.md`), at 3.0
mA, noise matched with an emitter inductor Le and one series input inductor Lin. Its collector is fed
through a shunt inductor to a decoupled supply, and a series cmim matches it to a 50 ohm port. That port
stands in for stage 2's input, which the stagger tuning puts in its place. The schematic is
`xschem/stage1.sch`, and `make stages` netlists it as the subcircuit `stage1` with the ports RFIN, RFOUT,
VDD, VSS and IREF. Every figure below comes from `make study-stage1` on commit 500db78, whose tables are
in `doc/stage1/tables.md`. That run used the coil model of modified Wheeler and a one-sided skin ladder,
with the oxide capacitance alone to the substrate. The model now follows gamlay's partial-element solve
(`doc/inductors.md`), which gives stage 1's coils 19 to 38% less L, about half the loss and less shunt
capacitance, so these figures no longer hold for the schematic as drawn until the stage is sized again on
the new model.

## The circuit

| part | instance | value | role |
|---|---|---|---|
| core | `xcore`, cell `stage1_core` | `CascodeCore(nx=6)`, a CE and a CB npn13G2 of six emitters | gain and noise |
| DC block | `XCin`, cap_cmim | 26 by 26 um, 1.0 pF | keeps the base bias off the source |
| input coil | `XLin`, gamlay inductor | one turn, w 4 um, inner diameter 66.5 um, 165.9 pH, Q 12 at 60 GHz | tunes out the input's reactance |
| input leads | `XWin1`, `XWin2`, gamlay lead | 20 um of 4 um TopMetal2 each, 9.3 pH each | Lin with its leads is 184.5 pH |
| emitter coil | `XLe`, gamlay inductor | one turn, w 4 um, inner diameter 19.5 um, 41.4 pH | degeneration, sets Re(Zin) |
| emitter leads | `XWe1`, `XWe2`, gamlay lead | 20 um of 4 um each | Le with its leads is 60.0 pH |
| base resistor RB | `XRB`, rppd | 0.5 by 5 um, 2.71 kOhm | feeds the core's base from the reference |
| reference device | `XQref`, npn13G2 | one emitter, diode connected | mirrors the reference current by 6 |
| 6 RB | `XRN1` to `XRN6`, rppd | six of RB in series in the reference's base | makes both base-emitter drops equal over beta |
| reference bypass | `XCref`, cap_cmim | 10 by 10 um, 0.15 pF | shorts the reference's noise |
| CB base feed | `XRcb`, rppd | 0.5 by 2 um, 1.17 kOhm | puts the CB base at the supply |
| CB base bypass | `xbypass`, cell `cmim_array` | four 10 by 10 um cap_cmim, 0.61 pF | RF ground of the CB base |
| CB damping | `XRd1` to `XRd4`, rppd | four of 10 by 0.5 um in parallel, 5 Ohm | damps the CB base node |
| collector feed | `XLc`, gamlay inductor | one turn, w 8 um, inner diameter 62 um, 140.8 pH, Q 21 | resonates the output |
| feed leads | `XWc1`, `XWc2`, gamlay lead | 20 um of 8 um each | Lc with its leads is 156.1 pH |
| feed resistor | `XRp`, rppd | 0.5 by 20 um, 10.4 kOhm | across the feed, lowers its Q |
| supply decoupling | `XCrf`, `XCdec`, `XRdec` | 0.94 pF, and 1.35 pF with 20 Ohm in series | RF ground of the rail, damped against the package |
| output cap | `XCout`, cap_cmim | 3.4 by 3.4 um, 18 fF | series arm of the output match |
| output resistor | `XRout`, rppd | 0.5 by 1.5 um, 0.91 kOhm to VSS | loads the output at low frequency |

Resistor values are those of the value expression of the kit's rppd symbol. The reference device is one
emitter of the core's six, so the stage runs at six times the reference current, 0.5 mA for the design's
3.0 mA. The resistor of six RB in the reference's base drops as much as RB does with the core's base
current, so the two base-emitter voltages match and the ratio holds as beta runs from about 260 at
slow_hot to over 2000 at fast_cold.

Every coil meets a lead of at least 20 um at each end, which is what the floorplan expects, and the leads
are instances of gamlay's `lead` subcircuit in `models/inductor.lib`. A lead is a straight TopMetal2
strip: Rosa's bar inductance at DC, the strip's sheet resistance with a skin-effect ladder of its own
fitted to the solve of straight bars, and its oxide and fringe capacitance to the substrate. A 50 um lead
of 6 um is 29.5 pH at DC, as the strip formula gives by hand, and 27.9 pH at 60 GHz
(`tests/test_inductor_model.py`, `tests/test_fit.py`).

## Results at the three corners

Noise figures are referred to a source at 290 K. S21 is the transducer gain between 50 ohm ports, and K
and mu are the least from 1 to 200 GHz. The supply is fed through the package stand-in (1 nH with 1 ohm),
and the reference current is an ideal 0.5 mA.

| corner | NF at 57 / 60 / 66 GHz (dB) | NFmin (dB) | NF - NFmin (dB) | S11, worst (dB) | S21 at 57 / 60 / 66 GHz (dB) | S21 peak | mu | collector current |
|---|---|---|---|---|---|---|---|---|
| typical | 2.88 / 2.98 / 3.25 | 2.80 / 2.91 / 3.15 | 0.09 | -16.9 | 11.5 / 12.7 / 10.1 | 12.7 dB at 60 GHz | 1.117 | 2.985 mA (-0.5%) |
| slow_hot | 4.05 / 4.22 / 4.65 | 3.99 / 4.15 / 4.52 | 0.14 | -13.2 | 10.5 / 10.3 / 6.9 | 10.7 dB at 58 GHz | 1.108 | 2.924 mA (-2.5%) |
| fast_cold | 1.90 / 1.93 / 2.07 | 1.79 / 1.85 / 2.00 | 0.10 | -13.0 | 11.4 / 13.7 / 13.4 | 14.6 dB at 63 GHz | 1.117 | 3.030 mA (+1.0%) |

Every target is met at every corner.

| figure | target | worst of the three corners |
|---|---|---|
| NF minus NFmin, 57 to 66 GHz | at most 0.4 dB | 0.14 dB (slow_hot) |
| S11, 57 to 66 GHz | at most -12 dB | -13.0 dB (fast_cold) |
| mu, 1 to 200 GHz | at least 1.1 | 1.108 (slow_hot, at 1 GHz) |
| collector current against 3.0 mA | within 5% | -2.5% (slow_hot) |
| S21 at its peak, slow_hot | at least 10 dB | 10.7 dB |
| S21 at 66 GHz, slow_hot | at least 6 dB | 6.9 dB |

![S11 from 57 to 66 GHz and Gamma_opt at 57, 60 and 66 GHz](stage1/smith.png)

![NF and NFmin over the band](stage1/noise.png)

The stage draws 3.42 to 3.53 mA from the supply with its reference. K stays above 4 everywhere, and mu is
least at the ends of the sweep. The NF at slow_hot is 0.7 to 0.9 dB above the extracted core's matched NF
in the sizing study, whose Le and Lin were lossless and which had no input DC block, no leads, no bias
resistors and no damping resistor in the CB base.

## The match

Le is set at the hand value, omega_T Le = 50 ohm, with fT of the stage's own core at its collector current
at slow_hot (133.4 GHz at 2.924 mA, from the sizing study's bench). That gives 60.0 pH of coil and leads,
and Re(Zin) is then 47.5 ohm at 60 GHz. Lin is the coil that tunes out Im(Zin) best over the corners: the
least of the worst S11 over the band at the three corners, on 2 um steps of inner diameter and then on 0.5
um steps around the best. slow_hot's input is inductive at that Lin and fast_cold's is capacitive, which
the Smith chart shows.

Setting Le so that Re(Zin) is exactly 50 ohm at 60 GHz, with Lin tuning out Im(Zin) there, takes a much
larger Le than the hand value. The shunt capacitance of the input coil and its lead (about 12 fF at the
base end) turns the base's impedance towards a lower real part, so Re(Zin) rises only from 39 to 51 ohm
while Le goes from 53 to 101 pH. Re(Zin) reaches 50 ohm at 94.2 pH. At that Le the stage misses two
targets at slow_hot (peak 9.4 dB, 5.9 dB at 66 GHz) and fast_cold's S11 is -8.6 dB, while NF rises by
about 0.05 dB. The stage therefore keeps Le at the hand value, where Re(Zin) of 47.5 ohm still gives S11
of -13 dB or better at every corner. The sweep and both matches are in the tables.

## Stability

The bare cascode is potentially unstable in the band, and the loaded stage has K above 4 from 1 to 200
GHz. mu is least at 1 GHz at typical and slow_hot (at 200 GHz at fast_cold, 1.117). At 1 GHz the series
output cap is open and the stage is nearly unilateral, so mu is about 1/|S22| and rests on the resistor
from RFOUT to VSS. The study sweeps that resistor, the resistor across the feed and the damping resistors
in the CB base together at the three corners, and keeps the set that holds mu at 1.1 or more everywhere
with the greatest S21 at 60 GHz at slow_hot. A longer output resistor (2 um) gives 0.05 dB more gain and a
mu of 1.083, so 1.5 um is the longest that holds. The damping resistors cost gain and noise (1.1 dB of S21
and 0.3 dB of NF at slow_hot from 5 to 20 ohm) and set mu nowhere in the sweep, so the least of them is
drawn. The feed resistor of 20 um (10.4 kOhm) gives the most gain of the four lengths tried (5 to 40 um).

The output's feed coil and cap are chosen at slow_hot for the greatest margin over both gain targets, from
a grid of inner diameters 48 to 66 um and cmim sides of 3.2 to 4.6 um. The next stage's input will replace
this output match, so the choice only needs to show that the stage meets its gain targets into 50 ohm.

## Sensitivity to Le and Lin

A drawn coil can miss its model, so the study scales each coil, with its leads, to 0.9 and 1.1 times its
inductance. NF moves by at most 0.14 dB and NF minus NFmin stays at or below 0.22 dB. S11 is the sensitive
figure.

| change | worst S11 and its corner | greatest NF at slow_hot |
|---|---|---|
| none | -13.0 dB, fast_cold | 4.65 dB |
| Le x 0.9 | -12.1 dB, slow_hot | 4.64 dB |
| Le x 1.1 | -12.2 dB, fast_cold | 4.66 dB |
| Lin x 0.9 | -10.9 dB, fast_cold | 4.54 dB |
| Lin x 1.1 | -10.8 dB, slow_hot | 4.79 dB |

A 10% error in Lin either way takes S11 past -12 dB at one corner, though not past the LNA's -10 dB row.

## The cascade budget

At slow_hot, with stages 2 and 3 taken as the plan's NF of 3.5 dB and 6 dB of gain each, and every stage
matched, `gamlay.noise.cascade_nf_db` gives the LNA an NF of 4.28, 4.45 and 5.10 dB at 57, 60 and 66 GHz.
The band's worst is at 66 GHz, where stage 1 has 6.9 dB of gain, and it is 0.6 dB over the plan's 4.5 dB
target at slow_hot, most of it from stage 1's own NF of 4.65 dB there. The LNA's binding row is 6.5 dB
after extraction, and the 5 dB stretch row is at risk.

## Half the core's emitters

The planted fault `stage1_emitters_halved` will halve the core's emitter count in the record. Here the
stage is run with three emitters in both core devices, and the reference device, RB and the six RB are
left as drawn, since the reference is already one emitter and can't be scaled down with the core.

| corner | NF, worst (dB) | S21 at 60 GHz (dB) | S11, worst (dB) | mu | S21 peak | collector current |
|---|---|---|---|---|---|---|
| typical | 3.49 (3.25) | 9.5 (12.7) | -9.9 (-16.9) | 1.117 | 12.0 dB at 66 GHz | 1.683 mA |
| slow_hot | 4.70 (4.65) | 9.1 (10.3) | -12.4 (-13.2) | 1.108 | 10.1 dB at 64 GHz | 1.823 mA |
| fast_cold | 2.46 (2.07) | 9.5 (13.7) | -7.8 (-13.0) | 1.121 | 13.9 dB at 68 GHz | 1.591 mA |

The whole stage's figures are in brackets. The current falls to 1.6 to 1.8 mA, because the core now has
three emitters for the reference's one while the base resistors still balance a ratio of six. S21 at 60
GHz falls by 1.2 to 4.2 dB, the output peak moves up by 5 or 6 GHz as the core's capacitances halve, and
S11 degrades to -7.8 dB at fast_cold and -9.9 dB at typical, which is past the LNA's -10 dB row. mu hardly
changes, since it rests on the output resistor. In the whole LNA the halved capacitances will also move
the inter-stage match, so the figures there will differ.

## The study

`studies/stage1/bench.spice` holds the stage between two 50 ohm ports, with its supply through the package
stand-in and an ideal reference current. Each run prints the operating point, then `.sp` with noise from
57 to 66 GHz in 1 GHz steps and `.sp` from 1 to 200 GHz in 1 GHz steps, both written as Touchstone files
that `gamlay.rf` reads with scikit-rf. The study changes instance parameters of the netlisted stage, runs
one ngspice per variant and corner, each with one thread and in a folder of its own, and compares its
choices with the values drawn in the schematic. In the run on 500db78 every choice equals the drawing.
`make study-stage1` took 1 minute 16 seconds with seven workers, for 1188 runs.

# Stage 1: the noise-matched input stage

Stage 1 is the cascode core of six emitters that the sizing study chose (`doc/nfmin_sizing.md`), at 3.0
mA, noise matched with an emitter inductor Le and one series input inductor Lin. Its collector is fed
through a shunt inductor to a decoupled supply, and a series cmim matches it to a 50 ohm port. That port
stands in for stage 2's input, which the stagger tuning puts in its place. The schematic is
`xschem/stage1.sch`, and `make stages` netlists it as the subcircuit `stage1` with the ports RFIN, RFOUT,
VDD, VSS and IREF. The coils are modelled by gamlay's coil model, whose closed forms follow gamlay's
partial-element solve of the drawn shape (`doc/inductors.md`). Every figure below comes from `make
study-stage1` on commit 2057311, whose tables are in `doc/stage1/tables.md`.

In the LNA, stage 1's output is the inter-stage network into stage 2, so its output parts were tuned
again there and the schematic no longer holds every value below (`doc/lna.md` gives them). The collector
feed, the series cmim and both resistors at the output moved, the output resistor now sits behind a
cmim because the node it loads is stage 2's biased base, and the supply reaches the stage through a lead
to its own node with four 30 um cmim as its RF bypass. The input match, the core and its bias are as
below, and so are the figures, which describe the stage as it was on commit 2057311 into a 50 ohm port.

## The circuit

| part | instance | value | role |
|---|---|---|---|
| core | `xcore`, cell `stage1_core` | `CascodeCore(nx=6)`, a CE and a CB npn13G2 of six emitters | gain and noise |
| DC block | `XCin`, cap_cmim | 26 by 26 um, 1.0 pF | keeps the base bias off the source |
| input coil | `XLin`, gamlay inductor | one turn, w 4 um, inner diameter 73 um, 150.8 pH, Q 26.0 at 60 GHz | tunes out the input's reactance |
| input leads | `XWin1`, `XWin2`, gamlay lead | 20 um of 4 um TopMetal2 each, 9.3 pH each at DC | Lin with its leads is 168.0 pH at 60 GHz |
| emitter coil | `XLe`, gamlay inductor | one turn, w 4 um, inner diameter 27.5 um, 41.2 pH | degeneration, sets Re(Zin) |
| emitter leads | `XWe1`, `XWe2`, gamlay lead | 20 um of 4 um each | Le with its leads is 58.5 pH at 60 GHz |
| base resistor RB | `XRB`, rppd | 0.5 by 5 um, 2.71 kOhm | feeds the core's base from the reference |
| reference device | `XQref`, npn13G2 | one emitter, diode connected | mirrors the reference current by 6 |
| 6 RB | `XRN1` to `XRN6`, rppd | six of RB in series in the reference's base | makes both base-emitter drops equal over beta |
| reference bypass | `XCref`, cap_cmim | 10 by 10 um, 0.15 pF | shorts the reference's noise |
| CB base feed | `XRcb`, rppd | 0.5 by 2 um, 1.17 kOhm | puts the CB base at the supply |
| CB base bypass | `xbypass`, cell `cmim_array` | four 10 by 10 um cap_cmim, 0.61 pF | RF ground of the CB base |
| CB damping | `XRd1` to `XRd4`, rppd | four of 10 by 0.5 um in parallel, 5 Ohm | damps the CB base node |

The output of this document is the one that the run on 2057311 drew, into a 50 ohm port. The LNA's
stage 1 has the output of `doc/lna.md` in its place.

| part | instance | value on 2057311 | role |
|---|---|---|---|
| collector feed | `XLc`, gamlay inductor | one turn, w 8 um, inner diameter 90 um, 173.7 pH, Q 35.8 | resonates the output |
| feed leads | `XWc1`, `XWc2`, gamlay lead | 20 um of 8 um each | Lc with its leads is 187.8 pH |
| feed resistor | `XRp`, rppd | 0.5 by 10 um, 5.28 kOhm | across the feed, lowers its Q |
| supply decoupling | `XCrf`, `XCdec`, `XRdec` | 0.94 pF, and 1.35 pF with 20 Ohm in series | RF ground of the rail, damped against the package |
| output cap | `XCout`, cap_cmim | 3 by 3 um, 14 fF | series arm of the output match |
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
| typical | 2.62 / 2.70 / 2.94 | 2.51 / 2.59 / 2.80 | 0.14 | -15.2 | 11.8 / 14.0 / 12.0 | 14.3 dB at 61 GHz | 1.117 | 2.972 mA (-0.9%) |
| slow_hot | 3.75 / 3.91 / 4.32 | 3.64 / 3.79 / 4.12 | 0.20 | -12.1 | 11.8 / 12.1 / 8.3 | 12.2 dB at 59 GHz | 1.108 | 2.916 mA (-2.8%) |
| fast_cold | 1.69 / 1.71 / 1.82 | 1.57 / 1.61 / 1.71 | 0.12 | -12.0 | 11.0 / 13.9 / 15.7 | 16.2 dB at 64 GHz | 1.129 | 3.010 mA (+0.3%) |

Every target of stage 1 (`doc/lna.md`, Targets) is met at every corner.

| figure | worst of the three corners |
|---|---|
| NF minus NFmin, 57 to 66 GHz | 0.20 dB (slow_hot) |
| S11, 57 to 66 GHz | -12.0 dB (fast_cold, at 57 GHz) |
| mu, 1 to 200 GHz | 1.108 (slow_hot, at 1 GHz) |
| collector current against 3.0 mA | -2.8% (slow_hot) |
| S21 at its peak, slow_hot | 12.2 dB |
| S21 at 66 GHz, slow_hot | 8.3 dB |

![S11 from 57 to 66 GHz and Gamma_opt at 57, 60 and 66 GHz](stage1/smith.png)

![NF and NFmin over the band](stage1/noise.png)

The stage draws 3.42 to 3.51 mA from the supply with its reference. K stays above 2.9 everywhere, and mu
is least at 1 GHz at every corner. S11 has the least margin: its worst lies at 66 GHz at slow_hot
(-12.1 dB) and at 57 GHz at fast_cold (-12.0 dB), where Lin's choice balances the two corners.

## On the solved coil model

The stage was first sized on the coil model of modified Wheeler with a one-sided skin ladder and the
oxide capacitance alone to the substrate (`make study-stage1` on commit 500db78). The solved model gives
the same drawn coils 19 to 38% less L and about half the loss, so the stage was run again on it as drawn
and then sized again. At slow_hot:

| stage 1 at slow_hot | NF at 57 / 60 / 66 GHz (dB) | NF - NFmin (dB) | S11, worst (dB) | S21 at 57 / 60 / 66 GHz (dB) | S21 peak | mu | collector current |
|---|---|---|---|---|---|---|---|
| sized on the older model, run on it (500db78) | 4.05 / 4.22 / 4.65 | 0.14 | -13.2 | 10.5 / 10.3 / 6.9 | 10.7 dB at 58 GHz | 1.108 | 2.924 mA |
| the same drawing on the solved model (d5201a7) | 3.86 / 3.93 / 4.20 | 0.09 | -12.9 | 3.8 / 5.4 / 8.5 | 9.7 dB at 71 GHz | 1.108 | 2.924 mA |
| sized again on the solved model (2057311) | 3.75 / 3.91 / 4.32 | 0.20 | -12.1 | 11.8 / 12.1 / 8.3 | 12.2 dB at 59 GHz | 1.108 | 2.916 mA |

On the solved model the old drawing keeps its input match but its output peak moves to 71 GHz, so it
misses the 10 dB peak. The redrawn stage has larger coils throughout (Le 19.5 to 27.5 um, Lin 66.5 to 73
um, the feed 62 to 90 um inner diameter), a smaller output cmim and a shorter feed resistor. The NF at
slow_hot is 0.30 to 0.33 dB below that of the first sizing, and the model accounts for all of it. The old
drawing on the solved model already reads 0.19 to 0.45 dB lower, from the coils' and leads' lower loss,
and the new sizing moves NF from there by -0.11 dB at 57 GHz and +0.12 dB at 66 GHz.

| figure at 60 GHz | drawn on 500db78, older model | drawn on 2057311, solved model |
|---|---|---|
| Lin alone | 165.9 pH, 5.12 ohm, Q 12.2 | 150.8 pH, 2.18 ohm, Q 26.0 |
| one 20 um lead of 4 um | 0.44 ohm | 0.16 ohm |
| Lin with both leads | 184.5 pH, 6.00 ohm, Q 11.6 | 168.0 pH, 2.50 ohm, Q 25.3 |
| Le with both leads | 60.0 pH, 2.56 ohm | 58.5 pH, 1.27 ohm |

The leads' loss is now 0.32 ohm of the input path's 2.50 ohm (13%), against 0.88 of 6.00 ohm before.
These are the model's figures from `gamlay.inductor.model`, the same as the stage rows of the inductor
report (`doc/inductors.md`).

The study took three passes on the solved model. The first, with the study's sweeps as they stood, found
no feed coil that met the 10 dB peak at slow_hot, because the sweep stopped at 66 um of inner diameter
and the best of it (66 um and a 4 um cmim) gave 9.2 dB. With the feed sweep widened to 100 um the
second pass chose 90 um, and it also chose the stabilising resistors by the cascade budget instead of
stage 1's gain alone (see Stability). The third pass, on the drawing of the second's choices, chose the
drawing back in every value. The coil model was then fitted again with the redrawn coil cells in its
table, and the run on 2057311, which gives every figure in this document, again chose the drawing back.
The first pass ran on d5201a7 with the older sizing drawn, and its figures are the middle row above.

## The match

Le is set at the hand value, omega_T Le = 50 ohm, with fT of the stage's own core at its collector current
at slow_hot (133.2 GHz at 2.916 mA, from the sizing study's bench). That gives 59.8 pH of coil and its
leads (the leads counted at DC, as the study counts them), and Re(Zin) is then 43.3 ohm at 60 GHz. Lin is
the coil that tunes out Im(Zin) best over the corners: the least of the worst S11 over the band at the
three corners, on 2 um steps of inner diameter and then on 0.5 um steps around the best. slow_hot's input
is inductive at that Lin and fast_cold's is capacitive, which the Smith chart shows.

Setting Le so that Re(Zin) is exactly 50 ohm at 60 GHz, with Lin tuning out Im(Zin) there, takes a larger
Le than the hand value, because the shunt capacitance of the input coil and its leads turns the base's
impedance towards a lower real part. Re(Zin) reaches 50 ohm at 76.8 pH of Le with 138.0 pH of Lin. That
match is better at slow_hot (S11 -18.4 dB) but fast_cold's S11 is -7.7 dB and typical's -11.6 dB. The
stage therefore keeps Le at the hand value. The sweep and both matches are in the tables.

## Stability

The bare cascode is potentially unstable in the band, and the loaded stage has K above 2.9 from 1 to 200
GHz. mu is least at 1 GHz. There the series output cap is open and the stage is nearly unilateral, so mu is
about 1/|S22| and rests on the resistor from RFOUT to VSS. The study sweeps that resistor, the resistor
across the feed and the damping resistors in the CB base together at the three corners. Of the sets that
hold mu at 1.1 or more everywhere it keeps the one with the least LNA NF of the cascade budget below at
slow_hot, taken at its worst of 57, 60 and 66 GHz. That weighs stage 1's gain against its own NF. In
the first pass the study still chose by stage 1's S21 at 60 GHz alone, and it took the damping resistors
at 20 ohm (2.5 um wide), which gave 0.16 dB more gain for 0.33 dB more NF. A longer output resistor (2 um) gives 0.05 dB more gain and a
mu of 1.083, so 1.5 um is the longest that holds. The least damping resistors (5 ohm, 10 um wide) give
the least NF and the least budget NF at every shunt and output length, and the feed resistor of 10 um (5.28 kOhm) gives the least budget NF
of the four lengths tried (5 to 40 um).

The output's feed coil and cap are chosen at slow_hot for the greatest margin over both gain targets, from
a grid of inner diameters 48 to 100 um and cmim sides of 2.6 to 4.6 um. The best choice, 90 um and 3 um,
keeps 2.2 dB over the peak target. The next stage's input will replace this output match, so the choice
only needs to show that the stage meets its gain targets into 50 ohm.

## Sensitivity to Le and Lin

A drawn coil can miss its model, so the study scales each coil, with its leads, to 0.9 and 1.1 times its
inductance. NF moves by at most 0.10 dB and NF minus NFmin stays at or below 0.29 dB. S11 is the sensitive
figure.

| change | worst S11 and its corner | greatest NF at slow_hot |
|---|---|---|
| none | -12.0 dB, fast_cold | 4.32 dB |
| Le x 0.9 | -11.3 dB, slow_hot | 4.30 dB |
| Le x 1.1 | -11.1 dB, fast_cold | 4.34 dB |
| Lin x 0.9 | -10.4 dB, fast_cold | 4.23 dB |
| Lin x 1.1 | -10.2 dB, slow_hot | 4.42 dB |

A 10% error in Lin or Le either way takes S11 past -12 dB at one corner, though not past the LNA's -10 dB
row.

## The cascade budget

At slow_hot, with stages 2 and 3 taken as stand-ins of NF 3.5 dB and 6 dB of gain each, and every stage
matched, `gamlay.noise.cascade_nf_db` gives the LNA an NF of 3.94, 4.08 and 4.67 dB at 57, 60 and 66 GHz.
The band's worst is at 66 GHz, where stage 1 has 8.3 dB of gain and its own NF is 4.32 dB, and it is 0.17
dB over the LNA's NF target at slow_hot. The stretch row nf_band_low keeps 0.3 dB in this budget.

## Half the core's emitters

The planted fault `stage1_emitters_halved` will halve the core's emitter count in the record. Here the
stage is run with three emitters in both core devices, and the reference device, RB and the six RB are
left as drawn, since the reference is already one emitter and can't be scaled down with the core.

| corner | NF, worst (dB) | S21 at 60 GHz (dB) | S11, worst (dB) | mu | S21 peak | collector current |
|---|---|---|---|---|---|---|
| typical | 3.44 (2.94) | 8.5 (14.0) | -8.9 (-15.2) | 1.117 | 13.6 dB at 69 GHz | 1.679 mA |
| slow_hot | 4.57 (4.32) | 8.9 (12.1) | -11.3 (-12.1) | 1.108 | 11.7 dB at 66 GHz | 1.819 mA |
| fast_cold | 2.41 (1.82) | 8.0 (13.9) | -7.0 (-12.0) | 1.129 | 15.5 dB at 72 GHz | 1.585 mA |

The whole stage's figures are in brackets. The current falls to 1.6 to 1.8 mA, because the core now has
three emitters for the reference's one while the base resistors still balance a ratio of six. S21 at 60
GHz falls by 3.2 to 5.9 dB, the output peak moves up by 7 or 8 GHz as the core's capacitances halve, and
S11 degrades to -7.0 dB at fast_cold and -8.9 dB at typical, which is past the LNA's -10 dB row. mu does
not change, since it rests on the output resistor. In the whole LNA the halved capacitances will also
move the inter-stage match, so the figures there will differ.

## The study

`studies/stage1/bench.spice` holds the stage between two 50 ohm ports, with its supply through the package
stand-in and an ideal reference current. Each run prints the operating point, then `.sp` with noise from
57 to 66 GHz in 1 GHz steps and `.sp` from 1 to 200 GHz in 1 GHz steps, both written as Touchstone files
that `gamlay.rf` reads with scikit-rf. The study changes instance parameters of the netlisted stage, runs
one ngspice per variant and corner, each with one thread and in a folder of its own, and compares its
choices with the values drawn in the schematic. In the run on 2057311 every choice equals the drawing.
`make study-stage1` took 1 minute 49 seconds with six workers, for 1622 runs.

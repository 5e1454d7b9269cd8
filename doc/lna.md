# The LNA: three stagger-tuned cascode stages

The LNA is three CE-CB cascode stages of npn13G2 in a row. Stage 1 is the noise-matched input stage of
`doc/stage1.md`. Its output network is the match into stage 2's base and puts stage 1's gain peak at the
band's lower edge. Stage 2's output network is the match into stage 3's base and puts its peak above the
band's upper edge. Stage 3 ends in a dual-resonance network to the 50 ohm output. Each stage has its own
bias, its own CB base bypass and its own decoupled supply node. The schematic is `xschem/lna.sch` with
the symbol `xschem/lna.sym`, and the stages are `xschem/stage1.sch`, `xschem/stage2.sch` and
`xschem/stage3.sch`. `make lna` netlists it as the subcircuit `lna` into `build/stages/lna.spice`.

Every figure below comes from `make study-lna` on commit 87587b0, whose tables are in
`doc/lna/tables.md`. The study runs the netlisted schematic with the coil model and every lead, fed
through a stand-in for the package (1 nH with 1 ohm in series from an ideal supply). It is a schematic
study. There is no layout yet, so there is no wiring capacitance beyond the leads.

| port | role |
|---|---|
| RFIN | RF input, 50 ohm, DC blocked inside |
| RFOUT | RF output, 50 ohm, at DC ground through the output resistor |
| VDD | supply, 1.8 V (1.71 to 1.89 V over the corners) |
| VSS | ground and substrate |
| IREF1, IREF2, IREF3 | reference currents into each stage's bias, 0.5, 0.375 and 0.4 mA |

## Targets

The schematic is held at slow_hot to targets of its own, tighter than the specification's binding limits,
so that extraction has room. The limits are the rows of `signoff/rx60.limits.toml`, judged on the
extracted LNA at every corner. The stage targets make the chain's budget hold before the stages are
cascaded.

| figure | design target on the schematic | the specification's row |
|---|---|---|
| S21 at 60 GHz | at least 18 dB at slow_hot | s21_60g, at least 15 dB |
| droop: S21 peak over 1 to 200 GHz less the least in band | at most 2 dB at slow_hot | s21_flat, at most 3 dB |
| droop with every peak moved by 5% | at most 3 dB at slow_hot | |
| NF, greatest from 57 to 66 GHz, source at 290 K | at most 4.5 dB at slow_hot | nf_band, at most 6.5 dB; stretch nf_band_low, at most 5 dB |
| S11, greatest in band | at most -12 dB at slow_hot | s11_band, at most -10 dB |
| mu, least from 1 to 200 GHz | at least 1.1 at slow_hot | mu_min, above 1 |
| DC power with the design's reference currents | at most 14 mW at slow_hot | stretch pdc, at most 15 mW |
| S21 at 60 GHz at fast_cold | at most 25 dB, which the iP1dB stretch row needs | stretch ip1db, at least -25 dBm |
| each stage alone between 50 ohm ports | mu at least 1.1 from 1 to 200 GHz at every corner | |
| stage 1's gain, alone into 50 ohm and in its place | at least 10 dB at its peak and 6 dB at 66 GHz at slow_hot | |
| stage 1 alone into 50 ohm (`doc/stage1.md`) | NF within 0.4 dB of NFmin, S11 at most -12 dB, mu at least 1.1 and its current within 5% of 3.0 mA, at every corner | |
| stage 3's current | about 3 mA, for the output's compression | |
| cascade budget against the whole chain's NF | within 0.3 dB | |
| two abutted coil cells | coupled by under 2% | |
| core area by the floorplan sum | at most 0.30 mm2 | area, at most 300,000 um2 |

## The stages

| stage | core | current | input | output |
|---|---|---|---|---|
| 1 | `stage1_core`, six emitters | 3.0 mA | Cin, Lin and Le as in `doc/stage1.md` | feed coil Lc to its supply node, shunt rppd across it, series cmim, rppd behind a cmim to ground |
| 2 | `stage2_core`, four emitters | 1.5 mA | two-turn stub from the base to its bias node | as stage 1 |
| 3 | `stage3_core`, six emitters | 2.4 mA | two-turn stub from the base to its bias node | feed coil Lc with 142 ohm across it, rppd and cmim across the collector, series cmim and two-turn coil Lo, rppd at the port |

The series cmim of a stage and the stub at the next stage's base form the inter-stage match, a high-pass
L section whose shunt arms are the feed coil at the collector and the stub at the base. The stub's cold
end is the base's bias node, bypassed by a 0.94 pF cmim with a 1.35 pF cmim in series with 20 ohm beside
it to damp the stub's resonance with the bypass (near 5 GHz in stage 2 and 7 GHz in stage 3). RB feeds that node, so it sees no RF.

Each stage's bias is a diode-connected reference device of one emitter, RB of 2.71 kOhm (rppd 0.5 by
5 um), and N times RB in the reference's base, where N is the core's emitter count (6, 4 and 6), so the
stage runs at N times its reference current. The CB base is fed from the stage's supply node through
1.17 kOhm and bypassed by `cmim_array` through four 20 ohm rppd in parallel, with a 10 um lead to ground.

Stage 3 runs at 2.4 mA rather than its target of 3 mA, because the DC power target at slow_hot leaves no
more. The reference currents are part of the supply current (0.5, 0.375 and 0.4 mA), and the
mirror's ratio is the core's emitter count, so a stage of fewer emitters costs more reference current.

### Stage 2 and 3 parts

| part | stage 2 | stage 3 |
|---|---|---|
| input lead `XWi` | 20 um of 6 um, 8.4 pH | 20 um of 6 um, 8.4 pH |
| base stub `XLs` | two turns, w 4 um, inner diameter 63.5 um, 450 pH | two turns, w 3 um, inner diameter 37 um, 237 pH |
| stub leads `XWs1`, `XWs2` | 20 and 10 um of 4 um | 20 and 10 um of 3 um |
| bias node bypass `XCsb`, damping `XCsd` and `XRsd` | 0.94 pF; 1.35 pF with 20 ohm | the same |
| emitter return `XWe` | 20 um of 8 um, 7.7 pH | the same |
| feed coil `XLc` with leads of 20 um of 8 um | one turn, w 8 um, inner diameter 85 um, 161 pH | one turn, w 8 um, inner diameter 88.5 um, 170 pH |
| feed shunt `XRp` | rppd 0.5 by 13.4 um, 7.0 kOhm | rppd 1.4 by 0.5 um, 142 ohm |
| series cmim `XCout` | 2.7 by 2.7 um, 11 fF | 3.4 by 3.4 um, 18 fF |
| output coil `XLo` with leads of 20 um of 3 um | | two turns, w 3 um, inner diameter 45 um, 304 pH |
| low-frequency load | `XRout` 2.97 kOhm behind `XCl` 1.0 pF | `XRout` 0.81 kOhm to ground at RFOUT |
| RC across the collector `XRpar`, `XCpar` | | 0.73 kOhm and 0.15 pF |

Stage 1 keeps its input, core and bias. Its output now has Lc of inner diameter 86.5 um (165 pH), a
series cmim of 6.9 um (73 fF), 5.79 kOhm across the feed and 3.38 kOhm behind a 1.0 pF cmim.

### The supply

Every stage reaches the rail VDD through a 30 um lead of 6 um (14.8 pH) to its own supply node, which
carries the feed coil, the feed resistor and the CB base feed. That node is bypassed by four 30 um
cmim (5.4 pF) through a 10 um lead, and decoupled by 1.35 pF in series with 20 ohm, which damps the
package's 1 nH against the on-chip capacitance.

The RF bypass must be this large. With one 25 um cmim (0.94 pF) per stage, as stage 1's first draft
had, a feed coil's cold end is not at RF ground, so each stage's output current flows in the shared rail.
S21 at slow_hot then falls by 1.3 to 2.7 dB across the band, and the cascade of the stages alone departs
from the whole chain by up to 0.05 dB in NF (the rail table of the study). With four 30 um cmim the two
agree within 0.005 dB at every point.

## How the values were chosen

The stage currents and core sizes were set first from the power target. The output networks were then
found by search runs that are not kept. They sampled each stage's network alone at the three corners,
placed the samples in the chain from their S-parameters, and refined the best on the whole netlisted LNA,
with the NF at slow_hot weighted most and each stage alone kept unconditionally stable. The values were
rounded to 0.5 um of coil diameter and 0.1 um of cmim side and rppd length before they were drawn.
Neither the code nor the runs of that search are in the project, so how the values were found can't be
run again, and no figure here comes from it. `make study-lna` records what the drawn values give.

## Results at the three corners

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| S21 at 60 GHz (dB) | 31.16 | 23.52 | 39.10 |
| S21 peak (dB at GHz) | 31.33 at 59 | 24.05 at 57 | 39.28 at 61 |
| droop: S21 peak over 1 to 200 GHz less least in band (dB) | 1.42 | 0.93 | 2.55 |
| droop with every L times 1.108 and times 0.907 (dB) | | 2.24 and 0.78 | |
| NF, greatest from 57 to 66 GHz (dB) | 3.08 | 4.65 | 1.88 |
| S11, greatest in band (dB) | -18.12 | -13.83 | -12.98 |
| S22, greatest in band (dB) | -11.18 | -10.40 | -12.82 |
| mu, least from 1 to 200 GHz | 1.142 | 1.131 | 1.154 |
| stage currents (mA) | 2.97 / 1.52 / 2.43 | 2.92 / 1.49 / 2.37 | 3.01 / 1.55 / 2.48 |
| DC power (mW) | 14.75 | 13.76 | 15.71 |

Every target of the LNA and every specification row that these figures judge is met on the schematic but
two. The NF at slow_hot is 4.65 dB, and S21 at fast_cold is 39.1 dB, far above its target. Each stage current stays within 3.5% of its
design value over the corners. The least mu lies at 1 GHz, where it is 1/|S22| of the output's 0.81 kOhm.

![S21](lna/s21.png) ![S11](lna/s11.png)

![NF and NFmin](lna/noise.png) ![mu](lna/mu.png)

## Stage peaks

Each stage's transducer gain in its place is taken between the source that the stages ahead present and
the load that the stages after it present, from the S-parameters of each stage alone.

| stage | peak at typical | peak at slow_hot | peak at fast_cold | gain at slow_hot, 57 / 60 / 66 GHz (dB) |
|---|---|---|---|---|
| 1 | 14.7 dB at 57 GHz | 12.6 dB at 55 GHz | 16.7 dB at 60 GHz | 12.2 / 10.2 / 5.1 |
| 2 | 9.7 dB at 71 GHz | 7.4 dB at 68 GHz | 12.6 dB at 74 GHz | 4.6 / 5.2 / 6.9 |
| 3 | 7.0 dB at 72 GHz | 4.4 dB at 69 GHz | 9.8 dB at 75 GHz | -2.9 / -1.2 / 3.0 |

Stage 1 peaks on the band's lower edge and falls to 5 dB at 66 GHz at slow_hot, a little under its
target of 6 dB. Stages 2 and 3 peak a few GHz above the upper edge and lift it. Stage 3 gives
little gain in the band. Its collector is loaded by 142 ohm, so that it is a broad output match whose
S22 holds over the corners, and the chain has gain to spare. Each stage alone between 50 ohm ports is
unconditionally stable at every corner, with its least mu 1.027 (stage 1, 1 GHz, slow_hot). That is below
the target for a stage on its own. Raising it means a lower resistance at each stage's output, which
costs NF, and the NF target is the one missed.

## Cascade budget against the whole chain

From each stage alone, gamlay.chain gives the source impedance that the stage sees in its place, its NF
with that source, its available gain and its Gmax, and gamlay.noise sums them by the mismatch-weighted
Friis expression. The whole LNA's NF comes from `.noise` with noiseless source and load resistors and the
source's noise added at 290 K.

| corner | GHz | stage NF with its source (dB) | available gain of stages 1 and 2 (dB) | budget (dB) | whole chain (dB) |
|---|---|---|---|---|---|
| typical | 60 | 2.70 / 4.67 / 7.54 | 14.67 / 17.16 | 2.86 | 2.86 |
| slow_hot | 57 | 3.75 / 6.26 / 9.56 | 12.78 / 14.14 | 4.08 | 4.08 |
| slow_hot | 60 | 3.91 / 5.51 / 8.18 | 12.20 / 12.54 | 4.20 | 4.20 |
| slow_hot | 66 | 4.29 / 5.52 / 5.66 | 11.01 / 9.17 | 4.65 | 4.65 |

The two agree within 0.005 dB at 57, 60 and 66 GHz at both corners, well inside the target. This
holds because the rail is bypassed at each stage. With the small bypass of the rail table, the chain is
up to 0.05 dB worse than the budget, which is the feedback through the rail that the budget can't see.

## The NF target

At 66 GHz and slow_hot stage 1's own NF in its place is 4.29 dB and its Gmax is 11.3 dB. Even a stage 2
at its own NFmin behind that gain adds 0.18 dB, so no inter-stage match can give less than
4.47 dB with stage 1 as drawn. The NF target therefore needs stage 2 noise matched exactly at the
band's edge while stage 1's gain is at its Gmax, and the stagger tuning can't give both at 66 GHz. The
drawn design has 4.65 dB, where stage 2 sees a source 5.9 dB below its power match.

The target was tried with three variants of the drawn design:

| variant | NF at 57 / 60 / 66 GHz (dB) | S21 at 60 GHz (dB) | DC power (mW) |
|---|---|---|---|
| as drawn | 4.08 / 4.20 / 4.65 | 23.52 | 13.76 |
| stage 1's output unloaded (no feed or output resistor) | 4.05 / 4.17 / 4.59 | 24.29 | 13.76 |
| stage 1 at 4 mA | 4.02 / 4.15 / 4.59 | 24.12 | 15.68 |
| stage 1 at 4 mA and unloaded | 3.99 / 4.11 / 4.53 | 24.88 | 15.68 |

None meets the target. The best within the power target is 4.59 dB, and it removes the resistors that keep
stage 1 alone stable at low frequency. The target stays open as `gamlay:interstage_match` with the drawn
design's 4.65 dB. The schematic keeps 0.35 dB for extraction under the stretch row nf_band_low.

## Gain over the corners

S21 at 60 GHz runs from 23.5 dB at slow_hot to 39.1 dB at fast_cold, 15.6 dB apart, because each stage's
gain follows fT and the loading here is plain rppd, which does not follow it. Holding fast_cold to its
target while slow_hot keeps its own takes loading or feedback that follows the corner. This design does not have it, and `gamlay:stretch:ip1db` says so.

## Peaks moved by 5%

With every coil and lead resized for 1.108 times its L, so that every peak moves down by 5%, the droop at
slow_hot is 2.24 dB (S21 peaks at 53 GHz). With 0.907 times its L it is 0.78 dB. Both are under 3 dB.

## Planted cases

The three cases that sign-off will plant were run on the schematic at the three corners. A row fails when
the specification's binding limit in the table of targets is missed.

| case | typical | slow_hot | fast_cold |
|---|---|---|---|
| Le shorted (stage 1's emitter straight to ground) | S11 -2.7 dB: s11_band | S11 -4.4 dB: s11_band | S11 -1.2 dB: s11_band |
| stage 1's core at three emitters, bias unchanged | droop 6.5 dB, S11 -9.0 dB: s21_flat, s11_band | droop 3.6 dB: s21_flat | droop 9.8 dB, S11 -7.0 dB: s21_flat, s11_band |
| stage 1's CB bypass removed | droop 5.0 dB, S11 -5.7 dB: s21_flat, s11_band | droop 3.9 dB, S11 -6.4 dB: s21_flat, s11_band | droop 5.6 dB, S11 -5.0 dB: s21_flat, s11_band |
| stage 2's CB bypass removed | droop 11.0 dB: s21_flat | S21 14.9 dB, droop 8.2 dB: s21_60g, s21_flat | droop 16.4 dB: s21_flat |
| stage 3's CB bypass removed | none | none | droop 3.4 dB: s21_flat |

With Le shorted, S11 fails at every corner, as the fault `degeneration_shorted` expects. Halving stage
1's core halves its current (1.7 mA at typical) and moves its match, so the droop and S11 fail, but S21 at
60 GHz stays 25 to 35 dB, because the chain has 8 dB or more to spare at slow_hot. The fault
`stage1_emitters_halved` names the S21 row, which this design does not fail. With a CB bypass removed,
mu at the LNA's ports does not move at all (1.142, 1.131 and 1.154), so the fault `cascode_bypass_open`,
which names the mu row, is not caught by mu either. The bypass's loss shows in the gain's shape instead.
A stage that oscillates inside the chain is not seen by the chain's two-port mu, so these two cases are
reported as they are.

Sign-off now plants these cases as patches on every run, stage 2's bypass among the three, and
`doc/benches.md` gives what each of them caught.

## Floorplan sum

The floorplan sum takes each coil's cell outline, which carries the keep-out that holds the coupling of
two abutted coil cells under its target, and the drawn size of every other part as gamlay draws it, and divides
their sum by a packing of 0.65.

| part | count | area (um2) |
|---|---|---|
| coils (eight cells with their keep-out) | 8 | 113,956 |
| leads | 31 | 4,110 |
| cmim | 32 | 25,878 |
| rppd | 46 | 1,314 |
| npn13G2 and cores | 6 | 942 |
| sum | | 146,200 |
| core at 0.65 packing | | 224,923 |

The core comes to 0.225 mm2, a margin of 75,077 um2 under its target. The worst coupling of two of these
coil cells abutted is 1.87% (stage 3's output coil above Le). Drawn as one-turn coils, the three largest
(stage 2's stub, stage 3's stub and output coil) made the core 0.378 mm2 (the same study on commit
3be8b91), so they are two-turn coils of 3 and 4 um width.

## What the study leaves out

The schematic has no layout, so there is no wiring capacitance, no substrate coupling between coils and
no ground inductance beyond the leads. The leads have the lengths that the floorplan expects, not drawn
ones. The package stand-in is one inductor with its resistance. The 5% peak shift scales every coil and
lead alike.

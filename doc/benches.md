# The LNA's sign-off benches

The LNA is held to the specification's rows by `signoff run signoff/rx60.toml`, which `make test` runs on
every change. The LNA has no layout yet, so signoff simulates its schematic (`build/stages/lna.spice`
with `models/inductor.lib`) and judges each row as the item ROW/schematic. The row's own item fails
while there is no layout, so every binding row stays in `signoff/pending` with its schematic figure, and
the item drc, lvs and pex have nothing to judge. Only a run whose last line is `SIGNOFF PASS` is signed
off.

## Benches

Each bench is an xschem testbench that places `lna.sym` and is netlisted into `benches/` by
`make update-benches`. signoff's rebuilt check holds the committed decks equal to the ones just netlisted.
Every bench feeds VDD from the corner's supply through a package stand-in of 1 nH and 1 ohm, and each
stage takes its design reference current (0.5, 0.375 and 0.4 mA) from the same supply, as the LNA study
does.

| bench | analysis | what the post script does | prints |
|---|---|---|---|
| sp | `.sp` from 1 to 200 GHz in 1 GHz steps (200 points), both ports 50 ohm | reads the Touchstone file with `gamlay.rf` | s21_60g_db, s21_droop_db, s11_max_db, s22_max_db, k_min, mu_min |
| noise | `.noise` from 57 to 66 GHz in 1 GHz steps, source and load 50 ohm with `noisy=0` | adds the source's noise at 290 K to the input-referred density | nf_max_db, nf_max_ghz |
| dc | operating point at each stage's reference current times 0, 1/15 and 15/15 | walks the npn13G2 devices of ngspice's flattened listing | pdc_mw, ic1_ma, ic2_ma, ic3_ma, npn_vce_max_v, npn_vce_code0_v and the others by code, npn_count |

The band figures take every swept point from 57 to 66 GHz inclusive, and the droop, K and mu take the
whole sweep. The droop is the peak of S21 anywhere in the sweep less the least S21 in the band.

The dc bench stands in for the bias DAC, which is not built: it sets every stage's reference current to
0, to 1/15 and to the full design value, the currents of codes 0, 1 and 15. With no reference current the
CE device is off and its collector rises toward the CB base, so the greatest VCE is found at code 0. The
post script reads every npn13G2 from the listing by the kit's model (`npn13g2_nx_vbic`, which the
npn13G2l and npn13G2v do not use), so no device list is typed by hand, and it fails when the listing holds
none. The LNA holds no sg13_lv device yet, so the bench prints no `lv_vmax_v`, and `lv_soa` stays open for
that reason.

Both RF ports of the dc bench are terminated in 50 ohm. Left open, the node between the input port and
the input cmim floats, ngspice reports a singular matrix and reaches the operating point only by gmin
stepping, and the supply current came out 72 uA low with stage 2's current 0.5% high.

## Figures on the schematic

These figures come from `signoff run signoff/rx60.toml` in `.ci/run` on b9e7b07, on two cores
(`taskset -c 0,1`) with an empty HOME. They equal those of `make study-lna` on 87587b0 in `doc/lna.md` to the last printed digit, except that the
dc bench's power is taken from the node voltage of the supply.

| figure | typical | slow_hot | fast_cold | row | limit |
|---|---|---|---|---|---|
| S21 at 60 GHz (dB) | 31.16 | 23.52 | 39.10 | s21_60g | at least 15 |
| droop (dB) | 1.42 | 0.93 | 2.55 | s21_flat | at most 3 |
| NF, greatest in band (dB) | 3.08 | 4.65 | 1.88 | nf_band, nf_band_low (stretch) | at most 6.5, stretch 5 |
| S11, greatest in band (dB) | -18.12 | -13.83 | -12.98 | s11_band | at most -10 |
| mu, least from 1 to 200 GHz | 1.142 | 1.131 | 1.154 | mu_min | above 1 |
| VCE of any npn13G2, codes 0, 1, 15 (V) | 1.493 | 1.521 | 1.435 | npn_vce | at most 1.6 |
| K, least from 1 to 200 GHz | 2856 | 3858 | 2103 | k_min (stretch) | at least 1 |
| S22, greatest in band (dB) | -11.18 | -10.40 | -12.82 | s22_band (stretch) | at most -10 |
| DC power at code 15 (mW) | 14.75 | 13.77 | 15.71 | pdc (stretch) | at most 15 |
| stage currents at code 15 (mA) | 2.971 / 1.521 / 2.428 | 2.916 / 1.492 / 2.367 | 3.008 / 1.546 / 2.482 | | |

Every binding row that a bench measures is met on the schematic at every corner. The greatest VCE is the
CE device of stage 1 at code 0 and slow_hot, 79 mV under the limit. The power misses its stretch row at
fast_cold, and S22 meets its stretch row with 0.4 dB to spare at slow_hot.

The mismatch rows run 30 fixed-seed samples at typical. S21 at 60 GHz lies from 28.62 to 32.93 dB
(sigma 1.15 dB) and the band's greatest NF from 3.02 to 3.17 dB, so `s21_60g_mc` and `nf_band_mc` are met
on the schematic. The stage-1 current spreads by 9.84% sigma over mean against the 3% of the stretch row
`bias_spread`. Each stage is biased from a reference npn13G2 of one emitter, and the nmos sink of the bias
step is not built; no hand calculation of this spread was made.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, which `make lna`
then rebuilds. The specification names the row each must fail, and two of them are also held to the
droop row.

| fault | patch | held to | result |
|---|---|---|---|
| degeneration_shorted | Le's two terminal nets joined under one name, Le kept | s11_band | caught: S11 -7.14 dB at slow_hot, every corner past -10 dB |
| stage1_emitters_halved | stage 1's core of three emitters in its record, the reference's base resistor three times RB | s21_60g | missed: S21 at 60 GHz is still 24.50 dB at slow_hot |
| stage1_emitters_halved_flat | the same patch | s21_flat | caught: droop 9.79 dB at fast_cold, every corner past 3 dB |
| cascode_bypass_open | stage 2's CB base cmim array and its lead removed | mu_min | missed: mu is unchanged, 1.131 at slow_hot |
| cascode_bypass_open_flat | the same patch | s21_flat | caught: droop 16.39 dB at fast_cold, every corner past 3 dB |
| worst_of_band_swapped | greatest and least exchanged in `gamlay.rf`'s worst-of-band search | `tests/test_band.py` | caught: 44 band tests fail |

The two misses stay in `signoff/pending` as `rx60:faults:stage1_emitters_halved` and
`rx60:faults:cascode_bypass_open`. With emitter degeneration a stage's gain follows fT rather than its size,
so the halved core moves the stagger tuning and the input match rather than the gain at 60 GHz. With
stage 2's bypass removed, its CB base still sees its feed resistor from a decoupled node, and the chain's
least mu lies at 1 GHz, where it is set by stage 3's output resistor. Stage 2 then also misses
`s21_60g` at slow_hot (14.91 dB), which no entry names. While the LNA has no layout, signoff also finds
the items s21_60g and mu_min failing without the fault, so it reports that these entries can catch nothing
until the layout exists.

## Time in CI

In the same run on two cores, `.ci/run` took 1143 s in all: 91 s for the unit tests, and in
`signoff run signoff/rx60.toml` 27 s for spec (the three benches at three corners and the 30 mismatch
samples) and 14 s for the six faults, each planted in a copy of the project and rebuilt with `make lna`. The rest is the primitives' sign-off, whose faults take 658 s.

## Second calculations

`tests/test_lna_benches.py` runs each bench deck at typical with ngspice outside signoff and holds each
post script's figure to the same quantity reached another way. On ec0fe16:

| figure | post script | second calculation | by |
|---|---|---|---|
| S21 at 60 GHz | 31.1634 dB | 31.1634 dB | ngspice's S_2_1 written by wrdata |
| S11, greatest in band | -18.1224 dB at 66 GHz | -18.1224 dB | ngspice's S_1_1 written by wrdata |
| NF at 57 / 60 / 66 GHz | 2.803 / 2.856 / 3.081 dB | 2.804 / 2.856 / 3.081 dB | ngspice's `.sp` NF of the same deck at 27 C, referred to 290 K |
| NF, greatest in band | 3.081 dB at 66 GHz | 3.081 dB at 66 GHz | the same |
| VCE at code 0 | 1.49346 V | 1.49345 V | vbe less vbc of each device from `show` |
| DC power at code 15 | 14.751 mW | 14.751 mW | the supply times the three stage currents and the three reference currents |

The tests allow 0.005 dB for S21 and S11, 0.2 dB for NF, 5 mV for VCE and 1% for the power, which catch a
factor of 2, a swapped port or band edge and a sign.

`make study-sweep` runs the sp and noise benches in their CI form beside the LNA study's own benches and
beside sweeps ten times finer (`doc/benches/sweep.md`). The CI form takes the study's frequencies, so every
figure equals the study's. Against the finer sweeps the droop moves by at most 0.015 dB and K by about 1%,
and every other figure by less than 0.0001.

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
| p1db | transient at 60 GHz for 30 ns, the available input power stepped through eight levels from -50 to -31 dBm | reads each level in its last 1 ns window by a Fourier sum over whole periods | ip1db_dbm, gain_db, and by level pinK_dbm, gainK_db, iddK_ma, lineK_dbc, lineK_ghz; line_dbc, line_ghz, unsettled |

The band figures take every swept point from 57 to 66 GHz inclusive, and the droop, K and mu take the
whole sweep. The droop is the peak of S21 anywhere in the sweep less the least S21 in the band.

The dc bench stands in for the bias DAC, which is not built: it sets every stage's reference current to
0, to 1/15 and to the full design value, the currents of codes 0, 1 and 15. With no reference current the
CE device is off and its collector rises toward the CB base, so the greatest VCE is found at code 0. At
1.89 V and 85 C that VCE is above the 1.6 V of npn_vce at every process corner, a crossing that the three
corners do not reach. The post script reads every npn13G2 from the listing by the kit's model
(`npn13g2_nx_vbic`, which the npn13G2l and npn13G2v do not use), so no device list is typed by hand, and
it fails when the listing holds none. The LNA holds no sg13_lv device yet, so the bench prints no
`lv_vmax_v`, and `lv_soa` stays open for that reason.

Both RF ports of the dc bench are terminated in 50 ohm. Left open, the node between the input port and
the input cmim floats, ngspice reports a singular matrix and reaches the operating point only by gmin
stepping, and the supply current came out 72 uA low with stage 2's current 0.5% high.

## The compression bench

The p1db testbench drives RFIN from a 50 ohm source whose open-circuit voltage is v(env) sin(2 pi 60 GHz t),
and loads RFOUT with 50 ohm. The envelope v(env) is a staircase through the available input powers
-50, -42, -38, -36, -34.5, -33, -32 and -31 dBm. Each level is held up to a whole nanosecond (the ends are
3, 6, 9, 12, 16, 20, 25 and 30 ns) after a ramp of 0.1 ns. The deck resamples v(env), v(rfout) and the
supply current onto 32 points a period with `linearize` and writes them with `wrdata`. The post script
`gamlay.post.p1db` finds each level from the plateaus of v(env), so the levels are given once, in the
testbench.

A level is read in its last 1 ns window (60 periods). Its fundamental is a Fourier sum over those whole
periods, and the level has settled when the window before gives a fundamental within 0.05 dB. The small-signal
gain is the gain at -50 dBm, and ip1db_dbm is the input power where the gain first falls 1 dB below it,
interpolated between the two levels around the crossing. Every level up to that crossing must have settled,
or the run fails and gives no figure. A level past the crossing that has not settled is never read, and is
only counted in `unsettled`. For each level read, the post script also prints the mean supply current and
the greatest line of the output's spectrum that is no harmonic of the drive, in dBc.

The levels form one staircase because the LNA's bias settles slowly under drive. Rectification at the
base-emitter junctions moves each stage's bias through RB and its base bypass caps with a time constant of
about 11 ns, so a run of one level needs 24 ns or more before it is read. Eight such runs would take eight
times the bench's 30 ns. On a staircase each level starts from the bias of the one below it, and the
greatest change over the last two windows of any level read is 0.044 dB (typical, -33 dBm).

The staircase still reads less compression than a level held alone for 36 ns, and the settling test does
not see it. `make study-p1db` compares the two at every level and corner (`doc/benches/p1db.md`). The
staircase's gain lies up to 0.39 dB above the 36 ns gain, while its levels change by 0.044 dB at most over
their last two windows. The bench's iP1dB therefore lies 3.86 dB above the 36 ns figure at typical
(-31.72 against -35.58 dBm), 1.17 dB above it at slow_hot and 0.35 dB above it at fast_cold. At typical the
36 ns compression grows by only 0.22 dB from -34.5 to -31 dBm, so a small error of gain moves the point far,
and the staircase reaches 1 dB only at its last level. The row's worst corner, fast_cold, is the one read
closest.

The maximum time step equals the output step, T/32 (0.52 ps). With 0.5 ps steps `linearize` interpolated
between points that do not lie on its grid, and a line at -60 dBc and 20 GHz appeared at every level and
corner. On the common grid the floor lies below -88 dBc at -50 dBm. Lines next to the carrier (59, 61 and
62 GHz) are the last window's view of a level that still moves a little, not tones. ngspice's KLU solver ran
the bench 30% faster with equal figures at typical, but at slow_hot it reported a singular matrix in the
operating point and reached it by gmin stepping, so the bench keeps the default solver.

At fast_cold the LNA divides the drive from about -32 dBm: a line at 30 GHz, half the drive's frequency,
rises to within a few dB of the fundamental, the supply current jumps and the levels above stop settling.
The crossing at fast_cold lies below that, at -35.6 dBm, so the bench reads it, and the two levels above
are counted as unsettled. The case is kept on its own in `tests/test_lna_benches.py`: at fast_cold with the
drive held at -31 dBm, the greatest line that is no harmonic must lie under -40 dBc. It reads -2.1 dBc at
30 GHz, so the test is a listed miss while the LNA divides its drive.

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

Every binding row that a bench measures is met on the schematic at the three corners. The greatest VCE is
the CE device of stage 1 at code 0 and slow_hot, 79 mV under the limit. The power misses its stretch row
at fast_cold, and S22 meets its stretch row with 0.4 dB to spare at slow_hot.

The mismatch rows run 30 fixed-seed samples at typical. S21 at 60 GHz lies from 28.62 to 32.93 dB
(sigma 1.15 dB) and the band's greatest NF from 3.02 to 3.17 dB, so `s21_60g_mc` and `nf_band_mc` are met
on the schematic. The stage-1 current spreads by 9.84% sigma over mean against the 3% of the stretch row
`bias_spread`. Each stage is biased from a reference npn13G2 of one emitter, and the nmos sink of the bias
step is not built; no hand calculation of this spread was made.

The compression bench's figures come from `signoff run signoff/rx60.toml` on c1e3a73, on six cores.

| figure | typical | slow_hot | fast_cold |
|---|---|---|---|
| iP1dB (dBm) | -31.72 | -31.78 | -35.57 |
| small-signal gain at -50 dBm (dB) | 31.03 | 23.42 | 38.92 |
| supply current at -50 dBm (mA) | 8.29 | 8.07 | 8.90 |
| supply current at the last level read (mA) | 13.17 at -31 dBm | 9.03 at -31 dBm | 23.72 at -33 dBm |
| greatest line that is no harmonic (dBc) | -58.8 at 48 GHz | -65.0 at 61 GHz | -56.5 at 62 GHz |
| levels past the crossing that did not settle | 0 | 0 | 2 (-32 and -31 dBm) |

iP1dB misses its stretch row of -25 dBm at every corner, worst at fast_cold, where the gain is highest. The
bias mirrors rectify the drive, so the supply current rises with the input: by 59% at -31 dBm at typical,
and by 90% at fast_cold before the drive is divided.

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

`.ci/run` on c1e3a73, in a fresh clone with an empty HOME on two cores (`taskset -c 0,1`), took 1621 s in
all: 138 s for the unit tests, and in `signoff run signoff/rx60.toml` 247 s for spec (the four benches at
three corners and the 30 mismatch samples) and 24 s for the six faults, each planted in a copy of the
project and rebuilt with `make lna`. The rest is the primitives' sign-off, whose faults take 796 s.

The compression bench takes most of the spec check. Its three runs took 84 s at typical, 70 s at slow_hot
and 138 s at fast_cold, where the divided drive cuts ngspice's time steps. signoff starts the corners in
the order of the specification, so on two cores fast_cold starts last, and the bench ends 208 s after it
starts, 28 s over the three minutes that the bench was given. Every bench deck sets `num_threads=1`,
because ngspice otherwise runs its device models on two OpenMP threads whatever OMP_NUM_THREADS says, and
two runs on two cores then wait on each other's threads.

## CACE and the datasheet

CACE 2.13 runs the same four testbenches for the characterisation behind the datasheet. `cace/lna.yaml`
holds one parameter for each row of the specification that the sp, noise, dc and p1db benches measure, with
the row's name, limit and unit. A stretch row's limit has `fail: false`, so it never fails CACE. The
specification's corners pair a process with a supply and a temperature, and CACE sweeps its conditions as a
full product, so the corner is one condition whose values are the corner names. A mismatch row runs at
`typical_mismatch`, the typical corner with the kit's mismatch libraries, over iterations 1 to 30, which are
the seeds and so the samples that signoff runs. `tests/test_cace.py` holds the datasheet to the limits file
and fails on a row whose name, limit or unit differs, a row missing from either file, and a garbled file.

`make cace` (`gamlay.characterise.run`) writes a corner file for each corner and copies each testbench
into `build/cace/templates` with one code block appended. The block includes the corner file that CACE's
`corner` names, sets the seed from `iterations`, includes the coil model and the DUT netlist that CACE
writes from `xschem/lna.sch`, and after the bench's own analyses calls `gamlay.characterise.figures`. That
runs the bench's post script in the run folder as signoff does, and writes the figure of the row named by
the condition `row` where CACE reads it, in SI units, because CACE scales the row's limit by its unit (15 mW
becomes 0.015). The spread row's sigma over mean is taken by `cace/scripts/spread.py` over the collated
samples, with the sample standard deviation as signoff takes it. `make cace` holds CACE's DUT netlist
equal to `build/stages/lna.spice`, reads every run folder back, and runs a bench that CACE did not
complete as its plain deck of `benches/` with the same corner files. `build/cace/results.json` records which
way each bench ran.

`make datasheet` (`gamlay.datasheet`) prints `doc/datasheet/lna.md` from signoff's report of the last run
of `signoff/rx60.toml` and from CACE's results. It refuses a report whose input files differ from the work
tree, CACE results of another commit, and a work tree with uncommitted changes, so the datasheet names the
one commit that made it. Its figure of merit is equation (9) of "A 60 GHz Broadband LNA With Joined Variable
Gain Control and Switching in 22 nm FD-SOI" (Section IV), and `tests/test_datasheet.py` holds it to that
paper's own figures, which give 856.

## Second calculations

`tests/test_lna_benches.py` runs each bench deck at typical with ngspice outside signoff and holds each
post script's figure to the same quantity reached another way. The first six rows are from a run on
ec0fe16, and the two rows of the compression bench from a scratch run of the test's own steps on 7843a40:

| figure | post script | second calculation | by |
|---|---|---|---|
| S21 at 60 GHz | 31.1634 dB | 31.1634 dB | ngspice's S_2_1 written by wrdata |
| S11, greatest in band | -18.1224 dB at 66 GHz | -18.1224 dB | ngspice's S_1_1 written by wrdata |
| NF at 57 / 60 / 66 GHz | 2.803 / 2.856 / 3.081 dB | 2.804 / 2.856 / 3.081 dB | ngspice's `.sp` NF of the same deck at 27 C, referred to 290 K |
| NF, greatest in band | 3.081 dB at 66 GHz | 3.081 dB at 66 GHz | the same |
| VCE at code 0 | 1.49346 V | 1.49345 V | vbe less vbc of each device from `show` |
| DC power at code 15 | 14.751 mW | 14.751 mW | the supply times the three stage currents and the three reference currents |
| gain at -42 dBm, from the fundamental | 30.810 dB | 30.817 dB | ngspice's `fourier` of the same run, over its last period |
| small-signal gain, -50 dBm | 31.025 dB | 31.163 dB | S21 at 60 GHz from the sp bench |

The tests allow 0.005 dB for S21 and S11, 0.2 dB for NF, 5 mV for VCE, 1% for the power, 0.1 dB for the
fundamental and 0.3 dB for the transient's small-signal gain, which catch a factor of 2, a swapped port or band
edge and a sign. The compression bench's test runs the deck to 6 ns, the end of its second level. The
transient's gain lies 0.14 dB under S21. The trapezoidal step of T/32 moves the response up by 0.3% in
frequency, which accounts for about 0.05 dB on the slope of S21 at 60 GHz; the rest was not traced.

`make study-sweep` runs the sp and noise benches in their CI form beside the LNA study's own benches and
beside sweeps ten times finer (`doc/benches/sweep.md`). The CI form takes the study's frequencies, so every
figure equals the study's. Against the finer sweeps the droop moves by at most 0.015 dB and K by about 1%,
and every other figure by less than 0.0001.

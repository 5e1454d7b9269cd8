# gamlay

gamlay is a Python library of compact layout primitives for the IHP SG13G2 kit, and of the 60 GHz receive
blocks built from them. Each primitive is a parameter record that checks its own fields and draws one GDS
cell around the kit's device PCells, with its xschem symbol and schematic, its netlist and its LEF. The
first release is proved on a three-stage cascode LNA for 57 to 66 GHz.

## Set-up and use

The project needs these tools on the machine: `signoff` (the project's sign-off), ngspice 45, xschem,
Magic, KLayout, GNU make, patch, Python 3.11 with venv, and the ihp-sg13g2 kit under `$PDK_ROOT`
(default `/opt/pdk`). Everything else is installed by the Makefile into a virtual environment
(`$VENV`, default `~/.cache/gamlay/venv`) from the pinned `requirements.txt`.

    make          # every layout, symbol, schematic, netlist, LEF and bench deck, into build/
    make test     # the unit tests, then signoff run on every configuration in signoff/

Only a run of `signoff run signoff/NAME.toml` whose last line is `SIGNOFF PASS` is signed off. A run that
ends `SIGNOFF OPEN` has failures, and every one of them is an open item of `signoff/pending`.
`.ci/run` is what CI runs: it installs what is missing, calls `make test`, prints the time of each
sign-off check and then `signoff/pending`.

## Cells

| cell | record | what it is |
|---|---|---|
| npn_array | `NpnArray(variant="npn13G2", nx=8, count=2)` | two npn13G2 of eight emitters in parallel, in a p-tap ring |
| npn_array_v | `NpnArray(variant="npn13G2v", nx=2, emitter_length=2.0, count=2)` | two npn13G2v of two 2 um emitters in parallel |
| cascode_core | `CascodeCore(nx=8)` | a CE and a CB npn13G2 of eight emitters, stacked in one ring |
| guard_ring | `GuardRing()` | a p-tap ring on its own |
| rppd_string | `ResistorString(kind="rppd", width=0.5, length=5.0, count=4, dummies=True)` | four rppd segments of 0.5 by 5 um in series, with a dummy at each end |
| rsil_string | `ResistorString(kind="rsil", width=2.0, length=4.0, count=2, connection="parallel")` | two rsil segments of 2 by 4 um in parallel |
| cmim_array | `MimArray(width=10.0, length=10.0, rows=2, columns=2)` | four cap_cmim units of 10 by 10 um in parallel |
| ind_40ph | `Inductor(width=4.0, spacing=2.0, inner=26.91)` | a one-turn TopMetal2 coil of 40 pH at 60 GHz |
| ind_160ph | `Inductor(width=6.0, spacing=2.0, inner=80.77)` | a one-turn TopMetal2 coil of 160 pH at 60 GHz |
| ind_250ph | `Inductor(width=2.5, spacing=2.0, turns=2, inner=37.89)` | a two-turn coil of 250 pH at 60 GHz with a TopMetal1 underpass |
| stub_130ph | `Stub(length=246.12, width=6.0)` | a shorted stub of 130 pH at 60 GHz, its far end on the guard ring |
| stage1_core | `CascodeCore(nx=6)` | the LNA's stage-1 core, a CE and a CB npn13G2 of six emitters |
| stage2_core | `CascodeCore(nx=4)` | the LNA's stage-2 core, a CE and a CB npn13G2 of four emitters |
| stage3_core | `CascodeCore(nx=6)` | the LNA's stage-3 core, drawn as its own cell so that stage 1's record can change alone |

Two cells are abutted by placing their outlines (the ring's outer edge, drawn on prBoundary) edge to
edge, and their rings then merge. An inductor's ring lies at its keep-out and is open in its top side, so
that it is no shorted turn around the coil. `prims_abut` holds every ordered pair of these cells but the
coils abutted both ways. The edge cells draw each record's fields at their least and greatest values and
between, so sign-off judges the ends and the middle of each field's range, not every size inside it.
`gamlay/cells.py` is the one list of cells, and `doc/primitives.md` describes the records' ranges, how
the cells are drawn and what sign-off found.

    make update-digests   # after a drawing is changed on purpose: writes tests/cases/drawings.digest again

The kit has no inductor model, so `gamlay.inductor` models each coil from the geometry that the kit's LVS
deck extracts. The model's closed forms are fitted to gamlay's own partial-element solve of the drawn coils,
a study that runs outside CI and leaves its table in `models/coil_solve.csv`. `make update-fit` fits the
closed forms to that table again into `models/coil_fit.toml`, and `make update-models` writes the model as
the subcircuit `models/inductor.lib`. Magic can't extract an inductor either, so the coil cells are signed
off on gamlay's own extraction (`gamlay.extract`): the kit's deck finds the devices, and each coil's shunt
network is written beside it. `doc/inductors.md` describes the coils, the solve, the model and its figures.

    make study-coils      # the solve of every check geometry, outside CI: models/coil_solve.csv
    make bench-coils      # the solve's refinement check and its greatest coil on one core: doc/inductors/
    make study-coil-grid  # signoff's DRC of coils and stubs of odd grid steps, outside CI: doc/inductors/odd_grid.md

The noise figure of a chain of mismatched stages comes from `gamlay.noise.cascade_nf_db`, and
`doc/cascade_noise.md` shows it on the per-stage table of the 22 nm paper.

ngspice gives a bench's source resistor the circuit's temperature, while a noise figure is defined with
the source at 290 K. `gamlay.rf` therefore reads the noise figure of a `.noise` bench whose source
resistor is noiseless (`noisy=0`) and adds the source's noise at 290 K itself, and it refers ngspice's
`.sp` noise figure, NFmin and Rn to 290 K in the same way. It also gives the two-port figures (K, MAG or
MSG, h21 and fT) that the studies read from S-parameters, and the band figures of every LNA bench (S21
at a frequency and its peak, the worst S11, S22 and NF over a band, the least K and mu), which it reads
with scikit-rf from the Touchstone files that ngspice's `wrs2p` writes.

Studies and tests run ngspice through `gamlay.ngspice.run`, one thread and one folder a run, with the
kit's corner libraries. A run fails on any error or warning of ngspice: a value that ngspice changed (a
0 ohm resistor becomes 1e-12 ohm), a model parameter it ignored, a missing model, a singular matrix, a
timestep too small or a printed NaN. The two messages that are known to be harmless are listed in
`HARMLESS` with their reasons: the npn13G2 thermal node's NaN in the first Newton steps of an operating
point, and the rppd warning of r3_cmc's default vmax of 9.9e9 V, which only a Newton iterate reaches.
The stage-1 and LNA study benches start each operating point by gmin stepping from nodes held at zero,
and the sizing study's bench starts its emitter one Vbe below the base, because from ngspice's own start
some of their runs at 85 C met singular matrices on the way to the operating point.

    make study-nfmin      # the sizing study, outside CI: tables and plots into doc/nfmin_sizing/

The sizing study sweeps the cascode core's emitter count and current on its schematic and on its
extraction by `signoff extract`, and chooses the stage sizes. `doc/nfmin_sizing.md` describes the choice.

## The LNA's stages

Each stage of the LNA is a schematic drawn in xschem from gamlay's cells and the kit's devices, and
`make stages` netlists it into `build/stages/` as a subcircuit. Its coils are gamlay inductors, and each
meets its circuit through a lead, a straight TopMetal2 strip that the `lead` subcircuit of
`models/inductor.lib` models.

    make study-stage1     # the stage-1 study, outside CI: tables and plots into doc/stage1/

`xschem/stage1.sch` is the noise-matched input stage. The study chooses its input match, its output and
its stabilising resistors, checks that the schematic holds the choice, and records it at the three
corners. `doc/stage1.md` describes the stage and its figures.

    make lna              # the LNA's netlist, build/stages/lna.spice, with its stages and the coil model
    make study-lna        # the LNA study, outside CI: tables and plots into doc/lna/

`xschem/lna.sch` and its symbol `xschem/lna.sym` place the three stages in a row, with the ports RFIN,
RFOUT, VDD, VSS and one reference-current input per stage (IREF1 to IREF3). Stages 2 and 3 are
`xschem/stage2.sch` and `xschem/stage3.sch`. The study records the stagger-tuned LNA at the three corners,
each stage in its place, the cascade noise budget against the whole chain, the peaks moved by 5%, the
planted cases and the floorplan sum, and `doc/lna.md` describes the design and its figures.

## The LNA in sign-off

`signoff/rx60.toml` holds the LNA to the rows of the specification (`signoff/rx60.limits.toml`) on every
`make test`. Until the LNA is laid out, signoff simulates its schematic, `build/stages/lna.spice` with the
coil model, and judges each row as the item ROW/schematic, while each row's own item stays open in
`signoff/pending`. Four testbenches print the figures, each drawn in xschem and netlisted into `benches/`:

| bench | testbench | analysis | post script | prints |
|---|---|---|---|---|
| sp | `xschem/sp_tb.sch` | `.sp` from 1 to 200 GHz in 1 GHz steps | `gamlay.post.sp` | s21_60g_db, s21_droop_db, s11_max_db, s22_max_db, k_min, mu_min |
| noise | `xschem/noise_tb.sch` | `.noise` from 57 to 66 GHz, noiseless source and load | `gamlay.post.noise` | nf_max_db and its frequency |
| dc | `xschem/dc_tb.sch` | operating point with the reference currents at codes 0, 1 and 15 | `gamlay.post.dc` | pdc_mw, ic1_ma to ic3_ma, npn_vce_max_v |
| p1db | `xschem/p1db_tb.sch` | transient at 60 GHz with the input power stepped through eight levels | `gamlay.post.p1db` | ip1db_dbm, and the gain, supply current and greatest spur at each level |

The planted faults of the LNA are patches in `tests/faults/`, and `doc/benches.md` gives the benches, the
figures at each corner, what each fault did and the checks of each post script against a second
calculation.

    make study-sweep      # the benches' sweeps against the LNA study's and finer ones, outside CI: doc/benches/sweep.md
    make study-p1db       # the compression bench's staircase against levels held alone, outside CI: doc/benches/p1db.md

CACE 2.13 characterises the LNA from the same testbenches. `cace/lna.yaml` holds one parameter for each row
of the specification that a bench measures, with the row's name, limit and unit, and a test holds the two
files equal. `make cace` copies each testbench into `build/cace/templates` with one code block appended,
which loads the corner that CACE names and writes the row's figure where CACE reads it, runs CACE with one
ngspice thread a job (`CACE_JOBS`, default 2), and writes every figure and the sweeps into
`build/cace/results.json`. A bench that CACE does not complete is run as its plain ngspice deck instead, and
the output and the datasheet say so. `make datasheet` then prints `doc/datasheet/lna.md` from signoff's
report of the last `signoff run signoff/rx60.toml` and from CACE's results, both of one committed tree.

    make cace             # CACE's run of every row the benches measure, outside CI: build/cace/results.json
    make datasheet        # doc/datasheet/lna.md and its plots, from the last signoff run and make cace

## Repository

| folder | holds |
|---|---|
| `gamlay/` | the Python package: records, drawing, xschem views, RF figures, cascade noise, the sizing choice, own extraction, the datasheet |
| `gamlay/readback/` | drawn devices read back out of a GDS, one module a kind (npn, resistor, mim, coil) and the net tracing they share |
| `gamlay/post/` | the post scripts of the sign-off benches, one module a bench |
| `gamlay/characterise/` | CACE's run of the LNA: the templates and corner files, the figure written in each run, the check of `cace/lna.yaml` against the specification, and `make cace` |
| `cace/` | the CACE datasheet of the LNA and its post step of the spread row |
| `gamlay/inductor/` | TopMetal2 coils and stubs: their shape, records, trace, partial-element solve, fit, model, coupling and report |
| `models/` | `inductor.lib`, the coil model's subcircuit (`make update-models`), the solve's table (`make study-coils`) and the fitted coefficients (`make update-fit`) |
| `xschem/` | the LNA's stage schematics and symbols, and testbenches |
| `benches/` | ngspice decks netlisted from the testbenches (`make update-benches` renews them) |
| `scripts/` | the Magic script that writes LEF |
| `studies/` | studies run outside CI, each with its bench and the code that writes its report |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` (written here), `fixtures/` (taken from elsewhere) and `faults/` (deliberate test bugs) |
| `doc/` | design notes |

A test marked `miss` is a listed miss: it fails on the design as it stands, runs on every `make test`, and
is printed with its reason in pytest's summary without failing the run.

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

Two cells are abutted by placing their outlines (the ring's outer edge, drawn on prBoundary) edge to
edge, and their rings then merge. `prims_abut` holds every ordered pair of these cells abutted both ways,
and the edge cells draw every record's fields at their least and greatest values, so that sign-off judges
each record's whole range. `gamlay/cells.py` is the one list of cells, and `doc/primitives.md` describes
the records' ranges, how the cells are drawn and what sign-off found.

    make update-digests   # after a drawing is changed on purpose: writes tests/cases/drawings.digest again

The noise figure of a chain of mismatched stages comes from `gamlay.noise.cascade_nf_db`, and
`doc/cascade_noise.md` shows it on the per-stage table of the 22 nm paper.

## Repository

| folder | holds |
|---|---|
| `gamlay/` | the Python package: records, drawing, xschem views, readback, bench post scripts, cascade noise |
| `xschem/` | testbenches |
| `benches/` | ngspice decks netlisted from the testbenches (`make update-benches` renews them) |
| `scripts/` | the Magic script that writes LEF |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | unit tests, `cases/` (written here), `fixtures/` (taken from elsewhere) and `faults/` (deliberate test bugs) |
| `doc/` | design notes |

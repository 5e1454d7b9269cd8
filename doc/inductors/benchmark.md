<!-- doc/inductors/benchmark.md, written by `make bench-coils` (studies/coil_solve/benchmark.py) on commit 2057311; do not edit -->
# Coil solve benchmark

We ran gamlay's partial-element solve (`gamlay.inductor.solve`) on ind_160ph and inductor_max, each drawn from `gamlay.cells`, written to GDS and read back with `readback.traces()`, on one core of AMD EPYC (OMP_NUM_THREADS=1, OPENBLAS_NUM_THREADS=1, MKL_NUM_THREADS=1) at commit 2057311. The standard mesh is surface 0.12 um, growth 2, largest 1.5 um, section 40 um, split 1, and the refined mesh (`Mesh.refined()`) is surface 0.12 um, growth 2, largest 1.5 um, section 40 um, split 2.

Every solve ran in a fresh process of its own. The time is the wall time of `solve()` alone (filaments, partial inductance matrix and its eigendecomposition), and the peak memory is the process's maximum resident set, which includes the interpreter and numpy.

| case | mesh | filaments | L at 60 GHz (pH) | R at 60 GHz (ohm) | time (s) | peak memory (MB) |
|---|---|---|---|---|---|---|
| ind_160ph | standard | 880 | 159.47 | 1.9163 | 0.5 | 128 |
| ind_160ph | refined | 7040 | 159.30 | 1.9108 | 99.9 | 2403 |
| inductor_max | standard | 9128 | 3288.98 | 15.2695 | 188.0 | 3956 |

## Refinement

The solve of ind_160ph on the refined mesh is compared with its solve on the standard mesh. The change is taken relative to the standard mesh.

| quantity | change | bound | met |
|---|---|---|---|
| L at 60 GHz | -0.103 % | under 1 % | yes |
| R at 60 GHz | -0.285 % | under 3 % | yes |

# Inductors and stubs

Every matching network of the LNA is built from TopMetal2 coils. gamlay draws them itself as symmetric
octagonal spirals, and since the kit has no inductor model, it models each coil from the four numbers that
the kit's KLayout LVS deck extracts from the drawing: the width w, the spacing s, the inner diameter d
(flat to flat) and the number of turns nr_r. A one-turn coil of a given w, s and d therefore has one
inductance, whether it is drawn as an `Inductor` or as a `Stub`.

## The drawn coil

Each turn is an octagon with its flat sides on the axes, split into a left and a right half. Where two
neighbouring turns change places, on the top or the bottom flat, one path stays on TopMetal2 along a 45
degree diagonal and the other dips to a TopMetal1 underpass through TopVia2 arrays at its two ends. The
crossings alternate between the top and the bottom flat, starting with the outer pair at the top, and the
innermost turn is closed on the flat without a crossing. Both ends leave the outer turn's bottom flat
through a gap of one spacing, so the coil is symmetric and its pins sit side by side.

The IND marker is the coil's bounding box, with the text inductor2 in it, and its bottom edge runs along
the outer turn's bottom flat. Below that edge a 1 um TopMetal2 stub carries each end's pin (LA on the
left, LB on the right), with an IND pin straddling the edge as the deck asks. PWell.block covers the
marker as in the kit's own inductor, which puts the deck's substrate terminal on the p-well at the
marker's edge. NoRCX covers the marker, and the no-fill markers of every layer cover the coil and as much
of the keep-out as fits in 390 um, since GFil.i allows a no-fill marker of at most 400 um on a side.

The deck measures a coil this way, and `gamlay.readback.coil` reads a GDS the same way:

| figure | measured as |
|---|---|
| w | the least width of the TopMetal2 in the marker |
| s | the least space between its pieces, or for one turn the gap between the ends |
| nr_r | the number of TopMetal2 pieces, since each underpass splits the track once |
| d | the core's width less 2 nr_r w and 2 (nr_r - 1) s |

The drawing keeps every part of the core inside the outer turn's width, so d is the drawn inner
diameter. The corners of the 45 degree sides can't lie on the 5 nm grid, so each octagon's diagonal is
rounded outwards from the one inside it just enough that no band is narrower than w and no gap narrower
than s. A spacing of an odd number of grid steps can't be split evenly about the axis, so the end gap's
right edge then lies half a step further from the axis than its left edge, and the gap is still s wide.
Before that, such a spacing put the pin stubs and the gap's edges off the grid (`topmetal2_drw_Offgrid`
and `topmetal2_pin_Offgrid`); the edge cells inductor_turns2_odd (w 9.88, s 3.055, two turns) and
inductor_turns3_odd (w 2.82, s 4.855, three turns), the two coils that showed it, are now signed off, and
`tests/test_inductor.py` holds every vertex of five such sizes to the grid. The deck then reads exactly
w, s, d and nr_r on every signed-off cell.

`make study-coil-grid` draws 41 more records of odd grid steps and judges them by `signoff run --only
drc`. They are 36 coils (w of 2.005, 3.335, 7.775 and 11.995 um, s of 2.005, 3.055, 4.855 and 5.995 um,
one to three turns, each at its least inner diameter, 13.37 um above it and 97.13 um above it up to
200 um, with ring widths from 0.335 to 1.995 um) and five stubs (w 2.005 to 11.995 um, 80.03 to 699.99 um
long, both ground returns). `doc/inductors/odd_grid.md` gives each record and its result in the run that
it names, and every cell passed there. The same study run with the drawing of d5201a7 (the study's files
copied onto that commit) failed all 36 coils on topmetal2_drw_Offgrid and topmetal2_pin_Offgrid, while
the stubs, whose gap is always 2 um, passed. The study judges DRC only, and LVS and pex judge the edge
cells.

The keep-out is 0.3 of the outer diameter, at least 10 um, on the left, top and right sides. There a
p-tap guard ring gives the substrate its port SUB and the cell its outline. The ring is open in the
middle of its top side (2 um), because a closed ring at the keep-out is a shorted turn. Closed, it would
take L off and add R at 60 GHz on every signed-off cell, as the table of the closed ring below gives. A cell
abutted on the top side bridges that opening with its own ring, so no ringed cell may sit against a coil
cell's top. Under the pins the ring passes 1 um below the stubs, where the leads leave the cell over it.

A stub is a one-turn coil whose centre line, from end to end, is `length` long, with a 2 um end gap. With
the ring ground return its LB stub runs on over the ring's bottom side and goes down a via stack (TopVia2
to Via1) onto the ring, so LB is SUB. With the pin ground return LB stays a pin for a decoupled rail.

## Records and ports

| record | field | allowed | why the limit |
|---|---|---|---|
| Inductor | width | 2.0 to 12.0 um, on the 5 nm grid | TM2.a, and the widest signed off as an edge cell |
| Inductor | spacing | 2.0 to 6.0 um, on the 5 nm grid | TM2.b, and the widest signed off |
| Inductor | turns | 1 to 3 | |
| Inductor | inner or outer | exactly one, in 0.01 um steps; inner from the least below to 200 um | |
| Stub | length | from that of the least one-turn loop of its width to 700 um, in 0.01 um steps | |
| Stub | width | 2.0 to 12.0 um, on the 5 nm grid | |
| Stub | ground | ring or pin | |
| both | ring_width | 0.33 to 2.0 um | see the guard ring in the primitive notes |

The least inner diameter of one turn leaves room under the bottom flat for both pin stubs and the gap,
(s + 2w) / tan(pi/8) - 2w. With more turns it leaves room on the innermost crossing's flat for the window
and both via pads, 2 (0.914 (w + s) + pad + 0.01) / tan(pi/8), where pad is the length of the square
TopVia2 array that the band holds. The two-turn ind_250ph is therefore only 2.5 um wide.

| port | layer | net |
|---|---|---|
| LA | TopMetal2 | one end |
| LB | TopMetal2 | the other end (a stub with the ring return has none) |
| SUB | Metal1 | guard ring and the coil's substrate terminal |

## The partial-element solve

The kit has no inductor model, and the analytic expressions that a coil is usually sized by do not fit
TopMetal2's thick, one-turn coils at 60 GHz. So gamlay solves the drawn coil itself, in the manner of
FastHenry, and fits the model's closed forms to that solve.

`gamlay.readback.coil.traces` reads a coil back out of the GDS as the deck does (w, s, d and nr_r),
and `gamlay.inductor.trace` rebuilds its trace with the drawing's own geometry as straight pieces: the
TopMetal2 bands, mitred at every bend, the pin stubs and the end gap, the 45 degree TopMetal2 path of
each crossing and its TopMetal1 underpass. The read-back refuses the coil unless those pieces, with the
far halves of the via pads where no current runs, cover its drawn TopMetal2 and TopMetal1 exactly, so a
garbled drawing fails with the area by which it differs. The TopVia2 arrays are lumped resistances from
the kit's 1.1 ohm per cut, and the current changes metal at the middle of each pad.

`gamlay.inductor.solve` cuts each piece along its length into sections of at most 40 um, and each
section's cross-section into filaments that start at 0.12 um on every face and double towards the
middle up to 1.5 um, so that the 0.34 um skin depth at 60 GHz is resolved. Parallel filaments take
Grover's closed form at the exact geometric mean distance of their two rectangles, and filaments at an
angle the closed form of Neumann's integral for two straight lines in any position
(`gamlay.inductor.partial`). A filament's resistance comes from the kit's sheet resistance and thickness.
The filaments of a section are in parallel and the sections in series, and one symmetric
eigendecomposition of the partial inductance matrix, scaled by the resistances, gives Z(f) at every
frequency. Nothing of the solve runs in `make prims` or `make lna`.

| check | result | bound | test |
|---|---|---|---|
| a 4 by 3 um bar, 50 um long, at DC, against Rosa and Grover's bar formula | +0.08 % | 1 % | `tests/test_solve.py` |
| a 32-sided loop of 0.5 um square wire, radius 50 um, at DC, against mu0 R (ln(8R/a) - 7/4) | -0.29 % | 3 % | same |
| a 3 by 3 um bar, 1 mm long, R at 200 GHz against rho l / (perimeter x skin depth) x 1.26 | +1.5 % | 10 % | same |
| the same bar's L below its DC value, against mu0 l / (8 pi) | 42.1 against 50.0 pH | 10 % | same, a listed miss |
| two small cells (ind_40ph, ind_250ph) solved again on a coarse mesh, against the table | L within 0.63 % from 1 to 200 GHz, R within 2.5 % to 50 GHz | 1 %, 3 % | same |
| ind_160ph on a mesh with twice the filaments across, through and along | L -0.10 %, R -0.29 % | 1 %, 3 % | `make bench-coils` |

The bar at 200 GHz keeps part of its internal inductance, R/omega = 13.5 pH, because its skin depth of
0.20 um is still 7% of its side, and its surface current, crowded into the corners, has a larger mean
distance than the uniform section. Both listed misses in `tests/test_solve.py` say so with their figures.
Off CI, `make bench-coils` solves ind_160ph on the standard and on the refined mesh and inductor_max on
the standard one, each on one core in a process of its own, and writes `doc/inductors/benchmark.md`. In
its run on 2057311 the refined ind_160ph (7040 filaments against 880) moved L at 60 GHz by -0.10% and R
by -0.29%, inside the bounds of 1% and 3%, and took 100 s and 2.4 GB. inductor_max, 9128 filaments on the
standard mesh, took 188 s and 4.0 GB of peak memory.

`make study-coils` solves 79 coils and 10 straight leads and writes `models/coil_solve.csv`: L and R from
DC to 200 GHz at 20 frequencies. The coils are the 13 distinct geometries of the signed-off cells, a fit
grid of 50 over the records' range (one to three turns, w from 2 to 12 um, s of 2, 5 and 6 um, d from
the least to 200 um), the 12 geometries that the fit does not use (named in `tests/test_fit.py`), stage
1's three coils and the kit PCell's default. The table in the repository was written on 2057311 in 3
minutes 40 seconds with six workers.

## The model

The model is one list of formulas in `gamlay.inductor.model`, which Python evaluates and
`gamlay.inductor.library` writes into `models/inductor.lib` as `.subckt inductor LA LB SUB` with w, s, d,
nr_r and shunt. The numbers it takes from the kit come from the interconnect stack file and the DRC rule
file, and its fitted coefficients from `models/coil_fit.toml`, which `make update-fit`
(`gamlay.inductor.fit`) writes from the table.

| part | how |
|---|---|
| L at 60 GHz | mu0 times the sum over the turns of r (a1 ln(8r / (w + t)) + a2), over each pair of 2 sqrt(r r') (a1 ln(8 sqrt(r r') / gap) + a3), and a4 n w |
| series R at DC | 0.011 ohm per square over the TopMetal2 track, each turn's mitred sides at their log-mean length, 0.018 ohm per square over the underpasses, 1.1 ohm per TopVia2 cut |
| skin effect | a ladder of sections in series, each a resistor in parallel with an inductor |
| shunt, at each end | half the oxide capacitance, in series with twice the substrate's spreading resistance in parallel with half the silicon's capacitance |
| leads | Rosa's bar inductance at DC, the strip's sheet resistance and a ladder of their own, the oxide capacitance |

Each turn's radius r is taken kappa w inside the middle of its track, r = davg/2 - kappa w for one turn,
and gap is the distance between two turns' radii. So the log term is that of davg / (w + t), moved to
where the current runs at 60 GHz. The fit searches kappa from 0 to 0.5 and finds it at 0.5, the inner
edge of the track (its unbounded optimum, 0.502, moves no worst figure by more than 0.01%). The
coefficients are a1 = 1.0032, a2 = -0.5019, a3 = -1.9254 and a4 = 0.4226, fitted by least squares on the
relative error over the signed-off cells and the fit grid. The least cells, inductor_min and stub_min (w
2 um, d 10.49 um), have flats of about 5 um, as long as w + t, where the bar formula is 6% off. The solve
takes their pieces' self terms from the filament sum, and both the closed form at 60 GHz and the model
from 1 to 200 GHz hold them inside the 3% that holds for every cell (the worst figures are in the tables
below). Modified
Wheeler (2.25 mu0 n^2 davg / (1 + 3.55 fill)) stays as a cross-check and reads 12 to 87% above the solve
on the signed-off cells, most on small coils of wide track.

The skin effect has sections at eight fixed corners, half a decade apart from 0.32 GHz, and at eight more
that fall as 1/w, from 0.1 GHz at w = 12 um. Each section's resistor is a share of the track's DC
resistance, and that share is a sum of five features of the geometry with non-negative coefficients: how
near w is to 2 um or to 12 um, the curvature w / davg, the turns' proximity (n - 1) w / (w + s), and that
proximity times w / (w + s). Its inductor sets the section's corner. Ten of the sixteen sections carry a
share, and the leads' ladder, with the two width features alone, eight. Every resistor is an ordinary
one, so ngspice gives it its 4kTR noise, and a section whose features are all zero for a coil still gets
a share of 1e-6 so that no resistor is zero. The main inductor is the closed form less the ladder's
inductance at 60 GHz, so the series L at 60 GHz is the closed form's.

The substrate is a dielectric at 60 GHz. The kit gives no substrate resistivity, so the model takes IHP's
public EM stackup of SG13G2: a 2 S/m substrate under a 3.75 um EPI layer of 5 S/m. The track's field
reaches the silicon over its own width and twice the oxide's 11.23 um, on a circle whose perimeter is the
winding's centre line. The spreading resistance to the guard ring, on a circle of the ring's perimeter
with the records' 0.5 um width, is that of two coaxial rings on a half-space, from their potential
coefficients. The conductivity of that path weighs the EPI over a depth of one radius, and the silicon's
capacitance is eps_Si over the same geometry, so the product of the two is eps_Si over that conductivity.
On ind_160ph the oxide capacitance is 28.0 fF, the silicon's 14.6 fF and the spreading resistance 3.2
kohm, so omega R C is 18 at 60 GHz and the network shows 9.6 fF, close to the two capacitances in series.

The model follows the solve over the whole table from 1 to 200 GHz (`gamlay.inductor.report` on 2057311):

| rows | geometries | worst L | where | worst R | where |
|---|---|---|---|---|---|
| cell | 13 | -2.08 % | inductor_min at 200 GHz | +5.61 % | inductor_max at 200 GHz |
| held | 12 | +1.88 % | w4_s2_d70_n3 at 1 GHz | +4.96 % | w11_s5_d190_n3 at 200 GHz |
| fit | 50 | +2.02 % | w3_s2_d31.3_n3 at 200 GHz | +8.64 % | w12_s2_d38.77_n1 at 7 GHz |
| stage | 3 | +1.05 % | stage1_le at 1 GHz | +2.57 % | stage1_le at 5 GHz |
| kit | 1 | -0.32 % | kit_default at 50 GHz | +1.35 % | kit_default at 20 GHz |
| lead | 10 | -2.00 % | lead_l20_w8 at 200 GHz | +7.25 % | lead_l20_w8 at 200 GHz |

## Figures of the signed-off cells

Printed by `python3 -m gamlay.inductor.report` on 2057311. L and R are the series branch at 60 GHz, Q is
the model's series branch, C at 60 GHz is what the shunt network of both ends shows, and the
self-resonance is where the reactance at LA, with LB grounded, falls through zero.

| cell | w | s | d | turns | Wheeler (pH) | solve (pH) | model (pH) | model/solve | R solve (ohm) | R model (ohm) | Q | C oxide (fF) | C at 60 GHz (fF) | self-resonance (GHz) | keep-out (um) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ind_40ph | 4 | 2 | 26.91 | 1 | 59.9 | 39.8 | 40.0 | 1.005 | 0.916 | 0.928 | 16.3 | 9.11 | 3.89 | 582 | 10.47 |
| ind_160ph | 6 | 2 | 80.77 | 1 | 197.0 | 159.5 | 160.0 | 1.003 | 1.916 | 1.935 | 31.2 | 28.02 | 9.59 | 183 | 27.84 |
| ind_250ph | 2.5 | 2 | 37.89 | 2 | 326.8 | 246.6 | 250.0 | 1.014 | 6.775 | 6.702 | 14.1 | 25.47 | 6.72 | 175 | 15.57 |
| stub_130ph | 6 | 2 | 68.88 | 1 | 164.8 | 129.6 | 130.0 | 1.003 | 1.664 | 1.685 | 29.1 | 24.15 | 8.48 | 216 | 24.27 |
| inductor_min | 2 | 2 | 10.49 | 1 | 22.5 | 12.0 | 11.8 | 0.982 | 0.552 | 0.568 | 7.8 | 3.28 | 1.68 | 1678 | 10.00 |
| inductor_mid | 5 | 3 | 54.00 | 2 | 448.7 | 351.1 | 352.1 | 1.003 | 5.243 | 5.061 | 26.2 | 42.26 | 9.83 | 122 | 24.00 |
| inductor_max | 12 | 6 | 200.00 | 3 | 3740.6 | 3289.0 | 3251.8 | 0.989 | 15.270 | 16.043 | 76.4 | 299.78 | 34.71 | 21 | 88.80 |
| inductor_turns2_min | 2 | 2 | 26.88 | 2 | 225.7 | 163.3 | 165.9 | 1.016 | 6.101 | 5.872 | 10.6 | 18.25 | 5.21 | 246 | 11.67 |
| inductor_turns3_min | 12 | 6 | 136.00 | 3 | 2431.0 | 2101.6 | 2063.6 | 0.982 | 12.132 | 12.206 | 63.7 | 223.16 | 27.67 | 30 | 69.60 |
| inductor_turns2_odd | 9.88 | 3.055 | 191.42 | 2 | 1758.2 | 1528.6 | 1523.5 | 0.997 | 9.062 | 9.375 | 61.3 | 160.67 | 26.73 | 35 | 71.11 |
| inductor_turns3_odd | 2.82 | 4.855 | 196.57 | 3 | 4202.2 | 3849.3 | 3845.0 | 0.999 | 31.269 | 32.066 | 45.2 | 184.92 | 26.88 | 22 | 69.88 |
| stub_min | 2 | 2 | 10.49 | 1 | 22.5 | 12.0 | 11.8 | 0.982 | 0.552 | 0.568 | 7.8 | 3.28 | 1.68 | 1678 | 10.00 |
| stub_max | 12 | 2 | 199.85 | 1 | 498.7 | 445.7 | 444.1 | 0.996 | 2.919 | 2.922 | 57.3 | 84.30 | 22.25 | 72 | 67.16 |
| stub_pin | 6 | 2 | 85.14 | 1 | 208.9 | 170.7 | 171.3 | 1.003 | 2.009 | 2.027 | 31.9 | 29.44 | 9.99 | 173 | 29.14 |

The solve gives every coil less L than Wheeler's expression and about half the loss that a current in one
skin depth under the track would. The shunt network keeps an eighth to a half of the oxide capacitance,
so the self-resonances lie far above the band, except on the largest cells (inductor_max,
inductor_turns3_min, the two odd-spaced cells and stub_max).

## Sign-off

Magic can't extract an inductor, so signoff's lvs runs the kit's deck on every coil cell, and each is
signed off on gamlay's own extracted netlist (`gamlay.extract`, built by `make prims`). That netlist takes
the devices and nets from the same deck and writes each coil as an instance of the model with shunt=0.
At each end it writes the shunt network of the same w, s, d and nr_r as elements of its own: the oxide
capacitor to a node under the end, and the substrate's resistor and capacitor from there to the coil's
substrate terminal. The network is then counted once, and its capacitors are the cell's wiring, which
signoff holds to at least half of what Magic finds. A planted fault (`coil_width_narrowed`, the flat
sides drawn 2% narrow) must fail lvs.

In `signoff run signoff/prims.toml` of the CI run on 2057311 every coil and stub cell passed drc, lvs,
pex and lef on that extraction, the two odd-spaced cells among them, and `coil_width_narrowed` failed
lvs of ind_160ph on w (5.88 against 6 um).

## Checks on the model

| check | result | test |
|---|---|---|
| the committed coefficients against a fit of the committed table | equal within 1e-6 | `tests/test_fit.py` |
| the closed form's L at 60 GHz against the solve, every cell and held-out geometry | within 1.81 %, limit 3 % | same |
| the model's series R and L from 1 to 200 GHz against the solve, every cell, held-out and stage geometry | R within 5.6 %, L within 2.1 %, limits 10 % and 3 % | same |
| each lead of the table, and a 50 um lead of 6 um at 60 GHz | R within 7.3 %, L within 2.0 %; 27.85 against 27.86 pH | same |
| the fit does not use the held-out geometries | their removal changes no coefficient | same |
| a garbled table or coefficient file | refused | same |
| the model's L at 60 GHz of each cell of ordinary use (ind_40ph, ind_160ph, ind_250ph, stub_130ph) against the inductance of its name | within 0.04 pH, limit 0.5 % | `tests/test_inductor_model.py` |
| Wheeler against the current-sheet expression (Mohan et al.) at four geometries | within 10 % | `tests/test_inductor_model.py` |
| the model's L of the kit PCell's default (w 2 um, s 2.1 um, d 15.48 um, one turn) against the PCell's 33.3 pH | 20.7 pH, a listed miss: that figure is a fixed default and includes the PCell's feed lines | same |
| the drawn 130 pH stub's DC L against Neumann's sum over its read-back centre line, limit 5 % | stub_130ph (246.12 um): 140.6 against 147.4 pH, 4.9 %; the stub of 202.83 um that stub_130ph was on the older model: 107.6 against 114.2 pH, 6.1 %, a listed miss | same |
| the network's C at 60 GHz against C_ox C_si / (C_ox + C_si), and omega R C above 4 | within 5 % | same |
| the substrate's R and C by hand, with the elliptic integral from scipy | within 1 % | same |
| ngspice on the netlist that the deck and `gamlay.extract` write, through LA with the network, against the Python model at 1, 60 and 200 GHz | within 0.1 % | same |
| noise voltage of a coil at 60 GHz in ngspice against 4kT Re(Z) at 27 and 85 C | within 1 % | same |
| oxide C against Magic's area and perimeter capacitance of TopMetal2 | within 30 % | same |
| geometry read back from the GDS against the record, every coil cell | within 2 nm | `tests/test_inductor.py` |
| the trace against the drawn metal, and garbled drawings | exact, refused | `tests/test_solve.py` |

Neumann's sum over the centre line takes each side as a bar with the bar formula's self term and the
sides' mutual terms between their centre lines, which meet at the corners. On a coil whose sides are
little longer than w + t that overstates L, and the solve, whose filaments resolve the corners, gives
5 to 6% less. The stub of the older drawing stays in the test as a listed miss with its figures.

## Keep-out

The coupling of two coils is the partial-element mutual inductance of their traces at DC, with two
filaments across and two through each piece, divided by the geometric mean of their model inductances at
60 GHz. Those are below the DC values, so the factor errs high. Keep-out 0.3 of the outer diameter, at
least 10 um. With it every pair of signed-off coil cells abutted side by side or stacked, in both orders,
couples by at most 1.88% (ind_40ph under ind_250ph), under the coupling target of the LNA (`doc/lna.md`,
Targets). A coil cell may therefore sit against another on any side but its top, and the floorplan counts
its outline as its area. These figures are from `python3 -m gamlay.inductor.report` on 2057311, and
`tests/test_inductor.py` holds every pair under the target.

| cell | greatest coupling | with | placed |
|---|---|---|---|
| ind_40ph | 1.88 % | ind_250ph | above |
| ind_160ph | 1.41 % | stub_pin | above |
| ind_250ph | 1.48 % | inductor_mid | above |
| stub_130ph | 1.50 % | stub_pin | above |
| inductor_min | 1.39 % | inductor_turns2_min | above |
| inductor_mid | 1.38 % | inductor_mid | above |
| inductor_max | 1.57 % | inductor_max | above |
| inductor_turns2_min | 1.57 % | ind_250ph | above |
| inductor_turns3_min | 1.69 % | inductor_turns3_odd | above |
| inductor_turns2_odd | 1.72 % | inductor_turns3_odd | above |
| inductor_turns3_odd | 1.66 % | inductor_turns3_odd | above |
| stub_min | 1.39 % | inductor_turns2_min | above |
| stub_max | 1.77 % | inductor_turns3_odd | above |
| stub_pin | 1.38 % | inductor_turns3_odd | above |

A closed ring would cost, at 60 GHz:

| cell | L if the ring were closed | R if the ring were closed |
|---|---|---|
| ind_40ph | -1.5 % | +14.6 % |
| ind_160ph | -2.5 % | +40.2 % |
| ind_250ph | -2.1 % | +16.8 % |
| stub_130ph | -2.4 % | +36.9 % |
| inductor_min | -0.2 % | +1.3 % |
| inductor_mid | -3.2 % | +23.5 % |
| inductor_max | -3.9 % | +36.5 % |
| inductor_turns2_min | -1.7 % | +11.0 % |
| inductor_turns3_min | -2.8 % | +78.7 % |
| inductor_turns2_odd | -2.6 % | +95.6 % |
| inductor_turns3_odd | -3.9 % | +28.4 % |
| stub_min | -0.2 % | +1.3 % |
| stub_max | -3.9 % | +28.9 % |
| stub_pin | -3.2 % | +27.9 % |

## Stage 1's coils

Stage 1's coils as `xschem/stage1.sch` draws them since the stage was sized again on the solved model,
each with its two 20 um leads, at 60 GHz (`gamlay.inductor.report` on 2057311). The older model gave the
coils that the stage had before (inner diameters 66.5, 19.5 and 62 um) Lin 165.9 pH and 5.12 ohm, and
with its leads a Q of 11.6, Le 41.4 pH and 1.68 ohm (Q 8.8), and the feed 140.8 pH and 2.54 ohm (Q 19.7).
`doc/stage1.md` gives the stage's figures before and after.

| coil | w, s, d (um) | Wheeler (pH) | solve (pH) | model (pH) | R solve (ohm) | R model (ohm) | leads | L with leads (pH) | R with leads (ohm) | Q with leads |
|---|---|---|---|---|---|---|---|---|---|---|
| Lin | 4, 2, 73 | 183.8 | 150.0 | 150.8 | 2.157 | 2.182 | 2 x 20 by 4 um | 168.0 | 2.503 | 25.3 |
| Le | 4, 2, 27.5 | 61.4 | 41.0 | 41.2 | 0.931 | 0.944 | 2 x 20 by 4 um | 58.5 | 1.265 | 17.4 |
| feed | 8, 2, 90 | 214.8 | 173.8 | 173.7 | 1.807 | 1.828 | 2 x 20 by 8 um | 187.8 | 2.031 | 34.9 |

## What is not modelled

The kit gives no temperature coefficient for TopMetal2, so the model's resistance does not follow
temperature, though its noise does. The substrate's eddy currents are left out, since its skin depth is
about 1.5 mm at 60 GHz, as are the backside of the die, the overlap capacitance of the underpasses (about
0.1 fF a crossing) and the currents of neighbouring cells. A lead's shunt is its oxide capacitance alone,
without the substrate behind it, which overstates it. The substrate network takes the ring as a circle
of its perimeter and the records' default ring width. The abutment tile does not hold the coils yet,
because a tile that holds one is signed off on gamlay's own extraction, which takes inductors only and
does not carry the wiring capacitance of the tile's other cells.

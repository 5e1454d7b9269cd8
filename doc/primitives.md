# Bipolar primitives

The first primitives are the npn13G2 and npn13G2v arrays, the p-tap guard ring around them and the CE-CB
cascode core that every LNA stage is built on. Each is a frozen Python record in `gamlay` that refuses a
bad field with the field's name and its allowed range, and draws one GDS cell with the KLayout API through
its `draw(layout, name)`. The devices themselves are the kit's PCells from the SG13_dev library, placed as
they are. gamlay draws the straps, the ring, the implant between them, the outline and the port labels.

The layer numbers come from the kit's KLayout layer table and the rule values from the rule file that the
kit's DRC deck reads, so a kit update reaches the drawings without an edit here.

| module | holds |
|---|---|
| `gamlay/npn.py` | `NpnArray` and the variants it draws |
| `gamlay/cascode.py` | `CascodeCore` |
| `gamlay/guard_ring.py` | `GuardRing`, the ring around rows of devices and the outline |
| `gamlay/row.py` | a row of one PCell strapped in parallel on the PCell's own pins |
| `gamlay/abutment.py` | `AbutmentTile`, the tile of abutted pairs |
| `gamlay/cells.py` | the one list of cells that `make prims` builds and sign-off judges |

## Records and their ranges

A record's range is a promise that every size it accepts passes sign-off. Each field is therefore drawn at
its least and greatest value as a cell of its own (the edge cells below), and the cells of ordinary use
sit between. A value past a limit is refused with the reason.

| record | field | allowed | why the limit |
|---|---|---|---|
| NpnArray | variant | npn13G2, npn13G2v | npn13G2l is not drawn yet |
| NpnArray | nx | 1 to 10 (npn13G2), 1 to 8 (npn13G2v) | the kit's PCell |
| NpnArray | emitter_length | 0.9 um only (npn13G2), 1.0 to 5.0 um in 0.01 um steps (npn13G2v) | the npn13G2 model fixes its emitter at 0.07 by 0.9 um |
| NpnArray | count | 1 to 16 | devices in the row |
| NpnArray | pitch | the PCell's width to 30 um, on the 5 nm grid | 30 um is the widest pitch signed off as an edge cell |
| NpnArray, CascodeCore | ring_width | 0.33 to 2.0 um, on the 5 nm grid | see the guard ring |
| CascodeCore | nx | 1 to 10 | npn13G2 only |
| CascodeCore | count | 1 to 16 | devices in each row |
| GuardRing | box | corners within 2000 um of the origin, sides 1 to 600 um, on the 5 nm grid | 600 um is the largest ring signed off as an edge cell |
| GuardRing | width | 0.33 to 2.0 um, on the 5 nm grid | a narrower ring holds no contact that keeps its margins, and 2.0 um is the widest signed off |
| GuardRing | kind | ptap | n-tap rings are not drawn yet |
| every record | kit | ihp-sg13g2 | the one kit gamlay draws for |

The PCell's width is 6.70 + 1.85 (nx - 1) um for npn13G2 and 7.74 + 2.34 (nx - 1) um for npn13G2v. The
record uses these to check the pitch, and the drawing stops with an error if a placed PCell's outline
differs from them.

## npn array

`NpnArray` places `count` PCells of one variant side by side at `pitch` and puts them in parallel. The
collector and base bars of the PCell are strapped across the row on Metal1 and the emitter plates on
Metal2. gamlay finds these bars in each PCell from the kit's own pin shapes, under its C, B and E texts,
so a change in the PCell's drawing moves the straps with it.

The kit's npn13G2V PCell breaks V1.c1 at 34 of the 401 emitter lengths that the record accepts (1.34 to
1.36 um, 3.00 um and others, every 0.41 um, the via pitch). There the last Via1 of each emitter strip
sits 0.04 um from the strip's end, and 0.035 um from its sides, where the rule asks for 0.05 um on two
opposite sides. We lengthen such a strip on Metal1 to 0.05 um past the via, in the array's own cell, and
leave the PCell as it is. The strip is the emitter's, so the net does not change.

| port | layer | net |
|---|---|---|
| C | Metal1 | collectors |
| B | Metal1 | bases |
| E | Metal2 | emitters |
| SUB | Metal1 | guard ring, the devices' substrate terminal |

## Guard ring

`GuardRing` draws a contacted p-tap ring around a box: Activ in pSD, contact rows on every side and Metal1
over the whole ring, with the port `SUB` labelled on its left side. The ring's Activ sits 0.1 um outside
the devices' outline, because each PCell carries its own uncontacted substrate ring 0.2 um inside that
outline and the two must keep the Activ space. pSD is drawn over the whole gap between the ring and the
devices, so that no pSD notch narrower than the pSD space is left, and it is cut away from the inside of
every PCell.

The ring's outer Activ edge is the cell's abutment outline, drawn on prBoundary, and pSD hangs 0.03 um
(pSD.c1) over it. The contacts are placed with abutment in mind, in three ways:

- Every contact keeps 0.10 um, half of the large-array contact space Cnt.b1, from the outline. Two rings
  placed outline to outline then keep Cnt.b1 across the seam.
- Contacts are spaced by Cnt.b (0.18 um) along a side and by Cnt.b1 (0.20 um) across it. A wide side is
  then never an array of more than four rows and columns with both spaces short, which Cnt.b1 forbids.
- The columns stop 0.20 um short of the contact rows at each corner, for the same reason.

The least ring that holds a contact is therefore 0.16 um of contact plus 0.07 um (Cnt.c) on the inner side
and 0.10 um on the outer side, 0.33 um. A ring of 0.30 um, which the record accepted before, held no
contact at all and left its devices' substrate untied.

A ring on its own is a cell too (`guard_ring`), with SUB as its only port.

## Cascode core

`CascodeCore` stacks a common-base row of npn13G2 directly above a common-emitter row of the same size,
so that their PCell outlines abut, and puts one guard ring around both. The CE collector bar is joined to
the CB emitter plate by a Metal2 plate over the CB base bar, with a row of Via1 on the collector bar.
The collector bar of a one-emitter device is only 0.24 um tall, so the vias keep the least Metal1
enclosure (V1.c, 0.01 um) across the bar and the two-sided one (V1.c1, 0.05 um) along it. Because the
plate covers the CB base bar, the bar gets a 1.2 um Metal1 tab beyond the plate's left end, where a via
from above can land. The ports are C (CB collector, Metal1), BCB (CB base tab, Metal1), BCE (CE base,
Metal1), E (CE emitter, Metal2) and SUB.

## Abutment

Two primitives are abutted by placing their outlines edge to edge, in either order, side by side or one
above the other. Their rings then share one piece of Activ and Metal1, and with it one substrate net. The
outline of a drawn cell is read back with `gamlay.guard_ring.outline`.

`prims_abut` is a tile of every ordered pair of the primitive cells (`PRIMITIVES` in `gamlay/cells.py`), a
cell beside itself included. Each pair is drawn twice: the second cell right of the first with their
bottoms aligned, and the second above the first with their left sides aligned. The pairs stand 4 um apart,
a row for each first cell. The tile's schematic instances the cells' own symbols, with SUB joined and every
other port on a net of its own. A later primitive joins the tile by being listed in `PRIMITIVES`. The
edge cells stay out of it.

A unit test checks on the drawn tile that the rings of every pair form one piece of Activ and of Metal1.

## Cells

| cell | record | what it judges |
|---|---|---|
| npn_array | `NpnArray(nx=8, count=2)` | a plain row |
| npn_array_v | `NpnArray(variant="npn13G2v", nx=2, emitter_length=2.0, count=2)` | the npn13G2v variant |
| cascode_core | `CascodeCore(nx=8)` | the core of the LNA stages |
| guard_ring | `GuardRing()` | a ring alone, 10 um square, 0.5 um wide |
| npn_array_min | `NpnArray(nx=1, count=1, ring_width=0.33)` | every field at its least |
| npn_array_max | `NpnArray(nx=10, count=16, pitch=30.0, ring_width=2.0)` | every field at its greatest |
| npn_array_mid | `NpnArray(nx=5, count=4, pitch=15.0, ring_width=1.0)` | every field between its limits |
| npn_array_ring_max | `NpnArray(nx=5, ring_width=2.0)` | the widest ring on a mid-size device |
| npn_array_v_min | `NpnArray(variant="npn13G2v", nx=1, emitter_length=1.0, ring_width=0.33)` | every field at its least |
| npn_array_v_mid | `NpnArray(variant="npn13G2v", nx=4, emitter_length=3.0, count=4, pitch=15.0, ring_width=1.0)` | every field between its limits, at a length where the via endcap is mended |
| npn_array_v_max | `NpnArray(variant="npn13G2v", nx=8, emitter_length=5.0, count=16, pitch=30.0, ring_width=2.0)` | every field at its greatest |
| cascode_core_min | `CascodeCore(nx=1, count=1, ring_width=0.33)` | every field at its least |
| cascode_core_mid | `CascodeCore(nx=4, count=4, ring_width=1.0)` | every field between its limits |
| cascode_core_max | `CascodeCore(nx=10, count=16, ring_width=2.0)` | every field at its greatest |
| guard_ring_min | `GuardRing(box=(0, 0, 1, 1), width=0.33)` | the smallest ring |
| guard_ring_max | `GuardRing(box=(0, 0, 600, 600), width=2.0)` | the largest ring |
| prims_abut | `AbutmentTile` of the first four | every ordered pair abutted |

## Views

`make prims` writes each cell's GDS, an xschem symbol and schematic (`build/xschem/`), the netlist that
xschem makes of that schematic (`build/netlist/`) and the LEF that Magic writes from the GDS
(`build/lef/`). Magic takes the LEF's size from the outline. The netlist uses the kit symbols' simulation
form (`XQ1 C B E SUB npn13G2 Nx=8`). The kit's `lvs_format` is not used, because it writes an npn13G2 of
Nx emitters as `m=Nx` devices of one emitter, and the model's capacitances do not scale linearly with Nx.
LVS accepts both forms, and with the simulation form a `--schematic` run simulates the device that is
drawn.

`tests/cases/drawings.digest` holds a digest of every cell's merged polygons and texts, layer by layer,
and a test compares each drawing with it, so that a change that moves a shape is seen. After a drawing is
changed on purpose, `make update-digests` writes it again.

## The ft bench

The bench `ft` (`xschem/ft_tb.sch`, netlisted to `benches/ft.spice`) measures the short-circuit current
gain of the cascode core, the AC current into the collector over the AC current into the CE base. The
emitter current is forced by a current source, and the emitter is held at AC ground by a large capacitor.
The collector supply and the CB base voltage follow the emitter through unity-gain voltage sources, so
that both stay `vdd` above it, as they are above the grounded emitter in the LNA. The substrate is tied to
the emitter. The emitter current is stepped through 16 fixed values from 2 to 24 mA (the model's limit is
3 mA per emitter), and at each the unity crossing of |h21| is found in an AC sweep from 1 GHz to 1 THz.
The post script `python3 -m gamlay.ft` prints the greatest of them as `ft_peak_ghz`, and the collector
current there as `ft_peak_ic_ma`. A garbled or missing line in the points file stops the figure.

The measurement was compared with a second simulation in `tests/test_ft.py`: the same bare core biased at
10 mA behind bias tees, with h21 converted from a `.sp` analysis (`tests/cases/ft_sparam.spice`). The test
holds the two within 1% at the typical corner, and in its run they gave 238.6 GHz each.

## Sign-off

Every figure here is from `.ci/run` on a clean clone of commit 128a049 under `taskset -c 0,1`, which ran
`signoff run signoff/prims.toml` and ended SIGNOFF OPEN. The ft figures and the areas and wiring
capacitances of npn_array, npn_array_v and cascode_core are the same as those of the runs on commits
32c61c7 and 018fc5d, although each cell now has its outline, not its pSD, at the origin.

| corner | peak fT, schematic | peak fT, extracted | collector current at the peak, extracted |
|---|---|---|---|
| typical | 256.42 GHz | 252.18 GHz | 19.9 mA |
| slow_hot | 184.49 GHz | 181.45 GHz | 14.8 mA |
| fast_cold | 368.48 GHz | 361.61 GHz | 22.0 mA |

The schematic column is from `signoff sim signoff/prims.toml ft --schematic` at each corner on the build
of commit 32c61c7, and the schematic has not changed since. The row `core_ft_peak` asks for at least
150 GHz, so the extracted core keeps 31 GHz of margin at slow_hot.

| cell | area | wiring capacitance | DRC | LVS | pex | LEF |
|---|---|---|---|---|---|---|
| npn_array | 339.49 um2 | 12.70 fF | pass | pass | pass | pass |
| npn_array_v | 202.63 um2 | 12.69 fF | pass | pass | pass | pass |
| cascode_core | 323.69 um2 | 14.84 fF | pass | pass | pass | pass |
| guard_ring | 122.32 um2 | 0 fF | pass | open | pass | pass |
| npn_array_min | 61.19 um2 | 0.89 fF | pass | pass | pass | pass |
| npn_array_max | 5430.43 um2 | 162.38 fF | pass | pass | pass | pass |
| npn_array_mid | 574.94 um2 | 19.35 fF | pass | pass | pass | pass |
| npn_array_ring_max | 208.75 um2 | 3.60 fF | pass | pass | pass | pass |
| npn_array_v_min | 70.32 um2 | 2.11 fF | pass | pass | pass | pass |
| npn_array_v_mid | 710.75 um2 | 58.99 fF | pass | pass | pass | pass |
| npn_array_v_max | 7395.75 um2 | 656.92 fF | pass | pass | pass | pass |
| cascode_core_min | 115.37 um2 | 2.68 fF | pass | pass | pass | pass |
| cascode_core_mid | 844.76 um2 | 41.46 fF | pass | pass | pass | pass |
| cascode_core_max | 6982.85 um2 | 340.90 fF | pass | pass | pass | pass |
| guard_ring_min | 2.96 um2 | 0 fF | pass | open | pass | pass |
| guard_ring_max | 364888.48 um2 | 0 fF | pass | open | pass | pass |
| prims_abut | 52362.42 um2 | 641.21 fF | pass | pass | pass | pass |

Areas are of the bounding box, with the pSD over the outline. A ring alone has one net, the substrate, so
it has no wiring capacitance, and signoff's LVS refuses it ("the schematic holds no device"). That item is
open as a fault of the tool in `signoff/pending`. A unit test stands in for it: each ring is one piece of
Activ and one of Metal1, every contact lies in both, and the SUB label sits on that Metal1.

Both planted faults of the primitives are caught by LVS in the same run.

| fault | planted as | seen by signoff |
|---|---|---|
| guard_ring_removed | every npn array drawn without its guard ring, its outline kept | npn_array: the port SUB has no label on a drawn shape of the top cell |
| emitter_length_past_tolerance | every npn13G2v PCell drawn at the first 10 nm step past 1% long | npn_array_v: emitter length 2 um in the schematic, 2.03 um in the layout |

The edge cells show the ends of each range, and a scratch run on commit 128a049 looked at the values
between. Six cells of our own were added to a scratch configuration and judged by `signoff run --only
drc`, one for each family: npn13G2 arrays of 1 to 10 emitters with one to three devices, npn13G2v of one
emitter at every length from 1.00 to 5.00 um, npn13G2v of 1 to 8 emitters at every seventh length step,
cascode cores of 1 to 10 emitters with one to three devices in each row, 335 rings alone (every width from
0.33 to 2.0 um) and 112 npn arrays with every third of those widths. The only finding was npn13G2V.cR, the
kit's recommended limit of 800 npn13G2V emitters on a chip, which the sweep's 4,577 emitters exceed. The 34
lengths above were found before that, by the kit's own deck `sg13g2_maximal.drc` run with KLayout on the
bare PCell at every length, and `tests/test_layout.py` keeps four of them.

LVS compares emitter lengths within 1%, and the limit is inclusive. On scratch copies of commit 202bc29,
whose npn13G2v cells are drawn as in 128a049, `signoff run signoff/prims.toml --only lvs` passed every
npn13G2v cell drawn 1% long (1.01, 2.02 and 5.05 um for 1.0, 2.0 and 5.0 um) and failed each of them
drawn at the next 10 nm step (1.02, 2.03 and 5.06 um). The fault is therefore planted at 2.03 um on
2.00 um.

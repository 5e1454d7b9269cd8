# Primitives

The primitives drawn so far are the npn13G2 and npn13G2v arrays, the CE-CB cascode core that every LNA
stage is built on, the rppd and rsil resistor strings of the bias and damping paths, the cap_cmim arrays of
the bypass and DC-block capacitors, and the p-tap guard ring around each of them. Each is a frozen Python record in `gamlay` that refuses a
bad field with the field's name and its allowed range, and draws one GDS cell with the KLayout API through
its `draw(layout, name)`. The devices themselves are the kit's PCells from the SG13_dev library, placed as
they are. gamlay draws the straps, the ring, the implant between them, the outline and the port labels.

The layer numbers come from the kit's KLayout layer table and the rule values from the rule file that the
kit's DRC deck reads, so a kit update reaches the drawings without an edit here.

| module | holds |
|---|---|
| `gamlay/npn.py` | `NpnArray` and the variants it draws |
| `gamlay/cascode.py` | `CascodeCore` |
| `gamlay/resistor.py` | `ResistorString` |
| `gamlay/mim.py` | `MimArray` |
| `gamlay/guard_ring.py` | `GuardRing`, the ring around rows of devices and the outline |
| `gamlay/row.py` | a row of one PCell strapped in parallel on the PCell's own pins |
| `gamlay/abutment.py` | `AbutmentTile`, the tile of abutted pairs |
| `gamlay/cells.py` | the one list of cells that `make prims` builds and sign-off judges |
| `gamlay/inductor/` | `Inductor` and `Stub`, their shape, read-back and model, described in "Inductors and stubs" |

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
| GuardRing | opening | 0 for a closed ring, or from 2.0 um up to the top side less a ring width and a contact's room at each corner, in 0.01 um steps | a cut in the middle of the top side, so that the ring around an inductor is no shorted turn |
| ResistorString | kind | rppd, rsil | the kit's two low-ohmic poly resistors |
| ResistorString | width, length | 0.5 to 10 um (width) and 0.5 to 50 um (length) of each segment, on the 5 nm grid | the kit's least, and the greatest signed off as an edge cell |
| ResistorString | count | 1 to 16 | active segments, dummies not counted |
| ResistorString | connection | series, parallel | |
| ResistorString | dummies | True or False | one dummy segment at each end |
| MimArray | width, length | 1.14 to 30 um of each unit, on the 5 nm grid, with at least 1.3 um2 of area | Mim.a and Mim.f, and the largest unit signed off as an edge cell |
| MimArray | rows, columns | 1 to 8 | |
| ResistorString, MimArray | ring_width | 0.33 to 2.0 um, on the 5 nm grid | see the guard ring |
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

## Resistor string

`ResistorString` places `count` segments of the kit's rppd or rsil PCell side by side, each one device of
the PCell's own width and length with no bends. The segments' outlines abut, which leaves 0.4 um of poly
space between rppd bodies and 0.36 um between rsil bodies. An rppd's pSD and the EXTBlock of its contact
heads would then leave notches of 0.04 um between neighbours, so gamlay fills the PCell's pSD and EXTBlock
across the whole row. gamlay's Metal1
straps join the contact heads. In series the first segment's lower head is PLUS, and the straps join the
upper heads of segments 1 and 2, the lower heads of 2 and 3, and so on, so MINUS is the last segment's upper
head for an odd count and its lower head for an even one. In parallel one strap joins every lower head
(PLUS) and another every upper head (MINUS). A dummy segment at each end has both heads strapped to the ring.

The ring keeps 0.34 um from the segments' outline. The ring's pSD then keeps the 0.31 um that EXTB.c asks
between pSD and an rsil's EXTBlock, and the ring's Activ keeps Sal.d from an rppd's SalBlock.

| port | layer | net |
|---|---|---|
| PLUS | Metal1 | first segment's lower head, or every lower head in parallel |
| MINUS | Metal1 | last segment's free head, or every upper head in parallel |
| SUB | Metal1 | guard ring, the segments' substrate terminal and the dummies |

In the netlist that `signoff extract` writes, each segment's body is also a net of its own with no
device on it, carrying the body's wiring capacitance and tied to ground through 1e15 ohm by signoff. Magic
extracts it that way from the kit's PCell, and LVS matches the string as drawn.

## MIM array

`MimArray` places `rows` by `columns` units of the kit's cmim PCell in parallel, 0.6 um apart (Mim.b), so
that the units' own Metal5 bottom plates overlap. One Metal5 plate covers them and runs on 2 um below the
array as the MINUS port, where a TopVia1 or a Via4 can land. One TopMetal1 plate covers every unit's top
plate contact, the PCell's own TopVia1 cuts over the MIM. The PCell's own TopMetal1 is narrower than TM1.a
(1.64 um) on the smallest units (1.26 um on a 1.14 um unit), so our plate is widened to that rule there.

| port | layer | net |
|---|---|---|
| PLUS | TopMetal1 | top plates |
| MINUS | Metal5 | bottom plates, on the strip below the array |
| SUB | Metal1 | guard ring |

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
| rppd_string | `ResistorString(kind="rppd", width=0.5, length=5.0, count=4, dummies=True)` | a base feed of about 10 kohm |
| rsil_string | `ResistorString(kind="rsil", width=2.0, length=4.0, count=2, connection="parallel")` | a few ohm |
| cmim_array | `MimArray(width=10.0, length=10.0, rows=2, columns=2)` | a CB base bypass of about 0.6 pF |
| rppd_string_min | `ResistorString(kind="rppd", width=0.5, length=0.5, ring_width=0.33)` | every field at its least |
| rppd_string_mid | `ResistorString(kind="rppd", width=2.0, length=12.0, count=5, dummies=True, ring_width=1.0)` | every field between its limits |
| rppd_string_max | `ResistorString(kind="rppd", width=10.0, length=50.0, count=16, connection="parallel", dummies=True, ring_width=2.0)` | every field at its greatest |
| rsil_string_min | `ResistorString(kind="rsil", width=0.5, length=0.5, connection="parallel", ring_width=0.33)` | every field at its least |
| rsil_string_mid | `ResistorString(kind="rsil", width=3.0, length=8.0, count=6, connection="parallel", dummies=True, ring_width=1.0)` | every field between its limits |
| rsil_string_max | `ResistorString(kind="rsil", width=10.0, length=50.0, count=16, dummies=True, ring_width=2.0)` | every field at its greatest |
| cmim_array_min | `MimArray(width=1.14, length=1.145, ring_width=0.33)` | the least unit (1.305 um2) alone |
| cmim_array_mid | `MimArray(width=5.0, length=12.0, rows=3, columns=5, ring_width=1.0)` | every field between its limits |
| cmim_array_max | `MimArray(width=30.0, length=30.0, rows=8, columns=8, ring_width=2.0)` | every field at its greatest |
| prims_abut | `AbutmentTile` of the first seven | every ordered pair abutted |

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

## Values from the geometry

`gamlay.readback.resistor` and `gamlay.readback.mim` read a drawn resistor string or MIM array back out of
its GDS and give its value, so a later block can budget with what was drawn rather than what was asked
for. `gamlay.values` prints those values beside ngspice runs of the schematic netlists. It flattens the cell, takes
every PolyRes body as a segment (rsil under RES, rppd under SalBlock and pSD) and every MIM shape as a
unit, and traces the nets of their terminals through the drawn layers with KLayout's net extraction. Each
segment is the kit's sheet resistance over its drawn squares plus the end resistance of its two heads,

    R = rspec * l / (w + lwd) + 2 * rzspec / w

and the string's resistance is solved by nodal analysis between the nets labelled PLUS and MINUS, so the
straps decide series or parallel as drawn. A segment with both heads on SUB is a dummy. A MIM unit is
caspec * area + cpspec * perimeter, and every unit must have its top on PLUS and its bottom on MINUS. An
open string, PLUS shorted to MINUS, a missing label or an unreadable file stops the readback with an
error. The kit figures are those of the process specification as the kit's PCell technology file carries
them.

| device | rspec | rzspec | lwd | caspec | cpspec |
|---|---|---|---|---|---|
| rppd | 260 ohm/sq | 35 ohm um | 6 nm | | |
| rsil | 7 ohm/sq | 4.5 ohm um | 10 nm | | |
| cap_cmim | | | | 1.5 fF/um2 | 0.04 fF/um |

For example, one rppd segment of 0.5 by 5 um is 260 * 5 / 0.506 + 2 * 35 / 0.5 = 2709 ohm, and
`rppd_string` is four of them in series.

The table sets the value from the geometry at 27 C beside ngspice's value of the cell's schematic netlist
(`build/netlist/`) on the kit's models, an operating point at 1 uA for a string and the reactance at
100 MHz for an array. The corners load the kit's resistor and capacitor libraries (res_typ and cap_typ,
the wcs ones at slow_hot and 85 C, the bcs ones at fast_cold and -40 C). Every figure is from
`python3 -m gamlay.values` on commit 9f6be5a, with the stock ngspice that CI runs.

| cell | segments or units | from geometry | typical | slow_hot | fast_cold | geometry against typical |
|---|---|---|---|---|---|---|
| rppd_string | 4 and 2 dummies | 10837 ohm | 10716 ohm | 11826 ohm | 9649 ohm | +1.12% |
| rsil_string | 2 | 9.215 ohm | 9.181 ohm | 11.99 ohm | 6.516 ohm | +0.38% |
| cmim_array | 4 | 606.4 fF | 606.4 fF | 666.5 fF | 546.3 fF | 0.00% |
| rppd_string_min | 1 | 396.9 ohm | 393.9 ohm | 414.7 ohm | 375.2 ohm | +0.76% |
| rppd_string_mid | 5 and 2 dummies | 7952 ohm | 7928 ohm | 8790 ohm | 7097 ohm | +0.29% |
| rppd_string_max | 16 and 2 dummies | 81.64 ohm | 81.59 ohm | 90.68 ohm | 72.80 ohm | +0.06% |
| rsil_string_min | 1 | 24.86 ohm | 24.73 ohm | 30.32 ohm | 18.88 ohm | +0.53% |
| rsil_string_mid | 6 and 2 dummies | 3.601 ohm | 3.591 ohm | 4.751 ohm | 2.506 ohm | +0.29% |
| rsil_string_max | 16 and 2 dummies | 573.8 ohm | 573.3 ohm | 769.3 ohm | 392.9 ohm | +0.10% |
| cmim_array_min | 1 | 2.141 fF | 2.141 fF | 2.337 fF | 1.945 fF | 0.00% |
| cmim_array_mid | 15 | 1370 fF | 1370 fF | 1506 fF | 1235 fF | 0.00% |
| cmim_array_max | 64 | 86707 fF | 86707 fF | 95368 fF | 78049 fF | 0.00% |

`tests/test_values.py` holds rppd_string, rsil_string and cmim_array within 5% of ngspice at typical,
and rppd_string within 5% at 85 and -40 C. The rppd strings read up to 1.1% high, most on the narrowest
bodies, because the kit's rppd model widens the body twice (its `weff` is w + 6 nm, and its model card
adds `xw` of another 6 nm). The kit also gives two temperature coefficients for an rsil head (1300 ppm/K
in the technology file, 3100 ppm/K in the model), so the geometry value of an rsil string away from 27 C
follows the technology file and is not held to ngspice by a test.

### The bypass at 60 GHz

The kit's cap_cmim model is a fixed 55 mohm in series with the capacitor and carries no inductance, so it
has no self-resonance of its own. At 60 GHz it gives cmim_array a series resistance of 13.75 mohm (four
units in parallel) and Z = 0.014 - j4.37 ohm. The kit's cap_rfcmim model of the same four 10 by 10 um
units, with its plate and feed inductance and its substrate network (wfeed at its default of 2 um),
resonates at 111.9 GHz and gives Z = 0.19 - j3.11 ohm at 60 GHz. The array is therefore still capacitive
at 60 GHz, with about 3 to 4.4 ohm of reactance. Neither model holds the inductance of our own TopMetal1
plate or Metal5 port strip, and the 3 to 4.4 ohm is of the order of 1/gm of a CB device at 10 mA
(2.6 ohm), so whether 0.6 pF is enough at the CB base of stage 1 is decided with that stage's stability
runs. These figures are from the same run of `python3 -m gamlay.values`.

## The ft bench

The bench `ft` (`xschem/ft_tb.sch`, netlisted to `benches/ft.spice`) measures the short-circuit current
gain of the cascode core, the AC current into the collector over the AC current into the CE base. The
emitter current is forced by a current source, and the emitter is held at AC ground by a large capacitor.
The collector supply and the CB base voltage follow the emitter through unity-gain voltage sources, so
that both stay `vdd` above it, as they are above the grounded emitter in the LNA. The substrate is tied to
the emitter. The emitter current is stepped through 16 fixed values from 2 to 24 mA (the model's limit is
3 mA per emitter), and at each the unity crossing of |h21| is found in an AC sweep from 1 GHz to 1 THz.
The post script `python3 -m gamlay.post.ft` prints the greatest of them as `ft_peak_ghz`, and the collector
current there as `ft_peak_ic_ma`. A garbled or missing line in the points file stops the figure.

The measurement was compared with a second simulation in `tests/test_ft.py`: the same bare core biased at
10 mA behind bias tees, with h21 converted from a `.sp` analysis (`tests/cases/ft_sparam.spice`). The test
holds the two within 1% at the typical corner, and in its run they gave 238.6 GHz each.

## Sign-off

Every figure here is from `.ci/run` on a clean clone of commit 9f6be5a under `taskset -c 0,1`, which ran
`signoff run signoff/prims.toml` and ended SIGNOFF OPEN. The ft figures and the areas and wiring
capacitances of the bipolar cells are the same as those of the earlier runs on commits 32c61c7, 018fc5d
and 128a049.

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
| rppd_string | 56.83 um2 | 4.99 fF | pass | pass | pass | pass |
| rsil_string | 43.93 um2 | 4.03 fF | pass | pass | pass | pass |
| cmim_array | 577.88 um2 | 13.06 fF | pass | pass | pass | pass |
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
| rppd_string_min | 7.18 um2 | 0.44 fF | pass | pass | pass | pass |
| rppd_string_mid | 311.86 um2 | 26.24 fF | pass | pass | pass | pass |
| rppd_string_max | 10740.96 um2 | 920.14 fF | pass | pass | pass | pass |
| rsil_string_min | 6.69 um2 | 0.41 fF | pass | pass | pass | pass |
| rsil_string_mid | 349.52 um2 | 30.07 fF | pass | pass | pass | pass |
| rsil_string_max | 10670.08 um2 | 918.71 fF | pass | pass | pass | pass |
| cmim_array_min | 17.16 um2 | 0.92 fF | pass | pass | pass | pass |
| cmim_array_mid | 1316.49 um2 | 25.68 fF | pass | pass | pass | pass |
| cmim_array_max | 62829.44 um2 | 609.27 fF | pass | pass | pass | pass |
| prims_abut | 212672.08 um2 | 1736.82 fF | pass | pass | pass | pass |

Areas are of the bounding box, with the pSD over the outline. A ring alone has one net, the substrate, so
it has no wiring capacitance, and signoff's LVS refuses it ("the schematic holds no device"). That item is
open as a fault of the tool in `signoff/pending`. A unit test stands in for it: each ring is one piece of
Activ and one of Metal1, every contact lies in both, and the SUB label sits on that Metal1.

The wiring capacitance of a cell is what Magic extracts outside the devices, between the straps and plates
and to the substrate. The MIM's own capacitance is the device's, not wiring.

Every planted fault of the primitives is caught by LVS in the same run.

| fault | planted as | seen by signoff |
|---|---|---|
| guard_ring_removed | every npn array drawn without its guard ring, its outline kept | npn_array: the port SUB has no label on a drawn shape of the top cell |
| emitter_length_past_tolerance | every npn13G2v PCell drawn at the first 10 nm step past 1% long | npn_array_v: emitter length 2 um in the schematic, 2.03 um in the layout |
| resistor_strap_open | the strap between the first two segments of every series string left out | prims_abut: 56 rppd in the layout against 28 in the schematic, with the series ones no longer merged, and nets ending at one rppd head |

The edge cells show the ends of each range, and a scratch run on commit 128a049 looked at the values
between. Six cells of our own were added to a scratch configuration and judged by `signoff run --only
drc`, one for each family: npn13G2 arrays of 1 to 10 emitters with one to three devices, npn13G2v of one
emitter at every length from 1.00 to 5.00 um, npn13G2v of 1 to 8 emitters at every seventh length step,
cascode cores of 1 to 10 emitters with one to three devices in each row, 335 rings alone (every width from
0.33 to 2.0 um) and 112 npn arrays with every third of those widths. The only finding was npn13G2V.cR, the
kit's recommended limit of 800 npn13G2V emitters on a chip, which the sweep's 4,577 emitters exceed. The 34
lengths above were found before that, by the kit's own deck `sg13g2_maximal.drc` run with KLayout on the
bare PCell at every length, and `tests/test_layout.py` keeps four of them.

A second scratch run, on the resistor and MIM drawings of commit 647d0d3 (unchanged in 9f6be5a), judged
nine more sweep cells with `signoff run --only drc`, 800 records in all. For rppd and for rsil they held
strings of two segments with dummies at every pair of 12 widths (0.5 to 10 um, 0.505 and 3.005 um among
them) and 7 lengths (0.5 to 50 um), strings of 1 to 16 segments of 0.5 and 1.0 um width in series and in
parallel with and without dummies, and strings with 8 ring widths from 0.33 to 2.0 um. For cap_cmim they
held 2 by 2 arrays at every pair of 13 unit sides from 1.14 to 30 um with at least 1.3 um2 of area, 1 to 8
rows by 1 to 8 columns of two unit sizes, and arrays with the same 8 ring widths. Every cell passed. The
sweep was judged by DRC only, and LVS and pex judge the edge cells.

LVS compares emitter lengths within 1%, and the limit is inclusive. On scratch copies of commit 202bc29,
whose npn13G2v cells are drawn as in 128a049, `signoff run signoff/prims.toml --only lvs` passed every
npn13G2v cell drawn 1% long (1.01, 2.02 and 5.05 um for 1.0, 2.0 and 5.0 um) and failed each of them
drawn at the next 10 nm step (1.02, 2.03 and 5.06 um). The fault is therefore planted at 2.03 um on
2.00 um.

# Bipolar primitives

The first primitives are the npn13G2 and npn13G2v arrays, the p-tap guard ring around them and the CE-CB
cascode core that every LNA stage is built on. Each is a frozen Python record in `gamlay` that refuses a
bad field with the field's name and its allowed range, and draws one GDS cell with the KLayout API. The
devices themselves are the kit's PCells from the SG13_dev library, placed as they are. gamlay draws the
straps, the ring, the implant between them and the port labels.

## npn array

`NpnArray` places `count` PCells of one variant side by side at `pitch` and puts them in parallel. The
collector and base bars of the PCell are strapped across the row on Metal1 and the emitter plates on
Metal2. gamlay finds these bars in each PCell from the kit's own pin shapes, under its C, B and E texts,
so a change in the PCell's drawing moves the straps with it.

| field | allowed | note |
|---|---|---|
| variant | npn13G2, npn13G2v | npn13G2l is not drawn yet |
| nx | 1 to 10 (npn13G2), 1 to 8 (npn13G2v) | emitters per device |
| emitter_length | 0.9 um only (npn13G2), 1.0 to 5.0 um in 0.01 um steps (npn13G2v) | the npn13G2 model fixes its emitter at 0.07 by 0.9 um |
| count | 1 to 16 | devices in the row |
| pitch | the PCell's width to 200 um, on the 5 nm grid | default: the PCell's width, so the devices' own substrate rings abut |
| ring_width | 0.30 to 10 um | Activ width of the guard ring |

The PCell's width is 6.70 + 1.85 (nx - 1) um for npn13G2 and 7.74 + 2.34 (nx - 1) um for npn13G2v. The
record uses these to check the pitch, and the drawing stops with an error if a placed PCell's outline
differs from them.

| port | layer | net |
|---|---|---|
| C | Metal1 | collectors |
| B | Metal1 | bases |
| E | Metal2 | emitters |
| SUB | Metal1 | guard ring, the devices' substrate terminal |

## Guard ring

`GuardRing` draws a contacted p-tap ring around a box: Activ in pSD (enclosed by 0.03 um), contact rows
on every side and Metal1 over the whole ring, with the port `SUB` labelled on its left side. The column
contacts stop a contact space short of the rows at each corner. The ring's Activ sits 0.1 um outside the
devices' outline, because each PCell carries its own uncontacted substrate ring 0.2 um inside that outline
and the two must keep the Activ space. pSD is drawn over the whole gap between the ring and the devices,
so that no pSD notch narrower than the pSD space is left, and it is cut away from the inside of every
PCell. Only p-tap rings are drawn so far.

## Cascode core

`CascodeCore` stacks a common-base row of npn13G2 directly above a common-emitter row of the same size,
so that their PCell outlines abut, and puts one guard ring around both. The CE collector bar is joined to
the CB emitter plate by a Metal2 plate over the CB base bar, with a row of Via1 on the collector bar.
Because that plate covers the CB base bar, the bar gets a 1.2 um Metal1 tab beyond the plate's left end,
where a via from above can land. The ports are C (CB collector, Metal1), BCB (CB base tab, Metal1), BCE
(CE base, Metal1), E (CE emitter, Metal2) and SUB.

## Views

`make prims` writes each cell's GDS, an xschem symbol and schematic of the kit's device symbols
(`build/xschem/`), the netlist that xschem makes of that schematic (`build/netlist/`) and the LEF that
Magic writes from the GDS (`build/lef/`). The netlist uses the kit symbols' simulation form
(`XQ1 C B E SUB npn13G2 Nx=8`). The kit's `lvs_format` is not used, because it writes an npn13G2 of Nx
emitters as `m=Nx` devices of one emitter, and the model's capacitances do not scale linearly with Nx.
LVS accepts both forms, and with the simulation form a `--schematic` run simulates the device that is
drawn.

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

The extracted figures, areas, wiring capacitances and fault findings are from `signoff run
signoff/prims.toml` in `.ci/run` on clean clones of commits 32c61c7 and 018fc5d, on two cores, which gave
the same values. The schematic column is from `signoff sim signoff/prims.toml ft --schematic` at each
corner on the build of commit 32c61c7. The drawings have not changed since.

| corner | peak fT, schematic | peak fT, extracted | collector current at the peak, extracted |
|---|---|---|---|
| typical | 256.42 GHz | 252.18 GHz | 19.9 mA |
| slow_hot | 184.49 GHz | 181.45 GHz | 14.8 mA |
| fast_cold | 368.48 GHz | 361.61 GHz | 22.0 mA |

The row `core_ft_peak` asks for at least 150 GHz, so the extracted core keeps 31 GHz of margin at
slow_hot. Extraction takes under 2% of the peak at every corner.

| cell | area | wiring capacitance | DRC, LVS, pex, LEF |
|---|---|---|---|
| npn_array | 339.49 um2 | 12.70 fF | pass |
| npn_array_v | 202.63 um2 | 12.69 fF | pass |
| cascode_core | 323.69 um2 | 14.84 fF | pass |

Both planted faults of the primitives are caught by LVS in the same run.

| fault | planted as | seen by signoff |
|---|---|---|
| guard_ring_removed | the npn array drawn without its guard ring | npn_array: the port SUB has no label on a drawn shape of the top cell |
| emitter_length_past_tolerance | every npn13G2v PCell drawn 2% long | npn_array_v: emitter length 2 um in the schematic, 2.04 um in the layout |

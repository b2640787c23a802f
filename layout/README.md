# Drawn cells

`kahu_core.py` draws the leaf cells that need matching or exact plate sizes and writes them to `build/gds/CELL.gds` (`make layout`, which `make build` runs). Every cell is flat, on a 5 nm grid, with its ports as text on metal in the top cell. The script refuses to write a cell with a point off the grid. Each cell is signed off on its own with `signoff run signoff/CELL.toml`.

| Cell | Ports | Label layers |
|---|---|---|
| kahu_feedback | IN OUT VREF IREP VSS | IN and OUT on met2, the rest on met1 |
| kahu_cf | IN OUT B0 B1 B2 | IN on met4, the bottom plates on met3 |
| kahu_stage1 | VDD VSS INP INN OUT VBP VBPC VBN VBNC | all on met3 |

## kahu_feedback

Mf and every replica leg are one diffusion strip with four series gates of W = 1 µm and L = 4 µm, and no contacts between the gates. The thirteen strips are stacked at a 1.85 µm pitch: a dummy, five replica legs, Mf, five replica legs, a dummy. The active gates form one poly ladder, closed by a rung in each gap next to a dummy, and both rungs are contacted under the IREP bar. The dummies have a licon in every gap between their gates, and gate, source and drain all go to VSS through li, so LVS drops them as shorted devices. A p-tap ring on VSS surrounds the array, which keeps every diffusion well within 15 µm of a tap.

LVS compares the series units one by one. The extracted netlist has 44 devices plus 8 dropped dummy units, and it matches the schematic's stacks of four.

## kahu_cf

Cf is 23 copies of the 2.09 µm injection unit of kahu_inject, each its own cap_mim_m3_1, on a 5 × 5 grid with two opposite corners left empty. The grid is point-symmetric about the centre unit, so the main plate and each trim bit have their centroid there. In the picture below (top row first) M is a main-plate unit on OUT and 0, 1 and 2 are the units of B0, B1 and B2.

```
M M M M .
M 2 M 2 M
M 1 0 1 M
M 2 M 2 M
. M M M M
```

The trim units sit inside a ring of main units. We drew no dummy units. The kit's law has no term for a unit's neighbours, so dummies would change nothing that a simulation or `cf_error` sees, and the cell has no net of its own to tie them to. A dummy on IN or OUT would only add wiring that `cf_error` counts.

Units on different bottom nets are 1.5 µm apart (capm to capm), and rows are 1.9 µm apart to make room for the via2 tabs below each plate, which Magic wants 1.34 µm from the next capm. Every top plate is reached by one via3 in a top corner, on the side facing its IN line. IN runs on met4 in three gaps of 5 µm, one between columns 1 and 2, one between columns 3 and 4 and one east of column 5, and a bar above the array joins them. Nothing is routed over IN, and IN passes over no bottom-net wiring, only over the edge of each unit's own plate. Each bottom plate drops through its tab onto a met2 line of its own net under its column. The lines run down to four met3 buses under the array (OUT, B2, B1 and B0 from the top), and the bottom nets' labels sit on the buses. Under the plates the met2 lines are shielded from IN by the met3 plates.

Magic counts met4 over a capm as coupling to the met3 plate underneath, which the capm actually shields. In Magic extractions of a lone unit and of a met4 line beside a lone plate, each unit's via3 and stub add about 0.085 fF to its bottom net (about 1 % of the unit at cap low, the floor of `cf_error`), and a met4 line adds about 0.05 fF for every plate side that it passes at 0.9 µm and 0.016 fF at 2.2 µm. That is why the IN gaps are 5 µm wide. We read the wiring off the extracted netlist of `signoff run signoff/kahu_cf.toml --out build/cf_signoff`, as the `Cw` capacitors between IN and each bottom net beside the 23 extracted MIM devices:

| Between | Wiring (fF) |
|---|---|
| IN and OUT | 1.88 |
| IN and B0 | 0.13 |
| IN and B1 | 0.23 |
| IN and B2 | 0.45 |

At cap low the 1.88 fF is 1.44 % of the 16 main units (131.0 fF), and that run's `cf_error` is 1.45 % at fast_cold and fast_hot and 0.97 % at the cap-high corners. The cell is 26.24 × 26.05 µm (684 µm²).

## kahu_stage1

The first stage is three blocks stacked one above the other, each inside its own tap ring. The NMOS block at the bottom holds the folding sinks and the NMOS cascodes in a p-tap ring on VSS. The input pair sits above it in its own n-well, whose n-tap ring is on TAIL, and a closed p+ guard ring on VSS runs round that well; one p+ implant covers the gap between the guard ring and the NMOS block's ring. The top block holds the PMOS cascodes, the mirror tops, the tail cascode and the tail in one n-well on VDD. The wells are more than 1.27 µm apart, because wells closer than that merge (nwell.2a) and would put the pair's body on VDD. The cell is 147.2 × 415.3 µm (61,106 µm²).

Every device is drawn as rows of two-finger units, each a drain between two gates, with the sources shared between neighbouring units. The cascodes have different sources on their two sides, so each of their units is a diffusion island of its own. Every matched row has a dummy at both ends: a dummy gate at each end of a shared-source row, with its gate on the source beside it, and a dummy island at each end of an island row, with every terminal on the body; LVS drops them. The tail and its cascode are one device each and have none. Where all gates of a row share a net, a poly bar joins them at both ends and is contacted above each drain. The finger widths add up to the schematic's W (the sinks to 830.08 µm against 830 µm).

| Device | Fingers | Arrangement |
|---|---|---|
| input pair, pfet_01v8_lvt | 2 × 72 of 20/0.5 | two rows, ABBA × 9 and BAAB × 9, a dummy at each end |
| folding sinks, nfet_01v8 | 2 × 32 of 25.94/12 | eight rows, ABBA and BAAB in turn, a dummy at each end |
| NMOS cascodes, nfet_01v8 | 2 × 4 of 16/2 | islands ABBA, a dummy island at each end |
| PMOS cascodes, pfet_01v8_lvt | 2 × 12 of 10/0.5 | islands ABBA × 3, a dummy island at each end |
| mirror tops, pfet_01v8_lvt | 2 × 8 of 16/4 | two rows, ABBA and BAAB, a dummy at each end |
| tail cascode, pfet_01v8_lvt | 56 of 15/0.5 | one row |
| tail, pfet_01v8 | 56 of 25/2 | two rows |

The sink rows alternate ABBA and BAAB, so the two sinks share their centroid in x within each row and in y over the eight rows. The pair's rows do the same over two rows.

The pair's A and B units have different gate nets, so each unit gets a poly loop around its drain, contacted at both edges of the row. At each edge one gate net runs on a met1 bus in the band next to the diffusion and the other on a met2 bus outside it, and the two swap at the other edge, so INP and INN are drawn alike: each is on met1 at one edge and on met2 at the other. Every bus runs the row's length and ends on a met3 trunk at each side of the cell (`INP<` and `INN<` on the left, `INP>` and `INN>` on the right), so each gate net is fed from both ends. The dummies have gate, both sides and body on TAIL.

Sources and drains have met1 over every contact column and met2 buses across the fingers. The buses and the gate lines end on vertical met3 trunks, with the bias gates on the left and the rest on the right, and every port label sits on its trunk. The right-hand lanes are mirrored about OUT: from the cell outwards INP, INN, FOLDP with TOPP, MIRROR with TAILC, OUT, TAIL, and FOLDN with TOPN, so each folding node and each top node has the same neighbours on its side of OUT. lvtn covers each lvt row and stays clear of the standard-threshold devices' gates.

Tap strips between the rows keep every diffusion within the 15 µm latch-up reach. Magic measures it from the tap contacts, so a row between two strips can be about 28 µm tall at most. The tail, its cascode and the mirror tops use wide fingers, because the kit's models do not treat a narrow finger as a slice of a wide device, and because each finger is one more device in every simulation of the extracted core.

The gate nets' series resistance comes from `make rc-check`, which extracts the cell with wire resistance as well as capacitance and reads each gate net's noise-equivalent resistance with `python3 -m kahu.gate_resistance`: the mean voltage at the 72 gates of a net when a unit current leaves its port shared equally among them. INP reads 12.3 Ω and INN 12.4 Ω (the drawing before this one had 511 Ω on INP, joined on li from one end, and 22 Ω on INN). Sign-off itself extracts capacitance only (`doc/crossings.md`).

Capacitance of the drawn cell, summed from the capacitance-only extraction that sign-off simulates (`build/signoff/kahu/netlists/kahu_stage1.spice` of the CI run named in the README), in fF:

| Net or pair | fF |
|---|---|
| FOLDP, FOLDN, all their capacitance | 620.0, 639.7 |
| INP, INN, all their capacitance | 225.8, 228.3 |
| INP–INN | 44.5 |
| INP–FOLDP, INN–FOLDN (each gate to its own drain) | 58.5, 58.3 |
| INP–FOLDN, INN–FOLDP | 3.8, 6.8 |
| FOLDP–MIRROR, FOLDN–OUT (each NMOS cascode's source to its own drain) | 17.3, 13.2 |
| FOLDP–OUT, FOLDN–MIRROR | 1.7, 11.3 |
| INP–OUT, INN–OUT | 0.81, 0.02 |
| TAIL–VSS (the pair's well, inside the guard ring) | 745.8 |

The two gate nets and the two folding nodes now balance in total within 1 % and 3 %. The folding nodes do not yet couple alike to OUT: FOLDN–OUT (13.2 fF) is set against FOLDP–MIRROR (17.3 fF) by structure, since each NMOS cascode has its own source and drain on them, but FOLDP–OUT (1.7 fF) and FOLDN–MIRROR (11.3 fF) differ. Mirroring the trunk lanes about OUT did not remove that difference, and where it comes from was not traced.

## Adding a cell

The helpers are meant to be reused:

| Helper | Draws |
|---|---|
| `mos_row` | one diffusion strip with vertical gates, licons at the chosen positions, and its implant |
| `tap_ring` | a tap ring with licons and li (p-tap by default, pass `NSDM` for an n-tap inside an n-well) |
| `tap_strip` | a straight tap with licons and li that joins a ring at its ends |
| `via_stack` | cut arrays from one metal to another, with each metal's enclosure |
| `poly_contact` | a poly pad with one licon, its npc and li |
| `mim` | a cap_mim_m3_1 plate with its met3 bottom plate and one via3 to met4 in a top corner |
| `label` | a port's text on a metal layer |

Leaving out npc around a poly licon keeps DRC clean but opens the contact in LVS, so always use `poly_contact` for gates.

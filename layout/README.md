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

The main plate (8.8 µm) sits beside a column of the three trim units (4.32, 3.01 and 2.09 µm), 1.5 µm apart so that plates on different bottom nets clear the met3 rules. Each top plate is reached by a single 2 × 2 via3 patch at the edge facing the met4 spine between the plates. Magic counts met4 over a capm as coupling to the met3 plate underneath, which the capm actually shields, so met4 covering the whole plate would add about 7 fF from IN to OUT in the extracted netlist (4 % of the main plate). With the small patches the extracted IN-to-OUT wiring is about 0.6 fF.

## kahu_stage1

The first stage is three blocks stacked one above the other, each inside its own tap ring. The NMOS block at the bottom holds the folding sinks and the NMOS cascodes in a p-tap ring on VSS. The input pair sits above it in its own n-well, whose n-tap ring is on TAIL. The top block holds the PMOS cascodes, the mirror tops, the tail cascode and the tail in one n-well on VDD. The two wells are 2 µm apart, because wells closer than 1.27 µm merge (nwell.2a) and would put the pair's body on VDD.

Every device is drawn as rows of two-finger units, each a drain between two gates, with the sources shared between neighbouring units. The cascodes have different sources on their two sides, so each of their units is a diffusion island of its own. Where all gates of a row share a net, a poly bar joins them at both ends and is contacted above each drain. The finger widths add up to the schematic's W, exactly except for the tail (999.9 µm against 1000 µm).

| Device | Fingers | Arrangement |
|---|---|---|
| input pair, pfet_01v8_lvt | 2 × 48 of 20/0.5 | one row ABBA × 12, a dummy at each end |
| folding sinks, nfet_01v8 | 2 × 20 of 21.1/8 | four rows ABABA and BABAB in turn |
| NMOS cascodes, nfet_01v8 | 2 × 4 of 16/2 | islands ABBA |
| PMOS cascodes, pfet_01v8_lvt | 2 × 12 of 10/0.5 | islands ABBA × 3 |
| mirror tops, pfet_01v8_lvt | 2 × 16 of 8/4 | two rows ABABABAB and BABABABA |
| tail cascode, pfet_01v8_lvt | 96 of 6.25/0.5 | one row |
| tail, pfet_01v8 | 36 of 27.775/2 | one row |

The pair's A and B units have different gate nets, so each unit gets a poly loop around its drain and one contact at each end. The A gates (INP) are joined on li and leave to the left, and the B gates (INN) are joined on met1 in the same band and leave to the right. The dummies have gate, both sides and body on TAIL, so LVS drops them. INP only runs along the pair and to the short trunk beside it.

Sources and drains have met1 over every contact column and met2 buses across the fingers. The buses and the gate lines end on vertical met3 trunks, with the bias gates on the left and the rest on the right, and every port label sits on its trunk. lvtn covers each lvt row and stays 1.25 µm from the tail's gates.

Tap strips between the rows keep every diffusion within the 15 µm latch-up reach. Magic measures it from the tap contacts, so a row between two strips can be about 28 µm tall at most. The tail uses the widest fingers that fit, because the kit's models do not treat a narrow finger as a slice of a wide device. Splitting the schematic's tail alone into 64 fingers of 15.625 µm raised the input-referred noise at fast_hot by 0.03 nV/√Hz, and into the 36 fingers drawn now by 0.01 nV/√Hz.

## Adding a cell

The helpers are meant to be reused:

| Helper | Draws |
|---|---|
| `mos_row` | one diffusion strip with vertical gates, licons at the chosen positions, and its implant |
| `tap_ring` | a tap ring with licons and li (p-tap by default, pass `NSDM` for an n-tap inside an n-well) |
| `tap_strip` | a straight tap with licons and li that joins a ring at its ends |
| `via_stack` | cut arrays from one metal to another, with each metal's enclosure |
| `poly_contact` | a poly pad with one licon, its npc and li |
| `mim` | a cap_mim_m3_1 plate with its met3 bottom plate and a via3 patch to met4 |
| `label` | a port's text on a metal layer |

Leaving out npc around a poly licon keeps DRC clean but opens the contact in LVS, so always use `poly_contact` for gates.

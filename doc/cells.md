# Cells

Each cell is drawn by its function's script in cells/FUNCTION/ on the row template of doc/template.md. Areas are those that `signoff run signoff/sky130_bl_sc_t16.toml` reports as CELL.area_um2 (commit 2d98e68 for tap_1 and inv_4, 39e0d4d for the prefix cells).

| cell | function | width (sites) | area (um2) | devices |
|---|---|---|---|---|
| sky130_bl_sc_t16__tap_1 | substrate and n-well tap | 1 | 2.5024 | none |
| sky130_bl_sc_t16__inv_4 | Y = !A | 5 | 12.512 | NMOS 4 x 0.84 um, PMOS 4 x 2.2 um, L = 0.15 um |
| sky130_bl_sc_t16__gray_aoi_2 | GN = !(GU \| (PU & GL)) | 13 | 32.531 | NMOS 10 x 0.84 um, PMOS 12 x 2.16 um |
| sky130_bl_sc_t16__black_aoi_2 | GN as gray_aoi_2, PN = !(PU & PL) | 22 | 55.053 | NMOS 18 x 0.84 um, PMOS 12 x 2.16 um and 8 x 1.3 um |

## inv_4

The four fingers share one gate bar in the gate row, contacted over the middle source column, where A lands on track (2, 6). The two drain columns run from the NMOS to the PMOS diffusion and meet in an li1 bar just above the NMOS sources. Y lands on track (1, 3).

The PMOS width was chosen with a schematic sweep of FO4 delay (tests/cases/sizing/inv_4_fo4_sweep.sp, one ngspice run per corner, commit 1d3769d):

| PMOS finger (um) | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) |
|---|---|---|---|---|
| 1.8 | 52.0 | 44.2 | 67.4 | 65.2 |
| 2.0 | 50.9 | 46.0 | 66.3 | 67.8 |
| 2.2 | 50.1 | 47.8 | 65.5 | 70.5 |
| 2.38 | 49.5 | 49.5 | 65.0 | 73.0 |

At 2.2 um the schematic differs by 4.8% at tt and 7.7% at ss, and 2.0 um gives 10.6% and 2.3%, so 2.2 um is the width that keeps both corners under 10%. On the extracted cell, benches/fo4_inv_4.sp gives 57.1 ps rise and 55.0 ps fall at tt (3.9%) and 75.4 ps rise and 81.6 ps fall at ss (8.1%), from `signoff sim signoff/sky130_bl_sc_t16.toml fo4_inv_4 --corner tt` and `--corner ss` at commit 3bef97f.

## tap_1

A substrate tap under VSS and an n-well tap under VDD, each 0.19 x 0.87 um and strapped in li1 to its rail. Row cells hold no taps, so tap_1 is placed at most 14 um apart in a checkerboard, which keeps every device within the 15 um tap distance.

## Prefix cells

The AOI prefix cells are built from two cores in tech/band.tcl, an AOI21 and a NAND2. Every gate runs as one poly line from the NMOS row up to the PMOS row, and the cell's nets are joined by li1 wires in the band between the rows, one wire on each track row:

| track row | y (um) | carries |
|---|---|---|
| j = 4 | 1.53 | output of the NMOS row (GN, PN) |
| j = 5 | 1.87 | PU, contacted on each PU gate |
| j = 6 | 2.21 | GL and PL, contacted between each pair of gates, and GU |
| j = 7 | 2.55 | node x of the AOI21 pull-up, or PN of the NAND2 pull-up |

A PMOS column that must not join the j = 7 wire takes a contact that stops 0.205 um above the diffusion's lower edge, so the wire of another net can pass under it. This keeps the PMOS fingers at 2.16 um in the 2.38 um PMOS area.

The AOI21 core is made of units of six gates, GU PU GL GL PU GU, each one unit drive. The PMOS row runs GN x VDD x VDD x GN, so PU and GL feed node x in parallel and GU takes x to GN. The NMOS row holds one PU-GL stack per PU gate, PU at the output side, and an NMOS finger under the outer GU gates only. The inner GU gates are PMOS only, and the NMOS row is broken under them. Three inputs cannot all cross each other in two li1 rows, so GU is joined by a poly bar above the PMOS row (y = 5.18 to 5.33, under the VDD rail) and contacted once, right of the last gate. GN has PMOS columns inside the row as well as at its ends, so they are joined by a met1 strap on track row j = 11, which is part of the GN pin. The GN column at the left end carries the output down to the j = 4 wire.

The NAND2 core is made of units of four gates, PU PL PL PU, with the PMOS row VDD PN VDD PN VDD and one PU-PL stack per gate pair in the NMOS row. Its output is joined by the j = 4 and j = 7 wires and one li1 strap right of the last gate.

| pin | layer | landing (column, row) |
|---|---|---|
| GU | li1 | (11, 6) at its contact |
| PU | li1 | on the j = 5 wire |
| GL, PL | li1 | on the j = 6 wire |
| GN | li1 and met1 | on the j = 4 wire, and the met1 strap on j = 11 |
| PN | li1 | on the j = 4 wire |

### gray_aoi_2

Two AOI21 units, 13 sites wide. The schematic writes the pull-down as the GU branch (two fingers) beside four PU-GL stacks, each with its own node, as drawn. The pull-up is PU and GL (four fingers each) in parallel into x, in series with GU (four fingers).

### black_aoi_2

The gray cell's two units with a NAND2 of two units to its right, 22 sites wide. The PMOS diffusions of the two cores keep 0.27 um apart, and the j = 5 wire carries PU across both. Every pull-down branch has at least two fingers (GU two, four PU-GL stacks, four PU-PL stacks), so one finger short is a size error in LVS.

### Sizing and FO4 balance

The finger heights are set by the band. The NMOS fingers can be at most 0.84 um and the AOI21's PMOS fingers 2.16 um. The NAND2's PMOS fingers can take up to 2.16 um. Within that we swept the schematic at tt and ss (tests/cases/sizing/gray_aoi_2_fo4_sweep.sp and black_aoi_2_fo4_sweep.sp as committed in 39e0d4d, one ngspice run per corner from an empty folder, as their comments state). The FO4 load is the input of two inv_4, which has the gate area of four x2 inverters. Every sensitising side state counts as an arc of its own.

| NMOS finger (um) | worst arc, tt | tt rise / fall (ps) | skew | worst arc, ss | ss rise / fall (ps) | skew |
|---|---|---|---|---|---|---|
| 0.64 | GU, PU = GL = 0 | 41.4 / 69.0 | 66.8% | GU, PU = GL = 0 | 55.0 / 103.2 | 87.7% |
| 0.70 | GU, PU = GL = 0 | 41.6 / 63.4 | 52.2% | GU, PU = GL = 0 | 55.4 / 94.5 | 70.7% |
| 0.76 | GU, PU = GL = 0 | 41.9 / 58.9 | 40.4% | GU, PU = GL = 0 | 55.8 / 87.6 | 57.0% |
| 0.84 | GU, PU = GL = 0 | 42.3 / 54.0 | 27.7% | GU, PU = GL = 0 | 56.3 / 80.2 | 42.6% |

No width meets the 10% limit, and the cause is in the GU arc. Its rise runs through GU and then PU and GL in parallel, so it depends on the side state. On the schematic at tt it is 42 ps with both PU and GL on and 55 to 63 ps with one of them on, while the fall through the GU fingers stays near 54 ps. The two rise delays are 1.5 times apart, and a fall within 10% of both would need them within 1.21. Scratch runs of the same deck (not kept) with three or four GU NMOS fingers, and with PU and GL PMOS up to three times the GU PMOS, did not bring the worst arc under 10% at both corners either. The best of them (three GU NMOS fingers of 0.74 um) gave 39% at tt and 23% at ss, no better than the drawn sizing overall. We keep 0.84 um NMOS, the most drive, and two GU NMOS fingers.

For the NAND2 of black_aoi_2 the sweep over its PMOS finger at 0.84 um NMOS gave a worst PN skew of 21.7% (tt) and 1.7% (ss) at 1.2 um and 12.6% and 9.0% at 1.3 um. The tt and ss curves cross near 1.31 um at about 11%, so the NAND2 cannot meet 10% at both corners either, and 1.3 um is drawn.

On the extracted cells, `signoff sim signoff/sky130_bl_sc_t16.toml fo4_gray_aoi_2 --corner tt` (and `--corner ss`, and the same for fo4_black_aoi_2) at commit 39e0d4d gave:

| arc | tt rise / fall (ps) | tt skew | ss rise / fall (ps) | ss skew |
|---|---|---|---|---|
| GU to GN, PU = 0, GL = 0 | 52.1 / 66.8 | 28.2% | 70.3 / 100.3 | 42.8% |
| GU to GN, PU = 0, GL = 1 | 66.5 / 67.5 | 1.5% | 88.7 / 101.3 | 14.2% |
| GU to GN, PU = 1, GL = 0 | 76.2 / 67.8 | 12.4% | 101.2 / 101.7 | 0.5% |
| PU to GN, GU = 0, GL = 1 | 86.2 / 74.4 | 15.8% | 116.1 / 121.7 | 4.9% |
| GL to GN, GU = 0, PU = 1 | 93.6 / 78.3 | 19.5% | 125.6 / 128.8 | 2.5% |
| black_aoi_2, PU to PN, PL = 1 | 63.0 / 56.9 | 10.6% | 85.3 / 90.2 | 5.7% |
| black_aoi_2, PL to PN, PU = 1 | 63.1 / 56.4 | 11.9% | 83.1 / 90.9 | 9.5% |

The GN arcs of black_aoi_2 lie within 6 ps of gray_aoi_2's. The extracted delays are 20 to 25% above the schematic's, and the extraction adds wiring capacitance only (parasitics "c"). Both FO4 rows stay on the pending list with these figures.

### Against sky130_fd_sc_hd

The kit's a21oi_4 is 16.27 um2 for 19.8 um of gate width (12 NMOS of 0.65 um and 12 PMOS of 1.0 um), 0.82 um2 per um. gray_aoi_2 is 32.53 um2 for 34.3 um, 0.95 um2 per um, and black_aoi_2 55.05 um2 for 51.4 um, 1.07 um2 per um, against 0.87 um2 per um for the kit's a21oi_4 and nand2_4 together. Our x2 has about twice the PMOS width of the kit's x4 in every pull-up path, because our unit inverter is 0.84/2.2 um against the kit's 0.65/1.0 um. The sizes are from the kit's sky130_fd_sc_hd.lef and sky130_fd_sc_hd.spice under $PDK_ROOT/sky130A/libs.ref.

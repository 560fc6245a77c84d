# Cells

Each cell is drawn by its function's script in cells/FUNCTION/ on the row template (Row template, Final numbers). Areas are those that `signoff run signoff/sky130_bl_sc_t16.toml` reports as CELL.area_um2 (commit 2d98e68 for inv_4, 39e0d4d for the AOI cells, b44e53a for tap_1 and the OAI cells, 4ace3bc for dff_tspc_2 with `--only drc,lvs,pex,lef,original,abutment`, the uncommitted tree on f803e0a for inv_1, inv_2, buf_4, buf_8, tie_1 and the fill cells, bae17a7 for xor2_2 and xnor2_2, and a run with `--only drc,lef,lvs,pex,original` on a copy of the configuration with pg_2 alone, on the drawing committed with its change of PN, for pg_2).

| cell | function | width (sites) | area (um2) | devices |
|---|---|---|---|---|
| sky130_bl_sc_t16__tap_1 | substrate and n-well tap | 1 | 2.5024 | none |
| sky130_bl_sc_t16__fill_1 | filler | 1 | 2.5024 | none |
| sky130_bl_sc_t16__fill_2 | filler | 2 | 5.0048 | none |
| sky130_bl_sc_t16__fill_4 | filler | 4 | 10.01 | none |
| sky130_bl_sc_t16__fill_8 | filler | 8 | 20.019 | none |
| sky130_bl_sc_t16__tie_1 | HI = 1, LO = 0 | 5 | 12.512 | NMOS 1 x 0.84 um, PMOS 1 x 2.2 um |
| sky130_bl_sc_t16__inv_1 | Y = !A | 3 | 7.5072 | NMOS 1 x 0.84 um, PMOS 1 x 2.2 um, L = 0.15 um |
| sky130_bl_sc_t16__inv_2 | Y = !A | 4 | 10.01 | NMOS 2 x 0.84 um, PMOS 2 x 2.2 um |
| sky130_bl_sc_t16__inv_4 | Y = !A | 5 | 12.512 | NMOS 4 x 0.84 um, PMOS 4 x 2.2 um, L = 0.15 um |
| sky130_bl_sc_t16__buf_4 | X = A | 8 | 20.019 | first stage NMOS 1 x 0.84 um, PMOS 1 x 2.2 um, output stage 4 of each |
| sky130_bl_sc_t16__buf_8 | X = A | 12 | 30.029 | first stage NMOS 2 x 0.84 um, PMOS 2 x 2.2 um, output stage 8 of each |
| sky130_bl_sc_t16__gray_aoi_2 | GN = !(GU \| (PU & GL)) | 13 | 32.531 | NMOS 10 x 0.84 um, PMOS 12 x 2.16 um |
| sky130_bl_sc_t16__black_aoi_2 | GN as gray_aoi_2, PN = !(PU & PL) | 22 | 55.053 | NMOS 18 x 0.84 um, PMOS 12 x 2.16 um and 8 x 1.3 um |
| sky130_bl_sc_t16__gray_oai_2 | G = !(GUN & (PUN \| GLN)) | 13 | 32.531 | NMOS 12 x 0.76 um, PMOS 10 x 2.16 um |
| sky130_bl_sc_t16__black_oai_2 | G as gray_oai_2, P = !(PUN \| PLN) | 22 | 55.053 | NMOS 12 x 0.76 um and 8 x 0.52 um, PMOS 18 x 2.16 um |
| sky130_bl_sc_t16__dff_tspc_2 | Q = D on the rising edge of CLK | 16 | 40.038 | NMOS 7 x 0.84 um and four keepers of 0.42 um (L = 1.0, 0.6, 0.6 and 0.15 um), PMOS 4 x 2.16 um and 2 x 1.1 um |
| sky130_bl_sc_t16__pg_2 | GN = !(A & B), PN = !(A \| B), H = A ^ B | 39 | 97.594 | NMOS 18 x 0.80 um, 8 x 0.54 um (PN NOR2) and 8 x 0.50 um (the half sum's NOR2), PMOS 12 x 2.16 um (AOI21), 8 x 1.3 um (NAND2) and 16 x 2.16 um (the two NOR2) |
| sky130_bl_sc_t16__xor2_2 | S = H ^ C | 18 | 45.043 | NMOS 12 x 0.76 um and 4 x 0.64 um, PMOS 12 x 2.16 um and 4 x 2.16 um |
| sky130_bl_sc_t16__xnor2_2 | S = !(H ^ C) | 18 | 45.043 | NMOS 12 x 0.78 um and 4 x 0.84 um, PMOS 10 x 2.16 um and 4 x 1.3 um |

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

### inv_1 and inv_2

Both are drawn by the same procedure as inv_4, with one and two fingers of the unit sizes. The gate bar is contacted over a source column, the first one in inv_1 and the right one in inv_2, and neither has a second drain column, so no drain bar is needed.

| cell | A landing | Y landing |
|---|---|---|
| inv_1 | (1, 6) | (2, 3) |
| inv_2 | (2, 6) | (1, 3) |

Every poly contact keeps its centre at least 0.32 um from a side edge. Magic grows NPC 0.1 um round each poly contact, and two cells that meet mirrored must keep their NPC 0.27 um apart (npc.2). With inv_1's contact on the first source column at 0.28 um, as the inv_4 origin search first gave, `signoff run signoff/sky130_bl_sc_t16.toml --only abutment` reported npc.2 where inv_1 and the buffers met mirrored. The search now starts the devices at 0.61 um in inv_1, which keeps it 3 sites wide, and leaves inv_2 and inv_4 as they were.

On the extracted cells, each driven by two stages of itself and loaded by four of itself:

| cell | tt rise / fall (ps) | tt skew | ss rise / fall (ps) | ss skew |
|---|---|---|---|---|
| inv_1 | 62.0 / 60.0 | 3.3% | 82.6 / 89.6 | 8.4% |
| inv_2 | 57.6 / 55.4 | 3.9% | 76.1 / 82.3 | 8.1% |

The figures are from `signoff sim signoff/sky130_bl_sc_t16.toml fo4_inv_1 --corner tt` (and `--corner ss`, and the same for fo4_inv_2) on the uncommitted tree on f803e0a. The skews track those of inv_4, because the P/N ratio is the same and the wiring scales with the fingers.

## buf_4 and buf_8

Two inverting stages of the unit sizes, each on a diffusion strip of its own, 0.27 um apart. We size the first stage for a stage effort of about four at FO4: the output stage of N unit drives sees 4N units, so the first stage takes N/4 (1 finger in buf_4, 2 in buf_8).

Each stage's gate bar is contacted over its first source column. The first stage has one drain column, so the inner node runs from it along the gate row to the output stage's poly contact, over the first stage's gate bar and clear of every source column. The output stage's drains meet in a drain bar as in inv_4.

| pin | layer | landing (column, row) |
|---|---|---|
| A | li1 | (0, 6), on the poly contact at 0.32 um |
| X | li1 | (5, 3) in buf_4, (8, 3) in buf_8, on the output drain nearest a track column |

The output stage's gate bar is fed from one end, so its far gates see the resistance of up to 3.4 um of poly in buf_8. The extraction holds capacitance only, so the FO4 figures below do not include it.

The load of an xN cell is four xN inverters made of the library's own cells (four inv_4 for buf_4, four pairs of inv_4 for buf_8), each loaded in turn by one more of the same. The input is shaped by two stages of the inverter that matches the first stage (inv_1 and inv_2).

| cell | tt rise / fall (ps) | tt skew | ss rise / fall (ps) | ss skew |
|---|---|---|---|---|
| buf_4 | 134.4 / 135.7 | 0.9% | 192.8 / 192.7 | 0.1% |
| buf_8 | 129.2 / 130.8 | 1.2% | 184.4 / 184.9 | 0.3% |

These are from `signoff sim signoff/sky130_bl_sc_t16.toml fo4_buf_4 --corner tt` (and ss, and fo4_buf_8) on the same tree. The rise of the output follows the fall of the inner node, so the stages' own skews cancel.

## tie_1

An nfet holds LO at VSS and a pfet holds HI at VDD. The nfet's gate is HI and the pfet's gate is LO, so no gate is tied straight to a rail, and a short on either output leaves the other gate behind a channel. Both devices sit on the same two columns: the left column is VSS in the NMOS row and HI in the PMOS row, the right one LO and VDD. The two gates are separate poly lines, each bent out to a poly contact of its own, the nfet's to the left of the devices and the pfet's to the right, so HI and LO cross nothing.

| pin | layer | landing (column, row) |
|---|---|---|
| HI | li1 | (0, 5), on the nfet's poly contact |
| LO | li1 | (3, 7), on the pfet's poly contact |

The two poly contacts keep 0.32 um from the side edges for NPC, as in inv_1, and each keeps 0.19 um from the diffusion, which makes the cell 5 sites wide.

Its Liberty cell has the functions "1" and "0", no timing and the cell's leakage alone. char/char.tcl takes one operating point with 50 fF on each output, and each output must rest within 2% of the supply of its rail. Both devices are on, so no channel is off between the rails, and the supply current there is solver noise of either sign (-3.7e-8 nW at tt). The characteriser refuses a figure below -0.001 nW and writes a negative one above it as 0.

## Fill cells

fill_1, fill_2, fill_4 and fill_8 hold the rails, the n-well and the default implant halves of the template and nothing else. They are CLASS CORE SPACER in LEF, so the placer fills gaps in a row with them. The implants reach both side edges, so a gap filled with them leaves no implant notch between its neighbours.

## tap_1

A substrate tap under VSS and an n-well tap under VDD, each 0.19 x 0.87 um and strapped in li1 to its rail. Along each rail edge it keeps the implant of the other cells (Row template, Tap cell). Row cells hold no taps, so tap_1 is placed at most 14 um apart in a checkerboard, which keeps every device within the 15 um tap distance.

## Prefix cells

The AOI prefix cells are built from two cores in tech/band.tcl, an AOI21 and a NAND2. Every gate runs as one poly line from the NMOS row up to the PMOS row, and the cell's nets are joined by li1 wires in the band between the rows, one wire on each track row:

| track row | y (um) | carries |
|---|---|---|
| j = 4 | 1.53 | output of the NMOS row (GN, PN) |
| j = 5 | 1.87 | PU, contacted on each PU gate |
| j = 6 | 2.21 | GL and PL, contacted between each pair of gates, and GU |
| j = 7 | 2.55 | node x of the AOI21 pull-up, or PN of the NAND2 pull-up |

A PMOS column that must not join the j = 7 wire takes a contact that stops 0.205 um above the diffusion's lower edge, so the wire of another net can pass under it. This keeps the PMOS fingers at 2.16 um in the 2.38 um PMOS area.

The AOI21 core is made of units of six gates, GU PU GL GL PU GU, each one unit drive. The PMOS row runs GN x VDD x VDD x GN, so PU and GL feed node x in parallel and GU takes x to GN. The NMOS row holds one stack of PU and GL per PU gate, with GL at the output side and PU at VSS, because GL arrives last on the adders' critical paths (Logical Effort of Carry Propagate Adders, Section V). The NMOS row runs GN VSS y GN y VSS GN, so both ends of the row are GN. By default only the outer GU gates carry an NMOS finger, the inner GU gates are PMOS only, and the NMOS row is broken under them. The core can also give every GU gate an NMOS finger, or take the PMOS finger off the inner GU pair, which then joins the gate bar as the OAI21's inner pair does below. The sizing study uses both. Three inputs cannot all cross each other in two li1 rows, so GU is joined by a poly bar above the PMOS row (y = 5.18 to 5.33, under the VDD rail) and contacted once, right of the last gate. GN has PMOS columns inside the row as well as at its ends, so they are joined by a met1 strap on track row j = 11, which is part of the GN pin. The GN column at the left end carries the output down to the j = 4 wire.

The NAND2 core is made of units of four gates, PU PL PL PU, with the PMOS row VDD PN VDD PN VDD and one stack per gate pair in the NMOS row (VSS z PN z VSS), PL at the output side. Its output is joined by the j = 4 and j = 7 wires and one li1 strap right of the last gate.

| pin | layer | landing (column, row) |
|---|---|---|
| GU | li1 | (11, 6) at its contact |
| PU | li1 | on the j = 5 wire |
| GL, PL | li1 | on the j = 6 wire |
| GN | li1 and met1 | on the j = 4 wire, and the met1 strap on j = 11 |
| PN | li1 | on the j = 4 wire |

The OAI21 core is the AOI21 core with its rows exchanged, for inverted inputs. The NMOS row runs G x VSS x VSS x G, so PUN and GLN feed node x in parallel and GUN takes x to G, and the PMOS row holds one stack per PUN gate, GLN at the output side and PUN at VDD. Its x wire is on j = 4 and its output wire on j = 7. The PMOS row carries GUN only under the outer GUN gates, and each inner GUN pair, which has no PMOS finger, is joined just above the NMOS row and carried up to the gate bar by one poly strap between the PMOS strips. The G columns inside the NMOS row are joined by a met1 strap on track row j = 2, which is part of the G pin. The NOR2 core is the NAND2 core with its rows exchanged.

### gray_aoi_2

Two AOI21 units, 13 sites wide. The schematic writes the pull-down as the GU branch (two fingers) beside four stacks, GL at GN and PU at VSS, each with its own node, as drawn. The pull-up is PU and GL (four fingers each) in parallel into x, in series with GU (four fingers).

### black_aoi_2

The gray cell's two units with a NAND2 of two units to its right, 22 sites wide. The PMOS diffusions of the two cores keep 0.27 um apart, and the j = 5 wire carries PU across both. Every pull-down branch has at least two fingers (GU two, four PU-GL stacks, four PU-PL stacks), so one finger short is a size error in LVS.

### gray_oai_2 and black_oai_2

The same widths and pin rows as the AOI cells, with G on j = 7 and the met1 strap on j = 2 instead of GN on j = 4 and j = 11. In black_oai_2 the NOR2's PMOS stacks give every pull-up branch at least two fingers (GUN two, four PUN-GLN stacks, four PUN-PLN stacks).

### Sizing and FO4 balance

The finger heights are set by the band. The NMOS fingers can be at most 0.84 um and the PMOS fingers 2.16 um. The first sizing came from schematic sweeps at tt and ss (tests/cases/sizing/gray_aoi_2_fo4_sweep.sp and black_aoi_2_fo4_sweep.sp as committed in 39e0d4d, one ngspice run per corner from an empty folder, as their comments state). They gave 0.84 um NMOS and 2.16 um PMOS fingers for the AOI cells, 0.76 um NMOS for the OAI cells, 1.3 um PMOS for the NAND2 and 0.52 um NMOS for the NOR2. Those decks still hold the first stack order (PU next to the output).

After the stacks were reordered, the sizes were chosen again by the sizing study (Sizing of the prefix cells), which draws each variant with the cell's own procedure, extracts it and runs its FO4 bench at every corner. The AOI cells now draw 1.96 um PMOS fingers, which bring their worst skew over tt and ss from 42.8% to 32.4% (gray_aoi_2) for 1.6% more GL delay at tt and the same area. The OAI cells, the NAND2 and the NOR2 keep their sizes, since no variant of the study's grid did better. Every cell keeps its width.

The skew limit is still missed, for two reasons. The edge of the upper input (GU rise, GUN fall) runs through the parallel pair and spreads over the side states, so no fall (rise) can be within 10% of all of them. The single-state arcs of PU and GL move by about 1.22 in rise-to-fall ratio between tt and ss, so a P/N ratio that balances them at one corner leaves more than 10% at the other. The study gives both parts for each cell.

On the extracted cells, the FO4 benches (`make -j8 all` on the tree committed as ef5ae73, written to the FO4 balance note) gave at tt and ss:

| arc | tt rise / fall (ps) | tt skew | ss rise / fall (ps) | ss skew |
|---|---|---|---|---|
| gray_aoi_2, GU to GN, PU = 0, GL = 0 | 55.9 / 65.5 | 17.1% | 75.1 / 98.4 | 31.0% |
| gray_aoi_2, GU to GN, PU = 0, GL = 1 | 82.7 / 66.5 | 24.4% | 109.5 / 99.7 | 9.9% |
| gray_aoi_2, GU to GN, PU = 1, GL = 0 | 71.9 / 66.1 | 8.8% | 95.6 / 99.2 | 3.8% |
| gray_aoi_2, PU to GN, GU = 0, GL = 1 | 100.7 / 76.0 | 32.4% | 134.7 / 124.8 | 7.9% |
| gray_aoi_2, GL to GN, GU = 0, PU = 1 | 91.1 / 71.1 | 28.2% | 122.2 / 116.2 | 5.2% |
| black_aoi_2, PU to PN, PL = 1 | 68.6 / 60.8 | 12.9% | 92.2 / 97.1 | 5.4% |
| black_aoi_2, PL to PN, PU = 1 | 56.0 / 51.1 | 9.5% | 74.1 / 81.7 | 10.3% |
| gray_oai_2, GUN to G, PUN = 1, GLN = 1 | 67.6 / 48.5 | 39.3% | 89.1 / 76.2 | 16.9% |
| gray_oai_2, GUN to G, PUN = 1, GLN = 0 | 68.7 / 74.7 | 8.7% | 90.5 / 122.3 | 35.2% |
| gray_oai_2, GUN to G, PUN = 0, GLN = 1 | 68.0 / 58.1 | 17.1% | 89.5 / 93.5 | 4.5% |
| gray_oai_2, PUN to G, GUN = 1, GLN = 0 | 94.1 / 86.7 | 8.5% | 126.1 / 142.4 | 13.0% |
| gray_oai_2, GLN to G, GUN = 1, PUN = 0 | 81.9 / 72.2 | 13.3% | 108.8 / 117.0 | 7.6% |
| black_oai_2, PUN to P, PLN = 0 | 82.5 / 78.3 | 5.4% | 111.9 / 121.2 | 8.4% |
| black_oai_2, PLN to P, PUN = 0 | 65.0 / 58.2 | 11.7% | 86.5 / 89.4 | 3.4% |

The GN and G arcs of the black cells lie within 7 ps of the gray cells'. With the lower operand's device next to the output, GL to GN of gray_aoi_2 fell from 93.6 / 78.3 ps to 91.1 / 71.1 ps at tt, and GLN to G of gray_oai_2 from 93.5 / 86.1 ps to 81.9 / 72.2 ps, while PU and PUN, now next to the rail, became slower. All four FO4 rows stay on the pending list with these figures and the study's three attempts.

### Against sky130_fd_sc_hd

The kit's a21oi_4 is 16.27 um2 for 19.8 um of gate width (12 NMOS of 0.65 um and 12 PMOS of 1.0 um), 0.82 um2 per um. gray_aoi_2 is 32.53 um2 for 31.9 um, 1.02 um2 per um, and black_aoi_2 55.05 um2 for 49.0 um, 1.12 um2 per um, against 0.87 um2 per um for the kit's a21oi_4 and nand2_4 together. Our x2 has about twice the PMOS width of the kit's x4 in every pull-up path, because our unit inverter is 0.84/2.2 um against the kit's 0.65/1.0 um. The sizes are from the kit's sky130_fd_sc_hd.lef and sky130_fd_sc_hd.spice under $PDK_ROOT/sky130A/libs.ref.

## PG and sum cells

The sum cells are static two-stage XORs built from the prefix cells' cores. xor2_2 is a NOR2 n = !(H | C) feeding the GU input of an AOI21 with PU = H and GL = C, so S = !(n | (H & C)) = H ^ C. xnor2_2 is a NAND2 n = !(H & C) feeding the GUN input of an OAI21 with PUN = H and GLN = C, so S = !(n & (H | C)). C is the late input in the adder, so it takes the device next to the output in every series stack, as GL does in the prefix cells. pg_2 is xor2_2's structure on A and B, with a NAND2 for GN to its left and a second NOR2 for PN on its right. The half sum's own NOR2 feeds the AOI21 alone, so no load on the PN pin reaches H, and H = A ^ B costs one AOI21 and one NOR2 beyond the two bitwise gates.

The AOI21 or OAI21 core sits on the left and the pair core on its right, as in the black cells, and H (A in pg_2) runs on the j = 5 wire through both. Two connections cannot stay in li1, because the core's U contact lies on j = 6 between the cores (tech/band.tcl, band::xor21):
- The pair's output reaches the U contact by a jog from j = 6 up to j = 7, 0.34 um right of the core's last column, and the j = 7 wire, which passes under the pair's rail and stack columns, whose contacts stop short of it.
- C (B in pg_2) is joined by a met1 link on track row 6, from the core's last L contact to the pair's first lower contact. The link is part of the pin.

In pg_2 the output straps of the NAND2 and of the half sum's NOR2 stand between the cores, so A and B reach the NAND2 and the PN NOR2 by met1 links on track rows 5 and 6. The row 6 link runs over the one that band::xor21 draws from the AOI21 to its NOR2, on the same net B. Left of the NAND2, the PN NOR2 would have moved the AOI21 by 4.0 um, which is not a whole number of 0.46 um tracks, and its U contact then came 0.345 um from the last gate, a poly.2 violation. The links are 0.17 um wide with 0.23 um mcon pads, and the pads on the two rows are staggered, so the rows keep the 0.14 um met1 spacing.

| pin | layer | landing |
|---|---|---|
| H (xor2_2, xnor2_2) | li1 | on the j = 5 wire |
| A (pg_2) | li1 and met1 | on the j = 5 wire, and the met1 link on row 5 to the NAND2 |
| C (xor2_2, xnor2_2), B (pg_2) | li1 and met1 | on the j = 6 wire, and the met1 links on row 6 |
| S of xor2_2, H and PN of pg_2, GN of pg_2 | li1 | on the j = 4 wire of their core (the AOI21's S and H also on the met1 strap on j = 11) |
| S of xnor2_2 | li1 and met1 | on the j = 7 wire, and the met1 strap on j = 2 |

### Sizing

Each cell was sized for equal FO4 edges on its extracted netlist with its own FO4 bench (benches/fo4_CELL.sp), run through `study/balance.tcl run` on variants drawn by the cell's script with its DRIVES line changed, schematic widths changed to match, and extracted by `signoff extract`. The variants were drawn and run in a scratch folder outside the project, so only their figures are kept here. The chosen sizes are the drawn ones, and their figures are those of the FO4 balance note.

| cell | variant | worst skew at tt | at ss |
|---|---|---|---|
| pg_2 | first drawn: 0.84 um NMOS, 1.96 um AOI21 PMOS, two PN NMOS fingers, NOR2 0.52 um | 28.5% (A to H, B = 1) | 7.4% |
| pg_2 | 0.76 um NMOS, 2.16 um PMOS, four PN NMOS fingers, NOR2 0.48 um | 13.3% | 16.7% (B to H, A = 0) |
| pg_2 | 0.80 um NMOS, 2.16 um PMOS, two PN NMOS fingers, NOR2 0.50 um (drawn until H took a NOR2 of its own) | 12.1% (A to H, B = 1) | 11.5% (B to GN, A = 1) |
| pg_2 | PN from a NOR2 of its own (0.50 um NMOS, 2.16 um PMOS), the half sum's NOR2 of one unit (0.50 um) | 14.7% (A to H, B = 1) | 14.5% (A to PN, B = 0) |
| pg_2 | the half sum's NOR2 of two units, as before the change | 12.9% (A to H, B = 1) | 14.4% (A to PN, B = 0) |
| pg_2 | the half sum's NOR2 of one unit at 0.80 um, PN NOR2 0.54 um | 37.3% (A to H, B = 0) | 39.0% (A to H, B = 0) |
| pg_2 | the half sum's NOR2 of two units, PN NOR2 0.54 um (drawn) | 12.9% (A to H, B = 1) | 11.7% (B to H, A = 1) |
| pg_2 | the half sum's NOR2 of one unit at 0.62 um | 21.0% (A to H, B = 0) | 21.1% (A to H, B = 0) |
| pg_2 | the half sum's NOR2 of two units at 0.66 um | 17.0% (A to H, B = 0) | 19.2% (A to H, B = 0) |
| pg_2 | the half sum's NOR2 at 0.42 um NMOS and 1.82 um PMOS | 13.2% (A to H, B = 1) | 11.2% (B to GN, A = 1) |
| pg_2 | the half sum's NOR2 at 0.54 um NMOS | 12.8% (A to H, B = 1) | 11.9% (B to H, A = 1) |
| xor2_2 | first drawn: 0.84 um NMOS, 1.96 um PMOS, two n NMOS fingers, NOR2 0.52 um | 35.4% (H to S, C = 1) | 11.8% |
| xor2_2 | 2.16 um PMOS | 23.3% (H to S, C = 1) | 8.9% |
| xor2_2 | 0.74 um NMOS, four n NMOS fingers | 11.2% | 15.6% (C to S, H = 1) |
| xor2_2 | 0.80 um NMOS, NOR2 0.64 um | 16.5% (H to S, C = 1) | 7.3% |
| xor2_2 | 0.76 um NMOS (drawn) | 10.2% (H to S, C = 1) | 13.6% (C to S, H = 1) |
| xnor2_2 | first drawn: OAI21 NMOS 0.76 um, PMOS 2.16 um | 9.8% | 14.3% (H to S, C = 0) |
| xnor2_2 | OAI21 NMOS 0.78 um (drawn) | 12.6% (C to S, H = 0) | 11.2% (H to S, C = 0) |
| xnor2_2 | OAI21 NMOS 0.80 um | 15.4% (C to S, H = 0) | 8.2% |

Each row of the table changes the one before it, but the last four pg_2 rows, which each change the drawn one. A half sum's NOR2 of one unit is too slow to lift its node for the A and B arcs with the other input at 0. Every cell misses the 10% limit at tt or ss, and each FO4 row stays pending with these attempts. The misses come from the single-stage arcs (the input that reaches the output through one gate, with the other input steady), whose rise-to-fall ratio moves by about 1.2 between tt and ss, as in the prefix cells (Sizing of the prefix cells). A ratio that centres them leaves about 10% at both corners. The two-stage arcs, which run through the NOR2 or NAND2 as well, balance at other sizes (16.7% at ss in the second pg_2 variant), which moves the best size by a few hundredths of a micron.

### Against sky130_fd_sc_hd

| our cell | width x height | area | sky130_fd_sc_hd cells of the same function | width x height | area |
|---|---|---|---|---|---|
| pg_2 | 17.94 x 5.44 um | 97.59 um2 | nand2_2, nor2_2 and xor2_2 together | 10.58 x 2.72 um | 28.78 um2 |
| | | | ha_2, the nearest single cell (true carry and sum, no P) | 5.52 x 2.72 um | 15.01 um2 |
| xor2_2 | 8.28 x 5.44 um | 45.04 um2 | xor2_2 | 5.98 x 2.72 um | 16.27 um2 |
| xnor2_2 | 8.28 x 5.44 um | 45.04 um2 | xnor2_2 | 5.98 x 2.72 um | 16.27 um2 |

The kit's sizes are the SIZE lines of sky130_fd_sc_hd.lef under $PDK_ROOT/sky130A/libs.ref. Our cells are 2.7 to 2.8 times the kit's area for the same function, which follows from the unit inverter (0.84/2.2 um against the kit's 0.65/1.0 um) and the double height.

## dff_tspc_2

A positive-edge true single-phase clock flip-flop with a static x2 output inverter. Its three dynamic stages are the classic ones:

| stage | devices (gate) | node | while CLK is low | once CLK is high |
|---|---|---|---|---|
| first | P1 (D) and P2 (CLK) in series from VDD, N3 (D) | X | X = !D | X holds |
| second | P4 (CLK), N5 (X) and N6 (CLK) in series | Y | Y precharged high | Y = !X |
| third | P7 (Y), N8 (CLK) and N9 (Y) in series | QN | QN holds | QN = !Y |
| output | P10 (QN), N11 (QN), two fingers each | Q | Q = !QN | Q = !QN |

Each dynamic node that can float low has a weak NMOS keeper. A keeper conducts only in the phase where its node floats, and it reaches VSS through a device that is off whenever the node's writer is on, so no keeper fights a writer in a steady state.

| keeper | drain, gate, source | W / L (um) | holds | conducts while |
|---|---|---|---|---|
| XK1 on XK2 | X, Y, k; k, CLK, VSS | 0.42 / 0.15 on 0.42 / 1.0 | X low | CLK and Y are high |
| XK3 | Y, QN, b (the node of N5 and N6) | 0.42 / 0.6 | Y low | CLK and QN are high |
| XK4 | QN, Q, c (the node of N8 and N9) | 0.42 / 0.6 | QN low | Y and Q are high |

X's keeper has a foot of its own. Through N6, as XK3 has, it would join X to Y through b while the clock is low, and the precharge of Y would then draw current through N3 whenever D is high.

The D pfet sits at VDD and the clock pfet next to X. With the two pfets the other way round, X shares charge with the node between them when D falls while the clock is high, and the shortest clock pause on the schematic was 27.1 ns at ss.

The layout has six groups from left to right: the QN keeper XK4, the output inverter, the third stage with the precharge pfet P4, the X keeper XK1 on its clocked foot XK2, the Y keeper XK3, and the first stage with N5 and N6. Where the NMOS and PMOS rows take the same signal (QN, Y and CLK in the output and third stages, CLK and D in the first) one poly line serves both. The first stage's PMOS sits under its last two gates, so its first gate carries X in the NMOS row only. X is joined inside that stage on the j = 4 wire, to which its PMOS drain column comes down.

Each keeper is a strip of 0.42 um diffusion with horizontal gates, contacted at its two ends and crossed by li1 between its contacts. XK2 and XK1 share one strip, VSS at the bottom, with k as bare diffusion between XK2's 1.0 um gate and XK1's 0.15 um gate. The keepers' gates are fed by poly risers beside the strips:
- Q reaches XK4 through a contact on the j = 5 wire, which carries Q from the output inverter over its first QN gate
- QN reaches XK3 through a contact on row j = 6, fed by a met1 drop from the QN strap described below
- Y reaches XK1 through a contact at y = 2.35 um, under the third stage's PMOS
- CLK reaches XK2 through a poly bar under the third stage's NMOS, from that stage's CLK gate

The Y contact has little room to move. Its cut must keep 0.19 um from XK1's diffusion and 0.235 um from the PMOS diffusion, which leaves 0.025 um.

A strip like that of XK2 and XK1, 0.42 um wide with gates of 1.0 and 0.15 um, is drawn alone as the PCell test structure pcell_nfet_horizontal. signoff/pcell.toml holds its saturation current to a window set from the schematic (row nfet_horizontal_idsat).

As before, an li1 strap in the 0.34 um gap between the output inverter and the third stage joins the output inverter's gate contact to the third stage's PMOS end column on QN. A met1 strap on track row j = 3 joins that li1 strap, the third stage's NMOS end column, the top of XK4 at the left edge and the met1 drop to XK3's contact. c runs to the bottom of XK4 on met1 along track row j = 2, and b passes under N5's Y column, whose contact is cut short, to the bottom of XK3. X reaches the top of XK1 on the j = 5 wire, and Y crosses XK1 on the j = 4 wire to the top of XK3. The two CLK gates are joined by the poly bar above the PMOS row.

| pin | layer | landing (column, row) |
|---|---|---|
| D | li1 | (14, 6) |
| CLK | li1 | (6, 4) |
| Q | li1 | (3, 6) |

The stages' devices are 0.84 um NMOS and 2.16 um PMOS. The output PMOS fingers are 1.1 um, because Q falls one stage later than it rises after the clock edge. They were 1.5 um without the keepers. With the keepers and 1.5 um fingers the extracted FO4 skew was 13.3% at tt and 14.6% at ss (Q rising faster), and 1.3, 1.2 and 1.1 um gave 6.5% and 8.9%, 2.6% and 5.6%, and 1.8% and 1.8% (`signoff sim ... fo4_dff_tspc_2` on the drawing of commit 4ace3bc, whose X keeper had its lengths the other way round).

### Keepers

Each keeper is sized against the device that writes its node. The sizing deck tests/cases/sizing/dff_tspc_2_keepers.sp runs the schematic once per corner. It first holds each node at half the supply with every gate of the writer's path on and then every gate of the keeper's path on, and gives the ratio of the two currents. In the cell the two paths are never on together outside an edge, so the ratio is a lower bound of the write margin. Then it clocks the flop through 0, 1, 0, 0, 1, 1 and 0 with clock and data ramps of 1.2 ns, the slowest transition of the Liberty grid, and reports the least level of X and Y in the three nanoseconds after each edge where a keeper pulls against them.

| figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| X: P1 and P2 against XK1 and XK2 | 3.94 | 5.74 | 2.77 | 4.71 |
| Y: P4 against XK3 and N6 | 4.73 | 6.50 | 3.34 | 5.47 |
| QN: P7 against XK4 and N9 | 4.73 | 6.50 | 3.34 | 5.47 |
| least X while Y evaluates after a captured 0 (share of VDD) | 0.79 | 0.82 | 0.77 | 0.96 |
| least Y while QN falls after a captured 1 (share of VDD) | 0.77 | 0.78 | 0.81 | 0.97 |
| Q after each of the seven edges, worst error (share of VDD) | < 0.001 | < 0.001 | < 0.001 | < 0.001 |

As the review of the second round expected, every PMOS writer is weakest against its NMOS keeper at ff, -40 C, and the X keeper's 2.77 there is the least margin. The figures come from `sed 's/CORNER/ff/; s/SUPPLY/1.95/; s/TEMP/-40/; s|ROOT|'$PWD'|' tests/cases/sizing/dff_tspc_2_keepers.sp > run.sp; ngspice -b run.sp` (and tt at 1.8 V and 25 C, ss at 1.6 V and 100 C, ff at 1.95 V and 100 C for ff_hot) on the deck of commit 1daa96d and the schematic of commit 3fd3320.

XK1 is short and its foot long. A first sizing had a 1.0 um XK1 on a 0.15 um foot, and X then fell to 52% of the supply at ff while Y evaluated, against 83% in the cell without keepers. A longer XK1 did not help (52% with 2.0 um), because its channel couples Y's fall into X. A 1.0 um foot under a 0.15 um XK1 keeps X at 77% or more at every corner, at the cost of a heavier clock pin (below).

### Clock pause

The pause bench stores a level with two rising edges, stops the clock in one phase, moves D to the other level, and reports the time until Q crosses half the supply, or the 2 us window where Q holds through it.

| case | tt | ss | ff | ff_hot | ff_hot without keepers |
|---|---|---|---|---|---|
| stored 0, clock held high (ns) | at least 2000 | at least 2000 | at least 2000 | at least 2000 | 152.9 |
| stored 1, clock held high (ns) | at least 2000 | at least 2000 | at least 2000 | at least 2000 | 28.6 |
| stored 0, clock held low (ns) | at least 2000 | at least 2000 | at least 2000 | at least 2000 | at least 2000 |
| stored 1, clock held low (ns) | at least 2000 | at least 2000 | at least 2000 | at least 2000 | 189.7 |

The figures are from `signoff sim signoff/sky130_bl_sc_t16.toml pause_dff_tspc_2 --corner CORNER` on the build of commit 36c775c, and for the cell without keepers on the build of commit 00f7ac3. Without keepers a stored 1 with the clock held high was lost first, because X floats low behind the off clock PMOS and leaks up until N5 discharges Y. At ff_hot a 2.2 um PMOS leaks about 84 times as much as at ss.

Every case now holds for the whole window at every corner, so the characteriser's own retention run gives 0.25 MHz, the bound of its 2 us window, at each corner, and every Liberty file states 0.250 MHz (set by tt, the first of four equal corners). The cell holds its state for at least 2 us in either clock phase, and a slower clock has not been simulated.

### Cost of the keepers

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| CLK to Q at FO4, Q rising (ps) | 139.9 | 190.9 | 202.9 | 276.2 |
| CLK to Q at FO4, Q falling (ps) | 147.6 | 180.3 | 220.5 | 268.8 |
| setup, worst of both levels (ps) | 79.1 | 90.8 | 97.7 | 110.8 |
| hold, worst of both levels (ps) | 38.1 | 45.9 | 53.7 | 67.4 |
| energy per cycle, D held at 0 (fJ) | 41.8 | 57.9 | 32.9 | 45.5 |
| energy per cycle, D held at 1 (fJ) | 0.0075 | 0.0000 | 0.0065 | 0.0056 |
| energy per cycle, D moving every cycle (fJ) | 103.7 | 123.3 | 82.3 | 97.7 |
| leakage, mean over the eight states (nW) | 1.274 | 1.213 | 6.283 | 6.201 |
| CLK pin capacitance (fF) | 7.94 | 11.67 | 7.87 | 11.56 |
| area (um2) | 30.029 | 40.038 | 30.029 | 40.038 |

- CLK to Q is from benches/fo4_dff_tspc_2.sp, as `signoff sim signoff/sky130_bl_sc_t16.toml fo4_dff_tspc_2 --corner tt` (and ss) prints it, on the build of commit b44e53a before and 36c775c after.
- Setup and hold are the middle entries of the Liberty tables (0.1 ns clock and data ramps), the larger of the two captured levels. Before is the committed Liberty of commit 3f7eaeb, after is `make lib` at commit 22243a5. The characteriser integrates with the gear method since commit 834427a, which moves its delays by at most 0.14%.
- Energy is drawn from the flop's own supply over eight cycles of a 2 ns clock with the FO4 load, from benches/energy_dff_tspc_2.sp (`signoff sim signoff/sky130_bl_sc_t16.toml energy_dff_tspc_2 --corner tt`, and ss), with the bench of commit 927f46e on the build of commit 3f7eaeb before and 36c775c after. With D held at 1 no node of the flop moves with the clock but k, which sits at X's 0, so the figure is the integration's noise (-0.00006 fJ after). The clock pin's own charge comes from the clock driver and is not in these figures. It is C V^2 = 37.8 fJ per cycle at tt after the change, against 25.7 fJ before.
- Leakage and pin capacitance are the Liberty figures of the same runs as setup and hold.

The keepers cost a third of the area and 22 to 36% of CLK to Q, and the X keeper's 1.0 um foot adds 47% to the clock pin. The extra CLK to Q comes from the keepers' drains and gates on Y, QN and Q and from the longer wiring of the wider cell. With D held at 0, Y discharges and precharges in every cycle, and so do b, c and now k, so that case costs 38% more.

As a check of the energy bench, its figure with D moving at tt was set beside the Liberty of the same build. The flop's internal energies for Q rising and falling (19.7 and 41.0 fJ at the bench's 31 ps clock ramp and 33.3 fF, the input capacitance of two inv_4) average 30.3 fJ per cycle, the load takes C V^2 / 2 = 53.9 fJ per cycle, and the Liberty holds no energy for a clock edge that leaves Q where it is, so half the bench's figure with D held at 0 (29.0 fJ) stands in for the precharge of Y after each captured 0. The sum, 113.2 fJ, is 8% under the bench's 123.3 fJ (89.8 against 97.7 fJ at ss), where the load's Miller charge is not in the Liberty input capacitance. The Liberty figures are those of `make all` at commit 599dcb0, whose CLK to Q runs start through clock edges (Characterisation notes, Flip-flop timing), and the bench's are `signoff sim signoff/sky130_bl_sc_t16.toml energy_dff_tspc_2 --corner tt` (and ss) on the same build.

The lowest clock frequency is the Liberty's 0.250 MHz at every corner, the bound of the 2 us retention run. Before the keepers it was set by ff_hot at 18.1 MHz.

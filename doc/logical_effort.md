<!-- Written by study/effort.tcl from `tclsh study/effort.tcl build/study/sweep doc/logical_effort.md study/before` at b75a43f with uncommitted changes -->

# Logical effort

Each logic cell was swept in ngspice on its extracted netlist at tt (1.80 V, 25 C). One input is driven by a straight ramp of 10 ps, close to the step that the RC model behind logical effort assumes, while the other inputs hold a sensitising side state. The output is loaded by h copies of the same input of the same cell, for h = 1 to 8, whose side inputs sit at the same levels and whose outputs are left open. Delays are taken at 50% of the supply. dff_tspc_2 is left out, because a clocked dynamic cell has no single-stage effort, and its CLK-to-Q delay is in the FO4 balance note. tie_1, tap_1 and the fill cells have no inputs.

black_aoi_2, black_oai_2 and pg_2 would need more devices than one deck may hold for eight copies, so they are loaded by one copy and a current-controlled source that draws h - 1 times that copy's input current.

A least-squares line d = slope h + intercept is fitted to each arc (input, output, edge and side state). Both figures are then divided by tau, so g = slope / tau and p = intercept / tau. tau and p_inv come from the same sweep of inv_1, tau as the mean of its rise and fall slopes and p_inv as the mean of its intercepts over tau.

| figure | value | in units of tau |
|---|---|---|
| tau | 9.85 ps | 1 |
| p_inv | 11.69 ps | 1.19 |

As in the paper, g and p of an input are the means over the rise and fall edges of the output. Where an input has several side states, each state is listed, and the one with the greatest mean delay at h = 4 is marked as the slowest.

An input of an XOR (S of the sum cells, H of pg_2) makes its output follow it in one side state and invert it in the other, so the output's rise comes from the rising input in one state and from the falling input in the other. Its rise and fall are paired within each side state, where both edges run through the same devices, and never across states.

## Fitted values

The paper-method columns are the unit-drive values that the method of "Logical Effort of Carry Propagate Adders" (Section II) gives for each gate, derived below. They are context for the fitted values and not a limit on them. The buffers are two stages and have no single-stage value in the paper. Nor have the sum cells and H of pg_2, whose inputs drive the output gate both directly and through the NOR2 (the NAND2 in xnor2_2) inside the cell, so each of their arcs is one and two stages at once.

| cell | arc | side state | slowest at h = 4 | g | p | paper g | paper p |
|---|---|---|---|---|---|---|---|
| inv_1 | A to Y | - | yes | 1.00 | 1.19 | 1 | 1 |
| inv_2 | A to Y | - | yes | 0.98 | 0.96 | 1 | 1 |
| inv_4 | A to Y | - | yes | 0.97 | 0.96 | 1 | 1 |
| buf_4 | A to X | - | yes | 0.37 | 7.72 | two stages | two stages |
| buf_8 | A to X | - | yes | 0.36 | 7.42 | two stages | two stages |
| gray_aoi_2 | GU to GN | PU=0 GL=0 |  | 1.47 | 1.88 | 5/3 (1.67) | 7/3 (2.33) |
| gray_aoi_2 | GU to GN | PU=0 GL=1 | yes | 1.76 | 2.62 | 5/3 (1.67) | 7/3 (2.33) |
| gray_aoi_2 | GU to GN | PU=1 GL=0 |  | 1.76 | 2.03 | 5/3 (1.67) | 7/3 (2.33) |
| gray_aoi_2 | PU to GN | GU=0 GL=1 | yes | 1.96 | 4.31 | 2 | 7/3 (2.33) |
| gray_aoi_2 | GL to GN | GU=0 PU=1 | yes | 1.87 | 3.61 | 2 | 7/3 (2.33) |
| gray_oai_2 | GUN to G | PUN=0 GLN=1 |  | 1.36 | 1.99 | 4/3 (1.33) | 8/3 (2.67) |
| gray_oai_2 | GUN to G | PUN=1 GLN=0 | yes | 1.36 | 2.90 | 4/3 (1.33) | 8/3 (2.67) |
| gray_oai_2 | GUN to G | PUN=1 GLN=1 |  | 1.23 | 1.81 | 4/3 (1.33) | 8/3 (2.67) |
| gray_oai_2 | PUN to G | GUN=1 GLN=0 | yes | 1.99 | 4.50 | 2 | 8/3 (2.67) |
| gray_oai_2 | GLN to G | GUN=1 PUN=0 | yes | 1.90 | 3.19 | 2 | 8/3 (2.67) |
| black_aoi_2 | GU to GN | PU=0 GL=0 PL=0 |  | 1.48 | 1.89 | 5/3 (1.67) | 7/3 (2.33) |
| black_aoi_2 | GU to GN | PU=0 GL=1 PL=0 | yes | 1.76 | 2.63 | 5/3 (1.67) | 7/3 (2.33) |
| black_aoi_2 | GU to GN | PU=1 GL=0 PL=0 |  | 1.76 | 2.04 | 5/3 (1.67) | 7/3 (2.33) |
| black_aoi_2 | PU to GN | GU=0 GL=1 PL=0 | yes | 3.47 | 4.33 | 10/3 (3.33) | 7/3 (2.33) |
| black_aoi_2 | GL to GN | GU=0 PU=1 PL=0 | yes | 1.87 | 3.62 | 2 | 7/3 (2.33) |
| black_aoi_2 | PU to PN | GU=0 GL=0 PL=1 | yes | 2.87 | 2.06 | 10/3 (3.33) | 2 |
| black_aoi_2 | PL to PN | GU=0 PU=1 GL=0 | yes | 1.24 | 1.51 | 4/3 (1.33) | 2 |
| black_oai_2 | GUN to G | PUN=0 GLN=1 PLN=0 |  | 1.37 | 2.00 | 4/3 (1.33) | 8/3 (2.67) |
| black_oai_2 | GUN to G | PUN=1 GLN=0 PLN=0 | yes | 1.37 | 2.91 | 4/3 (1.33) | 8/3 (2.67) |
| black_oai_2 | GUN to G | PUN=1 GLN=1 PLN=0 |  | 1.24 | 1.82 | 4/3 (1.33) | 8/3 (2.67) |
| black_oai_2 | PUN to G | GUN=1 GLN=0 PLN=1 | yes | 3.73 | 4.51 | 11/3 (3.67) | 8/3 (2.67) |
| black_oai_2 | GLN to G | GUN=1 PUN=0 PLN=0 | yes | 1.90 | 3.20 | 2 | 8/3 (2.67) |
| black_oai_2 | PUN to P | GUN=0 GLN=0 PLN=0 | yes | 3.63 | 3.04 | 11/3 (3.67) | 2 |
| black_oai_2 | PLN to P | GUN=0 PUN=0 GLN=0 | yes | 1.71 | 1.66 | 5/3 (1.67) | 2 |
| pg_2 | A to GN | B=1 | yes | 6.28 | 1.92 | 5 | 2 |
| pg_2 | B to GN | A=1 | yes | 5.25 | 1.48 | 5 | 2 |
| pg_2 | A to PN | B=0 | yes | 6.99 | 2.96 | 5 | 2 |
| pg_2 | B to PN | A=0 | yes | 6.57 | 1.61 | 5 | 2 |
| pg_2 | A to H | B=0 | yes | 7.71 | 8.70 | one and two stages | one and two stages |
| pg_2 | A to H | B=1 |  | 7.15 | 4.45 | one and two stages | one and two stages |
| pg_2 | B to H | A=0 | yes | 7.18 | 7.35 | one and two stages | one and two stages |
| pg_2 | B to H | A=1 |  | 5.92 | 3.99 | one and two stages | one and two stages |
| xor2_2 | H to S | C=0 | yes | 2.50 | 10.81 | one and two stages | one and two stages |
| xor2_2 | H to S | C=1 |  | 2.93 | 4.80 | one and two stages | one and two stages |
| xor2_2 | C to S | H=0 | yes | 2.32 | 9.78 | one and two stages | one and two stages |
| xor2_2 | C to S | H=1 |  | 2.57 | 4.27 | one and two stages | one and two stages |
| xnor2_2 | H to S | C=0 |  | 2.75 | 4.53 | one and two stages | one and two stages |
| xnor2_2 | H to S | C=1 | yes | 2.62 | 8.76 | one and two stages | one and two stages |
| xnor2_2 | C to S | H=0 |  | 2.55 | 3.34 | one and two stages | one and two stages |
| xnor2_2 | C to S | H=1 | yes | 2.07 | 8.39 | one and two stages | one and two stages |

Each edge on its own, with the mean delay at h = 4 and the worst residual of the two fits:

| cell | arc | side state | g rise | g fall | p rise | p fall | delay at h = 4 (ps) | worst residual (ps) |
|---|---|---|---|---|---|---|---|---|
| inv_1 | A to Y | - | 1.09 | 0.91 | 1.07 | 1.31 | 50.9 | 0.3 |
| inv_2 | A to Y | - | 1.07 | 0.89 | 0.83 | 1.09 | 48.1 | 0.3 |
| inv_4 | A to Y | - | 1.06 | 0.88 | 0.83 | 1.10 | 47.6 | 0.3 |
| buf_4 | A to X | - | 0.37 | 0.36 | 7.43 | 8.00 | 91.2 | 1.1 |
| buf_8 | A to X | - | 0.36 | 0.35 | 7.14 | 7.71 | 87.8 | 1.1 |
| gray_aoi_2 | GU to GN | PU=0 GL=0 | 1.53 | 1.41 | 1.50 | 2.26 | 76.4 | 0.4 |
| gray_aoi_2 | GU to GN | PU=0 GL=1 | 2.12 | 1.39 | 2.90 | 2.34 | 94.7 | 0.6 |
| gray_aoi_2 | GU to GN | PU=1 GL=0 | 2.12 | 1.40 | 1.79 | 2.28 | 89.0 | 0.7 |
| gray_aoi_2 | PU to GN | GU=0 GL=1 | 2.45 | 1.46 | 4.66 | 3.95 | 119.3 | 0.7 |
| gray_aoi_2 | GL to GN | GU=0 PU=1 | 2.32 | 1.41 | 3.75 | 3.47 | 109.0 | 0.4 |
| gray_oai_2 | GUN to G | PUN=0 GLN=1 | 1.48 | 1.24 | 2.03 | 1.95 | 73.1 | 0.3 |
| gray_oai_2 | GUN to G | PUN=1 GLN=0 | 1.45 | 1.27 | 2.25 | 3.55 | 82.3 | 0.3 |
| gray_oai_2 | GUN to G | PUN=1 GLN=1 | 1.49 | 0.98 | 2.00 | 1.62 | 66.3 | 0.4 |
| gray_oai_2 | PUN to G | GUN=1 GLN=0 | 2.32 | 1.66 | 4.33 | 4.68 | 122.6 | 0.7 |
| gray_oai_2 | GLN to G | GUN=1 PUN=0 | 2.22 | 1.57 | 3.23 | 3.14 | 106.0 | 0.6 |
| black_aoi_2 | GU to GN | PU=0 GL=0 PL=0 | 1.54 | 1.42 | 1.51 | 2.26 | 76.6 | 0.5 |
| black_aoi_2 | GU to GN | PU=0 GL=1 PL=0 | 2.13 | 1.39 | 2.91 | 2.34 | 95.0 | 0.6 |
| black_aoi_2 | GU to GN | PU=1 GL=0 PL=0 | 2.12 | 1.40 | 1.80 | 2.28 | 89.2 | 0.7 |
| black_aoi_2 | PU to GN | GU=0 GL=1 PL=0 | 4.33 | 2.60 | 4.62 | 4.05 | 179.1 | 0.9 |
| black_aoi_2 | GL to GN | GU=0 PU=1 PL=0 | 2.32 | 1.41 | 3.77 | 3.48 | 109.1 | 0.4 |
| black_aoi_2 | PU to PN | GU=0 GL=0 PL=1 | 3.16 | 2.59 | 2.07 | 2.05 | 133.1 | 0.9 |
| black_aoi_2 | PL to PN | GU=0 PU=1 GL=0 | 1.32 | 1.16 | 1.46 | 1.55 | 63.5 | 0.4 |
| black_oai_2 | GUN to G | PUN=0 GLN=1 PLN=0 | 1.48 | 1.25 | 2.04 | 1.95 | 73.4 | 0.3 |
| black_oai_2 | GUN to G | PUN=1 GLN=0 PLN=0 | 1.46 | 1.28 | 2.26 | 3.56 | 82.6 | 0.2 |
| black_oai_2 | GUN to G | PUN=1 GLN=1 PLN=0 | 1.50 | 0.98 | 2.01 | 1.63 | 66.5 | 0.4 |
| black_oai_2 | PUN to G | GUN=1 GLN=0 PLN=1 | 4.46 | 3.00 | 4.28 | 4.75 | 191.1 | 0.9 |
| black_oai_2 | GLN to G | GUN=1 PUN=0 PLN=0 | 2.22 | 1.57 | 3.24 | 3.15 | 106.1 | 0.6 |
| black_oai_2 | PUN to P | GUN=0 GLN=0 PLN=0 | 4.40 | 2.85 | 2.66 | 3.41 | 172.6 | 0.8 |
| black_oai_2 | PLN to P | GUN=0 PUN=0 GLN=0 | 2.10 | 1.32 | 1.46 | 1.86 | 83.4 | 0.8 |
| pg_2 | A to GN | B=1 | 6.96 | 5.60 | 1.81 | 2.03 | 265.5 | 1.5 |
| pg_2 | B to GN | A=1 | 5.25 | 5.25 | 1.33 | 1.62 | 220.8 | 1.0 |
| pg_2 | A to PN | B=0 | 8.53 | 5.45 | 2.56 | 3.35 | 304.0 | 1.1 |
| pg_2 | B to PN | A=0 | 8.33 | 4.81 | 1.42 | 1.80 | 274.2 | 1.0 |
| pg_2 | A to H | B=0 | 8.54 | 6.89 | 7.73 | 9.66 | 388.8 | 1.4 |
| pg_2 | A to H | B=1 | 8.67 | 5.63 | 4.33 | 4.56 | 325.0 | 1.5 |
| pg_2 | B to H | A=0 | 8.29 | 6.08 | 6.31 | 8.39 | 354.7 | 1.8 |
| pg_2 | B to H | A=1 | 6.55 | 5.28 | 3.83 | 4.14 | 271.9 | 1.1 |
| xor2_2 | H to S | C=0 | 3.41 | 1.58 | 9.09 | 12.53 | 205.6 | 3.0 |
| xor2_2 | H to S | C=1 | 3.45 | 2.42 | 4.77 | 4.83 | 162.8 | 0.6 |
| xor2_2 | C to S | H=0 | 3.26 | 1.38 | 8.47 | 11.09 | 188.2 | 2.7 |
| xor2_2 | C to S | H=1 | 2.85 | 2.29 | 4.20 | 4.34 | 143.3 | 0.5 |
| xnor2_2 | H to S | C=0 | 3.23 | 2.27 | 4.30 | 4.77 | 152.7 | 1.0 |
| xnor2_2 | H to S | C=1 | 3.03 | 2.21 | 8.48 | 9.05 | 189.7 | 0.8 |
| xnor2_2 | C to S | H=0 | 3.05 | 2.05 | 3.31 | 3.37 | 133.2 | 0.6 |
| xnor2_2 | C to S | H=1 | 2.06 | 2.08 | 7.99 | 8.80 | 164.2 | 0.4 |

## Paper-method values

Every transistor is sized so that each pull-up and pull-down path has the resistance of a unit inverter with an NMOS of width 1 and a PMOS of width 2, so a stack of n devices takes n times the width. g of an input is its total gate width over the unit inverter's 3, and p is the total diffusion width on the output node over 3, taking diffusion and gate capacitance per width as equal.

Only the devices whose diffusion touches the output count towards p. The paper counts "the total transistor width on the output node" without naming the device of a series stack that sits there, so we follow the usual practice of the logical-effort method and place the branch with the least width at the output (the single GU PMOS of AOI21 and the single GUN NMOS of OAI21). Our schematics order their stacks the same way.

| circuit | input | NMOS width | PMOS width | gate width | g |
|---|---|---|---|---|---|
| inverter | A | 1 | 2 | 3 | 1 |
| NAND2 | PU | 2 | 2 | 4 | 4/3 (1.33) |
| NAND2 | PL | 2 | 2 | 4 | 4/3 (1.33) |
| NOR2 | PUN | 1 | 4 | 5 | 5/3 (1.67) |
| NOR2 | PLN | 1 | 4 | 5 | 5/3 (1.67) |
| AOI21 | GU | 1 | 4 | 5 | 5/3 (1.67) |
| AOI21 | PU | 2 | 4 | 6 | 2 |
| AOI21 | GL | 2 | 4 | 6 | 2 |
| OAI21 | GUN | 2 | 2 | 4 | 4/3 (1.33) |
| OAI21 | PUN | 2 | 4 | 6 | 2 |
| OAI21 | GLN | 2 | 4 | 6 | 2 |

| circuit | pull-down | pull-up | NMOS on output | PMOS on output | p |
|---|---|---|---|---|---|
| inverter | A | A | 1 | 2 | 1 |
| NAND2 | series(PU, PL) | parallel(PU, PL) | 2 | 4 | 2 |
| NOR2 | parallel(PUN, PLN) | series(PUN, PLN) | 2 | 4 | 2 |
| AOI21 | parallel(GU, series(PU, GL)) | series(GU, parallel(PU, GL)) | 3 | 4 | 7/3 (2.33) |
| OAI21 | series(GUN, parallel(PUN, GLN)) | parallel(GUN, series(PUN, GLN)) | 2 | 6 | 8/3 (2.67) |

The black cells' PU and PUN inputs drive both of their gates, so their g is the sum over the two gates, for example 10/3 (3.33) for PU of black_aoi_2. A and B of pg_2 drive its NAND2, its NOR2 and the PU and GL inputs of the AOI21 that gives H, so their g is the sum over all three, 5 for A.

For inverting static CMOS the paper quotes the mean of the two polarities, which for our cells is the mean of an AOI cell and its OAI partner. The fitted column uses the slowest side state of each input:

| cells | arc | fitted g | fitted p | paper g | paper p |
|---|---|---|---|---|---|
| gray_aoi_2 and gray_oai_2 | GU/GUN to GN/G | 1.56 | 2.76 | 1.50 | 2.50 |
| gray_aoi_2 and gray_oai_2 | PU/PUN to GN/G | 1.97 | 4.40 | 2.00 | 2.50 |
| gray_aoi_2 and gray_oai_2 | GL/GLN to GN/G | 1.88 | 3.40 | 2.00 | 2.50 |
| black_aoi_2 and black_oai_2 | GU/GUN to GN/G | 1.56 | 2.77 | 1.50 | 2.50 |
| black_aoi_2 and black_oai_2 | PU/PUN to GN/G | 3.60 | 4.42 | 3.50 | 2.50 |
| black_aoi_2 and black_oai_2 | GL/GLN to GN/G | 1.88 | 3.41 | 2.00 | 2.50 |
| black_aoi_2 and black_oai_2 | PU/PUN to PN/P | 3.25 | 2.55 | 3.50 | 2.00 |
| black_aoi_2 and black_oai_2 | PL/PLN to PN/P | 1.47 | 1.58 | 1.50 | 2.00 |

## Where the fitted values differ

Over the single-stage arcs in their slowest side state, fitted g runs from 14% below the paper-method value (PU to PN of black_aoi_2) to 40% above it (A to PN of pg_2). Fitted p spreads much further, from 26% below (B to GN of pg_2) to 86% above (PU to GN of black_aoi_2). The tables below split each figure into the parts that the extracted netlists and the Liberty file can account for.

| cell | arc | fitted g | paper g | g by width | g by Liberty capacitance | rise resistance | fall resistance |
|---|---|---|---|---|---|---|---|
| inv_1 | A to Y | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| inv_2 | A to Y | 0.98 | 1.00 | 1.00 | 0.98 | 1.01 | 1.00 |
| inv_4 | A to Y | 0.97 | 1.00 | 1.00 | 0.97 | 1.01 | 1.00 |
| gray_aoi_2 | GU to GN | 1.76 | 1.67 | 1.57 | 1.60 | 1.22 | 0.95 |
| gray_aoi_2 | PU to GN | 1.96 | 2.00 | 1.84 | 1.94 | 1.16 | 0.82 |
| gray_aoi_2 | GL to GN | 1.87 | 2.00 | 1.84 | 1.89 | 1.13 | 0.82 |
| gray_oai_2 | GUN to G | 1.36 | 1.33 | 1.21 | 1.43 | 0.93 | 0.98 |
| gray_oai_2 | PUN to G | 1.99 | 2.00 | 1.92 | 1.99 | 1.07 | 0.91 |
| gray_oai_2 | GLN to G | 1.90 | 2.00 | 1.92 | 1.94 | 1.06 | 0.89 |
| black_aoi_2 | GU to GN | 1.76 | 1.67 | 1.57 | 1.60 | 1.22 | 0.96 |
| black_aoi_2 | PU to GN | 3.47 | 3.33 | 3.25 | 3.33 | 1.20 | 0.86 |
| black_aoi_2 | GL to GN | 1.87 | 2.00 | 1.84 | 1.89 | 1.13 | 0.82 |
| black_aoi_2 | PU to PN | 2.87 | 3.33 | 3.25 | 3.33 | 0.87 | 0.85 |
| black_aoi_2 | PL to PN | 1.24 | 1.33 | 1.41 | 1.53 | 0.79 | 0.83 |
| black_oai_2 | GUN to G | 1.37 | 1.33 | 1.21 | 1.43 | 0.94 | 0.98 |
| black_oai_2 | PUN to G | 3.73 | 3.67 | 3.68 | 3.62 | 1.13 | 0.91 |
| black_oai_2 | GLN to G | 1.90 | 2.00 | 1.92 | 1.94 | 1.06 | 0.89 |
| black_oai_2 | PUN to P | 3.63 | 3.67 | 3.68 | 3.62 | 1.12 | 0.86 |
| black_oai_2 | PLN to P | 1.71 | 1.67 | 1.76 | 1.76 | 1.10 | 0.82 |
| pg_2 | A to GN | 6.28 | 5.00 | 6.86 | 7.07 | 0.91 | 0.87 |
| pg_2 | B to GN | 5.25 | 5.00 | 6.86 | 5.90 | 0.82 | 0.97 |
| pg_2 | A to PN | 6.99 | 5.00 | 6.86 | 7.07 | 1.11 | 0.84 |
| pg_2 | B to PN | 6.57 | 5.00 | 6.86 | 5.90 | 1.30 | 0.89 |

The width columns apply the paper's count to the devices of the extracted netlist, scaled to inv_1 at the cell's drive. The Liberty column is the pin capacitance of the tt Liberty file over that of inv_1 at the same drive, so it includes wiring and overlap. Each resistance is that edge's fitted g over the Liberty g and over inv_1's g for the same edge, so 1 is a path that drives exactly like an inverter of the cell's drive, which is what the paper assumes. The Liberty capacitance is measured with 50 fF on the outputs while the sweep's load copies have open outputs, so the resistance columns are close estimates rather than exact splits.

| cell | arc | fitted p | paper p | p by width | wiring in p | width and wiring |
|---|---|---|---|---|---|---|
| inv_1 | A to Y | 1.19 | 1.00 | 1.00 | 0.15 | 1.15 |
| inv_2 | A to Y | 0.96 | 1.00 | 1.00 | 0.09 | 1.09 |
| inv_4 | A to Y | 0.96 | 1.00 | 1.00 | 0.09 | 1.09 |
| gray_aoi_2 | GU to GN | 2.62 | 2.33 | 2.12 | 0.37 | 2.49 |
| gray_aoi_2 | PU to GN | 4.31 | 2.33 | 2.12 | 0.37 | 2.49 |
| gray_aoi_2 | GL to GN | 3.61 | 2.33 | 2.12 | 0.37 | 2.49 |
| gray_oai_2 | GUN to G | 2.90 | 2.67 | 2.63 | 0.42 | 3.05 |
| gray_oai_2 | PUN to G | 4.50 | 2.67 | 2.63 | 0.42 | 3.05 |
| gray_oai_2 | GLN to G | 3.19 | 2.67 | 2.63 | 0.42 | 3.05 |
| black_aoi_2 | GU to GN | 2.63 | 2.33 | 2.12 | 0.38 | 2.50 |
| black_aoi_2 | PU to GN | 4.33 | 2.33 | 2.12 | 0.38 | 2.50 |
| black_aoi_2 | GL to GN | 3.62 | 2.33 | 2.12 | 0.38 | 2.50 |
| black_aoi_2 | PU to PN | 2.06 | 2.00 | 2.26 | 0.26 | 2.53 |
| black_aoi_2 | PL to PN | 1.51 | 2.00 | 2.26 | 0.26 | 2.53 |
| black_oai_2 | GUN to G | 2.91 | 2.67 | 2.63 | 0.43 | 3.06 |
| black_oai_2 | PUN to G | 4.51 | 2.67 | 2.63 | 0.43 | 3.06 |
| black_oai_2 | GLN to G | 3.20 | 2.67 | 2.63 | 0.43 | 3.06 |
| black_oai_2 | PUN to P | 3.04 | 2.00 | 2.11 | 0.26 | 2.37 |
| black_oai_2 | PLN to P | 1.66 | 2.00 | 2.11 | 0.26 | 2.37 |
| pg_2 | A to GN | 1.92 | 2.00 | 2.24 | 0.28 | 2.51 |
| pg_2 | B to GN | 1.48 | 2.00 | 2.24 | 0.28 | 2.51 |
| pg_2 | A to PN | 2.96 | 2.00 | 2.13 | 0.27 | 2.41 |
| pg_2 | B to PN | 1.61 | 2.00 | 2.13 | 0.27 | 2.41 |

- Sizing. inv_1's PMOS is 2.62 times as wide as its NMOS, not 2, and the prefix cells' fingers were set by FO4 balance sweeps within the finger heights that the band allows. Where that departs from the unit rule the width g moves off the paper value, most for B to PN of pg_2 (6.86 against 5.00).
- Edges. inv_1 has a rise g of 1.09 and a fall g of 0.91, so at tt its pull-up is still the slower one. The rise g is the larger in every one of the 23 arcs. The paper, like our first table, quotes the mean of the two edges, which hides this.
- Stacks. gray_aoi_2 follows the unit rule closely (its width g is within 8% of the paper value). Its two-NMOS stacks fall with a resistance of 0.82 against 0.95 for the single GU NMOS, while its two-PMOS stacks rise with 1.13 to 1.22. An NMOS stack that does better than two resistors in series is what velocity saturation predicts, because each device of the stack works at part of the drain voltage. The PMOS stacks show no such gain. Over every cell the two-NMOS stacks lie at 0.82 to 0.98 and the two-PMOS stacks at 1.06 to 1.30, the highest being B to PN of pg_2. Those ranges also carry the departures from the unit rule listed under sizing.
- Side states. GU of gray_aoi_2 is 24% slower at h = 4 in PU=0 GL=1 than in PU=0 GL=0, where both devices of the parallel pair conduct (rise and fall resistance 0.88 and 0.97 against 1.22 and 0.95). GUN of gray_oai_2 is 24% slower at h = 4 in PUN=1 GLN=0 than in PUN=1 GLN=1, where both devices of the parallel pair conduct (rise and fall resistance 0.96 and 0.75 against 0.93 and 0.98). The paper gives one value per input, and our tables list every state.
- Parasitics. The width count plus the output wiring accounts for p of GU and GUN (GU of gray_aoi_2 has 2.62 against 2.49, GUN of gray_oai_2 has 2.90 against 3.05), but the other inputs have a larger p. The order of p follows the devices from the output to the rail on every gate: PU over GL over GU on GN of gray_aoi_2, PU over GL over GU on GN of black_aoi_2, PU over PL on PN of black_aoi_2, PUN over GLN over GUN on G of gray_oai_2, PUN over GLN over GUN on G of black_oai_2, PUN over PLN on P of black_oai_2. An internal node adds to p whenever the arc's side state holds a device on between it and the output. In the PU and GL arcs of an AOI cell GU is low, so the GU PMOS joins node x (between it and the PU-GL pair in the schematic) to GN and x swings with the output. The NMOS stacks hold GL next to GN and PU next to VSS, so in the PU arc GL is high and joins the y nodes of the stacks to GN, while in the GL arc PU ties them to VSS. The OAI, NAND2 and NOR2 gates repeat the pattern with the networks swapped. The paper counts only the output node.
- Wiring. The output wiring of the tall cells adds 0.26 to 0.43 to p of the multi-input gates and 0.09 to 0.15 to the inverters, in units of the cell's own drive. The paper's method has no wire term.
- Buffers. buf_4 fits g = 0.37 and p = 7.72 and buf_8 fits g = 0.36 and p = 7.42. The slope is that of the output stage alone and the intercept holds the whole first stage, so neither compares with a single gate.

## p before and after the stack reorder

The four prefix cells were redrawn with their two-device series stacks reordered, so that the device of the lower operand sits next to the output. The earlier figures below are not a rerun. They are fitted from the sweep results saved in study/before, which study/sweep.tcl wrote for the cells as drawn at commit 7a17832. Each sweep is fitted with tau from its own inv_1 (9.85 ps before and 9.85 ps after), and p is the mean over the rise and fall edges. The slowest column marks the side state with the greatest mean delay at h = 4, with before or after where the two sweeps disagree.

pg_2, xor2_2 and xnor2_2 were not drawn at that commit, so they have no rows here.

| cell | arc | side state | slowest at h = 4 | p before | p after | change |
|---|---|---|---|---|---|---|
| inv_1 | A to Y | - | yes | 1.19 | 1.19 | 0.00 |
| inv_2 | A to Y | - | yes | 0.96 | 0.96 | 0.00 |
| inv_4 | A to Y | - | yes | 0.96 | 0.96 | 0.00 |
| buf_4 | A to X | - | yes | 7.72 | 7.72 | 0.00 |
| buf_8 | A to X | - | yes | 7.42 | 7.42 | 0.00 |
| gray_aoi_2 | GU to GN | PU=0 GL=0 |  | 1.89 | 1.88 | -0.01 |
| gray_aoi_2 | GU to GN | PU=0 GL=1 | after | 2.03 | 2.62 | +0.59 |
| gray_aoi_2 | GU to GN | PU=1 GL=0 | before | 2.56 | 2.03 | -0.52 |
| gray_aoi_2 | PU to GN | GU=0 GL=1 | yes | 3.72 | 4.31 | +0.59 |
| gray_aoi_2 | GL to GN | GU=0 PU=1 | yes | 4.27 | 3.61 | -0.66 |
| gray_oai_2 | GUN to G | PUN=0 GLN=1 | before | 2.88 | 1.99 | -0.89 |
| gray_oai_2 | GUN to G | PUN=1 GLN=0 | after | 1.97 | 2.90 | +0.93 |
| gray_oai_2 | GUN to G | PUN=1 GLN=1 |  | 1.79 | 1.81 | +0.02 |
| gray_oai_2 | PUN to G | GUN=1 GLN=0 | yes | 3.16 | 4.50 | +1.34 |
| gray_oai_2 | GLN to G | GUN=1 PUN=0 | yes | 4.49 | 3.19 | -1.31 |
| black_aoi_2 | GU to GN | PU=0 GL=0 PL=0 |  | 1.90 | 1.89 | -0.01 |
| black_aoi_2 | GU to GN | PU=0 GL=1 PL=0 | after | 2.04 | 2.63 | +0.59 |
| black_aoi_2 | GU to GN | PU=1 GL=0 PL=0 | before | 2.56 | 2.04 | -0.52 |
| black_aoi_2 | PU to GN | GU=0 GL=1 PL=0 | yes | 3.76 | 4.33 | +0.58 |
| black_aoi_2 | GL to GN | GU=0 PU=1 PL=0 | yes | 4.27 | 3.62 | -0.65 |
| black_aoi_2 | PU to PN | GU=0 GL=0 PL=1 | yes | 1.61 | 2.06 | +0.45 |
| black_aoi_2 | PL to PN | GU=0 PU=1 GL=0 | yes | 2.17 | 1.51 | -0.67 |
| black_oai_2 | GUN to G | PUN=0 GLN=1 PLN=0 | before | 2.88 | 2.00 | -0.88 |
| black_oai_2 | GUN to G | PUN=1 GLN=0 PLN=0 | after | 1.97 | 2.91 | +0.94 |
| black_oai_2 | GUN to G | PUN=1 GLN=1 PLN=0 |  | 1.79 | 1.82 | +0.02 |
| black_oai_2 | PUN to G | GUN=1 GLN=0 PLN=1 | yes | 3.19 | 4.51 | +1.32 |
| black_oai_2 | GLN to G | GUN=1 PUN=0 PLN=0 | yes | 4.50 | 3.20 | -1.30 |
| black_oai_2 | PUN to P | GUN=0 GLN=0 PLN=0 | yes | 1.82 | 3.04 | +1.22 |
| black_oai_2 | PLN to P | GUN=0 PUN=0 GLN=0 | yes | 3.17 | 1.66 | -1.51 |

## Hand-calculation check

study/hand.tcl estimates tau and p_inv of inv_1 from the gate, overlap, junction and wiring capacitance of its extracted netlist, the channel charge that its devices pass to the output as they switch, and the on-resistance of its devices (one ngspice run). A figure passes when the fitted value over the hand value lies between 0.67 and 1.5, which catches a factor of 2 either way. inv_1's own g is 1 by the definition of tau, so tau (ps per unit of h) is the figure that is checked, and every other g is a multiple of it. Without the channel charge the hand p_inv is 0.52, so the textbook count of overlap, junction and wiring capacitance alone would fail.

| quantity | hand | fitted | fitted / hand | verdict |
|---|---|---|---|---|
| tau_ps | 12.88 | 9.85 | 0.76 | pass |
| p_inv | 0.83 | 1.19 | 1.43 | pass |

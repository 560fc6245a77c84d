# Cells

Each cell is drawn by its function's script in cells/FUNCTION/ on the row template of doc/template.md. Areas are those that `signoff run signoff/sky130_bl_sc_t16.toml` reports as CELL.area_um2 (commit 2d98e68).

| cell | function | width (sites) | area (um2) | devices |
|---|---|---|---|---|
| sky130_bl_sc_t16__tap_1 | substrate and n-well tap | 1 | 2.5024 | none |
| sky130_bl_sc_t16__inv_4 | Y = !A | 5 | 12.512 | NMOS 4 x 0.84 um, PMOS 4 x 2.2 um, L = 0.15 um |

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

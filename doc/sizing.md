<!-- Written by study/sizing.tcl from `tclsh study/sizing.tcl report build/sizing doc/sizing.md` at 702f652 -->

# Sizing of the prefix cells

The FO4 rows ask each prefix cell to rise and fall within 10% of each other at tt and ss, over every arc and side state of its FO4 bench. This note sweeps the sizes that the band of the four prefix cells can take, on extracted netlists, and picks the sizing that the cells draw. It is written by `make sizing`, which runs `tclsh study/sizing.tcl variant` for each variant and then `tclsh study/sizing.tcl report build/sizing doc/sizing.md`. The variants were run at commit 702f652.

## Method

- Each variant is drawn by the cell's own draw procedure (the cell script up to its DRIVES line, called with the variant's sizes) in a run folder of its own under build/sizing. Its schematic is the cell's schematic with the same widths and finger counts. `signoff extract` matches the layout to that schematic and writes the netlist, and the cell's FO4 bench (benches/fo4_CELL.sp, as the FO4 rows run it) is run on that netlist at tt, ss, ff and ff_hot by study/balance.tcl.
- Knobs: wn and wp, the finger heights of the NMOS and PMOS rows, which stop at the rows' heights in the band (0.84 um and 2.16 um). The parallel pair and the series device in its row share one finger height, so the pair's width against the series device is set by the series device's finger count: four fingers (pair 2:1 over the series device) or two (4:1). The upper input's branch in the other row, beside the stacks, takes two or four fingers. Upper input's fingers are written as gu_nmos and gu_pmos (gun_pmos and gun_nmos in the OAI cells), the count of fingers in each row.
- Score: the worst skew over every arc and side state at tt and ss, the corners of the FO4 rows. The least score is chosen, and on a tie the lower GL (GLN) delay at tt, the mean of its rise and fall. ff and ff_hot are reported and judged by nothing.
- Area: no knob of the grid moves a gate or a column, so every variant of a cell has the same width. It is given with each cell.
- Not run: DRC of the variants. signoff extract matches each variant's layout to its schematic, and only the sizing the cells draw passes signoff's drc in the library's run.

## gray_aoi_2

Width 5.98 um, area 32.53 um2, the same for every variant. Variants are listed by their worst skew at tt and ss, least first. Each corner gives the worst skew and its arc, and GL is the mean of the rise and fall of the lower generate input's arc at FO4:

| variant | widths (um) | upper input's fingers | worst at tt | worst at ss | worst at ff | worst at ff_hot | worst at tt and ss | GL at tt (ps) | GL at ss (ps) |
|---|---|---|---|---|---|---|---|---|---|
| n0.84_p1.96_nmos2_pmos4 | wn 0.84, wp 1.96 | gu_nmos 2, gu_pmos 4 | 32.4% (pu_gn_gu0_gl1) | 31.0% (gu_gn_pu0_gl0) | 59.8% (pu_gn_gu0_gl1) | 38.4% (gu_gn_pu0_gl0) | 32.4% | 81.1 | 119.2 |
| n0.74_p1.76_nmos2_pmos4 | wn 0.74, wp 1.76 | gu_nmos 2, gu_pmos 4 | 29.0% (pu_gn_gu0_gl1) | 34.3% (gu_gn_pu0_gl0) | 58.3% (pu_gn_gu0_gl1) | 40.6% (gu_gn_pu0_gl0) | 34.3% | 86.7 | 127.4 |
| n0.84_p2.06_nmos2_pmos4 | wn 0.84, wp 2.06 | gu_nmos 2, gu_pmos 4 | 25.7% (pu_gn_gu0_gl1) | 36.9% (gu_gn_pu0_gl0) | 51.3% (pu_gn_gu0_gl1) | 45.0% (gu_gn_pu0_gl0) | 36.9% | 80.4 | 118.6 |
| n0.84_p1.86_nmos2_pmos4 | wn 0.84, wp 1.86 | gu_nmos 2, gu_pmos 4 | 39.9% (pu_gn_gu0_gl1) | 24.9% (gu_gn_pu0_gl0) | 69.2% (pu_gn_gu0_gl1) | 31.7% (gu_gn_pu0_gl0) | 39.9% | 82.0 | 120.0 |
| n0.74_p1.86_nmos2_pmos4 | wn 0.74, wp 1.86 | gu_nmos 2, gu_pmos 4 | 25.7% (gu_gn_pu0_gl0) | 41.3% (gu_gn_pu0_gl0) | 48.9% (pu_gn_gu0_gl1) | 48.1% (gu_gn_pu0_gl0) | 41.3% | 85.8 | 126.6 |
| n0.84_p2.16_nmos2_pmos4 | wn 0.84, wp 2.16 | gu_nmos 2, gu_pmos 4 | 28.2% (gu_gn_pu0_gl0) | 42.8% (gu_gn_pu0_gl0) | 43.7% (pu_gn_gu0_gl1) | 51.5% (gu_gn_pu0_gl0) | 42.8% | 79.9 | 118.2 |
| n0.64_p2.16_nmos4_pmos4 | wn 0.64, wp 2.16 | gu_nmos 4, gu_pmos 4 | 47.6% (gu_gn_pu0_gl1) | 43.8% (gl_gn_gu0_pu1) | 69.7% (gu_gn_pu0_gl1) | 33.7% (gl_gn_gu0_pu1) | 47.6% | 91.5 | 138.5 |
| n0.74_p1.96_nmos2_pmos4 | wn 0.74, wp 1.96 | gu_nmos 2, gu_pmos 4 | 32.1% (gu_gn_pu0_gl0) | 48.2% (gu_gn_pu0_gl0) | 40.6% (pu_gn_gu0_gl1) | 55.6% (gu_gn_pu0_gl0) | 48.2% | 85.0 | 126.1 |
| n0.84_p1.76_nmos2_pmos4 | wn 0.84, wp 1.76 | gu_nmos 2, gu_pmos 4 | 48.3% (pu_gn_gu0_gl1) | 22.9% (gu_gn_pu0_gl1) | 79.8% (pu_gn_gu0_gl1) | 27.3% (pu_gn_gu0_gl1) | 48.3% | 83.1 | 121.1 |
| n0.74_p2.06_nmos2_pmos4 | wn 0.74, wp 2.06 | gu_nmos 2, gu_pmos 4 | 38.4% (gu_gn_pu0_gl0) | 54.9% (gu_gn_pu0_gl0) | 33.1% (pu_gn_gu0_gl1) | 62.9% (gu_gn_pu0_gl0) | 54.9% | 84.5 | 125.7 |
| n0.64_p2.06_nmos4_pmos4 | wn 0.64, wp 2.06 | gu_nmos 4, gu_pmos 4 | 55.1% (gu_gn_pu0_gl1) | 37.0% (gl_gn_gu0_pu1) | 78.8% (gu_gn_pu0_gl1) | 32.4% (gu_gn_pu0_gl1) | 55.1% | 91.8 | 138.4 |
| n0.64_p1.76_nmos2_pmos4 | wn 0.64, wp 1.76 | gu_nmos 2, gu_pmos 4 | 38.1% (gu_gn_pu0_gl0) | 56.3% (gu_gn_pu0_gl0) | 35.9% (pu_gn_gu0_gl1) | 61.6% (gu_gn_pu0_gl0) | 56.3% | 92.2 | 137.2 |
| n0.74_p2.16_nmos2_pmos4 | wn 0.74, wp 2.16 | gu_nmos 2, gu_pmos 4 | 44.6% (gu_gn_pu0_gl0) | 61.5% (gu_gn_pu0_gl0) | 28.3% (gu_gn_pu0_gl0) | 70.2% (gu_gn_pu0_gl0) | 61.5% | 84.1 | 125.6 |
| n0.64_p1.96_nmos4_pmos4 | wn 0.64, wp 1.96 | gu_nmos 4, gu_pmos 4 | 63.4% (gu_gn_pu0_gl1) | 43.6% (gu_gn_pu0_gl1) | 88.8% (gu_gn_pu0_gl1) | 39.4% (gu_gn_pu0_gl1) | 63.4% | 92.2 | 138.5 |
| n0.64_p1.86_nmos2_pmos4 | wn 0.64, wp 1.86 | gu_nmos 2, gu_pmos 4 | 45.5% (gu_gn_pu0_gl0) | 64.4% (gu_gn_pu0_gl0) | 27.8% (pu_gn_gu0_gl1) | 70.2% (gu_gn_pu0_gl0) | 64.4% | 91.5 | 136.7 |
| n0.74_p2.16_nmos4_pmos4 | wn 0.74, wp 2.16 | gu_nmos 4, gu_pmos 4 | 69.9% (gu_gn_pu0_gl1) | 50.4% (gu_gn_pu0_gl1) | 91.8% (gu_gn_pu0_gl1) | 44.1% (gu_gn_pu0_gl1) | 69.9% | 85.4 | 127.6 |
| n0.64_p1.96_nmos2_pmos4 | wn 0.64, wp 1.96 | gu_nmos 2, gu_pmos 4 | 52.9% (gu_gn_pu0_gl0) | 72.4% (gu_gn_pu0_gl0) | 32.2% (gu_gn_pu0_gl0) | 78.7% (gu_gn_pu0_gl0) | 72.4% | 90.9 | 136.5 |
| n0.64_p1.86_nmos4_pmos4 | wn 0.64, wp 1.86 | gu_nmos 4, gu_pmos 4 | 72.6% (gu_gn_pu0_gl1) | 51.5% (gu_gn_pu0_gl1) | 100.1% (gu_gn_pu0_gl1) | 47.2% (gu_gn_pu0_gl1) | 72.6% | 92.8 | 138.8 |
| n0.74_p2.06_nmos4_pmos4 | wn 0.74, wp 2.06 | gu_nmos 4, gu_pmos 4 | 78.5% (gu_gn_pu0_gl1) | 57.9% (gu_gn_pu0_gl1) | 102.1% (gu_gn_pu0_gl1) | 51.4% (gu_gn_pu0_gl1) | 78.5% | 85.8 | 127.8 |
| n0.64_p2.06_nmos2_pmos4 | wn 0.64, wp 2.06 | gu_nmos 2, gu_pmos 4 | 60.2% (gu_gn_pu0_gl0) | 80.2% (gu_gn_pu0_gl0) | 39.0% (gu_gn_pu0_gl0) | 87.2% (gu_gn_pu0_gl0) | 80.2% | 90.6 | 136.4 |
| n0.64_p1.76_nmos4_pmos4 | wn 0.64, wp 1.76 | gu_nmos 4, gu_pmos 4 | 83.0% (gu_gn_pu0_gl1) | 60.3% (gu_gn_pu0_gl1) | 112.8% (gu_gn_pu0_gl1) | 55.9% (gu_gn_pu0_gl1) | 83.0% | 93.6 | 139.3 |
| n0.64_p2.16_nmos2_pmos4 | wn 0.64, wp 2.16 | gu_nmos 2, gu_pmos 4 | 67.3% (gu_gn_pu0_gl0) | 87.9% (gu_gn_pu0_gl0) | 45.7% (gu_gn_pu0_gl0) | 95.6% (gu_gn_pu0_gl0) | 87.9% | 90.3 | 136.6 |
| n0.74_p1.96_nmos4_pmos4 | wn 0.74, wp 1.96 | gu_nmos 4, gu_pmos 4 | 88.1% (gu_gn_pu0_gl1) | 66.1% (gu_gn_pu0_gl1) | 113.5% (gu_gn_pu0_gl1) | 59.5% (gu_gn_pu0_gl1) | 88.1% | 86.4 | 128.2 |
| n0.84_p2.16_nmos4_pmos4 | wn 0.84, wp 2.16 | gu_nmos 4, gu_pmos 4 | 90.8% (gu_gn_pu0_gl1) | 69.3% (gu_gn_pu0_gl1) | 112.8% (gu_gn_pu0_gl1) | 61.4% (gu_gn_pu0_gl1) | 90.8% | 81.3 | 120.4 |
| n0.74_p1.86_nmos4_pmos4 | wn 0.74, wp 1.86 | gu_nmos 4, gu_pmos 4 | 98.8% (gu_gn_pu0_gl1) | 75.2% (gu_gn_pu0_gl1) | 126.3% (gu_gn_pu0_gl1) | 68.5% (gu_gn_pu0_gl1) | 98.8% | 87.2 | 128.8 |
| n0.84_p2.06_nmos4_pmos4 | wn 0.84, wp 2.06 | gu_nmos 4, gu_pmos 4 | 100.5% (gu_gn_pu0_gl1) | 77.7% (gu_gn_pu0_gl1) | 124.2% (gu_gn_pu0_gl1) | 69.7% (gu_gn_pu0_gl1) | 100.5% | 81.8 | 120.8 |
| n0.74_p1.76_nmos4_pmos4 | wn 0.74, wp 1.76 | gu_nmos 4, gu_pmos 4 | 110.8% (gu_gn_pu0_gl1) | 85.5% (gu_gn_pu0_gl1) | 140.7% (gu_gn_pu0_gl1) | 78.6% (gu_gn_pu0_gl1) | 110.8% | 88.2 | 129.7 |
| n0.84_p1.96_nmos4_pmos4 | wn 0.84, wp 1.96 | gu_nmos 4, gu_pmos 4 | 111.3% (gu_gn_pu0_gl1) | 87.0% (gu_gn_pu0_gl1) | 137.0% (gu_gn_pu0_gl1) | 78.8% (gu_gn_pu0_gl1) | 111.3% | 82.6 | 121.5 |
| n0.84_p1.86_nmos4_pmos4 | wn 0.84, wp 1.86 | gu_nmos 4, gu_pmos 4 | 123.4% (gu_gn_pu0_gl1) | 97.4% (gu_gn_pu0_gl1) | 151.2% (gu_gn_pu0_gl1) | 88.9% (gu_gn_pu0_gl1) | 123.4% | 83.5 | 122.4 |
| n0.64_p2.16_nmos4_pmos2 | wn 0.64, wp 2.16 | gu_nmos 4, gu_pmos 2 | 130.7% (gu_gn_pu0_gl1) | 100.9% (gu_gn_pu0_gl1) | 170.0% (gu_gn_pu0_gl1) | 104.2% (gu_gn_pu0_gl1) | 130.7% | 97.2 | 143.0 |
| n0.84_p1.76_nmos4_pmos4 | wn 0.84, wp 1.76 | gu_nmos 4, gu_pmos 4 | 136.9% (gu_gn_pu0_gl1) | 109.0% (gu_gn_pu0_gl1) | 167.2% (gu_gn_pu0_gl1) | 100.2% (gu_gn_pu0_gl1) | 136.9% | 84.6 | 123.5 |
| n0.64_p2.06_nmos4_pmos2 | wn 0.64, wp 2.06 | gu_nmos 4, gu_pmos 2 | 142.3% (gu_gn_pu0_gl1) | 110.7% (gu_gn_pu0_gl1) | 184.3% (gu_gn_pu0_gl1) | 114.3% (gu_gn_pu0_gl1) | 142.3% | 98.4 | 144.1 |
| n0.64_p1.96_nmos4_pmos2 | wn 0.64, wp 1.96 | gu_nmos 4, gu_pmos 2 | 155.1% (gu_gn_pu0_gl1) | 121.6% (gu_gn_pu0_gl1) | 200.1% (gu_gn_pu0_gl1) | 125.4% (gu_gn_pu0_gl1) | 155.1% | 99.8 | 145.6 |
| n0.74_p2.16_nmos4_pmos2 | wn 0.74, wp 2.16 | gu_nmos 4, gu_pmos 2 | 166.1% (gu_gn_pu0_gl1) | 132.7% (gu_gn_pu0_gl1) | 205.9% (gu_gn_pu0_gl1) | 134.2% (gu_gn_pu0_gl1) | 166.1% | 92.3 | 134.1 |
| n0.64_p1.86_nmos4_pmos2 | wn 0.64, wp 1.86 | gu_nmos 4, gu_pmos 2 | 169.3% (gu_gn_pu0_gl1) | 133.7% (gu_gn_pu0_gl1) | 217.7% (gu_gn_pu0_gl1) | 137.7% (gu_gn_pu0_gl1) | 169.3% | 101.4 | 147.3 |
| n0.74_p2.06_nmos4_pmos2 | wn 0.74, wp 2.06 | gu_nmos 4, gu_pmos 2 | 179.5% (gu_gn_pu0_gl1) | 144.1% (gu_gn_pu0_gl1) | 222.1% (gu_gn_pu0_gl1) | 145.8% (gu_gn_pu0_gl1) | 179.5% | 93.6 | 135.6 |
| n0.64_p1.76_nmos4_pmos2 | wn 0.64, wp 1.76 | gu_nmos 4, gu_pmos 2 | 185.2% (gu_gn_pu0_gl1) | 147.2% (gu_gn_pu0_gl1) | 237.5% (gu_gn_pu0_gl1) | 151.5% (gu_gn_pu0_gl1) | 185.2% | 103.3 | 149.4 |
| n0.74_p1.96_nmos4_pmos2 | wn 0.74, wp 1.96 | gu_nmos 4, gu_pmos 2 | 194.3% (gu_gn_pu0_gl1) | 156.8% (gu_gn_pu0_gl1) | 240.0% (gu_gn_pu0_gl1) | 158.6% (gu_gn_pu0_gl1) | 194.3% | 95.2 | 137.3 |
| n0.84_p2.16_nmos4_pmos2 | wn 0.84, wp 2.16 | gu_nmos 4, gu_pmos 2 | 199.3% (gu_gn_pu0_gl1) | 162.4% (gu_gn_pu0_gl1) | 239.9% (gu_gn_pu0_gl1) | 163.0% (gu_gn_pu0_gl1) | 199.3% | 89.1 | 128.5 |
| n0.74_p1.86_nmos4_pmos2 | wn 0.74, wp 1.86 | gu_nmos 4, gu_pmos 2 | 210.7% (gu_gn_pu0_gl1) | 170.8% (gu_gn_pu0_gl1) | 260.0% (gu_gn_pu0_gl1) | 172.8% (gu_gn_pu0_gl1) | 210.7% | 97.0 | 139.3 |
| n0.84_p2.06_nmos4_pmos2 | wn 0.84, wp 2.06 | gu_nmos 4, gu_pmos 2 | 214.3% (gu_gn_pu0_gl1) | 175.3% (gu_gn_pu0_gl1) | 257.9% (gu_gn_pu0_gl1) | 176.0% (gu_gn_pu0_gl1) | 214.3% | 90.6 | 130.1 |
| n0.74_p1.76_nmos4_pmos2 | wn 0.74, wp 1.76 | gu_nmos 4, gu_pmos 2 | 229.1% (gu_gn_pu0_gl1) | 186.5% (gu_gn_pu0_gl1) | 282.4% (gu_gn_pu0_gl1) | 188.5% (gu_gn_pu0_gl1) | 229.1% | 99.1 | 141.7 |
| n0.84_p1.96_nmos4_pmos2 | wn 0.84, wp 1.96 | gu_nmos 4, gu_pmos 2 | 231.0% (gu_gn_pu0_gl1) | 189.6% (gu_gn_pu0_gl1) | 277.8% (gu_gn_pu0_gl1) | 190.4% (gu_gn_pu0_gl1) | 231.0% | 92.3 | 132.1 |
| n0.84_p1.86_nmos4_pmos2 | wn 0.84, wp 1.86 | gu_nmos 4, gu_pmos 2 | 249.5% (gu_gn_pu0_gl1) | 205.4% (gu_gn_pu0_gl1) | 300.1% (gu_gn_pu0_gl1) | 206.3% (gu_gn_pu0_gl1) | 249.5% | 94.2 | 134.3 |
| n0.84_p1.76_nmos4_pmos2 | wn 0.84, wp 1.76 | gu_nmos 4, gu_pmos 2 | 270.2% (gu_gn_pu0_gl1) | 223.1% (gu_gn_pu0_gl1) | 325.0% (gu_gn_pu0_gl1) | 224.0% (gu_gn_pu0_gl1) | 270.2% | 96.5 | 136.9 |

Chosen: n0.84_p1.96_nmos2_pmos4 (wn 0.84, wp 1.96, gu_nmos 2, gu_pmos 4), worst 32.4% at tt and ss. It has the least worst skew of the grid, against 42.8% for the sizing the study began with (n0.84_p2.16_nmos2_pmos4), at the same area. Its GL delay at tt is 81.1 ps against 79.9 ps, a change of +1.6%. The cell script draws this sizing.

## gray_oai_2

Width 5.98 um, area 32.53 um2, the same for every variant. Variants are listed by their worst skew at tt and ss, least first. Each corner gives the worst skew and its arc, and GL is the mean of the rise and fall of the lower generate input's arc at FO4:

| variant | widths (um) | upper input's fingers | worst at tt | worst at ss | worst at ff | worst at ff_hot | worst at tt and ss | GL at tt (ps) | GL at ss (ps) |
|---|---|---|---|---|---|---|---|---|---|
| n0.76_p2.16_pmos2_nmos4 | wn 0.76, wp 2.16 | gun_pmos 2, gun_nmos 4 | 39.3% (gun_g_pun1_gln1) | 35.2% (gun_g_pun1_gln0) | 69.4% (gun_g_pun1_gln1) | 29.5% (gun_g_pun1_gln1) | 39.3% | 77.0 | 112.9 |
| n0.66_p1.96_pmos2_nmos4 | wn 0.66, wp 1.96 | gun_pmos 2, gun_nmos 4 | 33.1% (gun_g_pun1_gln1) | 44.0% (gun_g_pun1_gln0) | 66.0% (gun_g_pun1_gln1) | 24.4% (gun_g_pun1_gln1) | 44.0% | 82.7 | 121.7 |
| n0.72_p2.16_pmos2_nmos4 | wn 0.72, wp 2.16 | gun_pmos 2, gun_nmos 4 | 32.3% (gun_g_pun1_gln1) | 44.1% (gun_g_pun1_gln0) | 61.9% (gun_g_pun1_gln1) | 23.2% (gun_g_pun1_gln1) | 44.1% | 78.2 | 115.1 |
| n0.60_p1.76_pmos2_nmos4 | wn 0.60, wp 1.76 | gun_pmos 2, gun_nmos 4 | 33.5% (gun_g_pun1_gln1) | 44.6% (gun_g_pun1_gln0) | 70.4% (gun_g_pun1_gln1) | 25.5% (gun_g_pun1_gln1) | 44.6% | 88.5 | 130.2 |
| n0.72_p1.96_pmos2_nmos4 | wn 0.72, wp 1.96 | gun_pmos 2, gun_nmos 4 | 45.0% (gun_g_pun1_gln1) | 29.5% (gun_g_pun1_gln0) | 78.8% (gun_g_pun1_gln1) | 35.0% (gun_g_pun1_gln1) | 45.0% | 80.6 | 117.7 |
| n0.80_p2.16_pmos2_nmos4 | wn 0.80, wp 2.16 | gun_pmos 2, gun_nmos 4 | 46.0% (gun_g_pun1_gln1) | 27.5% (gun_g_pun1_gln0) | 76.6% (gun_g_pun1_gln1) | 35.5% (gun_g_pun1_gln1) | 46.0% | 76.1 | 111.1 |
| n0.66_p1.76_pmos2_nmos4 | wn 0.66, wp 1.76 | gun_pmos 2, gun_nmos 4 | 47.5% (gun_g_pun1_gln1) | 27.9% (gun_g_pun1_gln0) | 85.6% (gun_g_pun1_gln1) | 37.7% (gun_g_pun1_gln1) | 47.5% | 85.6 | 125.0 |
| n0.84_p2.16_pmos2_nmos4 | wn 0.84, wp 2.16 | gun_pmos 2, gun_nmos 4 | 52.5% (gun_g_pun1_gln1) | 28.5% (gun_g_pun1_gln1) | 83.6% (gun_g_pun1_gln1) | 41.5% (gun_g_pun1_gln1) | 52.5% | 75.3 | 109.6 |
| n0.76_p1.96_pmos2_nmos4 | wn 0.76, wp 1.96 | gun_pmos 2, gun_nmos 4 | 52.6% (gun_g_pun1_gln1) | 27.6% (gun_g_pun1_gln1) | 87.1% (gun_g_pun1_gln1) | 41.8% (gun_g_pun1_gln1) | 52.6% | 79.5 | 115.7 |
| n0.80_p1.96_pmos2_nmos4 | wn 0.80, wp 1.96 | gun_pmos 2, gun_nmos 4 | 59.9% (gun_g_pun1_gln1) | 34.1% (gun_g_pun1_gln1) | 95.0% (gun_g_pun1_gln1) | 48.5% (gun_g_pun1_gln1) | 59.9% | 78.6 | 114.1 |
| n0.66_p2.16_pmos2_nmos4 | wn 0.66, wp 2.16 | gun_pmos 2, gun_nmos 4 | 27.9% (gun_g_pun1_gln0) | 60.3% (gun_g_pun1_gln0) | 50.2% (gun_g_pun1_gln1) | 32.5% (gun_g_pun1_gln0) | 60.3% | 80.5 | 119.3 |
| n0.72_p1.76_pmos2_nmos4 | wn 0.72, wp 1.76 | gun_pmos 2, gun_nmos 4 | 60.7% (gun_g_pun1_gln1) | 33.6% (gun_g_pun1_gln1) | 100.0% (gun_g_pun1_gln1) | 49.4% (gun_g_pun1_gln1) | 60.7% | 83.7 | 121.3 |
| n0.60_p1.96_pmos2_nmos4 | wn 0.60, wp 1.96 | gun_pmos 2, gun_nmos 4 | 28.7% (gun_g_pun1_gln0) | 63.0% (gun_g_pun1_gln0) | 52.4% (gun_g_pun1_gln1) | 32.3% (gun_g_pun1_gln0) | 63.0% | 85.7 | 127.2 |
| n0.84_p1.96_pmos2_nmos4 | wn 0.84, wp 1.96 | gun_pmos 2, gun_nmos 4 | 67.0% (gun_g_pun1_gln1) | 40.3% (gun_g_pun1_gln1) | 102.7% (gun_g_pun1_gln1) | 55.0% (gun_g_pun1_gln1) | 67.0% | 77.9 | 112.7 |
| n0.76_p1.76_pmos2_nmos4 | wn 0.76, wp 1.76 | gun_pmos 2, gun_nmos 4 | 69.1% (gun_g_pun1_gln1) | 40.9% (gun_g_pun1_gln1) | 109.1% (gun_g_pun1_gln1) | 56.9% (gun_g_pun1_gln1) | 69.1% | 82.7 | 119.5 |
| n0.84_p1.76_pmos4_nmos4 | wn 0.84, wp 1.76 | gun_pmos 4, gun_nmos 4 | 54.1% (gln_g_gun1_pun0) | 72.5% (gun_g_pun1_gln0) | 84.9% (gln_g_gun1_pun0) | 57.1% (gun_g_pun1_gln0) | 72.5% | 83.2 | 119.7 |
| n0.80_p1.76_pmos2_nmos4 | wn 0.80, wp 1.76 | gun_pmos 2, gun_nmos 4 | 77.2% (gun_g_pun1_gln1) | 48.0% (gun_g_pun1_gln1) | 118.0% (gun_g_pun1_gln1) | 64.2% (gun_g_pun1_gln1) | 77.2% | 81.9 | 118.0 |
| n0.60_p2.16_pmos2_nmos4 | wn 0.60, wp 2.16 | gun_pmos 2, gun_nmos 4 | 43.7% (gun_g_pun1_gln0) | 81.5% (gun_g_pun1_gln0) | 37.9% (gun_g_pun1_gln1) | 47.5% (gun_g_pun1_gln0) | 81.5% | 83.7 | 125.1 |
| n0.80_p1.76_pmos4_nmos4 | wn 0.80, wp 1.76 | gun_pmos 4, gun_nmos 4 | 50.6% (gun_g_pun1_gln0) | 82.0% (gun_g_pun1_gln0) | 76.8% (gln_g_gun1_pun0) | 65.2% (gun_g_pun1_gln0) | 82.0% | 83.8 | 121.0 |
| n0.84_p1.76_pmos2_nmos4 | wn 0.84, wp 1.76 | gun_pmos 2, gun_nmos 4 | 85.1% (gun_g_pun1_gln1) | 54.8% (gun_g_pun1_gln1) | 126.6% (gun_g_pun1_gln1) | 71.4% (gun_g_pun1_gln1) | 85.1% | 81.3 | 116.8 |
| n0.84_p1.96_pmos4_nmos4 | wn 0.84, wp 1.96 | gun_pmos 4, gun_nmos 4 | 59.0% (gun_g_pun1_gln0) | 90.8% (gun_g_pun1_gln0) | 64.4% (gln_g_gun1_pun0) | 74.8% (gun_g_pun1_gln0) | 90.8% | 79.9 | 115.8 |
| n0.76_p1.76_pmos4_nmos4 | wn 0.76, wp 1.76 | gun_pmos 4, gun_nmos 4 | 59.1% (gun_g_pun1_gln0) | 92.7% (gun_g_pun1_gln0) | 68.4% (gln_g_gun1_pun0) | 74.3% (gun_g_pun1_gln0) | 92.7% | 84.7 | 122.6 |
| n0.80_p1.96_pmos4_nmos4 | wn 0.80, wp 1.96 | gun_pmos 4, gun_nmos 4 | 67.4% (gun_g_pun1_gln0) | 101.3% (gun_g_pun1_gln0) | 57.1% (gln_g_gun1_pun0) | 83.8% (gun_g_pun1_gln0) | 101.3% | 80.6 | 117.2 |
| n0.72_p1.76_pmos4_nmos4 | wn 0.72, wp 1.76 | gun_pmos 4, gun_nmos 4 | 68.9% (gun_g_pun1_gln0) | 105.1% (gun_g_pun1_gln0) | 60.0% (gln_g_gun1_pun0) | 84.4% (gun_g_pun1_gln0) | 105.1% | 85.7 | 124.5 |
| n0.84_p2.16_pmos4_nmos4 | wn 0.84, wp 2.16 | gun_pmos 4, gun_nmos 4 | 74.6% (gun_g_pun1_gln0) | 108.5% (gun_g_pun1_gln0) | 48.0% (gln_g_gun1_pun0) | 92.4% (gun_g_pun1_gln0) | 108.5% | 77.4 | 112.9 |
| n0.76_p1.96_pmos4_nmos4 | wn 0.76, wp 1.96 | gun_pmos 4, gun_nmos 4 | 76.9% (gun_g_pun1_gln0) | 113.2% (gun_g_pun1_gln0) | 49.7% (gln_g_gun1_pun0) | 94.0% (gun_g_pun1_gln0) | 113.2% | 81.6 | 119.0 |
| n0.80_p2.16_pmos4_nmos4 | wn 0.80, wp 2.16 | gun_pmos 4, gun_nmos 4 | 83.9% (gun_g_pun1_gln0) | 120.0% (gun_g_pun1_gln0) | 52.0% (gun_g_pun1_gln0) | 102.4% (gun_g_pun1_gln0) | 120.0% | 78.2 | 114.5 |
| n0.72_p1.96_pmos4_nmos4 | wn 0.72, wp 1.96 | gun_pmos 4, gun_nmos 4 | 87.8% (gun_g_pun1_gln0) | 127.0% (gun_g_pun1_gln0) | 52.1% (gun_g_pun1_gln0) | 105.3% (gun_g_pun1_gln0) | 127.0% | 82.7 | 121.1 |
| n0.66_p1.76_pmos4_nmos4 | wn 0.66, wp 1.76 | gun_pmos 4, gun_nmos 4 | 86.5% (gun_g_pun1_gln0) | 127.8% (gun_g_pun1_gln0) | 47.9% (gun_g_pun1_gln0) | 102.5% (gun_g_pun1_gln0) | 127.8% | 87.8 | 128.4 |
| n0.76_p2.16_pmos4_nmos4 | wn 0.76, wp 2.16 | gun_pmos 4, gun_nmos 4 | 94.3% (gun_g_pun1_gln0) | 133.2% (gun_g_pun1_gln0) | 59.8% (gun_g_pun1_gln0) | 113.5% (gun_g_pun1_gln0) | 133.2% | 79.2 | 116.4 |
| n0.72_p2.16_pmos4_nmos4 | wn 0.72, wp 2.16 | gun_pmos 4, gun_nmos 4 | 106.4% (gun_g_pun1_gln0) | 148.3% (gun_g_pun1_gln0) | 68.7% (gun_g_pun1_gln0) | 126.1% (gun_g_pun1_gln0) | 148.3% | 80.5 | 118.7 |
| n0.66_p1.96_pmos4_nmos4 | wn 0.66, wp 1.96 | gun_pmos 4, gun_nmos 4 | 107.5% (gun_g_pun1_gln0) | 152.1% (gun_g_pun1_gln0) | 66.2% (gun_g_pun1_gln0) | 125.5% (gun_g_pun1_gln0) | 152.1% | 85.0 | 125.3 |
| n0.60_p1.76_pmos4_nmos4 | wn 0.60, wp 1.76 | gun_pmos 4, gun_nmos 4 | 109.2% (gun_g_pun1_gln0) | 157.3% (gun_g_pun1_gln0) | 63.5% (gun_g_pun1_gln0) | 124.9% (gun_g_pun1_gln0) | 157.3% | 90.7 | 133.9 |
| n0.84_p1.76_pmos4_nmos2 | wn 0.84, wp 1.76 | gun_pmos 4, gun_nmos 2 | 123.6% (gun_g_pun1_gln0) | 165.1% (gun_g_pun1_gln0) | 85.1% (gun_g_pun1_gln0) | 148.2% (gun_g_pun1_gln0) | 165.1% | 91.5 | 132.8 |
| n0.66_p2.16_pmos4_nmos4 | wn 0.66, wp 2.16 | gun_pmos 4, gun_nmos 4 | 128.0% (gun_g_pun1_gln0) | 175.9% (gun_g_pun1_gln0) | 84.3% (gun_g_pun1_gln0) | 148.3% (gun_g_pun1_gln0) | 175.9% | 82.9 | 123.1 |
| n0.80_p1.76_pmos4_nmos2 | wn 0.80, wp 1.76 | gun_pmos 4, gun_nmos 2 | 135.7% (gun_g_pun1_gln0) | 179.9% (gun_g_pun1_gln0) | 94.2% (gun_g_pun1_gln0) | 161.1% (gun_g_pun1_gln0) | 179.9% | 93.0 | 135.4 |
| n0.60_p1.96_pmos4_nmos4 | wn 0.60, wp 1.96 | gun_pmos 4, gun_nmos 4 | 132.8% (gun_g_pun1_gln0) | 184.9% (gun_g_pun1_gln0) | 83.8% (gun_g_pun1_gln0) | 150.5% (gun_g_pun1_gln0) | 184.9% | 88.2 | 131.1 |
| n0.84_p1.96_pmos4_nmos2 | wn 0.84, wp 1.96 | gun_pmos 4, gun_nmos 2 | 148.9% (gun_g_pun1_gln0) | 193.6% (gun_g_pun1_gln0) | 108.2% (gun_g_pun1_gln0) | 176.5% (gun_g_pun1_gln0) | 193.6% | 88.9 | 129.9 |
| n0.76_p1.76_pmos4_nmos2 | wn 0.76, wp 1.76 | gun_pmos 4, gun_nmos 2 | 149.3% (gun_g_pun1_gln0) | 196.7% (gun_g_pun1_gln0) | 104.3% (gun_g_pun1_gln0) | 175.5% (gun_g_pun1_gln0) | 196.7% | 94.8 | 138.4 |
| n0.80_p1.96_pmos4_nmos2 | wn 0.80, wp 1.96 | gun_pmos 4, gun_nmos 2 | 162.4% (gun_g_pun1_gln0) | 210.1% (gun_g_pun1_gln0) | 118.4% (gun_g_pun1_gln0) | 191.0% (gun_g_pun1_gln0) | 210.1% | 90.5 | 132.7 |
| n0.60_p2.16_pmos4_nmos4 | wn 0.60, wp 2.16 | gun_pmos 4, gun_nmos 4 | 155.9% (gun_g_pun1_gln0) | 211.8% (gun_g_pun1_gln0) | 103.9% (gun_g_pun1_gln0) | 176.0% (gun_g_pun1_gln0) | 211.8% | 86.3 | 129.2 |
| n0.72_p1.76_pmos4_nmos2 | wn 0.72, wp 1.76 | gun_pmos 4, gun_nmos 2 | 164.9% (gun_g_pun1_gln0) | 216.0% (gun_g_pun1_gln0) | 115.7% (gun_g_pun1_gln0) | 191.7% (gun_g_pun1_gln0) | 216.0% | 96.8 | 142.0 |
| n0.84_p2.16_pmos4_nmos2 | wn 0.84, wp 2.16 | gun_pmos 4, gun_nmos 2 | 173.7% (gun_g_pun1_gln0) | 221.4% (gun_g_pun1_gln0) | 131.0% (gun_g_pun1_gln0) | 204.7% (gun_g_pun1_gln0) | 221.4% | 87.0 | 128.0 |
| n0.76_p1.96_pmos4_nmos2 | wn 0.76, wp 1.96 | gun_pmos 4, gun_nmos 2 | 177.6% (gun_g_pun1_gln0) | 228.7% (gun_g_pun1_gln0) | 129.8% (gun_g_pun1_gln0) | 207.1% (gun_g_pun1_gln0) | 228.7% | 92.4 | 135.9 |
| n0.80_p2.16_pmos4_nmos2 | wn 0.80, wp 2.16 | gun_pmos 4, gun_nmos 2 | 188.6% (gun_g_pun1_gln0) | 239.4% (gun_g_pun1_gln0) | 142.4% (gun_g_pun1_gln0) | 220.6% (gun_g_pun1_gln0) | 239.4% | 88.7 | 130.9 |
| n0.72_p1.96_pmos4_nmos2 | wn 0.72, wp 1.96 | gun_pmos 4, gun_nmos 2 | 195.0% (gun_g_pun1_gln0) | 250.1% (gun_g_pun1_gln0) | 142.7% (gun_g_pun1_gln0) | 225.1% (gun_g_pun1_gln0) | 250.1% | 94.6 | 139.7 |
| n0.66_p1.76_pmos4_nmos2 | wn 0.66, wp 1.76 | gun_pmos 4, gun_nmos 2 | 192.8% (gun_g_pun1_gln0) | 250.9% (gun_g_pun1_gln0) | 135.8% (gun_g_pun1_gln0) | 220.3% (gun_g_pun1_gln0) | 250.9% | 100.8 | 148.7 |
| n0.76_p2.16_pmos4_nmos2 | wn 0.76, wp 2.16 | gun_pmos 4, gun_nmos 2 | 205.4% (gun_g_pun1_gln0) | 259.9% (gun_g_pun1_gln0) | 155.1% (gun_g_pun1_gln0) | 238.3% (gun_g_pun1_gln0) | 259.9% | 90.7 | 134.3 |
| n0.72_p2.16_pmos4_nmos2 | wn 0.72, wp 2.16 | gun_pmos 4, gun_nmos 2 | 224.5% (gun_g_pun1_gln0) | 283.3% (gun_g_pun1_gln0) | 169.4% (gun_g_pun1_gln0) | 258.3% (gun_g_pun1_gln0) | 283.3% | 93.0 | 138.2 |
| n0.66_p1.96_pmos4_nmos2 | wn 0.66, wp 1.96 | gun_pmos 4, gun_nmos 2 | 226.2% (gun_g_pun1_gln0) | 288.9% (gun_g_pun1_gln0) | 165.3% (gun_g_pun1_gln0) | 257.1% (gun_g_pun1_gln0) | 288.9% | 98.7 | 146.7 |
| n0.60_p1.76_pmos4_nmos2 | wn 0.60, wp 1.76 | gun_pmos 4, gun_nmos 2 | 228.4% (gun_g_pun1_gln0) | 296.1% (gun_g_pun1_gln0) | 160.6% (gun_g_pun1_gln0) | 255.8% (gun_g_pun1_gln0) | 296.1% | 105.9 | 157.6 |
| n0.66_p2.16_pmos4_nmos2 | wn 0.66, wp 2.16 | gun_pmos 4, gun_nmos 2 | 258.9% (gun_g_pun1_gln0) | 325.9% (gun_g_pun1_gln0) | 194.6% (gun_g_pun1_gln0) | 293.6% (gun_g_pun1_gln0) | 325.9% | 97.4 | 145.6 |
| n0.60_p1.96_pmos4_nmos2 | wn 0.60, wp 1.96 | gun_pmos 4, gun_nmos 2 | 265.9% (gun_g_pun1_gln0) | 339.1% (gun_g_pun1_gln0) | 193.3% (gun_g_pun1_gln0) | 296.6% (gun_g_pun1_gln0) | 339.1% | 104.2 | 156.1 |
| n0.60_p2.16_pmos4_nmos2 | wn 0.60, wp 2.16 | gun_pmos 4, gun_nmos 2 | 302.6% (gun_g_pun1_gln0) | 381.0% (gun_g_pun1_gln0) | 225.7% (gun_g_pun1_gln0) | 337.2% (gun_g_pun1_gln0) | 381.0% | 103.0 | 155.4 |

Chosen: n0.76_p2.16_pmos2_nmos4 (wn 0.76, wp 2.16, gun_pmos 2, gun_nmos 4), worst 39.3% at tt and ss. No variant of the grid has a lower worst skew than the sizing the study began with, so it stays. Its GL delay at tt is 77.0 ps. The cell script draws this sizing.

## black_aoi_2

Width 10.12 um, area 55.05 um2. Its AOI21 or OAI21 core is that of gray_aoi_2 and takes its choice. The second network's free width, wq, is swept, and the table scores the second network's arcs alone (output PN); the whole cell's worst is set by the shared core and is in the last section.

| variant | widths (um) | upper input's fingers | worst at tt | worst at ss | worst at ff | worst at ff_hot | worst at tt and ss | GL at tt (ps) | GL at ss (ps) |
|---|---|---|---|---|---|---|---|---|---|
| n0.84_p1.96_q1.30_nmos2_pmos4 | wn 0.84, wp 1.96, wq 1.30 | gu_nmos 2, gu_pmos 4 | 12.9% (pu_pn_pl1) | 10.3% (pl_pn_pu1) | 37.7% (pu_pn_pl1) | 2.6% (pl_pn_pu1) | 12.9% | 81.2 | 119.3 |
| n0.84_p1.96_q1.60_nmos2_pmos4 | wn 0.84, wp 1.96, wq 1.60 | gu_nmos 2, gu_pmos 4 | 9.9% (pl_pn_pu1) | 31.3% (pl_pn_pu1) | 13.5% (pu_pn_pl1) | 23.1% (pl_pn_pu1) | 31.3% | 81.2 | 119.3 |
| n0.84_p1.96_q1.00_nmos2_pmos4 | wn 0.84, wp 1.96, wq 1.00 | gu_nmos 2, gu_pmos 4 | 42.1% (pu_pn_pl1) | 18.1% (pu_pn_pl1) | 81.8% (pl_pn_pu1) | 27.2% (pu_pn_pl1) | 42.1% | 81.2 | 119.3 |
| n0.84_p1.96_q1.90_nmos2_pmos4 | wn 0.84, wp 1.96, wq 1.90 | gu_nmos 2, gu_pmos 4 | 27.1% (pl_pn_pu1) | 50.4% (pl_pn_pu1) | 5.8% (pl_pn_pu1) | 42.6% (pl_pn_pu1) | 50.4% | 81.2 | 119.3 |

Chosen: n0.84_p1.96_q1.30_nmos2_pmos4 (wn 0.84, wp 1.96, wq 1.30), worst of the second network 12.9% at tt and ss, and of the whole cell 31.0%. The cell script draws this sizing.

## black_oai_2

Width 10.12 um, area 55.05 um2. Its AOI21 or OAI21 core is that of gray_oai_2 and takes its choice. The second network's free width, wm, is swept, and the table scores the second network's arcs alone (output P); the whole cell's worst is set by the shared core and is in the last section.

| variant | widths (um) | upper input's fingers | worst at tt | worst at ss | worst at ff | worst at ff_hot | worst at tt and ss | GL at tt (ps) | GL at ss (ps) |
|---|---|---|---|---|---|---|---|---|---|
| n0.76_p2.16_m0.52_pmos2_nmos4 | wn 0.76, wp 2.16, wm 0.52 | gun_pmos 2, gun_nmos 4 | 11.7% (pln_p_pun0) | 8.4% (pun_p_pln0) | 30.9% (pln_p_pun0) | 9.2% (pun_p_pln0) | 11.7% | 77.1 | 113.0 |
| n0.76_p2.16_m0.62_pmos2_nmos4 | wn 0.76, wp 2.16, wm 0.62 | gun_pmos 2, gun_nmos 4 | 30.8% (pln_p_pun0) | 15.6% (pln_p_pun0) | 51.0% (pln_p_pun0) | 12.5% (pln_p_pun0) | 30.8% | 77.1 | 113.0 |
| n0.76_p2.16_m0.42_pmos2_nmos4 | wn 0.76, wp 2.16, wm 0.42 | gun_pmos 2, gun_nmos 4 | 12.9% (pun_p_pln0) | 37.0% (pun_p_pln0) | 10.5% (pln_p_pun0) | 26.1% (pun_p_pln0) | 37.0% | 77.1 | 113.0 |
| n0.76_p2.16_m0.74_pmos2_nmos4 | wn 0.76, wp 2.16, wm 0.74 | gun_pmos 2, gun_nmos 4 | 52.6% (pln_p_pun0) | 35.7% (pln_p_pun0) | 72.2% (pln_p_pun0) | 30.3% (pln_p_pun0) | 52.6% | 77.1 | 113.0 |

Chosen: n0.76_p2.16_m0.52_pmos2_nmos4 (wn 0.76, wp 2.16, wm 0.52), worst of the second network 11.7% at tt and ss, and of the whole cell 39.3%. The cell script draws this sizing.

## Rows that still miss

A row that the chosen sizing leaves above 10% stays pending. For each, three sizing attempts from the runs above: the sizing when the study began (with the stacks already reordered), the best other P/N ratio with its finger counts, and the best with other finger counts.

### gray_aoi_2

| attempt | variant | widths (um) | upper input's fingers | worst at tt | worst at ss | GL at tt (ps) |
|---|---|---|---|---|---|---|
| 1: the sizing when the study began | n0.84_p2.16_nmos2_pmos4 | wn 0.84, wp 2.16 | gu_nmos 2, gu_pmos 4 | 28.2% (gu_gn_pu0_gl0) | 42.8% (gu_gn_pu0_gl0) | 79.9 |
| 2: the best other P/N ratio with the same finger counts | n0.84_p1.96_nmos2_pmos4 | wn 0.84, wp 1.96 | gu_nmos 2, gu_pmos 4 | 32.4% (pu_gn_gu0_gl1) | 31.0% (gu_gn_pu0_gl0) | 81.1 |
| 3: the best with other finger counts | n0.64_p2.16_nmos4_pmos4 | wn 0.64, wp 2.16 | gu_nmos 4, gu_pmos 4 | 47.6% (gu_gn_pu0_gl1) | 43.8% (gl_gn_gu0_pu1) | 91.5 |

The least worst skew over the grid is 32.4%. The single-state arcs move in rise-to-fall ratio between tt and ss; a P/N ratio scales that ratio alike at both corners, so the least worst skew it can leave such an arc at both is the square root of the shift less one:

| arc | rise/fall at tt | rise/fall at ss | shift | least worst skew a P/N ratio leaves |
|---|---|---|---|---|
| pu_gn_gu0_gl1 | 1.324 | 1.079 | 0.815 | 10.8% |
| gl_gn_gu0_pu1 | 1.282 | 1.052 | 0.821 | 10.4% |

With the P/N ratio best for these arcs alone, the shift would still leave 10.8% at tt or ss. The ratio must also serve the upper input's arcs, whose edge through the parallel pair spreads over their side states, and with both the worst at tt and ss is 32.4%.

### gray_oai_2

| attempt | variant | widths (um) | upper input's fingers | worst at tt | worst at ss | GL at tt (ps) |
|---|---|---|---|---|---|---|
| 1: the sizing when the study began | n0.76_p2.16_pmos2_nmos4 | wn 0.76, wp 2.16 | gun_pmos 2, gun_nmos 4 | 39.3% (gun_g_pun1_gln1) | 35.2% (gun_g_pun1_gln0) | 77.0 |
| 2: the best other P/N ratio with the same finger counts | n0.66_p1.96_pmos2_nmos4 | wn 0.66, wp 1.96 | gun_pmos 2, gun_nmos 4 | 33.1% (gun_g_pun1_gln1) | 44.0% (gun_g_pun1_gln0) | 82.7 |
| 3: the best with other finger counts | n0.84_p1.76_pmos4_nmos4 | wn 0.84, wp 1.76 | gun_pmos 4, gun_nmos 4 | 54.1% (gln_g_gun1_pun0) | 72.5% (gun_g_pun1_gln0) | 83.2 |

The least worst skew over the grid is 39.3%. The single-state arcs move in rise-to-fall ratio between tt and ss; a P/N ratio scales that ratio alike at both corners, so the least worst skew it can leave such an arc at both is the square root of the shift less one:

| arc | rise/fall at tt | rise/fall at ss | shift | least worst skew a P/N ratio leaves |
|---|---|---|---|---|
| pun_g_gun1_gln0 | 1.085 | 0.885 | 0.816 | 10.7% |
| gln_g_gun1_pun0 | 1.133 | 0.930 | 0.821 | 10.4% |

With the P/N ratio best for these arcs alone, the shift would still leave 10.7% at tt or ss. The ratio must also serve the upper input's arcs, whose edge through the parallel pair spreads over their side states, and with both the worst at tt and ss is 39.3%.

### black_aoi_2

The worst arc is in the core shared with gray_aoi_2. The three attempts are those of gray_aoi_2, with wq as the cell began:

| attempt | variant | widths (um) | upper input's fingers | worst at tt | worst at ss | GL at tt (ps) |
|---|---|---|---|---|---|---|
| 1: the sizing when the study began, core as in gray_aoi_2 | n0.84_p2.16_q1.30_nmos2_pmos4 | wn 0.84, wp 2.16, wq 1.30 | gu_nmos 2, gu_pmos 4 | 28.2% (gu_gn_pu0_gl0) | 42.8% (gu_gn_pu0_gl0) | 79.9 |
| 2: the best other P/N ratio with the same finger counts, core as in gray_aoi_2 | n0.84_p1.96_q1.30_nmos2_pmos4 | wn 0.84, wp 1.96, wq 1.30 | gu_nmos 2, gu_pmos 4 | 30.8% (pu_gn_gu0_gl1) | 31.0% (gu_gn_pu0_gl0) | 81.2 |
| 3: the best with other finger counts, core as in gray_aoi_2 | n0.64_p2.16_q1.30_nmos4_pmos4 | wn 0.64, wp 2.16, wq 1.30 | gu_nmos 4, gu_pmos 4 | 47.6% (gu_gn_pu0_gl1) | 48.0% (pl_pn_pu1) | 91.6 |

The second network's arcs reach 12.9% with the chosen sizing. The shift of the single-state arcs, as above:

| arc | rise/fall at tt | rise/fall at ss | shift | least worst skew a P/N ratio leaves |
|---|---|---|---|---|
| pu_gn_gu0_gl1 | 1.308 | 1.079 | 0.825 | 10.1% |
| gl_gn_gu0_pu1 | 1.282 | 1.052 | 0.821 | 10.4% |
| pu_pn_pl1 | 1.129 | 0.949 | 0.841 | 9.1% |
| pl_pn_pu1 | 1.095 | 0.907 | 0.828 | 9.9% |

With the P/N ratio best for these arcs alone, the shift would still leave 10.4% at tt or ss. The ratio must also serve the upper input's arcs, whose edge through the parallel pair spreads over their side states, and with both the worst at tt and ss is 31.0%.

### black_oai_2

The worst arc is in the core shared with gray_oai_2. The three attempts are those of gray_oai_2, with wm as the cell began:

| attempt | variant | widths (um) | upper input's fingers | worst at tt | worst at ss | GL at tt (ps) |
|---|---|---|---|---|---|---|
| 1: the sizing when the study began, core as in gray_oai_2 | n0.76_p2.16_m0.52_pmos2_nmos4 | wn 0.76, wp 2.16, wm 0.52 | gun_pmos 2, gun_nmos 4 | 39.3% (gun_g_pun1_gln1) | 35.1% (gun_g_pun1_gln0) | 77.1 |
| 2: the best other P/N ratio with the same finger counts, core as in gray_oai_2 | n0.66_p1.96_m0.52_pmos2_nmos4 | wn 0.66, wp 1.96, wm 0.52 | gun_pmos 2, gun_nmos 4 | 33.1% (gun_g_pun1_gln1) | 44.0% (gun_g_pun1_gln0) | 82.8 |
| 3: the best with other finger counts, core as in gray_oai_2 | n0.84_p1.76_m0.52_pmos4_nmos4 | wn 0.84, wp 1.76, wm 0.52 | gun_pmos 4, gun_nmos 4 | 54.2% (gln_g_gun1_pun0) | 72.4% (gun_g_pun1_gln0) | 83.3 |

The second network's arcs reach 11.7% with the chosen sizing. The shift of the single-state arcs, as above:

| arc | rise/fall at tt | rise/fall at ss | shift | least worst skew a P/N ratio leaves |
|---|---|---|---|---|
| pun_g_gun1_gln0 | 1.082 | 0.894 | 0.827 | 10.0% |
| gln_g_gun1_pun0 | 1.133 | 0.930 | 0.821 | 10.4% |
| pun_p_pln0 | 1.054 | 0.923 | 0.876 | 6.9% |
| pln_p_pun0 | 1.117 | 0.968 | 0.866 | 7.5% |

With the P/N ratio best for these arcs alone, the shift would still leave 10.4% at tt or ss. The ratio must also serve the upper input's arcs, whose edge through the parallel pair spreads over their side states, and with both the worst at tt and ss is 39.3%.


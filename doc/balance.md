<!-- Written by study/balance.tcl from `tclsh study/balance.tcl report build/study/balance doc/balance.md` at commit f25c589 -->
# FO4 balance

The specification asks every cell to rise and fall in about the same time when it drives a fanout of four (FO4). This note gives both delays for every arc of every built cell at the tt and ss corners. The figures come from the FO4 benches (benches/fo4_CELL.sp) that the specification's FO4 rows judge, run on the extracted netlists. The skew limit is missed by 4 of the 10 cells: gray_aoi_2, gray_oai_2, black_aoi_2, black_oai_2.

## Benches

Each bench holds one instance of the cell and loads its output with inverters of the library, which stand for a fanout of four of the cell's own drive. Every load inverter drives further inverters in turn, so that its Miller charge is seen. The delays are taken at half the supply, from the cell's input pin to its output pin. Before each run, study/balance.tcl adds the model section of the corner's process, the extracted netlist of every cell that the bench instantiates, the temperature and the supply voltage of char/corners.tcl to the bench, and ngspice runs it with one thread.

- inv_1, inv_2 and inv_4 drive four copies of themselves, and their input is shaped by two more copies.
- buf_4 drives four inv_4. buf_8 drives four x8 loads, each made of two inv_4 in parallel. The input of a buffer is shaped by two inverters of its first stage's drive (inv_1 for buf_4, inv_2 for buf_8).
- The x2 cells (the gray and black cells and dff_tspc_2) drive two inv_4 on each output, which have the gate area of four inv_2. Their inputs are shaped by two inv_4.

An arc of a prefix cell is named by the input that toggles, the output, and the level of every side input (gu_gn_pu0_gl0 is GU to GN with PU and GL low). The side inputs of the black cells that cannot reach the output are held low. The single arc of an inverter or buffer is named after its pins (a_y, a_x). For dff_tspc_2 the arc clk_q is CLK to Q, with the rise taken on a clock edge that stores 1 and the fall on the next one, which stores 0.

## Limit

The skew of an arc is 100 |rise - fall| / min(rise, fall) in percent. A cell misses when the skew of any of its arcs exceeds the limit at either corner, and a skew exactly at the limit passes. The limit of each cell is the max of its CELL_fo4_skew row in signoff/sky130_bl_sc_t16.limits.toml, which holds the specification's FO4 rows.

Every cell has a limit of 10 %.

| corner | process | VDD (V) | temperature (C) |
|---|---|---|---|
| tt | tt | 1.80 | 25 |
| ss | ss | 1.60 | 100 |

## Delays

### inv_1

Against its limit of 10 %, the cell passes at tt (3.3 % on a_y) and passes at ss (8.4 % on a_y).

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) |
|---|---:|---:|---:|---:|---:|---:|
| a_y | 62.0 | 60.0 | 3.3 | 82.6 | 89.6 | 8.4 |

### inv_2

Against its limit of 10 %, the cell passes at tt (3.9 % on a_y) and passes at ss (8.1 % on a_y).

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) |
|---|---:|---:|---:|---:|---:|---:|
| a_y | 57.6 | 55.4 | 3.9 | 76.1 | 82.3 | 8.1 |

### inv_4

Against its limit of 10 %, the cell passes at tt (3.9 % on a_y) and passes at ss (8.1 % on a_y).

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) |
|---|---:|---:|---:|---:|---:|---:|
| a_y | 57.1 | 55.0 | 3.9 | 75.4 | 81.6 | 8.1 |

### buf_4

Against its limit of 10 %, the cell passes at tt (0.9 % on a_x) and passes at ss (0.1 % on a_x).

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) |
|---|---:|---:|---:|---:|---:|---:|
| a_x | 134.4 | 135.7 | 0.9 | 192.8 | 192.7 | 0.1 |

### buf_8

Against its limit of 10 %, the cell passes at tt (1.2 % on a_x) and passes at ss (0.3 % on a_x).

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) |
|---|---:|---:|---:|---:|---:|---:|
| a_x | 129.2 | 130.8 | 1.2 | 184.4 | 184.9 | 0.3 |

### gray_aoi_2

Against its limit of 10 %, the cell misses at tt (28.2 % on gu_gn_pu0_gl0) and misses at ss (42.8 % on gu_gn_pu0_gl0).

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) |
|---|---:|---:|---:|---:|---:|---:|
| gu_gn_pu0_gl0 | 52.1 | 66.8 | 28.2 | 70.3 | 100.3 | 42.8 |
| gu_gn_pu0_gl1 | 66.5 | 67.5 | 1.5 | 88.7 | 101.3 | 14.2 |
| gu_gn_pu1_gl0 | 76.2 | 67.8 | 12.4 | 101.2 | 101.7 | 0.5 |
| pu_gn_gu0_gl1 | 86.2 | 74.4 | 15.8 | 116.1 | 121.7 | 4.9 |
| gl_gn_gu0_pu1 | 93.6 | 78.3 | 19.5 | 125.6 | 128.8 | 2.5 |

### gray_oai_2

Against its limit of 10 %, the cell misses at tt (39.2 % on gun_g_pun1_gln1) and misses at ss (35.4 % on gun_g_pun0_gln1).

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) |
|---|---:|---:|---:|---:|---:|---:|
| gun_g_pun1_gln1 | 67.4 | 48.4 | 39.2 | 88.8 | 76.0 | 16.9 |
| gun_g_pun1_gln0 | 67.8 | 57.9 | 17.2 | 89.3 | 93.1 | 4.3 |
| gun_g_pun0_gln1 | 68.5 | 74.6 | 8.9 | 90.2 | 122.1 | 35.4 |
| pun_g_gun1_gln0 | 82.1 | 72.6 | 13.1 | 109.2 | 117.4 | 7.5 |
| gln_g_gun1_pun0 | 93.5 | 86.1 | 8.6 | 125.2 | 141.5 | 13.0 |

### black_aoi_2

Against its limit of 10 %, the cell misses at tt (28.2 % on gu_gn_pu0_gl0) and misses at ss (42.8 % on gu_gn_pu0_gl0).

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) |
|---|---:|---:|---:|---:|---:|---:|
| gu_gn_pu0_gl0 | 52.1 | 66.9 | 28.2 | 70.3 | 100.4 | 42.8 |
| gu_gn_pu0_gl1 | 66.5 | 67.5 | 1.5 | 88.7 | 101.4 | 14.3 |
| gu_gn_pu1_gl0 | 76.3 | 67.9 | 12.4 | 101.3 | 101.8 | 0.5 |
| pu_gn_gu0_gl1 | 89.8 | 78.0 | 15.0 | 121.8 | 126.8 | 4.2 |
| gl_gn_gu0_pu1 | 93.6 | 78.3 | 19.5 | 125.7 | 128.8 | 2.5 |
| pu_pn_pl1 | 63.0 | 56.9 | 10.6 | 85.3 | 90.2 | 5.7 |
| pl_pn_pu1 | 63.1 | 56.4 | 11.9 | 83.1 | 90.9 | 9.5 |

### black_oai_2

Against its limit of 10 %, the cell misses at tt (39.2 % on gun_g_pun1_gln1) and misses at ss (35.3 % on gun_g_pun0_gln1).

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) |
|---|---:|---:|---:|---:|---:|---:|
| gun_g_pun1_gln1 | 67.4 | 48.4 | 39.2 | 88.9 | 76.0 | 16.9 |
| gun_g_pun1_gln0 | 67.9 | 57.9 | 17.2 | 89.3 | 93.2 | 4.3 |
| gun_g_pun0_gln1 | 68.5 | 74.6 | 8.9 | 90.3 | 122.2 | 35.3 |
| pun_g_gun1_gln0 | 85.9 | 77.2 | 11.4 | 115.6 | 124.1 | 7.4 |
| gln_g_gun1_pun0 | 93.6 | 86.1 | 8.6 | 125.3 | 141.6 | 13.0 |
| pun_p_pln0 | 71.9 | 66.4 | 8.3 | 97.4 | 101.5 | 4.2 |
| pln_p_pun0 | 78.4 | 72.5 | 8.1 | 105.4 | 113.2 | 7.5 |

### dff_tspc_2

Against its limit of 10 %, the cell passes at tt (5.5 % on clk_q) and passes at ss (8.7 % on clk_q).

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) |
|---|---:|---:|---:|---:|---:|---:|
| clk_q | 139.9 | 147.6 | 5.5 | 202.8 | 220.5 | 8.7 |

## Misses

The following cells miss the FO4 skew limit, each with its worst arc:

- gray_aoi_2 at tt: gu_gn_pu0_gl0, skew 28.2 % against 10 %
- gray_aoi_2 at ss: gu_gn_pu0_gl0, skew 42.8 % against 10 %
- gray_oai_2 at tt: gun_g_pun1_gln1, skew 39.2 % against 10 %
- gray_oai_2 at ss: gun_g_pun0_gln1, skew 35.4 % against 10 %
- black_aoi_2 at tt: gu_gn_pu0_gl0, skew 28.2 % against 10 %
- black_aoi_2 at ss: gu_gn_pu0_gl0, skew 42.8 % against 10 %
- black_oai_2 at tt: gun_g_pun1_gln1, skew 39.2 % against 10 %
- black_oai_2 at ss: gun_g_pun0_gln1, skew 35.3 % against 10 %

<!-- Written by study/balance.tcl from `tclsh study/balance.tcl report build/study/balance doc/balance.md` at commit b75a43f with uncommitted changes -->
# FO4 balance

The specification asks every cell to rise and fall in about the same time when it drives a fanout of four (FO4). This note gives both delays for every arc of every built cell at the tt, ss, ff and ff_hot corners. The figures come from the FO4 benches (benches/fo4_CELL.sp) that the specification's FO4 rows judge, run on the extracted netlists. The skew limit is missed where it binds by 7 of the 13 cells: gray_aoi_2, gray_oai_2, black_aoi_2, black_oai_2, pg_2, xor2_2, xnor2_2.

## Benches

Each bench holds one instance of the cell and loads its output with inverters of the library, which stand for a fanout of four of the cell's own drive. Every load inverter drives further inverters in turn, so that its Miller charge is seen. The delays are taken at half the supply, from the cell's input pin to its output pin. Before each run, study/balance.tcl adds the model section of the corner's process, the extracted netlist of every cell that the bench instantiates, the temperature and the supply voltage of char/corners.tcl to the bench, and ngspice runs it with one thread.

- inv_1, inv_2 and inv_4 drive four copies of themselves, and their input is shaped by two more copies.
- buf_4 drives four inv_4. buf_8 drives four x8 loads, each made of two inv_4 in parallel. The input of a buffer is shaped by two inverters of its first stage's drive (inv_1 for buf_4, inv_2 for buf_8).
- The x2 cells (the gray and black cells, pg_2, the sum cells and dff_tspc_2) drive two inv_4 on each output, which have the gate area of four inv_2. Their inputs are shaped by two inv_4.

An arc of a prefix, PG or sum cell is named by the input that toggles, the output, and the level of every side input (gu_gn_pu0_gl0 is GU to GN with PU and GL low). The side inputs of the black cells that cannot reach the output are held low. Where the output follows its input, as S of xor2_2 does with C low (h_s_c0), the rise is timed from the rising input and the fall from the falling one, and where it inverts, the other way round. The single arc of an inverter or buffer is named after its pins (a_y, a_x). For dff_tspc_2 the arc clk_q is CLK to Q, with the rise taken on a clock edge that stores 1 and the fall on the next one, which stores 0.

## Limit

The skew of an arc is 100 |rise - fall| / min(rise, fall) in percent. A cell misses when the skew of any of its arcs exceeds the limit at a corner where the limit binds, and a skew exactly at the limit passes. The limit of each cell is the max of its CELL_fo4_skew row in signoff/sky130_bl_sc_t16.limits.toml, which holds the specification's FO4 rows, and the row's corners are those where it binds.

Every cell has a limit of 10 %.

Every row binds at tt and ss only. The figures at ff and ff_hot are reported here but do not bind, for the specification's reason: the balance limit binds at the typical and the slow corner; ff and ff_hot exist for hold and retention, and the balance note reports them.

At ff the NMOS loses about 16% of its drive between -40 C and 100 C while the PMOS gains about 2%, so no P/N ratio puts both ff corners inside a 10% window (Design review of the library plan, Review of the plan's second round of changes, R1).

| corner | process | VDD (V) | temperature (C) |
|---|---|---|---|
| tt | tt | 1.80 | 25 |
| ss | ss | 1.60 | 100 |
| ff | ff | 1.95 | -40 |
| ff_hot | ff | 1.95 | 100 |

## Delays

### inv_1

Against its limit of 10 %, the cell passes at tt (3.3 % on a_y) and passes at ss (8.4 % on a_y). Where the limit does not bind, its worst skew is 18.5 % on a_y at ff and 6.6 % on a_y at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| a_y | 62.0 | 60.0 | 3.3 | 82.6 | 89.6 | 8.4 | 52.4 | 44.3 | 18.5 | 51.8 | 55.2 | 6.6 |

### inv_2

Against its limit of 10 %, the cell passes at tt (3.9 % on a_y) and passes at ss (8.1 % on a_y). Where the limit does not bind, its worst skew is 19.7 % on a_y at ff and 6.2 % on a_y at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| a_y | 57.6 | 55.4 | 3.9 | 76.1 | 82.3 | 8.1 | 49.3 | 41.2 | 19.7 | 48.7 | 51.7 | 6.2 |

### inv_4

Against its limit of 10 %, the cell passes at tt (3.9 % on a_y) and passes at ss (8.1 % on a_y). Where the limit does not bind, its worst skew is 19.7 % on a_y at ff and 6.2 % on a_y at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| a_y | 57.1 | 55.0 | 3.9 | 75.4 | 81.6 | 8.1 | 48.8 | 40.8 | 19.7 | 48.2 | 51.3 | 6.2 |

### buf_4

Against its limit of 10 %, the cell passes at tt (0.9 % on a_x) and passes at ss (0.1 % on a_x). Where the limit does not bind, its worst skew is 1.9 % on a_x at ff and 3.1 % on a_x at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| a_x | 134.4 | 135.7 | 0.9 | 192.8 | 192.7 | 0.1 | 104.2 | 106.1 | 1.9 | 114.0 | 117.6 | 3.1 |

### buf_8

Against its limit of 10 %, the cell passes at tt (1.2 % on a_x) and passes at ss (0.3 % on a_x). Where the limit does not bind, its worst skew is 1.9 % on a_x at ff and 3.5 % on a_x at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| a_x | 129.2 | 130.8 | 1.2 | 184.4 | 184.9 | 0.3 | 100.7 | 102.7 | 1.9 | 110.3 | 114.1 | 3.5 |

### gray_aoi_2

Against its limit of 10 %, the cell misses at tt (32.4 % on pu_gn_gu0_gl1) and misses at ss (31.0 % on gu_gn_pu0_gl0). Where the limit does not bind, its worst skew is 59.8 % on pu_gn_gu0_gl1 at ff and 38.4 % on gu_gn_pu0_gl0 at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| gu_gn_pu0_gl0 | 55.9 | 65.5 | 17.1 | 75.1 | 98.4 | 31.0 | 46.0 | 48.1 | 4.5 | 43.9 | 60.7 | 38.4 |
| gu_gn_pu0_gl1 | 82.7 | 66.5 | 24.4 | 109.5 | 99.7 | 9.9 | 68.2 | 48.9 | 39.5 | 63.6 | 62.3 | 2.1 |
| gu_gn_pu1_gl0 | 71.9 | 66.1 | 8.8 | 95.6 | 99.2 | 3.8 | 59.3 | 48.5 | 22.2 | 55.5 | 61.4 | 10.7 |
| pu_gn_gu0_gl1 | 100.7 | 76.0 | 32.4 | 134.7 | 124.8 | 7.9 | 82.5 | 51.7 | 59.8 | 79.2 | 69.5 | 14.0 |
| gl_gn_gu0_pu1 | 91.1 | 71.1 | 28.2 | 122.2 | 116.2 | 5.2 | 74.8 | 48.3 | 54.7 | 72.2 | 65.8 | 9.8 |

### gray_oai_2

Against its limit of 10 %, the cell misses at tt (39.3 % on gun_g_pun1_gln1) and misses at ss (35.2 % on gun_g_pun1_gln0). Where the limit does not bind, its worst skew is 69.4 % on gun_g_pun1_gln1 at ff and 29.5 % on gun_g_pun1_gln1 at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| gun_g_pun1_gln1 | 67.6 | 48.5 | 39.3 | 89.1 | 76.2 | 16.9 | 57.8 | 34.1 | 69.4 | 57.0 | 44.0 | 29.5 |
| gun_g_pun1_gln0 | 68.7 | 74.7 | 8.7 | 90.5 | 122.3 | 35.2 | 58.8 | 50.5 | 16.5 | 60.5 | 68.8 | 13.7 |
| gun_g_pun0_gln1 | 68.0 | 58.1 | 17.1 | 89.5 | 93.5 | 4.5 | 58.2 | 39.9 | 45.8 | 57.2 | 53.1 | 7.9 |
| pun_g_gun1_gln0 | 94.1 | 86.7 | 8.5 | 126.1 | 142.4 | 13.0 | 76.8 | 58.6 | 31.0 | 73.9 | 78.7 | 6.6 |
| gln_g_gun1_pun0 | 81.9 | 72.2 | 13.3 | 108.8 | 117.0 | 7.6 | 67.0 | 49.5 | 35.5 | 62.9 | 65.2 | 3.7 |

### black_aoi_2

Against its limit of 10 %, the cell misses at tt (30.8 % on pu_gn_gu0_gl1) and misses at ss (31.0 % on gu_gn_pu0_gl0). Where the limit does not bind, its worst skew is 55.7 % on pu_gn_gu0_gl1 at ff and 38.4 % on gu_gn_pu0_gl0 at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| gu_gn_pu0_gl0 | 56.0 | 65.6 | 17.1 | 75.2 | 98.5 | 31.0 | 46.0 | 48.1 | 4.5 | 43.9 | 60.8 | 38.4 |
| gu_gn_pu0_gl1 | 82.8 | 66.5 | 24.4 | 109.6 | 99.8 | 9.9 | 68.3 | 49.0 | 39.5 | 63.7 | 62.4 | 2.1 |
| gu_gn_pu1_gl0 | 72.0 | 66.2 | 8.8 | 95.7 | 99.3 | 3.8 | 59.4 | 48.6 | 22.3 | 55.5 | 61.5 | 10.7 |
| pu_gn_gu0_gl1 | 104.8 | 80.1 | 30.8 | 141.1 | 130.8 | 7.9 | 85.4 | 54.8 | 55.7 | 81.6 | 72.3 | 12.8 |
| gl_gn_gu0_pu1 | 91.3 | 71.2 | 28.2 | 122.4 | 116.3 | 5.2 | 74.9 | 48.4 | 54.7 | 72.3 | 65.9 | 9.8 |
| pu_pn_pl1 | 68.6 | 60.8 | 12.9 | 92.2 | 97.1 | 5.4 | 58.5 | 42.5 | 37.7 | 55.1 | 54.0 | 1.9 |
| pl_pn_pu1 | 56.0 | 51.1 | 9.5 | 74.1 | 81.7 | 10.3 | 48.8 | 35.6 | 37.2 | 45.8 | 47.0 | 2.6 |

### black_oai_2

Against its limit of 10 %, the cell misses at tt (39.3 % on gun_g_pun1_gln1) and misses at ss (35.1 % on gun_g_pun1_gln0). Where the limit does not bind, its worst skew is 69.3 % on gun_g_pun1_gln1 at ff and 29.5 % on gun_g_pun1_gln1 at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| gun_g_pun1_gln1 | 67.7 | 48.6 | 39.3 | 89.2 | 76.3 | 16.9 | 57.9 | 34.2 | 69.3 | 57.0 | 44.0 | 29.5 |
| gun_g_pun1_gln0 | 68.8 | 74.7 | 8.7 | 90.6 | 122.4 | 35.1 | 58.9 | 50.5 | 16.6 | 60.6 | 68.9 | 13.7 |
| gun_g_pun0_gln1 | 68.1 | 58.2 | 17.1 | 89.6 | 93.6 | 4.5 | 58.3 | 40.0 | 45.8 | 57.3 | 53.1 | 7.9 |
| pun_g_gun1_gln0 | 98.8 | 91.3 | 8.2 | 133.4 | 149.2 | 11.9 | 79.9 | 62.1 | 28.8 | 76.4 | 82.0 | 7.3 |
| gln_g_gun1_pun0 | 81.9 | 72.3 | 13.3 | 108.9 | 117.1 | 7.6 | 67.1 | 49.5 | 35.5 | 62.9 | 65.3 | 3.8 |
| pun_p_pln0 | 82.5 | 78.3 | 5.4 | 111.9 | 121.2 | 8.4 | 66.7 | 54.5 | 22.5 | 64.2 | 70.1 | 9.2 |
| pln_p_pun0 | 65.0 | 58.2 | 11.7 | 86.5 | 89.4 | 3.4 | 53.4 | 40.8 | 30.9 | 50.3 | 52.7 | 4.7 |

### pg_2

Against its limit of 10 %, the cell misses at tt (12.9 % on a_h_b1) and misses at ss (11.7 % on b_h_a1). Where the limit does not bind, its worst skew is 31.3 % on a_gn_b1 at ff and 12.0 % on a_pn_b0 at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| a_gn_b1 | 80.1 | 71.6 | 11.9 | 110.8 | 113.9 | 2.8 | 65.7 | 50.0 | 31.3 | 63.0 | 61.9 | 1.8 |
| b_gn_a1 | 68.4 | 67.1 | 2.0 | 94.2 | 104.8 | 11.3 | 56.6 | 47.2 | 19.8 | 54.1 | 59.4 | 9.7 |
| a_pn_b0 | 92.4 | 88.7 | 4.2 | 127.0 | 135.2 | 6.5 | 73.6 | 61.7 | 19.2 | 69.2 | 77.5 | 12.0 |
| b_pn_a0 | 78.2 | 73.0 | 7.1 | 107.8 | 110.5 | 2.5 | 61.8 | 51.0 | 21.2 | 58.4 | 63.8 | 9.1 |
| a_h_b0 | 147.0 | 151.7 | 3.2 | 217.2 | 222.5 | 2.4 | 108.8 | 112.9 | 3.8 | 117.7 | 123.8 | 5.2 |
| a_h_b1 | 108.4 | 96.0 | 12.9 | 148.5 | 155.7 | 4.9 | 86.4 | 65.8 | 31.3 | 82.1 | 84.6 | 3.0 |
| b_h_a0 | 133.0 | 135.7 | 2.0 | 192.5 | 200.4 | 4.1 | 99.9 | 99.9 | 0.0 | 103.9 | 111.5 | 7.4 |
| b_h_a1 | 96.1 | 91.7 | 4.7 | 131.5 | 146.8 | 11.7 | 76.9 | 63.3 | 21.5 | 73.6 | 82.1 | 11.6 |

### xor2_2

Against its limit of 10 %, the cell misses at tt (10.2 % on h_s_c1) and misses at ss (13.6 % on c_s_h1). Where the limit does not bind, its worst skew is 31.7 % on h_s_c1 at ff and 9.1 % on c_s_h1 at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| h_s_c0 | 145.3 | 152.1 | 4.7 | 210.4 | 218.6 | 3.9 | 108.9 | 115.3 | 5.9 | 118.0 | 122.4 | 3.7 |
| h_s_c1 | 98.8 | 89.7 | 10.2 | 134.0 | 147.6 | 10.1 | 79.7 | 60.6 | 31.7 | 77.5 | 81.1 | 4.7 |
| c_s_h0 | 139.1 | 137.6 | 1.1 | 197.9 | 198.9 | 0.5 | 106.0 | 103.5 | 2.4 | 111.0 | 110.1 | 0.8 |
| c_s_h1 | 90.1 | 85.0 | 6.0 | 122.3 | 139.0 | 13.6 | 72.8 | 57.5 | 26.6 | 71.1 | 77.7 | 9.1 |

### xnor2_2

Against its limit of 10 %, the cell misses at tt (12.6 % on c_s_h0) and misses at ss (11.2 % on h_s_c0). Where the limit does not bind, its worst skew is 33.7 % on c_s_h0 at ff and 5.5 % on c_s_h1 at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| h_s_c0 | 96.7 | 88.4 | 9.4 | 130.1 | 144.6 | 11.2 | 78.6 | 60.0 | 30.9 | 75.3 | 79.3 | 5.3 |
| h_s_c1 | 135.9 | 129.4 | 5.0 | 201.5 | 191.3 | 5.3 | 103.1 | 99.0 | 4.2 | 112.0 | 109.0 | 2.8 |
| c_s_h0 | 84.3 | 74.8 | 12.6 | 112.7 | 121.0 | 7.4 | 68.6 | 51.3 | 33.7 | 64.4 | 66.5 | 3.3 |
| c_s_h1 | 129.6 | 120.3 | 7.7 | 190.5 | 179.8 | 6.0 | 99.0 | 91.4 | 8.3 | 108.5 | 102.8 | 5.5 |

### dff_tspc_2

Against its limit of 10 %, the cell passes at tt (5.9 % on clk_q) and passes at ss (2.7 % on clk_q). Where the limit does not bind, its worst skew is 13.7 % on clk_q at ff and 1.8 % on clk_q at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| clk_q | 190.9 | 180.3 | 5.9 | 276.2 | 268.8 | 2.7 | 152.8 | 134.4 | 13.7 | 156.4 | 153.6 | 1.8 |

## Misses

Each binding miss of the FO4 skew limit, with the cell's worst arc at that corner:

- gray_aoi_2 at tt: pu_gn_gu0_gl1, skew 32.4 % against 10 %, binding miss
- gray_aoi_2 at ss: gu_gn_pu0_gl0, skew 31.0 % against 10 %, binding miss
- gray_oai_2 at tt: gun_g_pun1_gln1, skew 39.3 % against 10 %, binding miss
- gray_oai_2 at ss: gun_g_pun1_gln0, skew 35.2 % against 10 %, binding miss
- black_aoi_2 at tt: pu_gn_gu0_gl1, skew 30.8 % against 10 %, binding miss
- black_aoi_2 at ss: gu_gn_pu0_gl0, skew 31.0 % against 10 %, binding miss
- black_oai_2 at tt: gun_g_pun1_gln1, skew 39.3 % against 10 %, binding miss
- black_oai_2 at ss: gun_g_pun1_gln0, skew 35.1 % against 10 %, binding miss
- pg_2 at tt: a_h_b1, skew 12.9 % against 10 %, binding miss
- pg_2 at ss: b_h_a1, skew 11.7 % against 10 %, binding miss
- xor2_2 at tt: h_s_c1, skew 10.2 % against 10 %, binding miss
- xor2_2 at ss: c_s_h1, skew 13.6 % against 10 %, binding miss
- xnor2_2 at tt: c_s_h0, skew 12.6 % against 10 %, binding miss
- xnor2_2 at ss: h_s_c0, skew 11.2 % against 10 %, binding miss

Beyond the limit where it does not bind, reported only:

- inv_1 at ff: a_y, skew 18.5 % against 10 %, not binding
- inv_2 at ff: a_y, skew 19.7 % against 10 %, not binding
- inv_4 at ff: a_y, skew 19.7 % against 10 %, not binding
- gray_aoi_2 at ff: pu_gn_gu0_gl1, skew 59.8 % against 10 %, not binding
- gray_aoi_2 at ff_hot: gu_gn_pu0_gl0, skew 38.4 % against 10 %, not binding
- gray_oai_2 at ff: gun_g_pun1_gln1, skew 69.4 % against 10 %, not binding
- gray_oai_2 at ff_hot: gun_g_pun1_gln1, skew 29.5 % against 10 %, not binding
- black_aoi_2 at ff: pu_gn_gu0_gl1, skew 55.7 % against 10 %, not binding
- black_aoi_2 at ff_hot: gu_gn_pu0_gl0, skew 38.4 % against 10 %, not binding
- black_oai_2 at ff: gun_g_pun1_gln1, skew 69.3 % against 10 %, not binding
- black_oai_2 at ff_hot: gun_g_pun1_gln1, skew 29.5 % against 10 %, not binding
- pg_2 at ff: a_gn_b1, skew 31.3 % against 10 %, not binding
- pg_2 at ff_hot: a_pn_b0, skew 12.0 % against 10 %, not binding
- xor2_2 at ff: h_s_c1, skew 31.7 % against 10 %, not binding
- xnor2_2 at ff: c_s_h0, skew 33.7 % against 10 %, not binding
- dff_tspc_2 at ff: clk_q, skew 13.7 % against 10 %, not binding

<!-- Written by study/balance.tcl from `tclsh study/balance.tcl report build/study/balance doc/balance.md` at commit 4053bfe -->
# FO4 balance

The specification asks every cell to rise and fall in about the same time when it drives a fanout of four (FO4). This note gives both delays for every arc of every built cell at the tt, ss, ff and ff_hot corners. The figures come from the FO4 benches (benches/fo4_CELL.sp) that the specification's FO4 rows judge, run on the extracted netlists. The skew limit is missed where it binds by 4 of the 10 cells: gray_aoi_2, gray_oai_2, black_aoi_2, black_oai_2.

## Benches

Each bench holds one instance of the cell and loads its output with inverters of the library, which stand for a fanout of four of the cell's own drive. Every load inverter drives further inverters in turn, so that its Miller charge is seen. The delays are taken at half the supply, from the cell's input pin to its output pin. Before each run, study/balance.tcl adds the model section of the corner's process, the extracted netlist of every cell that the bench instantiates, the temperature and the supply voltage of char/corners.tcl to the bench, and ngspice runs it with one thread.

- inv_1, inv_2 and inv_4 drive four copies of themselves, and their input is shaped by two more copies.
- buf_4 drives four inv_4. buf_8 drives four x8 loads, each made of two inv_4 in parallel. The input of a buffer is shaped by two inverters of its first stage's drive (inv_1 for buf_4, inv_2 for buf_8).
- The x2 cells (the gray and black cells and dff_tspc_2) drive two inv_4 on each output, which have the gate area of four inv_2. Their inputs are shaped by two inv_4.

An arc of a prefix cell is named by the input that toggles, the output, and the level of every side input (gu_gn_pu0_gl0 is GU to GN with PU and GL low). The side inputs of the black cells that cannot reach the output are held low. The single arc of an inverter or buffer is named after its pins (a_y, a_x). For dff_tspc_2 the arc clk_q is CLK to Q, with the rise taken on a clock edge that stores 1 and the fall on the next one, which stores 0.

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

Against its limit of 10 %, the cell misses at tt (28.2 % on gu_gn_pu0_gl0) and misses at ss (42.8 % on gu_gn_pu0_gl0). Where the limit does not bind, its worst skew is 43.7 % on gl_gn_gu0_pu1 at ff and 51.5 % on gu_gn_pu0_gl0 at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| gu_gn_pu0_gl0 | 52.1 | 66.8 | 28.2 | 70.3 | 100.3 | 42.8 | 42.5 | 49.0 | 15.2 | 40.8 | 61.9 | 51.5 |
| gu_gn_pu0_gl1 | 66.5 | 67.5 | 1.5 | 88.7 | 101.3 | 14.2 | 54.5 | 49.5 | 10.1 | 51.3 | 62.6 | 22.2 |
| gu_gn_pu1_gl0 | 76.2 | 67.8 | 12.4 | 101.2 | 101.7 | 0.5 | 62.5 | 49.9 | 25.3 | 58.6 | 63.6 | 8.4 |
| pu_gn_gu0_gl1 | 86.2 | 74.4 | 15.8 | 116.1 | 121.7 | 4.9 | 70.2 | 50.5 | 38.9 | 68.3 | 68.8 | 0.7 |
| gl_gn_gu0_pu1 | 93.6 | 78.3 | 19.5 | 125.6 | 128.8 | 2.5 | 76.3 | 53.1 | 43.7 | 73.9 | 71.6 | 3.2 |

### gray_oai_2

Against its limit of 10 %, the cell misses at tt (39.2 % on gun_g_pun1_gln1) and misses at ss (35.4 % on gun_g_pun0_gln1). Where the limit does not bind, its worst skew is 69.3 % on gun_g_pun1_gln1 at ff and 29.4 % on gun_g_pun1_gln1 at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| gun_g_pun1_gln1 | 67.4 | 48.4 | 39.2 | 88.8 | 76.0 | 16.9 | 57.6 | 34.0 | 69.3 | 56.8 | 43.9 | 29.4 |
| gun_g_pun1_gln0 | 67.8 | 57.9 | 17.2 | 89.3 | 93.1 | 4.3 | 58.1 | 39.8 | 45.9 | 57.0 | 52.9 | 7.9 |
| gun_g_pun0_gln1 | 68.5 | 74.6 | 8.9 | 90.2 | 122.1 | 35.4 | 58.6 | 50.4 | 16.3 | 60.3 | 68.7 | 13.9 |
| pun_g_gun1_gln0 | 82.1 | 72.6 | 13.1 | 109.2 | 117.4 | 7.5 | 67.2 | 49.8 | 35.0 | 63.0 | 65.4 | 3.9 |
| gln_g_gun1_pun0 | 93.5 | 86.1 | 8.6 | 125.2 | 141.5 | 13.0 | 76.3 | 58.1 | 31.4 | 73.5 | 78.2 | 6.5 |

### black_aoi_2

Against its limit of 10 %, the cell misses at tt (28.2 % on gu_gn_pu0_gl0) and misses at ss (42.8 % on gu_gn_pu0_gl0). Where the limit does not bind, its worst skew is 43.7 % on gl_gn_gu0_pu1 at ff and 51.5 % on gu_gn_pu0_gl0 at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| gu_gn_pu0_gl0 | 52.1 | 66.9 | 28.2 | 70.3 | 100.4 | 42.8 | 42.5 | 49.0 | 15.3 | 40.9 | 61.9 | 51.5 |
| gu_gn_pu0_gl1 | 66.5 | 67.5 | 1.5 | 88.7 | 101.4 | 14.3 | 54.5 | 49.5 | 10.0 | 51.3 | 62.7 | 22.2 |
| gu_gn_pu1_gl0 | 76.3 | 67.9 | 12.4 | 101.3 | 101.8 | 0.5 | 62.5 | 49.9 | 25.3 | 58.7 | 63.6 | 8.4 |
| pu_gn_gu0_gl1 | 89.8 | 78.0 | 15.0 | 121.8 | 126.8 | 4.2 | 72.6 | 53.3 | 36.2 | 70.3 | 71.6 | 1.9 |
| gl_gn_gu0_pu1 | 93.6 | 78.3 | 19.5 | 125.7 | 128.8 | 2.5 | 76.3 | 53.1 | 43.7 | 73.9 | 71.6 | 3.2 |
| pu_pn_pl1 | 63.0 | 56.9 | 10.6 | 85.3 | 90.2 | 5.7 | 53.3 | 39.8 | 33.8 | 50.6 | 51.7 | 2.2 |
| pl_pn_pu1 | 63.1 | 56.4 | 11.9 | 83.1 | 90.9 | 9.5 | 55.1 | 39.1 | 41.2 | 51.4 | 51.0 | 0.7 |

### black_oai_2

Against its limit of 10 %, the cell misses at tt (39.2 % on gun_g_pun1_gln1) and misses at ss (35.3 % on gun_g_pun0_gln1). Where the limit does not bind, its worst skew is 69.2 % on gun_g_pun1_gln1 at ff and 29.4 % on gun_g_pun1_gln1 at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| gun_g_pun1_gln1 | 67.4 | 48.4 | 39.2 | 88.9 | 76.0 | 16.9 | 57.6 | 34.1 | 69.2 | 56.8 | 43.9 | 29.4 |
| gun_g_pun1_gln0 | 67.9 | 57.9 | 17.2 | 89.3 | 93.2 | 4.3 | 58.1 | 39.8 | 46.0 | 57.1 | 52.9 | 7.9 |
| gun_g_pun0_gln1 | 68.5 | 74.6 | 8.9 | 90.3 | 122.2 | 35.3 | 58.6 | 50.4 | 16.4 | 60.4 | 68.7 | 13.9 |
| pun_g_gun1_gln0 | 85.9 | 77.2 | 11.4 | 115.6 | 124.1 | 7.4 | 69.5 | 53.3 | 30.5 | 65.3 | 68.6 | 5.0 |
| gln_g_gun1_pun0 | 93.6 | 86.1 | 8.6 | 125.3 | 141.6 | 13.0 | 76.4 | 58.1 | 31.4 | 73.5 | 78.3 | 6.4 |
| pun_p_pln0 | 71.9 | 66.4 | 8.3 | 97.4 | 101.5 | 4.2 | 57.9 | 46.6 | 24.3 | 54.8 | 59.0 | 7.6 |
| pln_p_pun0 | 78.4 | 72.5 | 8.1 | 105.4 | 113.2 | 7.5 | 64.0 | 50.1 | 27.7 | 62.2 | 65.8 | 5.9 |

### dff_tspc_2

Against its limit of 10 %, the cell passes at tt (5.9 % on clk_q) and passes at ss (2.7 % on clk_q). Where the limit does not bind, its worst skew is 13.7 % on clk_q at ff and 1.8 % on clk_q at ff_hot.

| arc | tt rise (ps) | tt fall (ps) | tt skew (%) | ss rise (ps) | ss fall (ps) | ss skew (%) | ff rise (ps) | ff fall (ps) | ff skew (%) | ff_hot rise (ps) | ff_hot fall (ps) | ff_hot skew (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| clk_q | 190.9 | 180.3 | 5.9 | 276.2 | 268.8 | 2.7 | 152.8 | 134.4 | 13.7 | 156.4 | 153.6 | 1.8 |

## Misses

Each binding miss of the FO4 skew limit, with the cell's worst arc at that corner:

- gray_aoi_2 at tt: gu_gn_pu0_gl0, skew 28.2 % against 10 %, binding miss
- gray_aoi_2 at ss: gu_gn_pu0_gl0, skew 42.8 % against 10 %, binding miss
- gray_oai_2 at tt: gun_g_pun1_gln1, skew 39.2 % against 10 %, binding miss
- gray_oai_2 at ss: gun_g_pun0_gln1, skew 35.4 % against 10 %, binding miss
- black_aoi_2 at tt: gu_gn_pu0_gl0, skew 28.2 % against 10 %, binding miss
- black_aoi_2 at ss: gu_gn_pu0_gl0, skew 42.8 % against 10 %, binding miss
- black_oai_2 at tt: gun_g_pun1_gln1, skew 39.2 % against 10 %, binding miss
- black_oai_2 at ss: gun_g_pun0_gln1, skew 35.3 % against 10 %, binding miss

Beyond the limit where it does not bind, reported only:

- inv_1 at ff: a_y, skew 18.5 % against 10 %, not binding
- inv_2 at ff: a_y, skew 19.7 % against 10 %, not binding
- inv_4 at ff: a_y, skew 19.7 % against 10 %, not binding
- gray_aoi_2 at ff: gl_gn_gu0_pu1, skew 43.7 % against 10 %, not binding
- gray_aoi_2 at ff_hot: gu_gn_pu0_gl0, skew 51.5 % against 10 %, not binding
- gray_oai_2 at ff: gun_g_pun1_gln1, skew 69.3 % against 10 %, not binding
- gray_oai_2 at ff_hot: gun_g_pun1_gln1, skew 29.4 % against 10 %, not binding
- black_aoi_2 at ff: gl_gn_gu0_pu1, skew 43.7 % against 10 %, not binding
- black_aoi_2 at ff_hot: gu_gn_pu0_gl0, skew 51.5 % against 10 %, not binding
- black_oai_2 at ff: gun_g_pun1_gln1, skew 69.2 % against 10 %, not binding
- black_oai_2 at ff_hot: gun_g_pun1_gln1, skew 29.4 % against 10 %, not binding
- dff_tspc_2 at ff: clk_q, skew 13.7 % against 10 %, not binding

# Prefix block

The first block is an 8-bit Sklansky prefix network between two banks of dff_tspc_2 registers. It is written as structural Verilog by block/prefix.tcl from the graph in block/sklansky8.graph:

```
tclsh block/prefix.tcl block/sklansky8.graph build/block
```

This writes build/block/sklansky8_network.v (the network) and build/block/sklansky8.v (the registered block), and prints the inverted operands and the block's cell count. Both files name their generator and graph on the first line.

## Graph format

A graph file has one statement per line, and `#` starts a comment.

| line | meaning |
|---|---|
| `width N` | number of bits, 2 to 64 |
| `carry_in` | the network takes a carry-in (optional) |
| `node NAME COLUMN UPPER LOWER` | a prefix node in COLUMN that merges the group UPPER with the less significant group LOWER |

Operands are the inputs `in0` to `inN-1` (the bit's g and p) or other nodes. The upper operand must be in the node's own column and the lower operand in a column below it. The level of a node is one more than that of its deeper operand, and the inputs are at level 0. The order of the lines does not matter.

The generator refuses a line it cannot parse, an operand that is missing or undefined, a column or input outside the width, a cycle, a signal taken as the upper operand twice, a gap between the two operands' groups, a node that adds no column, and a column whose last group does not reach bit 0 (or the carry-in).

The carry-in enters as g[-1] of column 0. A gray_aoi_2 merges it ahead of level 1 (GU = g[0], PU = p[0], GL = cin), so `in0` stands for G[0:-1] and the graph's levels are unchanged. No P is ever needed across the carry-in, so no cell takes a p[-1].

## Polarity rule

Every cell inverts, so the generator keeps a polarity for each signal. Inputs and the outputs of OAI cells are true, and the outputs of AOI cells are inverted. For each node, in order of level:

- If both operands arrive in the same polarity, the AOI form is used for true operands and the OAI form for inverted ones.
- If they differ, the operand from the lower level is inverted and the form follows the other one. The earlier operand has time to spare for the inverter.
- On a tie in level, the lower operand is inverted, because a gray cell takes only its G.

A node is a gray cell where only its G is used further on and a black cell where its P is used too (as the upper operand of any node, or the lower operand of a black cell). One inverter serves every pin that needs the same inverted signal. It is inv_1 for one load and inv_2 for two or more.

The network's outputs are the group generates of every bit in the polarity of the cell that drives them, or true where an operand inverter already gives the true signal. A comment line in the network netlist states the mask of inverted outputs (`// inverted outputs 8'b11110010 ...`, bit i for column i), because the flow's Verilog reader takes no parameter. The registered block restores the polarity after its output registers, where each port needs a driver anyway: buf_4 for a true output and inv_4 for an inverted one. No inverter is then added at the end of the network, which is the end of the critical path.

Choosing the form from the level number alone (AOI on odd levels, OAI on even ones, no inverters) fails wherever an operand skips a level. On the 8-bit Sklansky graph it gives 61696 mismatches in 65536 vectors, which the unit test `prefix form by level alone is caught by the simulation` reproduces with its own stand-in for the rule.

## The Sklansky network

In the 8-bit Sklansky graph the upper operand skips a level at three nodes, and each gets an inverter on its G and P:

| node | level | column | upper operand | form |
|---|---|---|---|---|
| s2_2 | 2 | 2 | in2, level 0, true | gray_oai_2 |
| s2_6 | 2 | 6 | in6, level 0, true | black_oai_2 |
| s3_5 | 3 | 5 | s1_5, level 1, inverted | gray_aoi_2 |

Level 1 is AOI, level 2 is OAI and level 3 is AOI. Columns 1 and 4 to 7 therefore end inverted and are registered so. With the carry-in, column 0 comes out of the carry cell inverted at level 0, so s1_1's lower operand is inverted as well. That inverter drives s1_1 and the output of column 0, and it is the block's one inv_2.

## Registered block

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | clock, through buf_8 to every register |
| g | input | 8 | bit generates, registered |
| p | input | 8 | bit propagates, registered |
| group_g | output | 8 | group generates G[i:-1], registered, through buf_4 (columns 0, 2, 3) or inv_4 (columns 1, 4 to 7) |

| cell | count | role |
|---|---|---|
| dff_tspc_2 | 25 | 16 input registers, the carry-in register, 8 output registers |
| gray_aoi_2 | 6 | carry-in merge, s1_1 and level 3 |
| black_aoi_2 | 3 | s1_3, s1_5, s1_7 |
| gray_oai_2 | 2 | s2_2, s2_3 |
| black_oai_2 | 2 | s2_6, s2_7 |
| inv_1 | 6 | operand inverters |
| inv_2 | 1 | column 0, two loads |
| tie_1 | 1 | holds the carry-in at 0 (LO into the carry-in register) |
| buf_8 | 1 | clock root |
| buf_4 | 3 | output ports of true outputs |
| inv_4 | 5 | output ports of inverted outputs |

The carry-in is a constant, so it is no port of the block, and it is registered like the other inputs. The inputs are sampled on one rising edge and their group generates appear at group_g after the next. Taps and fill are added at placement.

## Simulation

block/simulate.tcl compiles a netlist with the cells' functional models from cells/ and the reference model block/prefix_reference.v in Icarus Verilog, with USE_POWER_PINS defined. The reference is the ripple G[i:-1] = g[i] | p[i] & G[i-1:-1] from G[-1] = cin. The network testbench (block/prefix_testbench.v) applies every input vector, carry-in included, and the block testbench (block/block_testbench.v) applies 4096 random vectors from seed 1 with the clock running and compares each output two cycles later. A run fails on any mismatch, on a wrong vector count, on a cell with no model, on any iverilog message and on a missing result line.

| netlist | command | vectors | mismatches |
|---|---|---|---|
| sklansky8 network with carry-in | `tclsh block/simulate.tcl network build/block/sklansky8_network.v` | 131072 | 0 |
| sklansky8 block, clocked | `tclsh block/simulate.tcl block build/block/sklansky8.v build/block/sklansky8_network.v` | 4096 | 0 |
| tests/cases/prefix/sklansky8.graph | `tclsh block/simulate.tcl network build/block/cases/sklansky8_network.v` | 65536 | 0 |
| tests/cases/prefix/kogge_stone8.graph | `tclsh block/simulate.tcl network build/block/cases/kogge_stone8_network.v` | 65536 | 0 |
| tests/cases/prefix/brent_kung8.graph | `tclsh block/simulate.tcl network build/block/cases/brent_kung8_network.v` | 65536 | 0 |

The test graphs were generated with `tclsh block/prefix.tcl tests/cases/prefix/NAME.graph build/block/cases`. The graphs in tests/cases/prefix/ have no carry-in. The unit tests (tests/test_prefix.tcl) repeat these runs and the level-only fault in about 3 s.

The routed netlist is simulated over every vector as well. `tclsh block/simulate.tcl routed NETLIST sklansky8 8` runs the flow's flat netlist (build/block/flow/results/sky130_bl_sc_t16/sklansky8/base/6_final.v, without power pins) through the block testbench with g and p counting through all 65536 values, one per clock cycle. `make check` runs it after `make block`.

## Placement and routing

`make block` assembles an OpenROAD-flow-scripts platform in build/platform/ from block/platform/ (config.mk, pdn.tcl, tapcell.tcl, make_tracks.tcl and merge_lef.tcl), our cells' LEF and GDS, the Liberty files of all four corners, and the kit platform's technology LEF, RC and KLayout files, which it copies from $FLOW_HOME/platforms/sky130hd at run time. The flow reads the generated netlist through SYNTH_NETLIST_FILES, so nothing is remapped, and runs to 6_final.odb and 6_final.gds, which signoff's routed check reads.

| item | value |
|---|---|
| site and rows | unit_t16, 10 rows of 140 sites, core 64.4 x 54.4 um |
| power | met1 follow-pins 1.10 um wide, met4 straps every 27.14 um, met5 straps every 27.2 um |
| taps | tap_1 at most 14 um apart in checkerboard |
| clock | 2.0 ns, port delays of 20% of it, inputs driven by buf_4, 0.02 pF on each output |
| corners | tt, ss, ff and ff_hot, all loaded for repair |
| seed | OR_SEED = 1 |

Timing-driven placement and port buffering are off, because both begin by removing buffers, which would strip the clock root and the output buffers that the generator placed.

### Corners

The platform's config.mk sets CORNERS to tt, ss, ff and ff_hot and gives each corner its Liberty file in TT_LIB_FILES, SS_LIB_FILES, FF_LIB_FILES and FF_HOT_LIB_FILES. The flow's read_liberty.tcl then calls define_corners and reads each file with `read_liberty -corner`, and every repair_timing of CTS and global routing works on the worst slack over the four corners. LIB_FILES still names the tt file, which ORFS needs only as a make dependency once CORNERS is set. SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN stay at 0.

ss is the slowest corner and sets setup. For hold, ff and ff_hot give the fastest register-to-register paths, but the input ports are worst at ss. Their data is launched by the SDC's fixed input delay (0.4 ns) from the ideal clock, while the registers capture on the clock tree, which is slowest at ss (0.438 ns against 0.301 ns at tt).

### Results

The build of commit 22243a5 (`make block`, then `CORNER=x openroad -exit block/timing.tcl` for each corner on 6_final.odb with the flow's 6_final.spef) holds the dff_tspc_2 with keepers and gave:

| cell | count |
|---|---|
| dff_tspc_2 | 25 |
| gray_aoi_2, black_aoi_2, gray_oai_2, black_oai_2 | 6, 3, 2, 2 |
| inv_1, inv_2, inv_4 | 6, 2, 5 (the clock tree added one inv_2 as a dummy load) |
| buf_4, buf_8 | 36, 3 (32 hold buffers, two on each input port, and one buf_4 and two buf_8 from the clock tree) |
| tie_1 | 1 |
| tap_1 | 24 |
| fill_1, fill_2, fill_4, fill_8 | 38, 30, 21, 25 |

The cells take 2547 um2 of the 3503 um2 core (73%, filler not counted), and detailed routing ended with no violation.

| corner | worst setup slack | worst hold slack | worst hold path | slowest register-to-register path |
|---|---|---|---|---|
| tt | +1.006 ns | +0.195 ns | in_g4 to out_4 | in_p0 to out_6, 0.994 ns arrival, +1.226 ns slack |
| ss | +0.729 ns | +0.103 ns | g[1] to in_g1 | in_p0 to out_6, 1.470 ns arrival, +0.855 ns slack |
| ff | +1.151 ns | +0.143 ns | in_g4 to out_4 | in_p0 to out_6, 0.746 ns arrival, +1.419 ns slack |
| ff_hot | +1.109 ns | +0.155 ns | in_g4 to out_4 | in_p0 to out_6, 0.818 ns arrival, +1.388 ns slack |

Setup and hold are met at every corner. The worst setup slack is on the path from out_0 through its port driver to group_g[0], with the SDC's output delay, at every corner. The worst hold path at ss runs from an input port through its two hold buffers to its input register, and at tt, ff and ff_hot from in_g4 through u_s3_4 to out_4.

The keepers made the flop slower and its clock pin heavier. The build of commit 905ba75, with the flop before its keepers and the same four corners loaded, gave +1.063, +0.813, +1.194 and +1.153 ns of setup slack and +0.144, +0.025, +0.121 and +0.132 ns of hold slack at tt, ss, ff and ff_hot, 16 hold buffers (one on each input port) and 57% utilisation. Its slowest register-to-register path ended at out_5 and arrived at 0.911 ns (tt) and 1.353 ns (ss). The flop's longer hold time now takes a second hold buffer on each input port, 320 um2 more, and the register-to-register arrival grew by 83 ps at tt and 117 ps at ss, mostly in the CLK to Q of the launching flop and the clock tree's heavier load.

The register-to-register path runs from in_p0 through u_carry, the inv_2 on column 0, s1_1, s2_3 and s3_6 to out_6, with 0.319 ns of clock network delay and 0.174 ns of CLK to Q at its start at tt. With the output inverters of an earlier netlist (commit d344f19) the slowest path arrived at 0.990 ns (tt) and 1.466 ns (ss).

Before the flow loaded every corner (commit e6711a5, tt only), the same block missed hold by 0.099 ns at ss on the paths from the input ports. Loading all four corners for repair closes that miss.

### Prefix cells with reordered stacks

The four prefix cells were redrawn with the lower operand's device next to the output in every two-device stack, and gray_aoi_2 and black_aoi_2 now draw 1.96 um PMOS fingers (Sizing of the prefix cells). The block was placed and routed again with the same graph, constraints and seed (`make -j8 all` and `make copy-views` on the tree committed as ef5ae73, then `CORNER=x openroad -exit block/timing.tcl` for each corner). The cell counts, the 2547 um2 of cells and the utilisation are those of the tables above. The figures before are those of the build of commit 3b9cd35 from the same script, which match the table above.

| corner | register-to-register arrival, before | after | change | its slack after | worst setup slack after | worst hold slack after |
|---|---|---|---|---|---|---|
| tt | 0.994 ns | 0.957 ns | -37 ps | +1.260 ns | +1.006 ns | +0.193 ns |
| ss | 1.470 ns | 1.419 ns | -51 ps | +0.905 ns | +0.729 ns | +0.104 ns |
| ff | 0.746 ns | 0.716 ns | -30 ps | +1.447 ns | +1.151 ns | +0.142 ns |
| ff_hot | 0.818 ns | 0.792 ns | -26 ps | +1.413 ns | +1.109 ns | +0.154 ns |

The slowest register-to-register path is still in_p0 to out_6 through u_carry, inv_in0_g, u_s1_1, u_s2_3 and u_s3_6 at every corner. At tt its three prefix stages take 0.345 ns against 0.370 ns before, u_s2_3 (gray_oai_2) alone 0.161 against 0.177 ns, and the launching flop's CLK to Q 0.170 against 0.174 ns, since the AOI cells' 1.96 um PMOS fingers load its Q less. The worst setup slack, on the output port path, and the worst hold slack moved by at most 2 ps.

### Load limits

The Liberty files now bound each output's load by the transition index (Characterisation, Load limits): Y of inv_1 at 0.144318 pF and Q of dff_tspc_2 at 0.145062 pF, where every output stated 0.2 pF before. The block was placed and routed again with them (`make -j8 all pulse-check` at commit 3b9cd35), and repair_design changed no net. Both of its passes, after placement and after global routing, report 0 resized instances, 0 buffers and 0 nets repaired. The counts of logic and buffer cells, the utilisation and the worst setup and hold slack at each corner are those of the tables above, to the last digit.

The block's loads are far below the new limits. With the ss library and the flow's SPEF, the heaviest inv_1 output carries 26.8 fF (network/inv_in6_p_n/Y) and the heaviest Q 33.3 fF (in_g4/Q). block/timing.tcl also reports the worst max_capacitance and max_slew checks. At every corner the least capacitance slack is on the clock tree's buf_8 (clkbuf_1_1_0_clk_root/X, 0.17 to 0.18 pF against 0.2 pF), whose limit did not change, and the largest slew is on u_s2_3/G (0.39 ns at ss against 1.2 ns).

The routed netlist of the same build gave 65536 vectors and 0 mismatches with `tclsh block/simulate.tcl routed build/block/flow/results/sky130_bl_sc_t16/sklansky8/base/6_final.v sklansky8 8`.

signoff's routed check passes the block's DRC (Magic and KLayout) and LVS (601 devices), and finds every row cell in it (`signoff run signoff/sky130_bl_sc_t16.toml --only routed` on the same build). It does not judge the block's timing, which the table above gives from OpenSTA alone.

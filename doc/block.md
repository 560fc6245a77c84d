# Adder block

The block is an 8-bit Sklansky adder between two banks of dff_tspc_2 registers. It is written as structural Verilog by block/prefix.tcl from the prefix graph in block/sklansky8.graph:

```
tclsh block/prefix.tcl block/sklansky8.graph build/block
```

This writes build/block/sklansky8_network.v (the adder network) and build/block/sklansky8.v (the registered block). It prints the inverted operands, each polarity inverter with its load and drive (Inverter sizing), the sum cell of each bit, the port drivers, the block's cell count and the row cells that the block does not use. With `-kit sky130_fd_sc_hd` it writes the same adder on the kit's cells instead (see Kit netlist). Every file names its generator and graph on the first line.

## Graph format

A graph file has one statement per line, and `#` starts a comment.

| line | meaning |
|---|---|
| `width N` | number of bits, 2 to 64 |
| `carry_in` | the adder takes a carry-in (optional) |
| `node NAME COLUMN UPPER LOWER` | a prefix node in COLUMN that merges the group UPPER with the less significant group LOWER |

Operands are the inputs `in0` to `inN-1` (the bit's generate and propagate) or other nodes. The upper operand must be in the node's own column and the lower operand in a column below it. The level of a node is one more than that of its deeper operand, and the inputs are at level 0. The order of the lines does not matter.

The generator refuses a line it cannot parse, an operand that is missing or undefined, a column or input outside the width, a cycle, a signal taken as the upper operand twice, a gap between the two operands' groups, a node that adds no column, and a column whose last group does not reach bit 0 (or the carry-in).

The carry-in enters as g[-1] of column 0. A gray_oai_2 merges it ahead of level 1 (GUN = gn[0], PUN = pn[0], GLN = the inverted carry-in), so `in0` stands for G[0:-1] and the graph's levels are unchanged. No P is ever needed across the carry-in, so no cell takes a p[-1].

## Polarity rule

Every cell inverts, so the generator keeps a polarity for each signal. Each bit starts in a pg_2, which gives the bit generate and propagate inverted (GN = !(a & b), PN = !(a | b)) and the true half sum H = a ^ b. The propagate is the OR form, which serves the carries as well as a ^ b would. Level 0 is therefore inverted. The outputs of OAI cells are true and those of AOI cells inverted. For each node, in order of level:

- If both operands arrive in the same polarity, the AOI form is used for true operands and the OAI form for inverted ones.
- If they differ, the operand from the lower level is inverted and the form follows the other one. The earlier operand has time to spare for the inverter.
- On a tie in level, the lower operand is inverted, because a gray cell takes only its G.

A node is a gray cell where only its G is used further on and a black cell where its P is used too (as the upper operand of any node, or the lower operand of a black cell). One inverter serves every pin that needs the same inverted signal, and its drive follows its load (Inverter sizing).

Bit i sums its half sum with the carry into it, which is the carry-in for bit 0 and the group generate G[i-1:-1] at the end of column i-1 for the others. The sum cell takes that carry in the polarity of the cell that drives it, so no inverter is ever added between a carry and its sum. Every sum leaves the network inverted, on the port sum_n:

- xnor2_2 on a true carry, since !(H ^ C) = !S
- xor2_2 on an inverted carry, since H ^ !C = !S

Without a carry-in, as in the test graphs, sum_n[0] is H[0] through an inv_1 (u_sum0).

The carry-out is G[N-1:-1] in the polarity of the cell that drives it. The network names its port cout where it is true and cout_n where it is inverted. The registered block restores the polarity of every output after its register, where the port needs a driver anyway: inv_4 for an inverted signal and buf_4 for a true one. Every sum port is therefore driven by inv_4.

We register the sums inverted because inv_4 is smaller than buf_4 (2.30 um against 3.68 um wide in their LEF views) and one stage shorter, and because either sum cell gives the inverted sum at no cost. The carry-out is registered in the polarity it arrives in. An inverter ahead of its register would lengthen the carry path.

Choosing the form from the level number alone fails wherever an operand skips a level. With the inverted level-0 signals that rule is OAI on odd levels and AOI on even ones, with no inverters. On the 8-bit Sklansky graph without a carry-in it gives a wrong sum or carry-out for 64096 of 65536 input pairs, and on block/sklansky8.graph, with its carry-in, for 129152 of 131072 vectors. The unit tests `prefix form by level alone is caught by the simulation` and `prefix form by level alone on the block graph is caught by the simulation` expect exactly these counts from their own stand-in for the rule (`tclsh tests/run.tcl` at commit 3cb7a11).

### Inverter sizing

Each polarity inverter is sized by logical effort. Its load is the sum of the input capacitance of the pins it drives, which is the `capacitance` of each pin in the tt Liberty file (lib/sky130_bl_sc_t16__tt_025C_1v80.lib, or the file given with `-liberty FILE`; the Makefile gives build/lib/sky130_bl_sc_t16__tt_025C_1v80.lib, which the flow reads too). The generator places the smallest of inv_1, inv_2 and inv_4 whose own input capacitance (pin A in the same file) is at least a quarter of that load, so that the stage effort is at most 4, as in an FO4 stage. A load of exactly four times the input still fits. Where even inv_4 does not meet the limit, inv_4 is placed.

| cell | input capacitance (fF) | largest load (fF) |
|---|---|---|
| inv_1 | 4.29 | 17.18 |
| inv_2 | 8.39 | 33.56 |
| inv_4 | 16.64 | 66.54 |

Some prefix pins are heavy. PU of black_aoi_2 takes 28.62 fF, 6.7 times the input of inv_1, and the earlier rule (inv_1 for one pin, inv_2 for more) ran that stage at an effort of 6.7.

Wire is not known before placement and is left out of the load, so a routed inverter runs at a higher effort than the rule gives. Nothing checks the effort again after routing.

The carry-in inverter (carry_inverter) is kept out of the rule and stays inv_1. It drives only the D pin of the carry-in register (4.16 fF) and sits off the register-to-register path (Registered block). The rule would give it inv_1 as well.

The generator stops on a missing Liberty file, a missing cell or pin, a capacitance that is missing or not a positive number, and a capacitive_load_unit other than 1 pF. It prints one line for each inverter with its load, the pins it drives and the drive chosen, for example `inv_in6_p drives 28.62 fF (u_s2_6/PU): inv_2`. The Makefile rule of the netlists depends on that built Liberty file, so make writes them again when it changes, and `make copy-views` does not send the block through the flow again. The unit tests try each limit at exactly four times the input and 0.01 fF past it, one inverter on two unequal pins in both orders, and each refused input, on a stand-in Liberty file with made-up capacitances (tests/cases/prefix/cells.lib).

## The Sklansky network

In the 8-bit Sklansky graph the upper operand skips a level at three nodes, and each gets an inverter on its G and P:

| node | level | column | upper operand | form |
|---|---|---|---|---|
| s2_2 | 2 | 2 | in2, level 0, inverted | gray_aoi_2 |
| s2_6 | 2 | 6 | in6, level 0, inverted | black_aoi_2 |
| s3_5 | 3 | 5 | s1_5, level 1, true | gray_oai_2 |

Level 1 is OAI, level 2 is AOI and level 3 is OAI. With the carry-in, column 0 comes out of the carry cell true at level 0, while in1 is inverted at the same level, so s1_1's lower operand is inverted as well (inv_in0_g_n).

Every inverter of the network drives one pin, and they are sized as follows (Inverter sizing). The loads are those that `tclsh block/prefix.tcl block/sklansky8.graph OUT` printed on the tree of commit b1ef19d with the sizing rule added, and the stage effort is the load over the input capacitance of the inverter chosen.

| inverter | drives | load (fF) | drive | stage effort |
|---|---|---|---|---|
| inv_in0_g_n | GLN of u_s1_1 (gray_oai_2) | 16.65 | inv_1 | 3.88 |
| inv_in2_g | GU of u_s2_2 (gray_aoi_2) | 13.70 | inv_1 | 3.19 |
| inv_in2_p | PU of u_s2_2 (gray_aoi_2) | 16.65 | inv_1 | 3.88 |
| inv_in6_g | GU of u_s2_6 (black_aoi_2) | 13.72 | inv_1 | 3.19 |
| inv_in6_p | PU of u_s2_6 (black_aoi_2) | 28.62 | inv_2 | 3.41 |
| inv_s1_5_g_n | GUN of u_s3_5 (gray_oai_2) | 12.28 | inv_1 | 2.86 |
| inv_s1_5_p_n | PUN of u_s3_5 (gray_oai_2) | 17.07 | inv_1 | 3.98 |

Only inv_in6_p needs inv_2. inv_in0_g_n, inv_in2_p and inv_s1_5_p_n are within 3.1% of inv_1's limit of 17.18 fF, so a new characterisation of these pins can move them to inv_2. inv_in0_g_n is on the worst setup path (Placement and routing).

The carries reach the sum cells as follows, and each sum cell drives sum_n of its bit:

| bit | carry | driven by | polarity | sum cell |
|---|---|---|---|---|
| 0 | cin_n | carry-in register | inverted | xor2_2 |
| 1 | in0_g | u_carry | true | xnor2_2 |
| 2 | s1_1_g | u_s1_1 | true | xnor2_2 |
| 3 | s2_2_g_n | u_s2_2 | inverted | xor2_2 |
| 4 | s2_3_g_n | u_s2_3 | inverted | xor2_2 |
| 5 | s3_4_g | u_s3_4 | true | xnor2_2 |
| 6 | s3_5_g | u_s3_5 | true | xnor2_2 |
| 7 | s3_6_g | u_s3_6 | true | xnor2_2 |

The carry-out is s3_7_g, which is true.

## Registered block

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | clock, through buf_8 to every register |
| a | input | 8 | first operand, registered |
| b | input | 8 | second operand, registered |
| cin | input | 1 | carry-in, inverted by inv_1 and registered |
| sum | output | 8 | a + b + cin, bits 7 to 0, registered inverted, through inv_4 |
| cout | output | 1 | carry-out, registered, through buf_4 |

| cell | count | role |
|---|---|---|
| dff_tspc_2 | 26 | 16 operand registers, the carry-in register, 8 sum registers (holding sum_n) and the carry-out register |
| pg_2 | 8 | bitwise generate, propagate and half sum |
| gray_oai_2 | 6 | carry-in merge, s1_1 and level 3 |
| black_oai_2 | 3 | s1_3, s1_5, s1_7 |
| gray_aoi_2 | 2 | s2_2, s2_3 |
| black_aoi_2 | 2 | s2_6, s2_7 |
| xnor2_2 | 5 | sums of bits 1, 2, 5, 6 and 7 |
| xor2_2 | 3 | sums of bits 0, 3 and 4 |
| inv_1 | 7 | six operand inverters and the carry-in inverter |
| inv_2 | 1 | operand inverter inv_in6_p |
| inv_4 | 8 | sum ports |
| buf_8 | 1 | clock root |
| buf_4 | 1 | carry-out port |

The carry cell wants the carry-in inverted, and its one inverter (carry_inverter) sits on the port side of the carry-in register, which then holds cin_n. It is inv_1, outside the load rule of the polarity inverters (Inverter sizing). It adds its delay to the input port's path only. Behind the register it would add a stage to the register-to-register path from in_cin through u_carry, which would then have as many stages as the longest one, from in_a0 through u_pg0, u_carry, inv_in0_g_n, u_s1_1, u_s2_3 and u_s3_4 to u_sum5. Bit 0's xor2_2 takes the same registered cin_n.

The operands and the carry-in are sampled on one rising edge, and their sum and carry-out appear at the ports after the next rising edge. The latency is therefore two clock edges, one cycle in the input registers and one in the output registers. Taps and fill are added at placement.

The adder has no constant net, so tie_1 has no role in it, and the generator prints `row cells not used: tie_1` for the block. tap_1 and the fill cells are placed by the flow, which may also use inv_2 in repair and the clock tree. Other graphs place inv_2 wherever an inverter's load needs it (tests/cases/prefix/shared_inverter6.graph has three, each on two pins of 29.8 to 33.3 fF together). A graph whose last column ends at an AOI cell gives an inverted carry-out, which is driven by inv_4 as well, and then buf_4 is not used outside the flow's repair and clock tree.

## Kit netlist

For the comparison on the kit's sky130hd platform the generator maps the same adder onto sky130_fd_sc_hd cells:

```
tclsh block/prefix.tcl -kit sky130_fd_sc_hd block/sklansky8.graph build/block
```

This writes build/block/kit/sklansky8_hd.v, which holds the network sklansky8_hd_network and the registered block sklansky8_hd. Both have the ports of our modules and the same nets and instance names, with a suffix on the instances of a cell that maps to more than one kit cell. The power ports are VDD and VSS, as in our modules, and every cell's VPWR and VPB are tied to VDD and its VGND and VNB to VSS. The flow's Verilog reader takes the connections inside `ifdef USE_POWER_PINS`, and the platform's power grid joins only nets of those names, so with power nets named VPWR and VGND global placement stopped on an unconnected VNB pin. Every cell is mapped by function from a table in block/prefix.tcl:

| our cell | kit cells and pins |
|---|---|
| pg_2 | nand2_2 (Y = GN), nor2_2 (Y = PN) and xor2_2 (X = H), each on A and B |
| gray_aoi_2 | a21oi_2 with A1 = PU, A2 = GL, B1 = GU, Y = GN |
| gray_oai_2 | o21ai_2 with A1 = PUN, A2 = GLN, B1 = GUN, Y = G |
| black_aoi_2 | a21oi_2 as for gray_aoi_2, and nand2_2 with A = PU, B = PL, Y = PN |
| black_oai_2 | o21ai_2 as for gray_oai_2, and nor2_2 with A = PUN, B = PLN, Y = P |
| xor2_2 | xor2_2 with A = H, B = C, X = S |
| xnor2_2 | xnor2_2 with A = H, B = C, Y = S |
| inv_1, inv_2, inv_4 | the inverter of the same drive (A, Y) |
| buf_4, buf_8 | the buffer of the same drive (A, X) |
| dff_tspc_2 | dfxtp_1 (D, CLK, Q) |

The sum ports are therefore driven by sky130_fd_sc_hd__inv_4, mapped from our inv_4, and the kit's xnor2_2 and xor2_2 give the inverted sums as ours do. A cell with no entry in the table stops the generator. The kit's pin names were read from its Verilog models ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v) and its LEF, and the unit test `prefix kit map names pins of the kit's Verilog and LEF and of our models` compares the table with both on every run.

For sklansky8 the kit netlist has 94 cells: 26 dfxtp_1, 11 xor2_2, 11 nor2_2, 10 nand2_2, 9 o21ai_2, 7 inv_1, 1 inv_2, 8 inv_4, 5 xnor2_2, 4 a21oi_2, 1 buf_4 and 1 buf_8. Its inverters keep the drives that the rule chose from our Liberty file (Inverter sizing), so inv_in6_p is sky130_fd_sc_hd__inv_2. The kit's own pin capacitances are not read. `make compare` places and routes it (Beside sky130_fd_sc_hd).

## Simulation

block/simulate.tcl compiles a netlist with the functional models of its cells and the behavioural reference block/adder_reference.v (`{cout, sum} = a + b + cin`) in Icarus Verilog and applies every input vector. Our cells' models come from cells/. The kit's come from primitives.v and sky130_fd_sc_hd.v in $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/. They are compiled with FUNCTIONAL, which selects the models without specify blocks, and with UNIT_DELAY=#1, which the flops' primitive takes as its delay (1 ns) and which iverilog would otherwise warn about.

| command | testbench | module |
|---|---|---|
| `network NETLIST...` | block/network_testbench.v | the network, every vector in turn, each compared 1 ns after it is applied |
| `block NETLIST...` | block/block_testbench.v | the registered block, one vector per 10 ns clock cycle |
| `routed NETLIST MODULE WIDTH` | block/block_testbench.v | the flow's flat netlist of the registered block, one vector per cycle |

The network and block commands find their module by the port list that the generator writes, the registered one by its clk, and take our netlists and the kit netlist alike. The network testbench drives cin_n with the inverted carry-in and reads sum_n and cout_n inverted where the network has them, so every run compares the true sum and carry-out with the reference. The clocked testbench compares each output two rising edges after its vector was applied, when it has passed the input and output registers. The routed netlist has no power pins and no generator port list, so the module and width are given and the carry-in is taken as a port. Every command takes `-folder FOLDER` for its work files, which otherwise go to build/block/sim/. Widths from 2 to 8 are accepted, where every vector can run (2^(2N+1) of them with a carry-in). A run fails on any mismatch (X or Z on an output counts as one), on a wrong vector count, on a cell with no model, on a missing module or port, on any iverilog message and on a missing result line.

The netlists below were written with `tclsh block/prefix.tcl GRAPH OUT` and `tclsh block/prefix.tcl -kit sky130_fd_sc_hd GRAPH OUT` into a scratch folder OUT and simulated with `tclsh block/simulate.tcl COMMAND NETLIST... -folder FOLDER`, at commit bae17a7. The routed netlist is that of the build of the same commit.

| graph | netlist | command | vectors | mismatches | time |
|---|---|---|---|---|---|
| block/sklansky8.graph | sklansky8_network.v | network | 131072 | 0 | 1.2 s |
| block/sklansky8.graph | sklansky8.v and sklansky8_network.v | block | 131072 | 0 | 2.5 s |
| block/sklansky8.graph | kit/sklansky8_hd.v (sklansky8_hd_network) | network | 131072 | 0 | 1.5 s |
| block/sklansky8.graph | kit/sklansky8_hd.v (sklansky8_hd) | block | 131072 | 0 | 3.7 s |
| block/sklansky8.graph | 6_final.v of the routed adder | routed | 131072 | 0 | 2.8 s |
| tests/cases/prefix/sklansky8.graph | sklansky8_network.v | network | 65536 | 0 | 0.4 s |
| tests/cases/prefix/kogge_stone8.graph | kogge_stone8_network.v | network | 65536 | 0 | 0.5 s |
| tests/cases/prefix/brent_kung8.graph | brent_kung8_network.v | network | 65536 | 0 | 0.6 s |
| tests/cases/prefix/shared_inverter6.graph | shared_inverter6_network.v | network | 4096 | 0 | 0.1 s |

The graphs in tests/cases/prefix/ have no carry-in. The unit tests (tests/test_prefix.tcl) repeat these runs, the stand-ins and the planted faults.

The routed testbench is also tried on a flat netlist in the flow's form (one module without power pins, the network's nets and instances under escaped names such as `\network/u_sum5`, and a hold buffer ahead of in_a0), which the unit test `prefix flat netlist in the flow's form matches the reference through the routed testbench` writes from the generator. It gives 131072 vectors and 0 mismatches, and the same netlist with u_sum5 changed from xnor2_2 to xor2_2 fails. `make check` runs `tclsh block/simulate.tcl routed build/block/flow/results/sky130_bl_sc_t16/sklansky8/base/6_final.v sklansky8 8` after `make block`.

## Placement and routing

`make block` assembles an OpenROAD-flow-scripts platform in build/platform/ from block/platform/ (config.mk, pdn.tcl, tapcell.tcl, make_tracks.tcl and merge_lef.tcl), our cells' LEF and GDS, the Liberty files of all four corners, and the kit platform's technology LEF, RC and KLayout files, which it copies from $FLOW_HOME/platforms/sky130hd at run time. The flow reads the generated netlist through SYNTH_NETLIST_FILES, so nothing is remapped, and runs to 6_final.odb and 6_final.gds, which signoff's routed check reads.

| item | value |
|---|---|
| site and rows | unit_t16, 12 rows of 200 sites, core 92.0 x 65.28 um in a 101.2 x 76.16 um die |
| power | met1 follow-pins 1.10 um wide, met4 straps every 27.14 um, met5 straps every 27.2 um |
| taps | tap_1 at most 14 um apart in checkerboard |
| clock | 2.0 ns, port delays of 20% of it, inputs driven by buf_4, 0.02 pF on each output |
| corners | tt, ss, ff and ff_hot, all loaded for repair |
| seed | OR_SEED = 1 |

Timing-driven placement and port buffering are off, because both begin by removing buffers, which would strip the clock root and the port drivers that the generator placed. The core was sized for the adder's 2770 um2 of netlist cells at 46% utilisation at floorplan, which leaves room for the hold buffers, the clock tree and the taps. With pg_2's second NOR2 the netlist cells take 2930 um2, 49% of the same core.

### Corners

The platform's config.mk sets CORNERS to tt, ss, ff and ff_hot and gives each corner its Liberty file in TT_LIB_FILES, SS_LIB_FILES, FF_LIB_FILES and FF_HOT_LIB_FILES. The flow's read_liberty.tcl then calls define_corners and reads each file with `read_liberty -corner`, and every repair_timing of CTS and global routing works on the worst slack over the four corners. LIB_FILES still names the tt file, which ORFS needs only as a make dependency once CORNERS is set. SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN stay at 0.

ss is the slowest corner and sets setup. For hold, ff and ff_hot give the fastest register-to-register paths, but the input ports are worst at ss. Their data is launched by the SDC's fixed input delay (0.4 ns) from the ideal clock, while the registers capture on the clock tree, which is slowest at ss.

### Results

The build of commit c44aa3e (`make -j5 all`, then `CORNER=x openroad -exit block/timing.tcl` for each corner on 6_final.odb with the flow's 6_final.spef, and the instance count of 6_final.odb) gave:

| cell | count |
|---|---|
| dff_tspc_2 | 26 |
| pg_2, xor2_2, xnor2_2 | 8, 3, 5 |
| gray_aoi_2, black_aoi_2, gray_oai_2, black_oai_2 | 2, 2, 6, 3 |
| inv_1, inv_2, inv_4 | 7, 1, 8 (the sum ports) |
| buf_4, buf_8 | 35, 3 (33 hold buffers on the input paths, the carry-out port, one buf_4 and two buf_8 of the clock tree, and the clock root) |
| tap_1 | 42 |
| fill_1, fill_2, fill_4, fill_8 | 60, 43, 39, 80 |

The cells take 3776 um2 of the 6006 um2 core (63%, filler not counted), and detailed routing ended with no violation.

| corner | worst setup slack | worst setup path, arrival | worst hold slack | worst hold path |
|---|---|---|---|---|
| tt | +0.801 ns | in_a0 to out_sum7, 1.421 ns | +0.171 ns | cin to in_cin |
| ss | +0.245 ns | in_a0 to out_sum7, 2.082 ns | +0.053 ns | cin to in_cin |
| ff | +1.092 ns | in_a0 to out_sum7, 1.075 ns | +0.177 ns | in_cin to out_sum0 |
| ff_hot | +1.057 ns | in_a0 to out_sum7, 1.151 ns | +0.186 ns | in_cin to out_sum0 |

Setup and hold are met at every corner. The worst setup path is the register-to-register path at every corner. At tt it runs from in_a0 (CLK to Q 0.286 ns after 0.317 ns of clock network delay) through u_pg0 (PN), u_carry, inv_in0_g_n, u_s1_1, u_s2_3 and u_s3_6 to the xnor2_2 of bit 7 and out_sum7. Its three prefix levels take 0.433 ns, of which u_s2_3, the gray_aoi_2 that drives G[3:-1] to four prefix cells and the sum of bit 4, takes 0.178 ns. pg_2 loads each operand flop with 35% more gate since its PN took a NOR2 of its own, which adds 36 ps to the flop's CLK to Q on this path. The worst hold paths at tt and ss run from the carry-in port through its one hold buffer and the carry inverter into its register.

The routed netlist gave 131072 vectors and 0 mismatches with `tclsh block/simulate.tcl routed build/block/flow/results/sky130_bl_sc_t16/sklansky8/base/6_final.v sklansky8 8`. signoff's routed check passes the block's DRC (Magic and KLayout) and LVS and finds every row cell in it but tie_1, which the adder has no use for (Registered block) and which stands in signoff/pending. The check does not judge the block's timing, which the table above gives from OpenSTA alone.

### The earlier prefix-network block

Until this change the block was the Sklansky prefix network alone, between registers on g, p and a tied-off carry-in, in a 64.4 x 54.4 um core. Its last build (commit c219255) placed 2547 um2 of cells, and its slowest register-to-register path, in_p0 to out_6 through three prefix levels, arrived at 0.957 ns at tt and 1.419 ns at ss. doc/block.md of that commit gives its figures, and those of the keepers, the load limits and the reordered stacks that came before it.

## Worst path against ngspice

block/path.tcl sets OpenSTA's worst register-to-register setup path beside one ngspice run of the same chain of extracted cells:

```
tclsh block/path.tcl [-results DIR] [-liberty FILE] [-netlists DIR] [-folder DIR]
```

The defaults are the routed block in build/block/flow/results/sky130_bl_sc_t16/sklansky8/base, lib/sky130_bl_sc_t16__tt_025C_1v80.lib, build/extracted and build/path/CORNER, and the corner is taken from the Liberty file's name. `make worst-path` runs it at tt into build/path/tt.txt in about 10 s, and `make check` runs it and prints the result.

### Method

OpenSTA runs in OpenROAD (block/path_sta.tcl) on 6_final.odb with the Liberty file, 6_final.sdc and 6_final.spef and a propagated clock, as block/timing.tcl does. It reports the worst path from any register clock pin to any register data pin with the slew, arrival and total net capacitance at every pin, and it lists every load pin of each net on the path. The script reads both and fails on a missing section, an unparsed line or a garbled number.

The deck holds one instance of every cell on the path from build/extracted, the launching dff_tspc_2 first and the capturing flop's D pin last, with the kit's models at the corner as the characterisation decks include them. The script refuses a deck of more than 300 transistors (the adder's worst path takes 224).

- Each path net is one capacitor to ground. It is the net's total from the SPEF, ground and coupling capacitance together, plus the Liberty pin capacitance (rise or fall, by the net's edge) of every load that is not the next cell on the path. Wire and every pin together must give OpenSTA's net capacitance within 0.2 fF.
- Wire resistance is left out, so OpenSTA's wire delays (up to 3.0 ps on the adder's worst path, into u_s3_6/GLN) are zero in the deck. Coupling capacitance is taken to ground, as OpenSTA takes it, and no neighbour switches. Outputs off the path, such as the capturing flop's Q, carry no load.
- The side inputs of each cell are tied to the rails in a state that sensitises the arc for the path's edges, found from the cell's function in char/cells.tcl. Where several states do, the deck takes the one whose `when` table gives the greatest delay at the path's input slew and net capacitance, because the arc with an empty `when` that OpenSTA times holds, for each sense, the slowest state's tables. Each arc of the adder's worst path has one such state. The GU and GUN arcs of the prefix cells have three.
- The launching flop's CLK is driven by a ramp with the slew that OpenSTA reports at that pin (as a full ramp, since the Liberty slews are the 20% to 80% time over 0.6). Its D is held at the level the path launches, and its floating nodes start at the levels that char/cells.tcl gives for the stored Q.
- The capturing flop shares that clock node, because its own clock pin rises on the same edge, and the clock stays high for the whole run. In the block the capturing flop's clock falls 1 ns after it rises, and on the adder's worst path at tt the data reaches D 72 ps after that fall (at 1.392 ns, against the fall at 1.321 ns). The last stage therefore drives the D pin of a flop whose clock is high in the deck and low in the block. The D pin's capacitance in the two phases was not compared.

Delays are taken at 50% of VDD, the Liberty header's threshold. A stage runs from a cell's input pin to the next cell's input pin, so OpenSTA's stage delay is the cell delay plus the wire after it. The ngspice delay from the launching CLK pin to the capturing D pin is compared with OpenSTA's data arrival at D less its clock arrival at the launching CLK pin.

The comparison passes when the ngspice delay is within 15% of OpenSTA's in either direction. A factor of 2 either way (+100% or -50%) fails by far. The unit tests (tests/test_path.tcl) try the tolerance just inside and just past on both sides, the report parser on a saved report, a missing section and a garbled number, the SPEF reader, the net capacitance check, and the side-state choice with unequal tables in both orders.

### Result

`make worst-path` on the build of commit c44aa3e gave, at tt, for the path from in_a0 through u_pg0, u_carry, inv_in0_g_n, u_s1_1, u_s2_3 and u_s3_6 to u_sum7 and out_sum7 (224 devices in the deck):

| stage | cell | arc | side inputs | wire (fF) | other pins (fF) | OpenSTA (ps) | ngspice (ps) | difference (ps) |
|---|---|---|---|---|---|---|---|---|
| in_a0 | dff_tspc_2 | CLK rise to Q rise | none | 0.41 | 0.00 | 287.8 | 287.5 | -0.3 |
| u_pg0 | pg_2 | A rise to PN fall | B = 0 | 0.82 | 0.00 | 122.7 | 126.7 | +4.0 |
| u_carry | gray_oai_2 | PUN fall to G rise | GUN = 1, GLN = 0 | 4.10 | 21.93 | 110.4 | 108.1 | -2.3 |
| inv_in0_g_n | inv_1 | A rise to Y fall | none | 1.28 | 0.00 | 91.1 | 87.1 | -4.0 |
| u_s1_1 | gray_oai_2 | GLN fall to G rise | GUN = 1, PUN = 0 | 4.06 | 38.05 | 131.9 | 133.3 | +1.4 |
| u_s2_3 | gray_aoi_2 | GL rise to GN fall | GU = 0, PU = 1 | 10.05 | 70.45 | 182.8 | 191.1 | +8.3 |
| u_s3_6 | gray_oai_2 | GLN fall to G rise | GUN = 1, PUN = 0 | 1.50 | 0.00 | 118.4 | 116.7 | -1.7 |
| u_sum7 | xnor2_2 | C rise to S fall | H = 0 | 0.18 | 0.00 | 59.1 | 57.6 | -1.5 |
| CLK to D | | | | | | 1104.2 | 1108.2 | +4.0 (+0.4%) |

The check passes, and every stage agrees within 8.3 ps. The build of commit 3cb7a11, whose flop tables came from a forced start, took the other edge of the same path (Q falling) and gave 1071.0 ps in OpenSTA against 1081.8 ps in ngspice. The first run on the adder (`make worst-path` on a build of an uncommitted tree based on commit c219255), with the sum cells' non-unate arcs still written as one non_unate arc (Characterisation), took the other edge of the path and gave 1132.4 ps in OpenSTA against 1078.3 ps in ngspice. Its last stage, xnor2_2 C rise to S fall with H = 0, was 124.8 ps in OpenSTA and 59.1 ps in ngspice, because OpenSTA read a fall table that came from the state H = 1, where S falls on C falling through two stages. Writing one arc of each sense fixed it.

The check was also run once, on the prefix-network block of commit c219255, with copies of the netlists whose 0.15 um channels were all set to 0.25 um (`perl -pe 's/\bl=0\.15\b/l=0.25/g'`). ngspice then gave 1227.7 ps against OpenSTA's 639.3 ps (+92%), and the check failed.

## Beside sky130_fd_sc_hd

We place and route the same registered 8-bit adder on the kit's own sky130_fd_sc_hd, with the flow's sky130hd platform, and set it beside our block. There are two kit designs, both with the ports clk, a[7:0], b[7:0], cin, sum[7:0] and cout:

| design | netlist | synthesis |
|---|---|---|
| sklansky8_rtl | block/kit/sklansky8_rtl.v: a, b and cin registered, `{cout, sum} = a_q + b_q + cin_q` registered | the flow's Yosys and ABC speed script at 2000 ps |
| sklansky8_hd | build/block/kit/sklansky8_hd.v, the Sklansky adder of block/sklansky8.graph on the kit's cells, written by `tclsh block/prefix.tcl -kit sky130_fd_sc_hd block/sklansky8.graph build/block` | none, read through SYNTH_NETLIST_FILES and placed as written |

The platform maps a sum onto a ripple of fa and ha cells through its ADDER_MAP_FILE, which ABC cannot restructure afterwards. sklansky8_rtl leaves that map out, as the flow's own sky130hd example does. With the map, the same design needed 2.598 ns at tt and 5.237 ns at ss, against 1.558 and 3.064 ns without it (trial runs of `make compare`'s kit flow with ADDER_MAP_FILE set, in a scratch tree based on commit c219255, at 50% utilisation, which was the prefix-network block's utilisation at floorplan before the adder replaced it).

`make compare` runs both kit flows from empty work folders in build/kit/, simulates their routed netlists, then runs block/compare.tcl in OpenROAD on each routed design and on our block at tt and ss, and block/compare_table.tcl writes the table to build/compare/table.md. It is not part of `make all` or `make check`.

### Flow settings

The configurations are block/kit/common.mk, one .mk file for each design, and block/kit/constraint.sdc. The kit designs take our block's constraints and flow settings (Placement and routing): the 2.0 ns clock, port delays of 20% of it, inputs driven by sky130_fd_sc_hd__buf_4, 0.02 pF on each output, OR_SEED = 1, timing-driven placement and port buffering off, and TNS_END_PERCENT = 100. The platform itself reads only its tt Liberty file, so common.mk sets CORNERS and names the kit's tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 files from the PDK, and repair sees all four corners as it does for our block. Taps (tapvpwrvgnd_1 at most 14 um apart), fill, the power grid, the clock-tree buffers and the repair buffers are the platform's own.

The core area follows one rule. The kit designs are floorplanned at our block's utilisation at floorplan, which is 49% (2930 um2 of netlist cells in the 6006 um2 core, before taps, hold buffers and the clock tree, from the floorplan log of our block). common.mk sets CORE_UTILIZATION = 49, CORE_ASPECT_RATIO = 1 and our block's die margins as CORE_MARGIN. The value must follow our block when its floorplan changes.

### Figures

block/compare.tcl reads 6_final.odb with the flow's 6_final.sdc and 6_final.spef and one Liberty file, ours from lib/ and the kit's from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/, at tt (tt_025C_1v80) and ss (ss_100C_1v60). The clock is propagated.

| figure | taken as |
|---|---|
| least clock period | the 2.0 ns period less the worst setup slack, with the port delays held at 0.4 ns |
| standard-cell area | the LEF width times height of every cell that has a signal pin, summed |
| core area | the core rectangle of the routed database |
| energy per addition | total power from report_power times the 2.0 ns period, one addition per cycle |
| cells | the cells counted in the area |

Taps, fill and decaps have no signal pin and are left out in both libraries. Tie cells, clock-tree buffers and hold buffers are counted. For power, every data input toggles 0.5 times per cycle at a duty of 0.5 (`set_power_activity -input -activity 0.5 -duty 0.5`) and the clock runs at its own rate. OpenSTA propagates these activities through the logic and across the registers, so the energy is an estimate without glitches.

The parser refuses a report that lacks a section or its end marker, has a line it cannot parse, more than one clock, a period, least period or total power of zero or less, times not in ns, a counted cell without a Liberty cell, more cell area than core area, or a total power that is not the sum of its parts. Outputs that drive nothing have no SPEF entry, so block/compare.tcl lists them from the database, and any other driver without parasitics fails the report. The table refuses a design without both corners, or whose cell count or areas differ between them. The unit tests are in tests/test_compare.tcl.

### Results

`make -j2 compare` on the build of commit c44aa3e, with CORE_UTILIZATION = 49 in block/kit/common.mk (our block from `make -j5 all`, both kit flows from empty work folders):

| | sklansky8 (sky130_bl_sc_t16) | sklansky8_rtl (sky130_fd_sc_hd) | sklansky8_hd (sky130_fd_sc_hd) |
|---|---|---|---|
| least clock period, tt | 1.199 ns | 1.589 ns | 1.256 ns |
| least clock period, ss | 1.755 ns | 3.128 ns | 2.429 ns |
| energy per addition, tt | 8.41 pJ | 4.41 pJ | 4.96 pJ |
| energy per addition, ss | 6.69 pJ | 3.49 pJ | 3.95 pJ |
| standard-cell area | 3671.0 um2 | 1270.0 um2 | 1453.9 um2 |
| core area | 6005.8 um2 | 1745.4 um2 | 2212.1 um2 |
| cells | 109 | 110 | 122 |

Our adder is 5% faster than the same Sklansky on the kit's cells at tt and 28% faster at ss, and 25% and 44% faster than the synthesised RTL. It pays for that with 2.5 times the cell area of the kit's Sklansky and 1.7 times its energy per addition. The gap at ss is larger because the kit's designs miss 2.0 ns there and repair stops with violations left, while ours meets it with 0.245 ns to spare. About half of our cell area is in the 26 dff_tspc_2 (1041 um2) and the 33 hold buffers on the input paths (661 um2). The flop's hold time at the ports takes up to two buf_4 on each input, where the kit designs take one dlygate4sd3_1 each.

The kit's sklansky8_hd netlist is the one that `tclsh block/prefix.tcl -kit sky130_fd_sc_hd block/sklansky8.graph build/block` writes (Kit netlist). Its cells' power pins are tied to nets named VDD and VSS, which the platform's power grid joins. `make compare` simulates each routed kit netlist (6_final.v) over all 131,072 vectors with `tclsh block/simulate.tcl routed` and the PDK's functional cell models before it takes any figure, and the generated kit netlist itself runs over every vector in the unit tests (Simulation).

The energy figure was checked once by hand, on the clock nets of our block at tt, the part of it that needs no activity propagation. The four nets driven by the clock root and the clock tree carry 48.3 fF of wire in 6_final.spef and the pins of 26 dff_tspc_2 CLK (11.666 fF each in the tt Liberty file), two buf_8 A (8.464 fF) and one buf_4 A (4.338 fF), 372.9 fF in all. Charged once per 2.0 ns cycle at 1.8 V, that is 372.9 fF x (1.8 V)^2 / 2.0 ns = 0.604 mW, and report_power gives 0.605 mW (6.048e-4 W) of switching power in its Clock group. Total power times the period then gives the table's figure (4.204 mW x 2.0 ns = 8.41 pJ). The data nets' switching and every cell's internal energy were not checked by hand, and OpenSTA's activity propagation, which sets them, was not compared with a simulation.

Neither kit design meets 2.0 ns at ss, and the flow reported that it could not repair every setup violation on both. Repair upsized cells on the slow paths until it stopped, so the kit areas and energies include that upsizing. Each kit design also took 17 dlygate4sd3_1 hold buffers.

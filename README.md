# sky130_bl_sc_t16

sky130_bl_sc_t16 is a tall (5.44 um, 16-track) high-drive standard-cell library for the SKY130 process (sky130A, 1.8 V devices), aimed at wide-fanout prefix-adder datapaths. Every cell is painted by our own Magic Tcl procedures (tech/pcell.tcl on the row template of tech/template.tcl) and judged by the `signoff` command.

## Commands

On a fresh machine, from the project's root:

| command | does |
|---|---|
| `make` | draws every cell into build/gds, writes the LEF abstracts into build/lef and the extracted netlists into build/extracted, characterises every cell at tt, ss, ff and ff_hot into build/lib, writes the Verilog models with specify delays into build/verilog, places and routes the registered 8-bit Sklansky adder into build/block with OpenROAD, and runs the logical-effort sweeps and FO4 benches of the study, which write doc/logical_effort.md and doc/balance.md |
| `make copy-views` | copies build/lib/*.lib and build/verilog/*.v into the committed lib/ and verilog/ |
| `make sizing` | the sizing study of the four prefix cells: draws, extracts and runs the FO4 bench of each variant at every corner in build/sizing and writes doc/sizing.md (not part of `make` or `make check`, about 25 minutes on 8 cores) |
| `make compare` | places and routes the same adder on the kit's own sky130hd platform (a behavioural RTL and a structural Sklansky of sky130_fd_sc_hd cells) into build/kit and writes the comparison table of the three into build/compare/table.md (not part of `make` or `make check`, about 4 minutes) |
| `make worst-path` | sets OpenSTA's worst register-to-register path of the routed adder at tt beside one ngspice run of the same chain of extracted cells (build/path/tt.txt) |
| `make check` | rebuilds everything, runs our unit tests (`tests/run.tcl`), the pulse-width check of dff_tspc_2 at every corner (`char/pulse_check.tcl`), the check of its CLK to Q, setup and hold tables against a clocked run at every corner (`char/flop_check.tcl`), the check that pg_2's H arcs hold with GN and PN at the least load and at their limit (`char/load_check.tcl`) and the check of the characteriser's time step on inv_4 and buf_8 at the ends of the index (`char/step_check.tcl`), runs `signoff run` on signoff/sky130_bl_sc_t16.toml and signoff/pcell.toml and the abutment check on each configuration in signoff/abut/, simulates the routed adder over every input, runs `make worst-path`, and prints signoff/pending |

`.ci/run` installs the Debian packages it needs and calls `make check`.

## Required tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a run whose last line is SIGNOFF PASS is signed off |
| Magic 8.3 | layout, LEF, extraction (through signoff) |
| Netgen, KLayout | LVS and DRC, called by signoff |
| ngspice 45 | benches |
| Tcl 8.6 (`tclsh`), GNU make | build and unit tests |
| Icarus Verilog, OpenSTA, Yosys | unit tests of the Liberty and specify writers, and the block's simulation |
| OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` | placement and routing of the block |
| sky130A under `$PDK_ROOT` | device models, Magic technology, DRC decks |

A run of signoff/sky130_bl_sc_t16.toml ends in SIGNOFF OPEN while signoff/pending holds rows, which means that every failure it found is a listed, unmet item. It is not signed off. signoff/pcell.toml, which judges the PCell layer on its test structures, must end in SIGNOFF PASS.

## Cells

| cell | function | width (sites) | area (um2) |
|---|---|---|---|
| sky130_bl_sc_t16__tap_1 | substrate and n-well tap | 1 | 2.5024 |
| sky130_bl_sc_t16__inv_4 | Y = !A | 5 | 12.512 |
| sky130_bl_sc_t16__gray_aoi_2 | GN = !(GU \| (PU & GL)) | 13 | 32.531 |
| sky130_bl_sc_t16__black_aoi_2 | GN = !(GU \| (PU & GL)), PN = !(PU & PL) | 22 | 55.053 |
| sky130_bl_sc_t16__gray_oai_2 | G = !(GUN & (PUN \| GLN)) | 13 | 32.531 |
| sky130_bl_sc_t16__black_oai_2 | G = !(GUN & (PUN \| GLN)), P = !(PUN \| PLN) | 22 | 55.053 |
| sky130_bl_sc_t16__dff_tspc_2 | Q = D on the rising edge of CLK | 16 | 40.038 |
| sky130_bl_sc_t16__pg_2 | GN = !(A & B), PN = !(A \| B), H = A ^ B | 31 | 77.574 |
| sky130_bl_sc_t16__xor2_2 | S = H ^ C | 18 | 45.043 |
| sky130_bl_sc_t16__xnor2_2 | S = !(H ^ C) | 18 | 45.043 |
| sky130_bl_sc_t16__inv_1 | Y = !A | 3 | 7.5072 |
| sky130_bl_sc_t16__inv_2 | Y = !A | 4 | 10.01 |
| sky130_bl_sc_t16__buf_4 | X = A | 8 | 20.019 |
| sky130_bl_sc_t16__buf_8 | X = A | 12 | 30.029 |
| sky130_bl_sc_t16__tie_1 | HI = 1, LO = 0 | 5 | 12.512 |
| sky130_bl_sc_t16__fill_1, _2, _4, _8 | none (rails, n-well and implant) | 1, 2, 4, 8 | 2.5024 to 20.019 |

The PG and sum cells beside the sky130_fd_sc_hd cells of the same function (SIZE in the kit's sky130_fd_sc_hd.lef):

| cell | width | area (um2) | sky130_fd_sc_hd | width | area (um2) |
|---|---|---|---|---|---|
| pg_2 | 14.26 um | 77.574 | nand2_2, nor2_2 and xor2_2 (ha_2 gives a true carry and sum, no P) | 10.58 um (ha_2 5.52 um) | 28.78 (15.01) |
| xor2_2 | 8.28 um | 45.043 | xor2_2 | 5.98 um | 16.27 |
| xnor2_2 | 8.28 um | 45.043 | xnor2_2 | 5.98 um | 16.27 |

The rest of the plan (the helper gray cells, the pulsed latch and its pulse generator, the scan flop and the 16-bit adders) is listed, row by row, in signoff/pending, as are the FO4 balance rows that the prefix, PG and sum cells miss, and tie_1, which the adder has no use for. dff_tspc_2 is a dynamic flop with weak keepers on its three storage nodes. It holds its state through a clock pause of 2 us in either phase at all four corners, the longest that has been simulated, so every Liberty file states 0.25 MHz as its lowest clock frequency.

## Layout of the repository

| folder | holds |
|---|---|
| tech/ | the PCell procedures, the row template, the prefix-cell cores and the Magic scripts that drive them |
| cells/FUNCTION/ | one layout script per function, and each cell's SPICE schematic and Verilog |
| lef/ | the site definition and the committed LEF abstracts (held equal to the rebuilt ones) |
| char/ | the characteriser, the Liberty writer and the specify writer (notes: Characterisation) |
| block/ | the adder generator, its graphs and simulation, the OpenROAD platform and flow of the block, the kit comparison (block/kit/) and the worst-path check (notes: Adder block) |
| lib/, verilog/ | the committed Liberty files and Verilog models with specify delays, copied from build/ by `make copy-views` |
| benches/ | ngspice benches that signoff runs on the extracted cells |
| signoff/ | the signoff configurations, the locked limits and the pending list |
| tests/ | unit tests of our own Tcl code and benches, the PCell test structures in tests/cases/pcell/, and the planted faults in tests/faults/ |
| study/ | the logical-effort sweep and fit, the hand calculation of the inverter, the writers of the logical-effort and FO4 balance notes, the sizing study of the prefix cells, and in study/before/ the saved sweep of the cells before their stacks were reordered |
| doc/ | the row template, the cells, the block, the study's three generated notes, the design review table and the CI times |

# Row template

Every cell of sky130_bl_sc_t16 is drawn against one row template, kept in tech/template.tcl. The row is 5.44 um high, which is 16 met1 pitches. A cell is a whole number of 0.46 um sites wide, with its lower left corner at the origin, VSS along y = 0 and VDD along y = 5.44. `template::begin` draws the rails, their li1 straps and the n-well, and `template::finish` adds the supply pins, the implant hints and the boundary before it writes the .mag and the GDS. Rows are flipped in turn, so each rail is shared by the two rows that meet on it.

NMOS devices sit in the lower half and PMOS devices in the upper half, with the poly contacts in one row between them. Signal pins are on li1 and are reached from met1 through an mcon on a point of the track grid.

The numbers below are read from tech/template.tcl, cells/inv/inv.tcl and cells/tap/tap.tcl, and checked against the GDS of `inv_4` and `tap_1` as built. Both cells pass drc, abutment, lvs, pex, lef, original and rebuilt in `signoff run signoff/sky130_bl_sc_t16.toml`.

## Final numbers

| item | value |
|---|---|
| cell height | 5.44 um (16 pitches of 0.34 um) |
| site | `unit_t16`, 0.46 x 5.44 um, CLASS CORE, SYMMETRY Y (lef/sky130_bl_sc_t16.site.lef) |
| cell symmetry | X Y in each cell LEF |
| rails | met1, 1.10 um wide, VSS centred on y = 0 and VDD on y = 5.44, so 0.55 um of each lies inside the cell |
| li1 strap | 0.34 um wide, centred on each boundary (y = -0.17 to 0.17 and 5.27 to 5.61) |
| mcon on the rails | one 0.17 um cut per site at x = 0.23 + 0.46 i, a pitch of 0.46 um |
| n-well | from y = 2.50 to 5.63, and 0.19 um past the left and right edges |
| implants | NSDM from y = 0 to 2.50 and PSDM from 2.50 to 5.44, edge to edge, by the MASKHINTS_NSDM and MASKHINTS_PSDM cell properties (the tap cell differs, below) |
| diffusion to side edge | at least 0.135 um |
| NMOS device area | y = 0.40 to 1.915, fingers up to 1.515 um |
| PMOS device area | y = 2.68 to 5.06, fingers up to 2.38 um |
| gate contact row | poly contacts centred on y = 2.21 (track j = 6) |
| track grid | x = 0.23 + 0.46 i, y = 0.17 + 0.34 j, j = 0 to 15 |
| pin access | j = 2 to 13 only (y = 0.85 to 4.59), an li1 landing of 0.17 x 0.17 um centred on the grid point |
| boundary | prBoundary (235/4) and areaid.sc (81/4) over the cell outline, from FIXED_BBOX and MASKHINTS_STDCELL |
| tap cell | `tap_1`, one site, CLASS CORE WELLTAP |
| tap spacing | at most 14 um apart in a checkerboard, placed by OpenROAD, so every device is within the 15 um tap distance of sky130 |

The PMOS area starts 0.18 um inside the n-well edge, and the NMOS area ends 0.21 um below the poly contacts of the gate row. An inverter cannot use the whole NMOS area, because its drains join in an li1 bar between the NMOS contacts and the gate row (inv.tcl refuses an NMOS finger wider than 1.175 um).

## Pin access

`template::access i j` paints the landing for grid point (i, j) and refuses any row outside 2 to 13 and any column outside the cell. Each signal pin shape contains one such landing. In `inv_4`, A lands at (2, 6) over the poly contact and Y at (1, 3) on the first drain column.

## Tap cell

`tap_1` holds a substrate tap under VSS (y = 0.505 to 1.375) and an n-well tap under VDD (y = 4.065 to 4.935), each 0.19 um wide and strapped in li1 to its rail strap. Along each rail edge the tap keeps the implant of the other cells, NSDM from y = 0 to 0.38 and PSDM from 5.06 to 5.44, and the implants swap only round the taps, PSDM from 0.38 to 1.505 and NSDM from 3.935 to 5.06, each from side edge to side edge. Without the edge strips, two taps meeting corner to corner across a shared rail, one in each row, left a checkerboard of NSDM and PSDM at the corner, which `signoff run signoff/sky130_bl_sc_t16.toml --only abutment` reported as nsdm.1, nsdm.2, psdm.1 and psdm.2 once seven row cells filled its rows (on the uncommitted tree that added the OAI cells and dff_tspc_2, before the tap was changed). With the strips, the swapped implants of two such taps stay 0.76 um apart.

The band from 1.505 to 3.935 has no implant, which is legal because it holds no diffusion. The neighbours' implants stay 0.46 um apart across it, above the 0.38 um spacing rule.

Each implant of the tap is two boxes in one MASKHINTS property. Magic 8.3.629 keeps only the first box of such a property when its values reach the `property` command as one word, which an earlier tap drawing took for a fault of Magic that struck some cells at random. `template::finish` passes every value as a word of its own, and the unit test "two hint boxes reach Magic as eight words" holds it to that. The GDS of `tap_1` has all four boxes.

The block's tap placement (block/platform/tapcell.tcl) is not written yet.

## Supply rails

The rails are met1, 1.10 um wide. Any rail wider than 0.48 um brings the met1 pad of a via on track j = 1 closer than the 0.14 um met1 spacing, so tracks j = 0 and 1 next to VSS, and 14 and 15 next to VDD, carry no pin access or via (finding O3 of the design review). With those tracks given up, the rail can grow until it meets the pads of vias on track j = 2. At 1.10 um it keeps 0.03 um of margin there and carries 2.3 times the copper of the kit's 0.48 um rail. We keep the extra width for bursts of simultaneous switching in a wide prefix tree.

### Current and IR drop

The met1 limits come from the technology LEF of the ORFS sky130hd platform, which the block flow uses ($FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef, section LAYER met1):

| quantity | value |
|---|---|
| DCCURRENTDENSITY AVERAGE | 2.8 mA per um of width, at Tj = 90 C |
| RESISTANCE RPERSQ | 0.125 ohm per square |

The kit's own sky130_fd_sc_hd__nom.tlef ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/) gives the same two values, and its __max.tlef gives 0.145 ohm per square. A 1.10 um rail may therefore carry 3.08 mA on average.

The met4 straps of the block are 27.14 um apart, so a rail is fed from both ends and feeds at most 13.6 um of row on each side of a strap. The block that gives the densest row is not built yet, so we estimate the load from `inv_4`:

- one ngspice transient of the `inv_4` schematic at tt (1.80 V, 25 C), driven by an `inv_4` and loaded by the inputs of four `inv_4`
- a clock of 1 GHz with an activity of 0.5, so every output makes one full rise and fall every 2 ns
- a row packed with `inv_4` (2.30 um each), with no tap or filler
- both rows on a rail drawing at that density, each cell's current spread evenly along its width
- wiring capacitance left out, because the schematic has none

The schematic at the time of the run had four fingers of 0.84 um NMOS and 2.2 um PMOS. The deck is tests/cases/template/rail_current.sp. It measures the stage's supply charge over two periods on a supply of its own, and ends with exit code 1 if any measure finds nothing. It was run once on the tree of commit 3bef97f, from an empty run folder, with ROOT set to the project's root:

```
cd "$(mktemp -d)"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
OMP_NUM_THREADS=1 ngspice -b "$ROOT/tests/cases/template/rail_current.sp"
```

It exited 0 and printed:

| figure | value | meaning |
|---|---|---|
| fall_ps | 47.478 | output fall delay at FO4 |
| rise_ps | 49.771 | output rise delay at FO4 |
| energy_fj | 221.676 | supply energy per rise and fall of the output |
| cell_ua | 61.5767 | average supply current of one cell |
| row_ua_per_um | 26.7725 | average current per um of packed row |
| rail_ma | 0.728211 | rail current at the strap, two rows over 13.6 um |
| limit_ma | 3.08 | met1 average limit of a 1.10 um rail |
| margin | 4.22954 | limit over rail current |
| drop_mv | 0.562709 | IR drop from the strap to 13.6 um out |

The drop is that of a line fed at one end with its load spread evenly, I L / 2 with I the rail current and L the resistance of 13.6 um of rail (1.55 ohm). VDD and VSS drop by the same amount, so a cell midway between straps sees at most 1.13 mV less supply. The __max.tlef sheet resistance raises the drop to 0.65 mV per rail. A 0.48 um rail would carry the same current with 1.8 times margin and drop 1.29 mV.

The energy figure was set against a hand calculation. Each inv_4 input has 4 x (0.84 + 2.2) x 0.15 = 1.82 um2 of gate, which at the 1.8 V devices' oxide capacitance of about 8.3 fF/um2 (4.15 nm of oxide) gives 15.2 fF, so the four loads take 4 x 15.2 fF x (1.8 V)^2 = 197 fJ per rise and fall. The simulated 221.7 fJ is 12% higher, which the stage's own drain capacitance, gate overlap and short-circuit current account for. A factor of 2 in the deck's charge integral or a swapped supply would stand out against this.

These figures are an estimate. They take every cell switching on every cycle at fanout four, which is well above what a prefix tree draws on average, but they leave out wiring and the clock buffers. They cover the average current only, and peak current in a burst is not estimated here. The figure for the densest row of the routed block is pending as `plan:rail_current_block`.

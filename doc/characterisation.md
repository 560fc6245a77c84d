# Characterisation

The timing and power views of sky130_bl_sc_t16 come from our own characteriser in char/, which drives ngspice in batch mode on the netlists that `signoff extract` writes (build/extracted/NAME.spice) with the kit's combined models ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section by corner).

## Corners

| corner | process | VDD | temperature | Liberty file |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | build/lib/sky130_bl_sc_t16__tt_025C_1v80.lib |
| ss | ss | 1.60 V | 100 C | build/lib/sky130_bl_sc_t16__ss_100C_1v60.lib |

## Runs

One ngspice process characterises one cell at one corner, with a single instance of the extracted subcircuit, its load capacitor and ideal ramp sources on its inputs. A `.control` loop alters the ramp, the load and the side inputs and reruns `tran` for every grid point, sensitising side state and edge. Each process runs with one thread in its own folder, build/char/CORNER/NAME/, and writes its result there as NAME.tcl.

Input edges are straight ramps. Delays are taken at 50% of the supply, and transitions between 20% and 80%, scaled by 1/0.6 to the full ramp, which is what the Liberty header states with `slew_derate_from_library : 0.6`. The index of input transitions is therefore the full ramp time.

## Result files

build/char/CORNER/NAME/NAME.tcl is a Tcl dict, written by char/char.tcl, whose first line is a comment naming that script. The Liberty writer (char/liberty.tcl) reads nothing else. Units are ns, pF, pJ and nW.

| key | value |
|---|---|
| cell | full cell name |
| corner | tt or ss |
| vdd, temp | supply in V and temperature in C |
| index_1 | input transitions of the delay and power tables (ns, full ramp) |
| index_2 | output loads (pF) |
| pins | dict of pin name to dict: `direction` (input or output), for inputs `capacitance`, `rise_capacitance` and `fall_capacitance`, `clock` (1 for a clock pin), for outputs `function` (Liberty syntax) and `max_capacitance` |
| leakage | list of dicts `{when EXPR value NW}`, one per input state, and the cell's mean under key `cell_leakage` |
| arcs | list of dicts, below |
| ff | only for flip-flops: dict `{clocked_on CLK next_state D}` |
| constraints | only for flip-flops: list of dicts, below |
| min_pulse_width | only for flip-flops: dict of clock pin to `{high NS low NS}` |
| lowest_clock_mhz | only for dynamic flip-flops: the lowest clock frequency, stated as a comment in the Liberty cell |

An arc is a dict with `pin` (output), `related_pin`, `sense` (positive_unate, negative_unate or non_unate), `type` (combinational or rising_edge), `when` (Liberty expression of the side state, or empty for the arc that keeps the slowest side state at every entry), and the 7 x 7 tables `cell_rise`, `rise_transition`, `cell_fall`, `fall_transition`, `rise_power` and `fall_power`. Each table is a list of rows, one row per entry of index_1, each row one value per entry of index_2. Every combinational input with side inputs gets one arc per sensitising side state, each with its own `when`, and one arc with an empty `when` whose every entry is the slowest of those states. Power tables hold the internal energy of the output edge, that is the energy drawn from the supply less leakage and less the energy that charges the load (C V^2 on a rising output).

A constraint is a dict with `pin`, `related_pin`, `type` (setup_rising or hold_rising), `index_1` (transitions of the related clock pin, ns), `index_2` (transitions of the constrained pin, ns) and the 3 x 3 tables `rise_constraint` and `fall_constraint`.

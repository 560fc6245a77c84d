# Characterisation

The timing and power views of sky130_bl_sc_t16 come from our own characteriser in char/, which drives ngspice in batch mode on the netlists that `signoff extract` writes (build/extracted/NAME.spice) with the kit's combined models ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section by corner).

## Corners

| corner | process | VDD | temperature | Liberty file |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | build/lib/sky130_bl_sc_t16__tt_025C_1v80.lib |
| ss | ss | 1.60 V | 100 C | build/lib/sky130_bl_sc_t16__ss_100C_1v60.lib |
| ff | ff | 1.95 V | -40 C | build/lib/sky130_bl_sc_t16__ff_n40C_1v95.lib |
| ff_hot | ff | 1.95 V | 100 C | build/lib/sky130_bl_sc_t16__ff_100C_1v95.lib |

tt is the typical corner and ss the slow one. ff holds the fastest paths and serves hold timing, and ff_hot has the highest leakage, which sets how long the dynamic flip-flop keeps its state. Every cell is characterised at all four.

## Runs

One ngspice process characterises one cell at one corner, with a single instance of the extracted subcircuit, its load capacitor and ideal ramp sources on its inputs. A `.control` loop alters the ramp, the load and the side inputs and reruns `tran` for every grid point, sensitising side state and edge. Each process runs with one thread in its own folder, build/char/CORNER/NAME/, and writes its result there as NAME.tcl.

Input edges are straight ramps. Delays are taken at 50% of the supply, and transitions between 20% and 80%, scaled by 1/0.6 to the full ramp, which is what the Liberty header states with `slew_derate_from_library : 0.6`. The index of input transitions is therefore the full ramp time.

## Measurement

Every figure is printed by ngspice as a `CHAR` line and read back by char/char.tcl, which fails the run on an `Error` or `failed!` line, a missing, repeated, garbled or non-numeric record, or a value outside the ranges below. Nothing is written until the whole cell has passed, so a failed run leaves no result file.

| figure | range (both ends excluded) |
|---|---|
| delay | -1 to 5 ns |
| transition | 0 to 5 ns |
| internal energy | -0.5 to 5 pJ |
| pin capacitance | 0 to 0.1 pF |
| leakage | 0 to 10000 nW |
| setup and hold | -1 to 1 ns |
| pulse width | 0 to 1 ns |

### Grid

| table | entries |
|---|---|
| input transition (ns) | 0.01, 0.025, 0.05, 0.1, 0.2, 0.5, 1.2 |
| load (pF) | 0.002, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2 |
| clock and data transition of setup and hold (ns) | 0.025, 0.1, 0.5 |

Two outputs go beyond the largest input transition of the index (1.2 ns) at 0.2 pF: Y of inv_1, at 1.57 ns rising and 1.62 ns falling at ss and 1.26 ns rising at tt, and Q of dff_tspc_2, at 1.63 ns rising at ss and 1.275 ns at tt (figures of the run named under Load limits). Their `max_capacitance` is therefore below the top load. Every other output stays within 0.96 ns at 0.2 pF at every corner, the slowest being G of black_oai_2 rising at ss.

### Load limits

The `max_capacitance` of an output is the largest load at which its output transition stays within the top of the transition index (1.2 ns) at every input transition of the index. A net loaded within the limit then never hands the next cell an input transition outside its tables, and the library header gives `default_max_transition` as the same 1.2 ns.

char/char.tcl finds the limit from the transition tables as they are written to the result file:

- For each load of the grid, the worst entry is taken over every row of every `rise_transition` and `fall_transition` table of the output, that is every side state's arc and the arcs with an empty `when`, or CLK to Q of the flip-flop.
- If no load goes beyond 1.2 ns, the limit is the top load, 0.2 pF.
- Otherwise the limit is interpolated linearly between the last load within 1.2 ns and the first beyond it, on those worst entries, and rounded down to 1e-6 pF, the precision the Liberty file prints.

Interpolating the worst entry of each load is conservative, because the line through two maxima lies on or above every table's own line between the same loads. The run fails if the lightest load already goes beyond 1.2 ns, or if a transition table is missing, not numeric or not 7 x 7.

Each corner's result file carries its own figure, and every library states the least of the four corners, so the same limit is in every library. A tie output never switches and has no tables, so char gives it the top load. The Liberty writer still needs the tie's result at every corner and states the least, which is that top load.

| output | tt (pF) | ss (pF) | ff (pF) | ff_hot (pF) | every library (pF) |
|---|---|---|---|---|---|
| inv_1 Y | 0.188414 | 0.144318 | 0.2 | 0.2 | 0.144318 |
| dff_tspc_2 Q | 0.187765 | 0.145062 | 0.2 | 0.2 | 0.145062 |

Every other output, the tie's included, keeps 0.2 pF at every corner. The figures come from `make -j6 -o build/extracted/.done lib` at commit ff8a689, run on the netlists that `make` extracted at commit 1603866. ss sets both limits, with the rising edge of Q at 0.1 and 0.2 pF, and for inv_1 the rising edge at 0.1 pF and the falling edge at 0.2 pF (hand check under Checks against a second simulation).

### Edges

Each measured ramp starts at 20 ps, from the operating point of the state before it. The window runs to 0.3 ns plus 12.5 ns/pF times the load after the end of the ramp (0.6 ns plus the same for pg_2, whose H settles two stages after PN, set by `settle` in char/cells.tcl), and the output must be within 2% of its rail at the window's end. So must every other output, at the level that the cell's logic gives after the edge, whether it moved with the measured one or held still. The largest time step is 0.5 ps plus 40 ps/pF times the load plus 0.1% of the ramp. A cell of two stages turns a slow ramp into a sharp output edge, so the ramp's share is small: with 1% of it, the step at a 1.2 ns ramp and 2 fF was 12.6 ps, and buf_8's rise_transition at ff_hot came out 65.0 ps against 58.9 ps with every term of the step ten times smaller. char/step_check.tcl characterises inv_4 (one stage) and buf_8 (two stages) at the ends of the index (0.01 and 1.2 ns, 2 fF and 0.2 pF) at every corner with the step and with one ten times finer, and every delay and transition must agree within 5% or 2 ps, whichever is larger. `make check` runs it (build/step_check/CELL_CORNER.txt). `make step-check` on the build of the change (commit 773918c) passed all 128 figures, the largest difference +1.1% (buf_8's fall_transition at ff_hot, 1.2 ns and 0.2 pF), and buf_8's rise_transition at ff_hot, 1.2 ns and 2 fF is 59.0 ps against 58.8 ps.

Every combinational input is characterised in every sensitising state of the side inputs that affect its output. Inputs that do not affect the output are held at the first levels, counting up from all low, that keep the cell's other outputs still while the input switches (PL = 0 on the GN arcs of black_aoi_2, GU = GL = 0 on its PN arcs, PLN = 1 on the PUN to G arc of black_oai_2). Every output carries the load of the grid point, as in signoff's own runs. In pg_2 no input is free. The AOI21 that gives H takes its PN input from a NOR2 of its own, which drives nothing else, so H's arcs do not depend on the loads on GN and PN. char/load_check.tcl checks that at every corner (Checks against a second simulation). The swept load on every output moved entries of the black cells' tables by up to 1.2% at tt and 1.9% at ss (compared number by number with the Liberty files of commit c219255), whose other output is held still but carries the swept load.

### Energy

The internal energy of an output edge is the charge drawn from VDD over the window times VDD, less leakage and less the load's share:

- Leakage is the mean supply current of the input states before and after the edge, each from its operating point, times VDD and the window.
- On a rising output the load took C times VDD times its voltage at the window's end. This is C V^2 once settled, and taking off the measured value keeps a tail that the window left out from counting as internal energy.

- Where other outputs move with the measured one, which happens only in pg_2 (no input of it is free to hold the others still), each rising one also took C V^2, which is taken off, and what is left is split evenly over every output that moved. A timer adds the energy of each output's arc for one input edge, so the event is counted once in all. signoff's arcs check compares each output's energy with a run in which the other outputs move too, and it passes for pg_2 within its factor of 1.35 at every corner.

A falling output can show negative energy with fast inputs, because the gate charge of the turning-off PMOS returns to VDD (inv_4 at tt: -0.014 pJ at 0.1 ns and 50 fF). The rise and fall energies of a pin sum to a positive figure.

### Pin capacitance and leakage

Each input is ramped up and down in 0.1 ns with the side and held levels of its first arc and 50 fF on the outputs, so its output switches and the Miller charge counts. The charge delivered by the input source from time 0 to the window's end, over VDD, is the rise or fall capacitance, and `capacitance` is their mean. The D and CLK ramps of dff_tspc_2 keep Q still: D moves with the clock low, and the clock with D at the stored level.

Combinational leakage is the supply current at the operating point of every input state. The flip-flop's floating nodes have no operating point of their own, so each leakage run sets them through `.ic` to the levels that the cell table gives for the state of D, CLK and Q, and leakage is the supply current at time 0 of a short run. The table also sets b, the node between N5 and N6, which floats while the clock is low and X is low, to 0 with the clock high and to the inverse of D with it low. A clocked flop leaves b at about 1.2 to 1.5 V in the low phase instead (Flip-flop timing). The leakage and capacitance runs start from the table's levels, and the timing runs only seed their operating point with them. An average of the supply current over the nanoseconds after a clock edge would not do on this cell, because node c between N8 and N9 is still charging in subthreshold there and gave up to 80 nA at tt.

| state | x | y | qn |
|---|---|---|---|
| CLK low | !D | 1 | !Q |
| CLK high, D high | 0 | Q | !Q |
| CLK high, D low | !Q | Q | !Q |

### Flip-flop timing

Every CLK to Q, setup and hold run reaches its state through clock edges, as on a chip, and every clock edge of a run has the transition of the measured one, as on a clock net. A storing cycle rises at 20 ps and stays high for 1 ns, which writes the old level, and a low phase of 2 ns comes before the measured edge. D takes its level for the measured edge halfway through the storing high phase, so it has settled long before the clock edge. In a hold run that is the level Q is to capture, and D moves back at the searched time. The levels that `.ic` sets from the cell table only seed the operating point. The storing cycle comes from the second clock source, vstore, as in the pulse-width searches (Minimum pulse width). A CLK to Q run prints its crossings as if the measured edge began at 20 ps, and its energy is the charge drawn from the measured edge on. Setup, hold and pulse width runs put 50 fF on Q.

The state that the edges leave is not one that `.ic` can set from logic levels. In the low phase node b charges through N5 while X is high and through the Y keeper while QN is high, to about 1.2 to 1.5 V, and the clock's falling edge couples QN above the supply after a stored 0, by more the sharper the edge. The falling edge's transition therefore moves the next CLK to Q, and the tables hold the case where every edge of the clock has the transition of the measured one.

A run ends a whole number of largest time steps after the later of D's and the clock's last breakpoints, at or after the time the search asks for. ngspice stopped on a time step of about 1e-24 s where the stop fell exactly half a step past the whole steps from the breakpoint before it.

A capture counts when Q is within 10% of its new rail at a window after the clock's 50% crossing and still at the end of the run, 3 ns after the window. With the end of the run one window later, the hold time of D falling at tt came out 3 ps short of what `signoff run --only arcs` found, because a late capture slid back after the run had ended. The window is twice the CLK to Q delay of the search's first run, in which D moves 0.5 ns away from the clock edge. Setup is the least D to CLK time, and hold the least CLK to D time, that captures, between 50% crossings. Both are found by bisection from -0.5 to 0.5 ns: the two ends are run first and must capture and fail, and 11 steps follow, to 0.49 ps. A result that does not capture at its far end, captures at its near end, or is not monotonic fails the run.

### Minimum pulse width

The minimum pulse width of a clock phase is the narrowest pulse after which Q reaches its new level at most 10% later than after a 1 ns pulse:

- The pulse is measured between the 50% crossings of 10 ps clock ramps, the sharpest transition of the grid, and Q carries 50 fF.
- The delay runs from the capturing edge to Q's last crossing of half the supply, so Q stays past half the supply from then on. The capturing edge is the pulse's own rising edge for a high pulse and the rising edge that ends a low pulse.
- The delay may exceed that of the same case after a 1 ns pulse by at most 10%, and Q must end within 10% of its new rail 4 ns after the capturing edge.
- Each phase takes the wider of its two captured levels.

Every run reaches its state through clock edges. A storing cycle (a rise at 20 ps and 1 ns high) writes the old level first. For a high pulse, D moves 0.5 ns into the 1 ns low phase that follows, and the pulse rises at its end. For a low pulse, D moves 0.5 ns into the storing high phase, and the low pulse begins with its falling edge. The levels that `.ic` sets from the cell table only seed the operating point, because the storing edge rewrites every storage node before the pulse. The deck forms the storing cycle with a second source (vstore) in series under the clock source, since a pulse source gives one width per run.

A bound on the delay is needed because a narrow pulse can still capture late. At tt a 61 ps high pulse with 25 ps ramps leaves QN partly discharged, and the keeper on QN finishes the capture of a 1 about 2.7 ns after the edge. A timing tool that takes CLK to Q from the Liberty tables would be wrong by that much.

The search is a bisection from 11 ps to 1 ns. The 1 ns pulse runs first and gives the reference delay, then the 11 ps pulse, which must fail, and 11 steps follow, to 0.48 ps. The high pulse is set by the captured 0 at every corner. A captured 0 has no late completion of that kind, because the keeper on QN is gated by the old Q. Below 98.9 ps at tt (10 ps ramps, 50 fF, by the gear step of the table under Checks against a second simulation) the clock falls, and Y is precharged, before QN has risen far enough to turn Q over, and the keeper pulls QN back down, so the 0 is not captured at all.

| corner | high (ps) | low (ps) | set by |
|---|---|---|---|
| tt | 105.65 | 62.671 | captured 0 for both |
| ss | 160.70 | 87.300 | captured 0 for both |
| ff | 77.642 | 49.150 | captured 0 for both |
| ff_hot | 84.885 | 49.633 | captured 0 for high, captured 1 for low |

These are the results of `make -j8 all pulse-check` at commit 3b9cd35.

### Lowest clock frequency

char/char.tcl repeats the idea of benches/pause_dff_tspc_2.sp in its own deck: Q stores a level, the clock stops high or low, D moves to the other level, and Q is watched for 2 us. The inputs are 50 ps ramps and Q carries 50 fF, where the bench shapes its inputs through inv_4 stages and loads Q with its FO4 load. Each corner's `lowest_clock_mhz` is 1 / (2 x the shortest pause), or 0.25 MHz where every case holds for the whole window.

A clock phase must not outlast the shortest pause at any corner, so the Liberty file of every corner states the highest of the four figures and names its corner. With the keepers of dff_tspc_2 every case holds for the whole window at every corner, so each corner gives 0.25 MHz, and every library states 0.250 MHz, set by tt as the first of four equal corners. The comment says that each corner's figure is 1 / (2 x the longest clock pause through which every stored state held), which is the shortest pause where Q flips and the window where it does not.

| corner | shortest pause (ns) | least margin of Q toward its level (V) | lowest_clock_mhz | bench (ns) |
|---|---|---|---|---|
| tt | at least 2000 | 0.885 (stored 0, clock high) | 0.25 | at least 2000 |
| ss | at least 2000 | 0.787 (stored 0, clock high) | 0.25 | at least 2000 |
| ff | at least 2000 | 0.957 (stored 0, clock high) | 0.25 | at least 2000 |
| ff_hot | at least 2000 | 0.932 (stored 0, clock high) | 0.25 | at least 2000 |

The first three columns come from `make -j8 lib` at commit 22243a5, and the bench column from `signoff sim signoff/sky130_bl_sc_t16.toml pause_dff_tspc_2 --corner CORNER` on the build of commit 36c775c. The margin is Q's least distance from half the supply over the window, on the stored side, and half the supply is 0.9, 0.8, 0.975 and 0.975 V, so Q stays within 45 mV of its rail.

Before the keepers, the same runs (`make -j4 lib` at commit 06d43af) lost a stored 1 with the clock high after 27.6 ns at ff_hot, a stored 0 with the clock high after 150.3 ns and a stored 1 with the clock low after 186.3 ns, and every library stated 18.147 MHz. The bench gave 28.6, 152.9 and 189.7 ns there, in the same order and 3.6% longer than our deck for the first. At ss the cell without keepers lost a stored 1 with the clock high after 1476.5 ns (1502.3 ns on the bench).

### Run time

The 64 runs (16 cells at four corners) took 472 s with `make -j4 lib`, 1736 s in all. dff_tspc_2 at every corner and black_aoi_2 and black_oai_2 at ff and ff_hot are the longest runs, at 96 to 110 s each, and loading the models takes about 6 s of every run. Since its timing runs start through clock edges, dff_tspc_2 takes 246 to 272 s per corner, the longest runs of `make -j8 all` at commit 599dcb0 (build/log/char_CORNER_sky130_bl_sc_t16__dff_tspc_2.log).

### Tap cell

tap_1 has no logic. Its result file holds cell, corner, vdd and temp with empty pins, leakage and arcs, and no cell_leakage. No ngspice run is made, and the run fails if its netlist holds a device.

## Checks against a second simulation

signoff's arcs check simulates our delays, transitions, setup and hold again at one grid point, and our capacitances, leakage and energies within a factor of 1.35. It does not simulate the minimum pulse widths, as its note says ("entry types that are not simulated: min_pulse_width"), nor the lowest clock frequency, which the Liberty file states only in a comment. Each of those, and one energy and one delay, was set beside a run of its own or a hand calculation. The flop's CLK to Q, setup and hold are also set beside a clocked run of their own at many grid points. The pulse widths and the flop's timing are checked at every corner by `make check`, the rest on the results of the commits named below.

| figure | Liberty | second run or hand calculation |
|---|---|---|
| dff_tspc_2 lowest clock frequency, ss | 0.339 MHz (1476.5 ns), before the keepers | 1502.3 ns from benches/pause_dff_tspc_2.sp, 1.7% longer |
| dff_tspc_2 lowest clock frequency, ff_hot | 18.147 MHz (27.6 ns) before the keepers, 0.250 MHz (the 2 us window) after | 28.6 ns before, 3.6% longer, and the whole window after, from benches/pause_dff_tspc_2.sp |
| inv_4 energy per output cycle at FO4, tt | 0.251 pJ | 0.222 pJ from tests/cases/template/rail_current.sp on the schematic |
| inv_4 internal energy of a rising output, tt | 0.047 pJ at 0.05 ns and 0.05 pF | about 0.044 pJ by hand |
| inv_4 FO4 delay, tt | 61.4 ps rise, 60.8 ps fall | 57.1 and 55.0 ps from benches/fo4_inv_4.sp |

- The energy per cycle is the Liberty rise and fall energies of inv_4, interpolated at 0.05 ns and 66.5 fF (four inv_4 inputs of 16.6 fF), plus the load's C V^2 of 0.215 pJ. The rail-current deck drew 0.222 pJ per cycle on the schematic, which has no wiring capacitance, and the 13% between them is about what the extracted wiring adds. This sum checks the units and the load term, and the hand figure below checks the internal energy itself.
- The hand figure for a rising output is the charge of inv_4's own output node: about 0.9 fF of NMOS and 2.4 fF of PMOS drain junction from the extracted areas and perimeters at roughly 1 fF/um2 and 0.1 fF/um, 1.5 fF of wiring and about 6 fF of gate-to-drain overlap counted twice for the Miller swing, 10.8 fF in all, or 0.035 pJ at 1.8 V, plus short-circuit current of the order of 0.01 pJ. The Liberty value is positive on the rising edge and negative on the falling one, as expected for this cell, so exchanged edges would show.
- The FO4 delay is the Liberty table at 0.05 ns and 66.5 fF, against the bench on the extracted cell, whose input comes through two inv_4 stages and whose loads are real inverters. They agree within 11%.

### Flip-flop timing from a clocked start

char/flop_check.tcl writes a deck of its own that runs the extracted dff_tspc_2 from the plain operating point, with no forced node, and sets the results beside the committed Liberty file of a corner. Clock and D come from piecewise-linear sources: a storing cycle 1 ns high and a 2 ns low phase before the measured edge, every clock edge at the measured transition, and D's first move halfway through the storing high phase, as under Flip-flop timing. The largest time step is 0.9 ps, and every source breakpoint lies on a 0.1 ps grid, so no breakpoint falls half a step past the whole steps from the one before it.

- CLK to Q: the delay and transition of Q rising and of Q falling at clock transitions of 0.01, 0.1, 0.5 and 1.2 ns and loads of 2, 25 and 200 fF, 48 figures per corner. Each must be within 5% or 2 ps of its Liberty entry, whichever is larger, with the Liberty's thresholds and slew derating.
- Setup and hold of D rising and of D falling at the nine points of each table, 36 entries per corner. D moves at the entry plus the tolerance, rounded outward to 0.1 ps, on the safe side, where Q must capture, and on the other side, where it must not. A capture is as under Flip-flop timing, with the window from a run in which D moves 0.5 ns away from the edge.

A figure that misses fails the check, unless the check lists it as a known miss with its reason. Five are listed, each the fall_transition of Q at a 1.2 ns clock ramp: at 2 fF at every corner and at 25 fF at ff. There the characteriser's largest step (0.5 ps + 40 ps/pF x the load + 1% of the ramp, 12.6 ps at 2 fF, under Edges) steps across Q's fall of about 30 ps.

| corner | figure | Liberty, forced start | Liberty, clocked start | clocked check |
|---|---|---|---|---|
| ff_hot | CLK to Q rising, 1.2 ns on CLK, 2 fF | 131.0 ps | 107.3 ps | 107.4 ps |
| ff_hot | CLK to Q rising, 1.2 ns on CLK, 25 fF | 195.4 ps | 173.0 ps | 172.9 ps |
| tt | setup of D rising, 0.5 ns on CLK, 0.1 ns on D | -62.5 ps | -45.4 ps | captures at -43.1 ps, fails at -47.7 ps |
| tt | setup of D rising, 0.1 ns on CLK and D | -21.0 ps | -14.2 ps | captures at -12.1 ps, fails at -16.2 ps |
| tt | hold of D rising, 0.1 ns on CLK and D | 45.9 ps | 41.5 ps | captures at 43.6 ps, fails at 39.4 ps |
| ss | setup of D rising, 0.1 ns on CLK and D | -29.8 ps | -19.0 ps | captures at -17.0 ps, fails at -21.1 ps |
| ss | hold of D rising, 0.1 ns on CLK and D | 67.4 ps | 60.1 ps | captures at 63.1 ps, fails at 57.0 ps |
| tt | fall_transition of Q, 1.2 ns on CLK, 2 fF | 38.9 ps | 39.3 ps | 32.4 ps (known miss) |

`make check` runs it on lib/ at every corner into build/flop_check/CORNER.txt. The Liberty columns are the committed files of commit 42733a3 (forced start) and 599dcb0 (clocked start), and the last column is `make flop-check` on 599dcb0. For setup and hold it gives the runs on either side of the entry. Against the forced-start Liberty files the check failed at every corner, on 18 setup and hold entries at tt and ss, 17 at ff and 14 at ff_hot, and on the CLK to Q of ff_hot at 1.2 ns and 2 and 25 fF.

### Arcs of pg_2's H under other loads

A Liberty table gives an arc against its own output's load only. char/load_check.tcl runs each conditional arc of pg_2's H (A when B is 0 or 1, B when A is 0 or 1, both input edges) on the extracted cell with a 0.1 ns ramp, 5 fF and 50 fF on H, and GN and PN both at the least grid load (2 fF) or both at their max_capacitance (0.2 pF). Every delay and transition must be within 5% or 2 ps of the committed Liberty entry, whichever is larger, 64 figures per corner. `make check` runs it at every corner (build/load_check/CORNER.txt).

| corner | arc, 5 fF on H | Liberty | GN and PN at 2 fF | GN and PN at 0.2 pF |
|---|---|---|---|---|
| tt | B rising to H rising, A = 0 | 93.3 ps | 93.3 ps | 93.3 ps |
| tt | B falling to H falling, A = 0 | 102.2 ps | 102.2 ps | 102.3 ps |
| tt | A rising to H rising, B = 0 | 103.5 ps | 103.4 ps | 103.5 ps |
| tt | A rising to H falling, B = 1 | 63.5 ps | 63.5 ps | 63.7 ps |
| ss | B rising to H rising, A = 0 | 132.3 ps | 132.3 ps | 132.4 ps |
| ff_hot | B rising to H rising, A = 0 | 73.4 ps | 73.4 ps | 73.4 ps |

The Liberty and run columns are `make load-check` on the build of commit c44aa3e. Against the Liberty files of commit 42733a3, whose H gate took the PN output net itself, the check failed at tt on 14 of the 16 figures of B's arcs with A at 0 (the A arcs with B at 0 were not read): B rising to H with A at 0 came out 370.6 ps with PN at 0.2 pF against the table's 102.2 ps.

### Minimum pulse widths

tests/cases/char/mpw_check.sp is a deck of its own that applies the definition under Minimum pulse width to the extracted cell. It starts from the plain operating point with no forced node, drives the clock and D from piecewise-linear sources, and measures both captured levels of each phase after a 1 ns pulse, for the reference delay, and at 0.9 and 1.1 times the Liberty value. char/pulse_check.tcl fills in each corner's Liberty widths, runs the deck and passes a phase when some level fails at 0.9 times and both capture at 1.1 times. A Liberty width more than 9% below or 11% above the real one, half or twice it, or high and low exchanged would fail. `make check` runs it at every corner (build/pulse_check/CORNER.txt).

| corner | phase | before (ps) | now (ps) | at 0.9 x | at 1.1 x, CLK to Q against 1 ns |
|---|---|---|---|---|---|
| tt | high | 107.6 | 105.7 | 0 not captured | -1.6% and -0.6% |
| tt | low | 56.9 | 62.7 | +13.8% and +19.7% | +3.7% and +5.4% |
| ss | high | 164.6 | 160.7 | 0 not captured | -0.3% and -1.4% |
| ss | low | 72.3 | 87.3 | +11.1% and +18.4% | +4.1% and +5.3% |
| ff | high | 78.6 | 77.6 | 0 not captured | -2.6% and -0.1% |
| ff | low | 50.1 | 49.2 | +29.1% and +23.5% | +4.0% and +5.0% |
| ff_hot | high | 86.8 | 84.9 | 0 not captured | -0.0% and -0.1% |
| ff_hot | low | 51.1 | 49.6 | +21.4% and +10.0% | +5.9% and +3.1% |

Pairs give the captured 1 and the captured 0. At 0.9 times the high value the captured 0 fails at every corner, while the captured 1 still passes at tt, ff and ff_hot (+2.0% to +8.1%) and is 11.1% late at ss. The "before" column is the Liberty of commit 1603866, from the window criterion below, and "now" and the check are from `make -j8 all pulse-check` at commit 3b9cd35.

The first check deck found the high pulse failing at 0.5 and capturing at 0.6 times the Liberty value at every corner. tests/cases/char/mpw_factors.tcl finds where that gap came from. It bisects the pulse width under the first check deck's conditions and then changes one of them at a time toward those of the first characteriser search, so each step's change is that condition's share:

| step | condition changed | high, tt | high, ss | high, ff | high, ff_hot |
|---|---|---|---|---|---|
| check | first check deck: 25 ps edges, 20 fF on Q, trapezoidal rule, a storing cycle from the operating point, Q within 10% of its rail 5.9 ns after the edge | 61.2 / 92.6 | 90.2 / 142.0 | 45.0 / 66.9 | 51.2 / 75.5 |
| ramp | 10 ps clock and data edges | 53.5 / 91.6 | 82.0 / 140.9 | 38.5 / 66.1 | 45.3 / 74.3 |
| load | 50 fF on Q | 54.0 / 98.9 | 83.0 / 150.1 | 38.5 / 72.8 | 45.3 / 80.5 |
| gear | gear integration and a 2 ps largest step | 54.0 / 98.9 | 83.0 / 150.1 | 38.5 / 72.8 | 45.3 / 80.5 |
| forced | the pulse straight from the levels that `.ic` forces, with no storing cycle | 50.6 / 102.8 | 77.6 / 157.3 | 36.6 / 75.2 | 43.8 / 83.0 |
| window | Q within 10% of its rail at twice the wide pulse's CLK to Q and 3 ns later | 100.3 / 107.6 | 153.5 / 164.6 | 71.4 / 78.6 | 86.8 / 86.8 |
| pushout | the present definition, after the gear step | 91.2 / 105.7 | 145.7 / 161.2 | 61.7 / 77.2 | 73.8 / 84.9 |

Each entry is in ps, the captured 1 before the captured 0. The first check deck ran only the captured 1, while the characteriser took the wider level, which is the captured 0. The window step reproduces the high values of the Liberty before (107.6, 164.6, 78.6 and 86.8 ps), so the chain ends where the first search did. Read against the captured 1 of the first check, the gap of 46.4 ps at tt splits as follows:

- The ramps narrow it by 7.7 ps (5.9 to 8.2 ps at the other corners).
- The forced start narrows it by 3.4 ps (1.5 to 5.4 ps).
- The load adds 0.5 ps (0 to 1.0 ps), and the integration method nothing.
- The window criterion adds 49.7 ps (34.8 to 75.9 ps). Below about 100 ps at tt the captured 1 still completes through the keeper on QN, but Q is not near its rail at twice the wide-pulse delay, and the first check deck, which read Q once at the end, counted those late captures.
- The captured level adds 7.3 ps (0 to 11.1 ps).

The pass criterion is therefore the whole of the gap and more, and the ramps and the start state work against it. With the present definition the captured 0 sets the high pulse at every corner, and the captured 1 needs 9% to 20% less (91.2 against 105.7 ps at tt).

| step | low, tt | low, ss | low, ff | low, ff_hot |
|---|---|---|---|---|
| check | 56.4 / 54.5 | 70.7 / 71.2 | 49.3 / 45.0 | 46.9 / 37.9 |
| ramp | 49.1 / 49.1 | 63.6 / 65.6 | 42.4 / 40.5 | 41.4 / 34.7 |
| load | 49.1 / 49.1 | 63.2 / 65.6 | 42.4 / 40.5 | 41.4 / 34.7 |
| gear | 49.1 / 49.6 | 63.2 / 65.6 | 42.4 / 40.5 | 41.4 / 34.7 |
| forced | 49.1 / 49.6 | 63.2 / 66.1 | 42.4 / 40.5 | 41.4 / 34.7 |
| window | 56.9 / 51.6 | 72.8 / 69.4 | 50.1 / 41.9 | 51.1 / 36.6 |
| pushout | 58.3 / 62.2 | 80.1 / 85.9 | 48.7 / 49.1 | 49.1 / 44.3 |

The low pulse starts from a storing cycle in every step, so the forced start changes it by at most 0.5 ps. Its window values match the Liberty before within 0.5 ps (72.8 against 72.3 ps at ss). The pushout step runs the definition with the script's own sequence (the storing edge at 0.3 ns, D at 1.0 ns, the pulse at 2 ns), and it agrees with the characteriser within 0.5 ps on the high pulse and within 1.4 ps on the low one. The tables come from `tclsh tests/cases/char/mpw_factors.tcl CORNER build/mpw_factors/CORNER` at commit 3b9cd35, on the netlists of the same build.

### Load limit of inv_1

The `max_capacitance` of inv_1 was checked by hand on the ss library of the run of the load limits (`make -j6 -o build/extracted/.done lib` at commit ff8a689). Its transition tables were read as printed, and the worst entries at the two loads around the crossing both lie in the row of 1.2 ns input transition:

| load | rise_transition | fall_transition | worst |
|---|---|---|---|
| 0.1 pF | 0.86937 ns | 0.86092 ns | 0.86937 ns |
| 0.2 pF | 1.57020 ns | 1.61540 ns | 1.61540 ns |

The line between the worst entries reaches 1.2 ns at 0.1 + (1.2 - 0.86937) / (1.61540 - 0.86937) x 0.1 = 0.1 + 0.33063 / 0.74603 x 0.1 = 0.1443186 pF, and the library states 0.144318 pF, rounded down. The falling edge alone would cross at 0.144942 pF and the rising edge alone at 0.147177 pF, so a limit taken from one edge, or rounded up, would show.

## Result files

build/char/CORNER/NAME/NAME.tcl is a Tcl dict, written by char/char.tcl, whose first line is a comment naming that script. The Liberty writer (char/liberty.tcl) reads nothing else. Units are ns, pF, pJ and nW.

| key | value |
|---|---|
| cell | full cell name |
| corner | tt, ss, ff or ff_hot |
| vdd, temp | supply in V and temperature in C |
| index_1 | input transitions of the delay and power tables (ns, full ramp) |
| index_2 | output loads (pF) |
| pins | dict of pin name to dict: `direction` (input or output), for inputs `capacitance`, `rise_capacitance` and `fall_capacitance`, `clock` (1 for a clock pin), for outputs `function` (Liberty syntax) and `max_capacitance` (the load limit at this corner, pF) |
| leakage | list of dicts `{when EXPR value NW}`, one per input state, and the cell's mean under key `cell_leakage` |
| arcs | list of dicts, below |
| ff | only for flip-flops: dict `{clocked_on CLK next_state D}` |
| constraints | only for flip-flops: list of dicts, below |
| min_pulse_width | only for flip-flops: dict of clock pin to `{high NS low NS}` |
| lowest_clock_mhz | only for dynamic flip-flops: the lowest clock frequency at this corner, from which the Liberty writer takes the worst corner's |

An arc is a dict with `pin` (output), `related_pin`, `sense` (positive_unate, negative_unate or non_unate), `type` (combinational or rising_edge), `when` (Liberty expression of the side state, or empty for an arc that keeps the slowest side state at every entry), and the 7 x 7 tables `cell_rise`, `rise_transition`, `cell_fall`, `fall_transition`, `rise_power` and `fall_power`. Each table is a list of rows, one row per entry of index_1, each row one value per entry of index_2. Every combinational input with side inputs gets one arc per sensitising side state, each with its own `when` and the sense of that state. It also gets one arc with an empty `when` for each sense that its states have, and every entry of that arc is the slowest of the states of that sense. A unate pair therefore has one such arc. The XOR pairs of pg_2, xor2_2 and xnor2_2 have two, positive_unate first and negative_unate second, as the kit's sky130_fd_sc_hd library has for its xor2 cells. H to S of xor2_2, for example, is positive with C low and negative with C high.

We do not write a single non_unate arc for an XOR pair. A timer would then take each output edge from the slowest state of either input edge. For C rising to S falling of xnor2_2, that is the state H = 1, where S falls only on C falling. At 0.1 ns input transition and 25 fF, OpenSTA gave 134.07 ps for that edge from a tt library with one non_unate arc and 77.92 ps from one with the two arcs, which is the cell_fall entry of H = 0. The first library was written by `tclsh char/liberty.tcl` from the tt results of a build of an uncommitted working tree based on commit c219255, and the second from the same ngspice output read again by the present char/results.tcl. Both were timed with `report_checks -unconstrained` in `sta` on a netlist of one xnor2_2. Each arc, the empty-`when` ones included, also gives an `internal_power` group, so an XOR pair has two without `when`.

Power tables hold the internal energy of the output edge, that is the energy drawn from the supply less leakage and less the energy that charges the load (C V^2 on a rising output).

A constraint is a dict with `pin`, `related_pin`, `type` (setup_rising or hold_rising), `index_1` (transitions of the related clock pin, ns), `index_2` (transitions of the constrained pin, ns) and the 3 x 3 tables `rise_constraint` and `fall_constraint`.

## Liberty files

char/liberty.tcl turns the result files of one corner into one library. Each `-retention` names a result of dff_tspc_2 at one corner, and all four must be given, because every library states the lowest clock frequency of the worst corner. Each `-limits` names the result of one cell at one corner, and every cell with outputs needs all four, because every library states the least `max_capacitance` of the four corners:

    tclsh char/liberty.tcl -retention build/char/tt/sky130_bl_sc_t16__dff_tspc_2/sky130_bl_sc_t16__dff_tspc_2.tcl \
        -retention ... (ss, ff and ff_hot) \
        -limits build/char/tt/sky130_bl_sc_t16__inv_1/sky130_bl_sc_t16__inv_1.tcl \
        -limits ... (every cell at every corner) \
        tt build/lib/sky130_bl_sc_t16__tt_025C_1v80.lib build/char/tt/*/*.tcl

The Makefile makes each library wait for every cell's run at every corner.

The library takes its name from the output file, which must be the corner's Liberty file (table above). Cells are written in the order of their names, with pins and arcs in the order of the result file. Each cell's area is the SIZE of its abstract in lef/. The header states the units (ns, V, mA, kohm, pF, nW), the corner's operating conditions and `voltage_map` of VDD and VSS, thresholds of 50% for delay and 20% and 80% for slew with `slew_derate_from_library : 0.6`, and `default_max_transition` equal to the largest input transition of the grid. The tables use three templates, which every table repeats with its own index:

| template | variable_1 | variable_2 |
|---|---|---|
| delay_template_7x7 | input_net_transition | total_output_net_capacitance |
| energy_template_7x7 (power_lut_template) | input_transition_time | total_output_net_capacitance |
| constraint_template_3x3 | related_pin_transition | constrained_pin_transition |

Every figure is printed with a fixed number of decimals, so a library rebuilt from the same results is the same file byte for byte:

| figure | unit | decimals |
|---|---|---|
| delay, transition, setup, hold, pulse width, input transition index | ns | 5 |
| capacitance, load index | pF | 6 |
| internal energy | pJ | 6 |
| leakage | nW | 6 |
| area | um2 | 6 |
| lowest clock frequency | MHz | 3 |

A delay can be negative where a slow input ramp drives a light load, because the output passes half the supply before the input does. At ff and ff_hot this happens at 1.2 ns and the two lightest loads: inv_4 A to Y falls in -5.7 ps at ff, and GU to GN of gray_aoi_2 and black_aoi_2 with PU and GL low rises in -12.8 and -12.6 ps at ff_hot. No output can move before its input ramp starts, so that is the bound the writer holds.

The flip-flop gets an `ff ("IQ", "IQN")` group, `clock : true` and `min_pulse_width_high` and `_low` on its clock pin, and `setup_rising` and `hold_rising` groups on its data pin. Liberty has no attribute for the lowest clock frequency of a dynamic cell, so it is stated in a comment at the top of the cell. The figure is the highest of the four corners' `lowest_clock_mhz`, the same in every library, and the comment names the corner it comes from. A tie goes to the first corner of the table above. A result without pins (char/char.tcl writes one for the tap, with empty `pins`, `leakage` and `arcs` and no grid) gives a cell with only its area and its two pg_pins. OpenSTA and Yosys both read such a cell without a warning.

The writer refuses, with a message and no library written, any of these:
- a missing result file, one whose first line is not a comment, or one that is not a Tcl dict with the keys above
- a table whose rows or columns do not match its index (7 x 7, and 3 x 3 for constraints), or an index that is not positive and increasing
- an entry that is not a plain decimal number, a negative transition, a delay at or before the start of its input ramp (minus half the input transition), a capacitance or pulse width that is not positive, or a negative leakage
- a result of another corner, a supply or temperature other than the corner's, or an output file not named after the corner
- two results of one cell, a cell with no abstract in lef/, or cells on different grids
- a function or `when` naming a pin the cell does not have, an arc given twice (one state twice, or an empty `when` of one sense twice), and side-state arcs without an arc with an empty `when`
- arcs with an empty `when` whose senses are not exactly those of the pair's states, such as one non_unate arc for positive and negative states, and two arcs with an empty `when` on a pair without side states
- a cell with a lowest clock frequency that lacks the retention result of any corner, a retention result that is missing, garbled, of an unknown corner, given twice for one corner, without `lowest_clock_mhz`, or of a cell that the library does not state a frequency for, and a retention result at the library's own corner that disagrees with the cell's result there
- a cell with outputs, a tie included, that lacks the limits result of any corner, a limits result that is missing, garbled, of an unknown corner, given twice for one corner, of a cell that the library does not hold, or with other outputs than the cell's, and a limits result at the library's own corner whose `max_capacitance` disagrees with the cell's result there
- a `max_capacitance` above the largest load of its result's index_2, in a result or a limits result

## Verilog models

char/specify.tcl copies each functional model of cells/ into build/verilog/, with a first line naming the writer and a specify block taken from the tt library:

    tclsh char/specify.tcl build/lib/sky130_bl_sc_t16__tt_025C_1v80.lib build/verilog cells/*/*.v

Every value is one entry of its Liberty table, copied as printed, so it lies within the table's range. We take the middle entry of each index. With the grid of char/grid.tcl that is 0.1 ns input transition and 0.025 pF load for path delays, and 0.1 ns clock and data transition for setup and hold. Each file states the point in a comment above its specify block.

| Liberty | specify |
|---|---|
| combinational arc with `when` | `if (COND) (A => Y) = (cell_rise, cell_fall);` |
| combinational arc without `when` | `(A => Y) = (cell_rise, cell_fall);` |
| rising_edge arc | `(posedge CLK => (Q : D)) = (cell_rise, cell_fall);` |
| setup_rising | `$setup(posedge D, posedge CLK, rise)` and `$setup(negedge D, posedge CLK, fall)` |
| hold_rising | `$hold(posedge CLK, posedge D, rise)` and `$hold(posedge CLK, negedge D, fall)` |

The unconditional path carries the slowest side state. Where a side state's own condition also holds, the simulator takes the smaller delay, which is that state's. An XOR pair has two arcs without `when`, one of each sense, and still gets one unconditional path, with the larger of their two delays for each output edge. Icarus ignores the polarity of `+=>` and `-=>`, so with a path for each sense the faster one would win in every state, and the states of the slower sense would simulate too fast. We do not write `ifnone`, because Yosys cannot read it with `read_verilog -specify`.

Negative setup and hold entries (dff_tspc_2 has both at tt) are written as they are. Icarus and Yosys accept them, but IEEE 1364 allows negative limits only in `$setuphold`, so a simulator that enforces timing checks may take them as zero.

Icarus Verilog applies the path delays only with `-gspecify`, and it prints a warning for each timing check, which it does not support. tests/test_specify.tcl compiles the models of the made-up cells in tests/cases/char/ with `iverilog -gspecify`, with and without USE_POWER_PINS, and checks each simulated delay against its table entry.

## Committed views

`make lib` and `make verilog` write build/lib/ and build/verilog/, and `make copy-views` copies them into the committed lib/ and verilog/.

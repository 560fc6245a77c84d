Design review findings
======================

The library plan was reviewed before any design work, and every finding was
worked through on a concrete case before the plan was changed. We keep this
table as our own record of each finding, the fix we took and the test or run
that covers it. A row is updated as its finding is closed.

The first release's cells exist: the row template cells, the four prefix
cells and ``dff_tspc_2``, with the PCell layer under them. For these sixteen
cells ``drc``, ``abutment``, ``lvs``, ``pex``, ``lef``, ``original``,
``logic``, ``liberty``, ``arcs`` and ``rebuilt`` pass in
``signoff run signoff/sky130_bl_sc_t16.toml`` at all four corners of the
limits file. Where the covering test is not built yet, the table gives the
key of its row in ``signoff/pending``. Keys of the form
``sky130_bl_sc_t16:CHECK`` name a signoff check, and ``plan:`` keys are our
own.

Design review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Magic grows NSDM 0.125 um round the diffusion. With the diffusion
       0.135 um from the side edge, two abutted cells leave a 0.02 um NSDM
       slot that the kit deck flags under nsdm.1 (0.38 um), and no diffusion
       offset from 0.125 to 0.315 um meets both rules.
     - high
     - NSDM and PSDM run from side edge to side edge over their halves, set
       by MASKHINTS_NSDM and MASKHINTS_PSDM in ``template::finish``.
       ``tap_1`` swaps them locally with its own hints.
     - ``drc`` of each cell and the ``abutment`` check, which lays every pair
       and flip of the row cells in rows that share rails. With seven row
       cells that check also set two ``tap_1`` corner to corner across a
       rail and found a checkerboard of NSDM and PSDM at the corner. The
       tap now keeps the neighbours' implant along each rail edge, and the
       check passes on 105 junctions at commit b44e53a.
   * - O2
     - In the 8-bit Sklansky graph the upper operand skips a level (columns 2
       and 6 of level 2, column 5 of level 3). Alternating AOI and OAI by
       level then gives wrong sums for 64,096 of the 65,536 input pairs, and
       the ``routed`` check judges only DRC and LVS.
     - high
     - The prefix generator tracks the polarity of each signal and places an
       inverter on each upper G and P that skipped a level.
     - ``block/prefix.tcl`` places inverters exactly on the upper operands
       of 2:2, 2:6 and 3:5. Icarus Verilog runs the generated adder network
       and the routed netlist of the registered adder over all 131,072
       values of a, b and cin against a behavioural ``a + b + cin``, with no
       mismatch, while the form chosen by level alone gives 129,152
       mismatches in 131,072 on the adder and 64,096 in 65,536 on the test
       graph with no carry-in (``tests/test_prefix.tcl`` and ``make
       check``).
   * - O3
     - A 0.60 um rail leaves the met1 pads of M1M2_PR and L1M1_PR on track
       j = 1 (y = 0.51) only 0.08 and 0.095 um from the rail, where m1.2 needs
       0.14 um. A rail of 0.48 um is the widest that keeps j = 1.
     - medium
     - Tracks j = 0, 1, 14 and 15 carry no pin access, and the rail is
       1.10 um, which leaves 0.03 um to a via pad on j = 2.
       ``template::access`` refuses any row outside 2 to 13.
     - The ``lef`` check, and the access cases of ``tests/test_template.tcl``
       (rows 2 and 13 pass, rows 1 and 14 are refused). The 8-bit block
       routes with no violation on the 1.10 um follow-pins, and the
       ``routed`` check passes its DRC and LVS.
   * - O4
     - With 0.84 and 2.2 um devices a schematic FO4 run differed by 6% between
       rise and fall at tt and 15% at ss, while a ratio of 2.0 gave 3% and 6%.
       Other loads gave smaller misses, so one ratio cannot serve every cell.
     - medium
     - The plan fixes no ratio. Each cell is tuned on its extracted netlist
       until tt and ss are both within 10%, and misses go to the balance
       report of the study.
     - The locked FO4 rows at every corner of the limits file.
       ``benches/fo4_inv_4.sp`` passes on the extracted ``inv_4`` (3.9% at
       tt, 8.1% at ss), and ``benches/fo4_dff_tspc_2.sp`` on the extracted
       ``dff_tspc_2`` (5.5% and 8.7%). The prefix cells miss, the AOI cells
       on the GU arc (28.2% at tt, 42.8% at ss), whose rise depends on the
       side state, and the OAI cells on the GUN arc (39.2% and 35.4%),
       whose fall does. Their rows are pending with those figures, as are
       the rows of the cells not drawn yet
       (``sky130_bl_sc_t16:spec:*_fo4_skew``).
   * - O5
     - The GU arc of ``gray_aoi_2`` ran from 73 to 91 ps rising and from 89
       to 103 ps falling over its three side states, and the slowest state
       was not the same for both edges. Tables from a single state cannot
       match signoff, which reruns the slowest state that the ``when``
       allows.
     - medium
     - The characteriser simulates every sensitising side state. Since case
       S1 below, each state gets its own arc and ``when``, which meets the
       signoff rule as well.
     - The ``arcs`` check, which passes on all 433 items at tt and ss, and
       the characteriser tests in ``tests/test_char.tcl`` with unequal state
       delays in both orders. The arc of ``gray_aoi_2`` from GU has one
       table per side state and one that keeps the slowest at every entry.
   * - L1
     - A configuration of kind analog with no ``[[spec]]`` row and no bench
       ends in FAIL, so CI would fail on every landing.
     - high
     - ``signoff/pcell.toml`` has tt, ss and ff corners and a bench whose
       binding rows hold the saturation current of each test device and the
       resistance of each via stack.
     - The signoff run of ``pcell.toml`` in CI, which ends in SIGNOFF PASS
       with six binding rows (saturation current of the nfet, the nfet with
       horizontal gates and the pfet, and the resistance of the li1-met1,
       met1-met2 and li1-met2 stacks) at tt, ss and ff.
   * - L2
     - The output of ``pulsegen_2`` reads 0 in every settled state, so
       P = CLK fails the logic check and P = 0 fails as an output that never
       changes. A plain CLK-to-P arc would let OpenSTA treat the pulsed
       latches as open for half a period.
     - high (release 2)
     - ``bench`` and ``reason`` in signoff with binding pulse-width rows,
       ``pulse_clock : rise_triggered_high_pulse`` in Liberty, our own check
       of the CLK-to-P tables against ngspice, and a ``tool:`` row for the
       part that signoff does not re-simulate.
     - The pulse-width rows and the tests of that check, not built. Pending
       ``plan:pulsegen_width_rows`` and ``plan:pulse_clock_check``.
   * - L3
     - signoff patches a copy that keeps the clean ``build/``, so without a
       ``build`` command LVS reads the unpatched GDS and finds nothing. A
       pulse patch on the layout alone fails LVS before the margin row runs,
       and a margin measure with no crossing voids the run instead of failing
       it.
     - medium
     - ``build = "make gds"`` on every layout fault, the pulse patch on layout
       and schematic together, a margin figure that is printed on a missed
       capture (the final Q level), and a margin row limited to ss.
     - The ``faults`` check on every landing. Two layout faults are planted,
       each with ``build = "make gds"``: ``gray_gu_gl_swap`` (GU and GL pin
       labels of ``gray_aoi_2`` trade places), which LVS of ``gray_aoi_2``
       fails because port GU gains three NMOS gates and GL loses them, and
       ``black_pulldown_finger`` (the GU pull-down of ``black_aoi_2`` loses
       one of its two fingers), which LVS of ``black_aoi_2`` fails on XNG at
       W = 0.84 against 1.68 um. Both were caught in
       ``signoff run signoff/sky130_bl_sc_t16.toml`` at commit 39e0d4d. The
       pulse fault is pending as ``plan:fault:pulse_narrow``.
   * - L4
     - With the clock stopped high and a 1 stored, the output of
       ``dff_tspc_2`` flipped after 0.65 us at ss and 100 C (4.6 us at tt).
       The logic and arcs runs last a few nanoseconds and never see it.
     - medium
     - A bench holds the longest clock pause in each phase to at least
       200 ns at every corner, the lowest clock frequency is stated, and
       keepers are added if the bench misses. Case S2 adds a corner.
     - The spec row ``dff_tspc_2_clock_pause`` of
       ``benches/pause_dff_tspc_2.sp``, which stores each level, stops the
       clock in each phase and moves D to the other level, at tt, ss, ff and
       ff_hot. The cell without keepers held 1502 ns at ss and 28.6 ns at
       ff_hot. With the keepers of R3 every case holds for the bench's whole
       window of 2000 ns at all four corners (``signoff run
       signoff/sky130_bl_sc_t16.toml`` on the build of commit 22243a5).
   * - L5
     - ORFS adds a tie cell only for a constant net, and inverters and
       buffers only where repair or the clock tree pick them. The ``routed``
       check then fails for every row cell the block leaves out.
     - medium
     - The generator gives every row cell a role: ``inv_1`` and ``inv_2`` as
       polarity inverters, ``tie_1`` on the carry-in, ``buf_8`` at the clock
       root, and ``buf_4`` and ``inv_4`` as the port drivers of true and
       inverted outputs.
     - The ``routed`` check, which passed the prefix-network block's DRC and
       LVS and found every row cell in it (commit e6711a5). The full adder
       takes its carry-in as a port, so it has no constant net and no role
       for ``tie_1``, which stands in ``signoff/pending`` under the
       ``routed`` check. That check still passes the adder's DRC and LVS
       and finds every other row cell: the polarity inverters are sized by
       their load (``inv_2`` on the heaviest), and the sums are registered
       inverted, so ``inv_4`` drives the sum ports and ``buf_4`` the
       carry-out.
   * - B1
     - Each sky130 transistor expands the binned model set (about 1.05 MB,
       with setup time growing faster than linear, 49.5 s at 990
       transistors). ``black_aoi_2`` with every state and grid point as an
       instance comes to about 10,000 transistors, 11 GB and at least
       17 minutes a corner, and ``make -j8`` would need over 40 GB.
     - high
     - One instance per deck, with a ``.control`` loop that alters the ramp,
       load and side inputs and reruns ``tran`` (35 runs in about 2 s after
       the 7.5 s model load, 79 MB). No deck holds more than about 300
       transistors.
     - The table of the CI times notes. One ngspice process per cell
       and corner characterises all seven cells at tt and ss in about
       70 s on 8 cores and 331 s on 2. The largest deck, ``black_aoi_2``
       with its load, holds 38 transistors.
   * - B2
     - The O3 fault, found from the budget side. It also showed that current
       alone does not force a wide rail, because a 0.48 um rail carries
       1.34 mA against about 0.2 mA drawn between straps 27 um apart.
     - medium
     - The 1.10 um rail stays for the simultaneous switching of a wide prefix
       tree, and its current and IR drop are stated.
     - Row template, Current and IR drop, estimated from one ngspice run
       of ``tests/cases/template/rail_current.sp``. The figure for the
       densest routed row is pending as ``plan:rail_current_block``.
   * - B3
     - signoff lays at most 500 junctions per run, from a fixed shuffle, and
       N row cells need N(2N+1). Release 1 needs 528 and release 2 needs
       1,081, so 581 junctions would never be laid.
     - medium
     - Fixed abutment configurations in ``signoff/abut/``, each of at most 15
       cells and chosen so that every pair meets, run with
       ``--only abutment`` in CI.
     - Three configurations in ``signoff/abut/``, each of tap_1 and two of
       three groups of five cells (11 cells, 253 junctions), run with
       ``--only abutment`` in ``make check``. ``tests/test_abut.tcl`` holds
       them to at most 15 cells and to every pair of the 16 row cells.

The review also noted that ngspice exits 0 when a measure finds no crossing.
The characteriser reads back every measure and stops on an empty value.

Second review of the plan
-------------------------

Both cases concern parts that are not built yet, so each row states the rule
the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A Liberty table that keeps only the slowest side state gives hold
       checks a delay that is too long. A GU arc of ``gray_aoi_2`` takes
       62 ps in its slow state and 50 ps with PU = GL = 0, so STA reports
       +7 ps of hold slack on a path where the fast state arrives 12 ps
       earlier and fails.
     - high
     - The characteriser writes one timing arc per sensitising side state,
       each with its own ``when`` and tables, so STA sees both the shortest
       and the longest delay.
     - The characteriser writes one arc per sensitising side state, each
       with its own ``when``, beside the arc that keeps the slowest state,
       and the ``arcs`` check passes on every one of them.
   * - S2
     - No corner tests the dynamic flop where leakage is worst. The ss corner
       is hot but slow and the ff corner is cold, so the clock-pause bench can
       pass while ``dff_tspc_2`` loses its charge fastest at fast process and
       high temperature. The case holds on a schematic run of
       ``tests/cases/review/retention_leak.sp`` at commit 3911273 (a stored 1
       on the gate of a unit inverter, discharged by an off 0.84 um nfet): over
       the first 1 us the node drooped 18.2 mV at ff, 100 C, 1.95 V against
       1.37 mV at ss, 100 C, 1.6 V, 0.64 mV at tt, 25 C and 0.62 mV at ff, -40
       C, so the hot fast die leaks about 13 times faster than the hot slow
       one.
     - high
     - The TSPC clock-pause bench also runs at ff, 100 C and 1.95 V as a
       binding row. The published lowest clock frequency and the keeper
       decision take the worst result over all corners.
     - The spec row ``dff_tspc_2_clock_pause`` binds at ff_hot as at the other
       three corners, and the extracted cell without keepers missed it there
       with 28.6 ns (a stored 1, the clock held high). With the keepers it
       holds 2000 ns, the bench's window, at every corner (``signoff run
       signoff/sky130_bl_sc_t16.toml`` on the build of commit 22243a5). Every
       Liberty file states the highest of the four corners' lowest clock
       frequencies and names its corner.

Review of the second round of changes
-------------------------------------

The second round changed the stack order of the prefix cells, added keepers
to ``dff_tspc_2``, added the ff and ff_hot corners, asked for hold repair at
every corner and added the pulse-margin rows. One reviewer worked each case
through with short ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff the NMOS loses 16% of its drive between -40 C and 100 C while
       the PMOS gains 2%, which moves the P/N balance by 22% against the
       window of 1.21 that a 10% limit leaves. No PMOS width of a schematic
       FO4 inverter came under 11.5% at both ff corners.
     - high
     - The FO4 rows bind at tt and ss, with the specification's reason, and
       the balance note reports ff and ff_hot as well.
     - The locked FO4 rows, which the ``spec`` check runs at tt and ss only,
       and the FO4 balance note, which ``make study`` writes from the same
       benches at all four corners (the note written at commit 22243a5). The
       inverters there reach 18.5 to 19.7% at ff, not binding.
   * - R2
     - With the parallel pair of the AOI21 at its output, GU's fall must
       also discharge the pair's inner node, 81 ps against 37 ps on a
       schematic x1 at tt, and it pays only when GL arrives 19 to 41 ps after
       GU.
     - high
     - Arrival order applies inside the two-device series stacks only, with
       the lower operand's device next to the output, and GU stays next to
       the output.
     - Drawn in all four prefix cells. Covered by the sizing note (Sizing
       of the prefix cells, ``make sizing``), by the fitted p of GL before
       and after in the logical-effort note (``make study``: 4.27 to 3.61
       in gray_aoi_2, 4.49 to 3.19 in gray_oai_2) and by the block's
       register-to-register arrival before and after in the block note
       (``block/timing.tcl`` at four corners: 0.994 to 0.957 ns at tt, 1.470
       to 1.419 ns at ss). The FO4 rows still miss and stay pending with
       the sizing note's three attempts.
   * - R3
     - A keeper sized at ss can stop the flop writing at ff. The writer of X,
       two 2.16 um PMOS in series, beat a 1 um by 1 um NMOS keeper by 1.65
       times at ss and by only 1.05 times at ff, -40 C.
     - medium
     - Each keeper is sized against its writer at every corner with the
       slowest input ramp of the Liberty grid (1.2 ns), and its margin is
       stated.
     - The keeper table of ``dff_tspc_2`` in the cells note, from
       ``tests/cases/sizing/dff_tspc_2_keepers.sp`` at every corner. Each
       writer beats its keeper by at least 2.77 times at ff, -40 C (the X
       keeper), and the schematic captures both levels at 1.2 ns clock and data
       ramps at every corner. The ``logic`` and ``arcs`` checks pass on the
       extracted cell at all four corners (``signoff run
       signoff/sky130_bl_sc_t16.toml`` on the build of commit 22243a5).
   * - R4
     - With the margin row at every corner, a narrowed pulse that failed only
       at ff would still satisfy the fault's target, and a delay-chain pulse
       is about 1.9 times wider at ss than at ff.
     - medium
     - The locked row ``plat_2_pulse_margin_ss`` binds at ss alone and is the
       fault's target, and the mismatch samples run at ss and at ff.
     - Not built yet: pending ``sky130_bl_sc_t16:spec:plat_2_pulse_margin_ss``
       and ``plan:fault:pulse_narrow``, which wait for ``pulsegen_2`` and
       ``plat_2``.
   * - R5
     - A 2.2 um PMOS leaks 2.03 nA at ss, 100 C and 170.6 nA at ff, 100 C,
       about 84 times as much, which matches the ratio of the retention
       times on the schematic (1502 against 15.7 ns).
     - low
     - Keepers on X, Y and QN, expected by the plan.
     - The ``dff_tspc_2_clock_pause`` row at ff_hot. Without keepers the
       extracted cell lost a stored 1 after 28.6 ns there (clock high), a
       stored 0 after 152.9 ns (clock high) and a stored 1 after 189.7 ns
       (clock low), from ``signoff sim signoff/sky130_bl_sc_t16.toml
       pause_dff_tspc_2 --corner ff_hot`` on the build of commit 00f7ac3. The
       three keepers hold each node, and every case lasts the 2000 ns window
       (``signoff run signoff/sky130_bl_sc_t16.toml`` on the build of commit
       22243a5).


Repairs after release
---------------------

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Finding
     - Fix and cover (at most 40 words)
   * - F1
     - ``dff_tspc_2`` timing tables came from ``.ic`` levels that no clocked
       flop reaches. Every CLK-to-Q, setup and hold run now starts through
       clock edges, and char/flop_check.tcl, run by ``make check``, sets the
       tables beside a clocked run of its own.
   * - F2
     - pg_2's H took the PN output net as a gate, so PN's load slowed H
       unseen by its Liberty. H's AOI21 now takes a NOR2 of its own, and
       char/load_check.tcl, run by ``make check``, loads GN and PN from 2 fF
       to their limit.
   * - F3
     - The largest step took 1% of the ramp, 12.6 ps at 1.2 ns and 2 fF,
       too coarse for a two-stage cell's sharp output. It takes 0.1% now,
       and char/step_check.tcl, run by ``make check``, compares inv_4 and
       buf_8 with ten times finer steps.

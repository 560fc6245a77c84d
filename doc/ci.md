# CI times

`.ci/run` installs make and Tcl from Debian's packages, checks that the machine's EDA tools and sky130A are present, then runs `make check` from an empty build/ with one make job per core. It counts the cores before it sets OMP_NUM_THREADS=1 for ngspice, because `nproc` obeys that variable. Until commit a65cf5d it counted them after, so every earlier run of .ci/run used one make job, and the whole-run times recorded for earlier commits were taken that way.

Everything below was measured on a clean clone of commit 0c89ddd on the 8-core development machine, with an empty HOME, one stage at a time, while two other jobs were running on the machine.

| stage | command | time |
|---|---|---|
| layout | `make -j8 gds` (seven cells and the six PCell test structures) | 0.8 s |
| LEF | `make -j8 lef` | 0.8 s |
| extraction | `make -j8 extract` (`signoff extract` of the seven cells) | 2.2 s |
| characterisation | `make -j8 lib` (14 ngspice runs, one per cell and corner, and both Liberty files) | 107.0 s |
| Verilog | `make -j8 verilog` | 0.2 s |
| unit tests | `make test` (335 cases) | 13.3 s |
| cell sign-off | `signoff run signoff/sky130_bl_sc_t16.toml` (logic, liberty and arcs, the two planted faults and seven benches at tt and ss included) | 77.9 s |
| PCell sign-off | `signoff run signoff/pcell.toml` | 9.1 s |
| whole run | `bash .ci/run`, package step included | 239 s |

The package step took a few seconds because Debian's lists were already cached on the machine. The characteriser's runs took 115 s on 8 cores and 331 s on 2 when run alone (Characterisation, Run time), so on a machine with 2 cores the whole run should take about ten minutes, well inside the 60-minute budget. The table predates the block and the abutment configurations.

Later runs add the 8-bit block (`make block`, the OpenROAD flow with one job), the `routed` check, the three abutment configurations and the routed netlist's simulation over all 65536 vectors. A whole run of `bash .ci/run` on a clean clone of commit 13aa481, with an empty HOME on the same 8-core machine, took 395 s, of which `make check` took 390 s. Its stages were not timed one by one, and no run was made on fewer cores.

The study (`make study`: nine logical-effort sweeps at tt and twenty FO4 bench runs, with the two notes they write) joined `make check` at commit 477c158. A whole run of `bash .ci/run` on a clean clone of commit bf4523e, with an empty HOME on the same 8-core machine, took 533 s, of which `make check` took 528 s. It printed 665 passed for the unit tests and rewrote doc/logical_effort.md and doc/balance.md identical to the committed copies but for the commit named on their first line. Its stages were not timed one by one, and no run was made on fewer cores.

The four corners, the keepers of dff_tspc_2 and the energy bench joined `make check` at commit b2453bb. Characterisation now makes 64 ngspice runs (16 cells at four corners), the block loads all four Liberty files for repair, and signoff's logic and arcs checks run at every corner. A whole run of `bash .ci/run` on a clean clone of that commit, with an empty HOME and a copy of shared/ beside it on the same 8-core machine, took 860 s, of which `make check` took 855 s. It printed 725 passed for the unit tests, SIGNOFF OPEN for the cell configuration with only spec open, SIGNOFF PASS for pcell, the three abutment configurations passing, and 65,536 vectors with 0 mismatches for the routed netlist, and it rewrote the two study notes identical to the committed copies but for the commit named on their first line. Its stages were not timed one by one, and no run was made on fewer cores. At about three times the 8-core time, a 2-core machine should take about 43 minutes, inside the 60-minute budget but with less margin than before.

The pulse-width check of dff_tspc_2 (`make pulse-check`, one ngspice run per corner) joined `make check` at commit d35702e, and the characterisation of dff_tspc_2 now runs its pulse searches from a storing clock cycle with a 4 ns run after each capturing edge (about 110 s per corner against 96 to 110 s before). A whole run of `bash .ci/run` on a clean clone of commit a2f1bfc, with an empty HOME and a copy of shared/ beside it on the same 8-core machine and no other job running, took 488 s, of which `make check` took 484 s. It printed 821 passed for the unit tests, every corner's pulse widths bracketed, SIGNOFF OPEN for the cell configuration with only spec open, SIGNOFF PASS for pcell, the three abutment configurations passing, and 65,536 vectors with 0 mismatches for the routed netlist. The drop from 860 s is not explained by the change, which adds work. The load on the machine during the run of b2453bb was not recorded. Its stages were not timed one by one, and no run was made on fewer cores. At three times the 8-core time, a 2-core machine would take about 25 minutes.

The prefix cells were redrawn with their stacks reordered and the sizing study (`make sizing`) was added at commits 9c6c316 to e65e44f. The study is not part of `make check`: its 111 variants, each drawn, extracted and run at four corners, took about 25 minutes with eight jobs on the 8-core machine, so it runs by hand and its note is committed. A whole run of `bash .ci/run` on a clean clone of commit e65e44f, with an empty HOME and a copy of shared/ beside it on the same 8-core machine and no other job running, took 419 s. It printed 860 passed for the unit tests, every corner's pulse widths bracketed, SIGNOFF OPEN for the cell configuration with only spec open (the FO4 rows and the rows of cells not drawn yet, all pending), SIGNOFF PASS for pcell, the three abutment configurations passing, the two planted faults failing LVS of their cells as listed, and 65,536 vectors with 0 mismatches for the routed netlist. It rewrote doc/balance.md and doc/logical_effort.md identical to the committed copies but for the commit named on their first line. Its stages were not timed one by one, and no run was made on fewer cores. At three times the 8-core time, a 2-core machine would take about 21 minutes.

The bitwise PG and sum cells, the full 8-bit adder and the worst-path check joined `make check` at commits 72ac02d to bcfcfb6. Characterisation now makes 76 ngspice runs (19 cells at four corners), the study sweeps twelve cells and runs the FO4 benches of thirteen, `make check` simulates the routed adder over all 131,072 vectors and runs `make worst-path`, and there are five abutment configurations. The kit comparison (`make compare`, two OpenROAD flows on the sky130hd platform, about four minutes) is not part of `make check`. A whole run of `bash .ci/run` on a clean clone of commit bcfcfb6, with an empty HOME and a copy of shared/ beside it on the same 8-core machine and no other job of ours running, took 754 s, of which `make check` took 751 s. It printed 1129 passed for the unit tests, every corner's pulse widths bracketed, SIGNOFF OPEN for the cell configuration with only routed (inv_2 and tie_1) and spec open, all pending, SIGNOFF PASS for pcell, the five abutment configurations passing, 131,072 vectors with 0 mismatches for the routed adder, and the worst path passing at +1.1% against its 15% tolerance. It rewrote doc/balance.md and doc/logical_effort.md identical to the committed copies but for the commit named on their first line. Its stages were not timed one by one, and no run was made on fewer cores. At three times the 8-core time, a 2-core machine would take about 38 minutes.

The polarity inverters' load rule, the check that every other output of an arc run settles, and the review's mends followed at commits b1ef19d to 22f5342. A whole run of `bash .ci/run` on a clean clone of commit 22f5342, with an empty HOME and a copy of shared/ beside it on the same 8-core machine and no other job of ours running, took 952 s, of which `make check` took 949 s. It printed 1188 passed for the unit tests, SIGNOFF OPEN for the cell configuration with routed (tie_1 alone) and spec open, all pending, SIGNOFF PASS for pcell, the five abutment configurations passing, 131,072 vectors with 0 mismatches for the routed adder, and the worst path passing at +1.0%. It rewrote the two study notes identical but for their commit line. Its stages were not timed one by one. The run took 198 s longer than that of bcfcfb6, which the change of work does not explain in full (characterisation prints one more level per other output and arc run, and the block was placed once more), and the load on the machine was not recorded. At three times the 8-core time, a 2-core machine would take about 48 minutes, inside the 60-minute budget.


After two refactoring commits (6b80642 and 84905fc, which leave every extracted netlist, LEF and re-read result byte-identical), a whole run of `bash .ci/run` on a clean clone of commit 84905fc, under the same conditions, took 867 s, of which `make check` took 863 s, with the same results as the run of 22f5342.

# CI times

`.ci/run` installs make and Tcl from Debian's packages, checks that the machine's EDA tools and sky130A are present, then runs `make -j$(nproc) check` from an empty build/. Everything below was measured on a clean clone of commit b44e53a on the 8-core development machine, with an empty HOME, one stage at a time.

| stage | command | time |
|---|---|---|
| layout | `make -j8 gds` (seven cells and the six PCell test structures) | 0.8 s |
| LEF | `make -j8 lef` | 0.8 s |
| extraction | `make extract` (`signoff extract` of the seven cells) | 2.3 s |
| unit tests | `make test` (161 cases, 28 of them ngspice runs of the FO4 and clock-pause benches on stand-in cells) | 11.5 s |
| cell sign-off | `signoff run signoff/sky130_bl_sc_t16.toml` (the two planted faults and seven benches at tt and ss included) | 60.8 s |
| PCell sign-off | `signoff run signoff/pcell.toml` | 9.8 s |
| whole run | `bash .ci/run`, package step included | 100 s |

The package step took a few seconds because Debian's lists were already cached on the machine. The cell sign-off is most of the run, and within it the spec check with its benches (61 s in the CI run, beside the other checks) and the abutment check (18 s) take the longest. On a machine with 2 cores the same work should take about three times as long, about five minutes, which leaves the 60-minute budget almost untouched. Characterisation, the block and the abutment configurations are not built yet, and they are expected to take most of that budget (about 10, 5 and part of the 30 minutes of signoff runs).

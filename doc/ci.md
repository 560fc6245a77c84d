# CI times

`.ci/run` installs make and Tcl from Debian's packages, checks that the machine's EDA tools and sky130A are present, then runs `make -j$(nproc) check` from an empty build/. Everything below was measured on a clean clone of commit 2d98e68 on the 8-core development machine, with an empty HOME, one stage at a time.

| stage | command | time |
|---|---|---|
| layout | `make -j8 gds` (tap_1, inv_4 and the six PCell test structures) | 0.6 s |
| LEF | `make -j8 lef` | 0.4 s |
| extraction | `make extract` (`signoff extract` of both cells) | 1.4 s |
| unit tests | `make test` (119 cases) | 0.1 s |
| cell sign-off | `signoff run signoff/sky130_bl_sc_t16.toml` | 7.4 s |
| PCell sign-off | `signoff run signoff/pcell.toml` | 6.3 s |
| whole run | `bash .ci/run`, package step included | 19 s |

The package step took under 5 s because Debian's lists were already cached on the machine. On a machine with 2 cores the same work should take about three times as long, about one minute, which leaves the 60-minute budget almost untouched. Characterisation, the block and the abutment configurations are not built yet, and they are expected to take most of that budget (about 10, 5 and part of the 30 minutes of signoff runs).

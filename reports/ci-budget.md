# CI budget

Each step of `make test` was timed on two cores (`taskset -c 0,1 make STEP`) from an empty `build/` on 2026-12-22, with the nine tile cases of this release and both ring-check faults.
The whole of `.ci/run` must end within 60 minutes, and the plan keeps about 10 minutes in hand.

| Step | Make target | Budget | Measured |
|---|---|---|---|
| install and build | `tiles` | 4 min | 0.6 s (no package was missing) |
| tcltest suites | `suites` | 3 min | 2.8 s |
| ring check on every case | `ringcheck` | inside the build budget | 3.0 s |
| `signoff run` tiles, faults included | `signoff` | 8 min | 16.5 s |
| `signoff run` bandpass, faults included | not built yet | 20 min | |
| `signoff run` ldo | not built yet | 8 min | |
| schematic runs at the corners | `schematic` | 5 min | 1.0 s (`tiles:rf`) |

The same run gave `rf_ft` of 7.17 GHz (tt), 6.43 GHz (ss_hot) and 8.27 GHz (ff_cold) on `dev_nlvt_w4_f16` extracted with wire resistance and capacitance, and 7.96, 7.13 and 9.18 GHz on its schematic.

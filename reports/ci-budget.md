# CI budget

Each step of `make test` was timed on two cores (`taskset -c 0,1 make STEP`) from an empty `build/` on 2026-12-23, with the 34 tile cases of this release, the `rf`, `pair` and `mirror` benches and the three tile faults.
The whole of `.ci/run` must end within 60 minutes, and the plan keeps about 10 minutes in hand.

| Step | Make target | Budget | Measured |
|---|---|---|---|
| install and build | `tiles` | 4 min | 1.9 s (no package was missing) |
| tcltest suites | `suites` | 3 min | 16.2 s, with the extraction cross-checks of the passive tiles |
| ring check on every case | `ringcheck` | inside the build budget | 18.9 s |
| `signoff run` tiles, faults included | `signoff` | 8 min | 108 s |
| `signoff run` bandpass, faults included | not built yet | 20 min | |
| `signoff run` ldo | not built yet | 8 min | |
| schematic runs at the corners | `schematic` | 5 min | 3.3 s (`tiles:rf`, `tiles:pair`, `tiles:mirror`) |
| datasheet check | `datasheet-check` | inside the sign-off budget | under 1 s after the sign-off run |

The `signoff run` of this timing ended `SIGNOFF PASS tiles`, with these figures on the netlists extracted with wire resistance and capacitance:

| Row | Figure | Where |
|---|---|---|
| `rf_ft` | 7.17, 6.43 and 8.27 GHz | tt, ss_hot and ff_cold, on `dev_nlvt_w4_f16` |
| `pair_offset` | -2.74 to 2.59 mV | mean plus and minus 3 sigma of 30 samples at tt, on `pair_nlvt_w4_f32` |
| `mirror_error` | -0.17, -0.14 and -0.21 % | tt, ss_hot and ff_cold, on `mirror_nlvt_w4_f4_r1_l4` |
| `mirror_error_mc` | -1.04 to 0.90 % | mean plus and minus 3 sigma of 30 samples at tt |

The schematic of `dev_nlvt_w4_f16` gave `rf_ft` of 7.96, 7.13 and 9.18 GHz.

# CI budget

Each step of `make test` was timed on two cores (`taskset -c 0,1`) on 2026-12-23, with the 34 tile cases, the `rf`, `pair` and `mirror` benches, the three tile faults, the amplifier's schematic, its `tuned` bench and its three faults, and the amplifier's tiles' extracted view.
The whole of `.ci/run` must end within 60 minutes, and the plan keeps about 10 minutes in hand.
A clean clone beside a copy of the shared folder ran `CI=true HOME=$(mktemp -d) bash .ci/run` in 6 min 29 s of wall time on two cores.
The amplifier's sign-off step is read from that run's log.
The other steps were timed again with `taskset -c 0,1 make STEP` (or `signoff run signoff/tiles.toml`) in a clone of the commit before, whose `.ci/run` took 5 min 59 s; the last change added one stand-in case to `tuned.test` and shortened the bench.

| Step | Make target | Budget | Measured |
|---|---|---|---|
| install and build | `tiles` | 4 min | 2.1 s from an empty `build/tiles/` (no package was missing) |
| amplifier sizing | `bandpass` | inside the build budget | 8.0 s |
| tcltest suites | `suites` | 3 min | 72.4 s, with the extraction cross-checks of the passive tiles, four sizings in `size.test`, 29 stand-in runs in `tuned.test` and the refused extractions of `view.test` |
| ring check on every case | `ringcheck` | inside the build budget | 18.6 s |
| `signoff run` tiles, faults included | `signoff` | 8 min | 116 s |
| `signoff run` bandpass, faults included | `signoff` | 20 min | 101 s for spec (3 corners and 30 samples on the schematic) and 45 s for the three faults; in the commit before, two runs took 107 and 133 s for spec and 43 and 40 s for the faults |
| `signoff run` ldo | not built yet | 8 min | |
| schematic runs at the corners | `schematic` | 5 min | 16.3 s (`tiles:rf`, `tiles:pair`, `tiles:mirror` and `bandpass:tuned`) |
| the amplifier's tiles' extracted view | `bandpass-tiles` | inside the build budget | 13.4 s |
| datasheet check | `datasheet-check` | inside the sign-off budget | under 1 s after the sign-off run |

A `tuned` run of the amplifier's schematic at ss_hot took 6.8 s of wall time on one core, and 28.8 s on the tiles' extracted view with the inductance at 10.75 nH, against the 40 s that the plan allows a run on an extracted netlist (`reports/tuned-speed.md`).
Before the bench was reworked, the same runs took 26.6 s on the schematic, and 6 min 1 s on the view at tt.

The `signoff run` on the tiles of this timing ended `SIGNOFF PASS tiles`, with these figures on the netlists extracted with wire resistance and capacitance:

| Row | Figure | Where |
|---|---|---|
| `rf_ft` | 7.17, 6.43 and 8.27 GHz | tt, ss_hot and ff_cold, on `dev_nlvt_w4_f16` |
| `pair_offset` | -2.74 to 2.59 mV | mean plus and minus 3 sigma of 30 samples at tt, on `pair_nlvt_w4_f32` |
| `mirror_error` | -0.17, -0.14 and -0.21 % | tt, ss_hot and ff_cold, on `mirror_nlvt_w4_f4_r1_l4` |
| `mirror_error_mc` | -1.04 to 0.90 % | mean plus and minus 3 sigma of 30 samples at tt |

The schematic of `dev_nlvt_w4_f16` gave `rf_ft` of 7.96, 7.13 and 9.18 GHz.

The `signoff run` on the amplifier ended `SIGNOFF OPEN bandpass`, with every `ROW/schematic` item met and its figures in `doc/bandpass.md`, the rows after extraction open until the layout is drawn, and the surviving `cascode_half_width` entry open with its cause.

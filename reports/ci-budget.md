# CI budget

Each step of `make test` was timed on two cores (`taskset -c 0,1`) on 2026-12-23, with the 34 tile cases, the `rf`, `pair` and `mirror` benches, the three tile faults, the amplifier's schematic, its `tuned` bench at six corners (the three of the specification and the crossings ff_hot_low, tt_rc_high and ss_hot_rc_high) and its three faults, and the amplifier's tiles' extracted view.
The whole of `.ci/run` must end within 60 minutes, and the plan keeps about 10 minutes in hand.
A clean clone of commit 4d1bd4a beside a copy of the shared folder ran `CI=true HOME=$(mktemp -d) bash .ci/run` in 8 min 36 s of wall time on two cores.
The sign-off steps are read from that run's log.
The sizing, the view, the schematic runs, the ring check and the suites were timed again with `taskset -c 0,1 make STEP` in that clone after the run; the build of the tiles was not timed again.

| Step | Make target | Budget | Measured |
|---|---|---|---|
| install and build | `tiles` | 4 min | 2.1 s from an empty `build/tiles/` in an earlier change (no package was missing) |
| amplifier sizing | `bandpass` | inside the build budget | 29.3 s, most of it the AC runs of the tuner's tiles at three corners |
| tcltest suites | `suites` | 3 min | 146 s, with the extraction cross-checks of the passive tiles, four whole sizings and the header, headroom and parasitics cases in `size.test`, 36 stand-in runs in `tuned.test` and the refused extractions of `view.test` |
| ring check on every case | `ringcheck` | inside the build budget | 15.1 s |
| `signoff run` tiles, faults included | `signoff` | 8 min | 210 s of checks (lvs 36 s, drc 38 s, pex 45 s, spec 57 s, faults 34 s), which run side by side |
| `signoff run` bandpass, faults included | `signoff` | 20 min | 101 s for spec (6 corners and 30 samples on the schematic) and 99 s for the three faults, which now run at 6 corners |
| `signoff run` ldo | not built yet | 8 min | |
| schematic runs at the corners | `schematic` | 5 min | 22.1 s (`tiles:rf`, `tiles:pair`, `tiles:mirror` and `bandpass:tuned` at 6 corners) |
| the amplifier's tiles' extracted view | `bandpass-tiles` | inside the build budget | 13.8 s after the sizing |
| datasheet check | `datasheet-check` | inside the sign-off budget | under 1 s after the sign-off run |

A `tuned` run of the amplifier's schematic at ss_hot took 6.8 s of wall time on one core, and 28.8 s on the earlier tiles' view with the inductance at 10.75 nH, against the 40 s that the plan allows a run on an extracted netlist (`reports/tuned-speed.md`).
Before the bench was reworked, the same runs took 26.6 s on the schematic, and 6 min 1 s on the view at tt.
The runs of `reports/bandpass-crossings.md` on this change's view were not timed one by one.

The `signoff run` on the tiles of this timing ended `SIGNOFF PASS tiles`, with these figures on the netlists extracted with wire resistance and capacitance:

| Row | Figure | Where |
|---|---|---|
| `rf_ft` | 7.17, 6.43 and 8.27 GHz | tt, ss_hot and ff_cold, on `dev_nlvt_w4_f16` |
| `pair_offset` | -2.74 to 2.59 mV | mean plus and minus 3 sigma of 30 samples at tt, on `pair_nlvt_w4_f32` |
| `mirror_error` | -0.17, -0.14 and -0.21 % | tt, ss_hot and ff_cold, on `mirror_nlvt_w4_f4_r1_l4` |
| `mirror_error_mc` | -1.04 to 0.90 % | mean plus and minus 3 sigma of 30 samples at tt |

The schematic of `dev_nlvt_w4_f16` gave `rf_ft` of 7.96, 7.13 and 9.18 GHz.

The `signoff run` on the amplifier ended `SIGNOFF OPEN bandpass`, with every `ROW/schematic` item met at the six corners and over the 30 samples and its figures in `doc/bandpass.md`, the rows after extraction open until the layout is drawn, and the surviving `cascode_half_width` entry open with its cause (19.88 dB at ss_hot with the half-width device).

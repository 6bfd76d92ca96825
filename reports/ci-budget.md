# CI budget

`.ci/run` was run on a clean clone of commit bd8952e beside a copy of the shared folder, with `CI=true HOME=$(mktemp -d)` and two cores (`taskset -c 0,1`), on 2026-12-23.
It passed in 17 min 36 s of wall time, against the 60 minutes that CI allows.
That run held the 34 tile cases, the `rf`, `pair` and `mirror` benches, the three tile faults, the amplifier's sizing, its layout, the ring check of every case and of `bandpass_amp`, the amplifier's sign-off on its extracted layout at six corners (the three of the specification and the crossings ff_hot_low, tt_rc_high and ss_hot_rc_high) and over 30 samples with its six faults, its schematic's `tuned` bench gated at the six corners and over 30 samples, and the tiles' extracted view.
The times below are read from that run's log; the steps that print no time of their own were not timed one by one.

| Step | Make target | Budget | Measured |
|---|---|---|---|
| tcltest suites | `suites` | 3 min | not timed alone; 342 cases passed and 6 were skipped as listed misses |
| `signoff run` tiles, faults included | `signoff` | 8 min | checks of drc 45 s, lvs 50 s, pex 59 s, spec 67 s and faults 73 s, which run side by side |
| `signoff run` bandpass, faults included | `signoff` | 20 min | drc 21 s, lvs 9 s, pex 8 s, spec 194 s (6 corners and 30 samples on the extracted layout) and faults 260 s (the half-width device's three entries rebuild the sizing and the layout) |
| `signoff run` ldo | not built yet | 8 min | |
| schematic runs, the amplifier's 30 samples gated | `schematic` | 7 min | not timed alone |

The amplifier is extracted with capacitance only, and a `tuned` run on that netlist took 13.4 s of wall time at ss_hot on one core, against the 40 s that the plan allows.
With RC extraction the same run took 3 min 29 s (`doc/bandpass.md`), and 4 min 43 s in a later run (the report "RC extraction of the amplifier"), so the 36 runs of the sign-off and the fault runs would take about an hour on two cores, and the RC sign-off stays open under `unbuilt:bandpass:layout`.

The `signoff run` on the tiles of this timing ended `SIGNOFF PASS tiles`, with these figures on the netlists extracted with wire resistance and capacitance:

| Row | Figure | Where |
|---|---|---|
| `rf_ft` | 7.17, 6.43 and 8.27 GHz | tt, ss_hot and ff_cold, on `dev_nlvt_w4_f16` |
| `pair_offset` | -2.74 to 2.59 mV | mean plus and minus 3 sigma of 30 samples at tt, on `pair_nlvt_w4_f32` |
| `mirror_error` | -0.17, -0.14 and -0.21 % | tt, ss_hot and ff_cold, on `mirror_nlvt_w4_f4_r1_l4` |
| `mirror_error_mc` | -1.04 to 0.90 % | mean plus and minus 3 sigma of 30 samples at tt |

The schematic of `dev_nlvt_w4_f16` gave `rf_ft` of 7.96, 7.13 and 9.18 GHz.

The `signoff run` on the amplifier ended `SIGNOFF PASS bandpass`, with every row met on the extracted layout at the six corners and over the 30 samples, and its six faults caught.

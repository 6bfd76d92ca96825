# CI budget

`.ci/run` was run on a clean clone of commit d49591e beside a copy of the shared folder, with `CI=true HOME=$(mktemp -d)` and two cores (`taskset -c 0,1`), on 2026-12-24.
It passed in 32 min 4 s of wall time, against the 60 minutes that the plan budgets.
That run held the 34 tile cases, the `rf`, `pair` and `mirror` benches, the three tile faults, the amplifier's sizing, its layout, the ring check of every case and of `bandpass_amp`, the amplifier's sign-off on its layout extracted with capacitance only at six corners (the three of the specification and the crossings ff_hot_low, tt_rc_high and ss_hot_rc_high) and over 30 samples with its six faults, its schematic's `tuned` bench gated at the six corners and over 30 samples, the tiles' extracted view, and the `tuned` bench on the RC netlist at the six corners (`make rc`).
The times below are read from that run's log, and the steps that print no time of their own were timed alone on two cores in the clean clone of commit 61ba733, whose build they share.

| Step | Make target | Budget | Measured |
|---|---|---|---|
| tcltest suites | `suites` | 3 min | not timed alone; 369 cases passed |
| `signoff run` tiles, faults included | `signoff` | 4 min | checks of drc 49 s, lvs 51 s, pex 58 s, spec 73 s and faults 81 s, which run side by side |
| `signoff run` bandpass, faults included | `signoff` | 12 min | drc 23 s, lvs 7 s, pex 6 s, spec 208 s (6 corners and 30 samples on the layout extracted with capacitance only) and faults 301 s (the half-width device's three entries rebuild the sizing and the layout) |
| schematic runs, the amplifier's 30 samples gated | `schematic` | 6 min | 140 s |
| the tiles' extracted view | `bandpass-tiles` | | 15 s |
| the amplifier's RC netlist at its six kept corners | `rc` | 18 min | 674 s, extraction included |
| `signoff run` ldo | not built yet | 8 min | |

A `tuned` run on the capacitance-only netlist takes about 13 s of one core at ss_hot, and one on the RC netlist 3 to 5 minutes (296 s at tt_rc_high on a shared machine, the report "RC extraction of the amplifier").
The RC step therefore holds only the six corners, and the 30 samples and the faults after RC extraction stay open under `unbuilt:bandpass:layout`.

The `signoff run` on the tiles ended `SIGNOFF PASS tiles`, with these figures on the netlists extracted with wire resistance and capacitance:

| Row | Figure | Where |
|---|---|---|
| `rf_ft` | 7.17, 6.43 and 8.27 GHz | tt, ss_hot and ff_cold, on `dev_nlvt_w4_f16` |
| `pair_offset` | -2.74 to 2.59 mV | mean plus and minus 3 sigma of 30 samples at tt, on `pair_nlvt_w4_f32` |
| `mirror_error` | -0.17, -0.14 and -0.21 % | tt, ss_hot and ff_cold, on `mirror_nlvt_w4_f4_r1_l4` |

The `signoff run` on the amplifier ended `SIGNOFF OPEN bandpass`: every row was met on the extracted layout at the six corners and over the 30 samples, five of its six faults were caught, and `cascode_half_width` survived with 19.0 dB of gain at ss_hot, as `signoff/pending` lists it.
The RC step printed every row met at the six corners but `tune_low` at ss_hot_rc_high, where the high-capacitance end gave no figure (`doc/bandpass.md`, After extraction).

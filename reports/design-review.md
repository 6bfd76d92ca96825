# Design review table

Each finding of the design review of the plan has a row here, with the test or run that covers it and its status.
A status of open means that the part the finding concerns is not built yet, and the part's row in `signoff/pending` stays until it is.

## Review of the plan

| Finding | Covered by | Status |
|---|---|---|
| R1, the LDO pass gate is driven from a stage referred to VIN | `vout_light` and `iq` at every corner, with the pass gate voltage printed by the `dc` bench | open, LDO not built |
| R2, LDO stability judged from the load step | `ring_full` and `ring_light` of the `step` bench, and one loop-gain run on the schematic | open, LDO not built |
| R3, an n-type tile has no body port and its netlist ties the body to VSS | `signoff run signoff/tiles.toml` lvs on every n-type case (`dev_nlvt_w1_f2`, `dev_nlvt_w2_f8`, `dev_nlvt_w4_f16`, `ring_dev_nlvt_w1_f2`) | met, all four match in the run recorded in `reports/ci-budget.md` |
| R4, Q is set by the current IQ, and the hand figure compares IQ | the `hand_q` row of the `tuned` bench | open, amplifier not built |
| R5, inside the block only the bypass filler touches TANKR | lvs of `bandpass_amp`, and the `current` row | open, amplifier not built |
| R6, every open item is named one by one | the lock check of `signoff run`, and `signoff/pending` holds no wildcard row | in force |
| R7, the Q search bisects on the real part of the tank admittance | a planted non-converging case in the bench's tests, and a bench run on an ideal RLC tank of known Q | open, `tuned` bench not written |
| R8, IQ is searched again at each tuning end, with a ring-down there | `tune_low`, `tune_high` and their mismatch rows | open, amplifier not built |
| R9, the LDO pull-down rises only during the step | the `undershoot` row at every corner | open, LDO not built |
| R10, the Makefile gates a fixed list of schematic benches | the schematic stage of `make test` (`SCHEMATIC_BENCHES` in the Makefile), which gates `tiles:rf` | in force, while the amplifier and LDO benches keep their `schematic:` rows |
| R11, the tuner's conductance swing stays well below the tank's at Q 15 | `tune_low`, `tune_high` and `current` at every corner | open, amplifier not built |
| R12, the LDO holds 60 mV with adaptive or class-AB drive | `undershoot` and `iq` together | open, LDO not built |
| R13, the light-load gate voltage needs a driver referred to VIN | `vout_light` at every corner | open, LDO not built |
| R14, the amplifier's 6 mA closes only near 12 nH | `gain`, `nf` and `current` at every corner, and the sizing script's hand figures | open, amplifier not built |
| R15, CI fits in 60 minutes with 10 in hand | `reports/ci-budget.md`, renewed when a step's time changes | met for the steps built so far |
| `rf_ft` names the largest nfet_01v8_lvt case | the `rf` bench on `dev_nlvt_w4_f16`, checked against the cases by `rf.test` | met at every corner |

## Second review

These cases were found by reading the plan and the specification.
None of them could be simulated yet, because the parts they concern are not built, so each rule is written into the part's row in `signoff/pending` and waits for that part.

| Case | Held for the plan | Rule for the part | Status |
|---|---|---|---|
| C1, the ring ratio passes an LDO that keeps oscillating, since a large first extreme makes any lasting swing look small | yes | the `step` bench prints `ring_full` and `ring_light` only when the peak deviation of VOUT in a late window is below a stated fraction of the first extreme, and otherwise prints nothing, so the row fails | not built yet (`unbuilt:ldo:schematic`) |
| C2, VOUT is never checked at no load, where a driver sized for 0.5 mA leaves enough pass current to pull VOUT up | yes | the driver's upper swing is sized for no load, and the `dc` bench prints `iq_ua` only when VOUT at no load lies within 1.164 to 1.236 V | not built yet (`unbuilt:ldo:schematic`) |
| C3, a flood from a block's border stops at the block's outer ring, so a tile inside the block that lost its own ring passes | yes | the ring check runs on every transistor tile of a block, each flattened alone from its own border, and the `ring_deleted` fault is also planted in a tile inside a block | not built yet (`unbuilt:tiles:ringcheck`, `unbuilt:fault:ring_deleted`) |

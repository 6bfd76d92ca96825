# RC extraction of the amplifier

The plan asks for `bandpass_amp` to be signed off after Magic's RC extraction (`parasitics = "rc"`), with a `tuned` run on that netlist of at most 40 s of one core at ss_hot, so that the sign-off's 36 runs and its fault runs fit CI.
This study records three attempts at that bar. None reached it, so CI still judges the block after extraction of capacitance only, and `unbuilt:bandpass:layout` stays open.

All runs were made on 2026-12-23 on this machine, each ngspice run on one thread.
Attempts 1 and 2 ran with `signoff/bandpass.toml` with `parasitics = "rc"` in place of `"c"`, which `signoff/bandpass_rc.toml` now holds.
A `tuned` time is the wall time of `signoff sim signoff/bandpass_rc.toml tuned --corner ss_hot --samples 0`, and includes about 25 s of extraction.
Resistor counts are given twice: as Magic writes them (`flat.spice` of the pex step) and as signoff hands them to ngspice (`cells.spice` of the run).

## Attempt 1: the layout as drawn

The layout of this release gives 110,951 resistors from Magic and 100,308 in the simulated netlist, 88,139 of them on VSS.
The `tuned` run took 4 min 43 s and met every binding row at ss_hot ("Q-enhanced 900 MHz bandpass amplifier", After extraction).

A second run of the same deck, with a time stamp on each line of ngspice's output and other jobs sharing the machine, shows where the time goes:

| Step | Time |
|---|---|
| reading the netlist | 10.7 s |
| 21 sweeps of 16 points | 3 to 4 s each |
| the ring-down at mid tuning (462 points) | 102 s |
| the ring-downs at the two ends | 44 s each |
| the noise point, on Sparse 1.3 | 101 s |

With the pex step's settings, Magic gives a node to each cut of the rings' taps, of the full-length via1 strips of the device columns and of the filler's via1 strips to its metal2 sheet.
A test cell of one 4 um source column, extracted with the same settings, gave 75 resistors with a via1 strip along the whole column, 54 with four via1 cuts at its end, and 2 with three.

## Attempt 2: short via groups and a lighter filler

The patch `reports/rc_light.patch` joins each source and drain column to its metal2 strap through a via group of 0.9 um at the strap's end, in the device and in the pair and mirror rows, and drops the filler's via1 strips to its metal2 sheet, which carries no current.
With it, DRC and LVS of `bandpass_amp` passed (`signoff run` with `--only drc,lvs,pex`).

| Figure | Attempt 1 | Attempt 2 |
|---|---|---|
| resistors from Magic | 110,951 | 63,453 |
| resistors simulated | 100,308 | 95,032 |
| resistors simulated on VSS | 88,139 | 82,927 |
| `tuned` at ss_hot | 4 min 43 s | 4 min 08 s |
| `f0_high_mhz` | 909.1 | 912.2 |
| `iq_ua` | 89.7 | 92.0 |
| `idd_ma` | 5.24 | 5.31 |
| `nf_db` | 7.04 | 7.04 |

The simulated count fell much less than Magic's. The netlist that signoff simulates has far fewer nodes and more resistors than Magic's: on VSS, Magic's 38,693 resistors among 22,056 nodes became 82,927 among 1,831 nodes.
A 15.4 ns ring-down alone on that netlist took 78 s, 53 s of it in the LU factor; the same ring-down on Magic's own network of attempt 2 took 66 s, 40 s of it in the factor.

The tiles' view (`make bandpass-parasitics`) with the patch gave 221, 206 and 174 fF and 0.317, 0.399 and 0.508 mS on TANK at VTUNE 0.4, 0.6 and 0.8 V, against 233.5, 217 and 182.7 fF and 0.292, 0.380 and 0.501 mS without it.
The shorter straps take capacitance off TANK, but the columns' metal1 now carries the drain current alone and adds up to 9 % of loss.
The patch is not landed, because the run still takes more than five times the bar, and the patch would move the tank's parasitics, the sizing and the tiles' datasheet with it.

## Attempt 3: the bound with an ideal ground

Attempt 1's simulated netlist was run once more with every resistor of VSS shorted, which left 12,242 resistors.
That run took 41.0 s, so even a ground net without resistance misses 40 s.
Its three ring-downs took 16.3, 8.9 and 8.5 s, and the noise point 1.3 s.
A 15.4 ns ring-down alone used 1,034 Newton iterations: ngspice's accounting gave 6.3 s of matrix load and 1.4 s of LU factor, against 2.0 s and 0.16 s on the netlist extracted with capacitance only.
The wiring of the other nets thus costs about 4 ms an iteration, and the bench needs about 2,800 solves, most of them in the ring-downs that define the `ringdown` row.

## Outcome

The bar is out of reach for this bench: the netlist would need fewer resistors than the 12,242 of attempt 3, and the columns and gate contacts of the devices on the other nets already hold that many.
The RC sign-off stays open in `signoff/pending`, CI signs the block off after extraction of capacitance only, and attempt 1's RC figures at ss_hot stand in "Q-enhanced 900 MHz bandpass amplifier", After extraction.

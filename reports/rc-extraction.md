# RC extraction of the amplifier

The specification holds `bandpass_amp` to every binding row after Magic's RC extraction (`parasitics = "rc"`).
The first part of this study timed a `tuned` run on that netlist against a plan budget of 40 s of one core at ss_hot, so that the sign-off's 36 runs and its fault runs would fit CI.
Three attempts missed that budget, which is a budget of the plan and not a limit of the specification, so the RC netlist is now held in CI by `make rc` at every corner of `signoff/bandpass.toml` (see the last sections), while the samples and the faults after RC extraction stay open under `unbuilt:bandpass:layout`.

The runs of the sections before "Recentring on the block's own load" were made on 2026-12-23 on this machine, each ngspice run on one thread.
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

## Outcome of the timing attempts

No attempt reached the 40 s budget: the netlist would need fewer resistors than the 12,242 of attempt 3, and the columns and gate contacts of the devices on the other nets already hold that many.
A `tuned` run on the RC netlist takes 2 to 5 minutes of one core, which fits six runs in CI but not the samples and faults, so `make rc` runs the six corners with `signoff sim` and `signoff run` still judges the samples and faults after extraction of capacitance only.

## Where the RC netlist loses the tuning range

The diagnosis runs below were made on 2026-12-23 and 2026-12-24 on signoff's RC netlist of the block (`signoff run signoff/bandpass_rc.toml --only pex`) and on copies of it written by `reports/short_nets.tcl`.
That script removes every resistor of the named nets and merges each net's nodes into one, or with `-scale` multiplies those resistors instead.
Its copies serve diagnosis only and are never signed off.
Each copy was run with `signoff sim signoff/bandpass_crossings.toml tuned --schematic --samples 0 --corner CORNER -D netlist=COPY`, one ngspice thread each, and the capacitance-only netlist of `signoff run signoff/bandpass.toml --only pex` in the same way.
A `q` of 0 means that the mid search ended outside its window, and then only the ends print their f0.

The first layout (main at 0287694) gave these figures.

| Netlist | tt_rc_high `f0_high_mhz` | `q` | ss_hot `f0_low_mhz` | `f0_high_mhz` | `iq_ua` | `idd_ma` |
|---|---|---|---|---|---|---|
| capacitance only | 906.9 | 15.25 | 841.3 | 917.6 | 75.9 | 4.76 |
| RC | 898.0 | 0 | 842.3 | 909.1 | 89.7 | 5.24 |
| RC, VSS shorted | 898.0 | 0 | 832.3 | 908.9 | 79.3 | 4.81 |
| RC, VSS and TANKR shorted | 898.0 | 0 | 832.3 | 908.9 | 79.3 | 4.81 |
| RC, VSS and one of tg, casn, qg, qx, td, ts shorted | 897.4 to 898.3 | 0 | 831.0 to 832.6 | 908.4 to 909.2 | 78.5 to 79.4 | 4.80 to 4.82 |
| RC, VSS and TANK shorted | 903.3 | 15.25 | 838.3 | 914.1 | 73.4 | 4.70 |
| RC, VSS and VDD shorted | 901.9 | 15.25 | 837.8 | 912.7 | 84.3 | 4.94 |
| RC, VSS, TANK and VDD shorted | 907.0 | 15.24 | 843.5 | 917.6 | 77.9 | 4.82 |
| RC, every net shorted | 906.9 | 15.25 | 841.3 | 917.6 | 75.9 | 4.76 |
| RC, TANK and VDD resistors scaled by 0.5 | 902.6 | 15.25 | 848.4 | 913.6 | 89.5 | 5.26 |
| RC, TANK and VDD resistors scaled by 0.25 | 904.8 | 15.26 | 851.3 | 915.8 | 89.5 | 5.27 |

The resistance of TANK and VDD costs the whole 8.9 MHz of the range's high end at tt_rc_high, 5.3 MHz of it on TANK and 3.9 MHz on VDD, and every other net under 0.7 MHz.
The VSS network moves no end of the range at tt_rc_high, but at ss_hot it costs 10 uA of IQ and 0.43 mA of supply, because the MOS tank capacitor returns through it.
The copy with every net shorted gives the capacitance-only figures to the last digit, which checks the script on the whole netlist.

To see where that resistance lies, the effective resistance from each pin to every node of its net was computed on Magic's own RC network (`flat.res.ext` of the pex step, whose nodes carry their places) and grouped by the tile that holds each node.
On the first layout a tile was reached from the TANK pin through 1.3 to 2.3 ohm of the block's own wiring (the 4 um spine alone is 0.8 ohm from the pin to the cascode), and from the VDD pin through 2.4 ohm (the common-gate device's gate), 5.5 ohm (the Q follower's drain) and 5.6 ohm (the cascode's gate).
Inside the tiles, each gate finger lies 190 to 205 ohm from its pin, through the poly, its contacts and the metal1 gate bus, which the tile feeds from one end only.

## Layout routed for the tank

Six more layouts were built and extracted in turn, each run as above at tt_rc_high (capacitance only, RC with VSS shorted, and RC), and each passed drc and lvs (`signoff run signoff/bandpass.toml --only drc,lvs,pex`).
Each has the VDD rail and the VSS return described below, and they differ in TANK's spine, its strap over the tank capacitors, and the VDD route of the Q pair.

| Layout | Spine of TANK | Capacitors' strap | Q pair's VDD | TANK capacitance | capacitance only | RC, VSS shorted | RC |
|---|---|---|---|---|---|---|---|
| first layout | 4 um | 2 um | metal3, 1 um | 384.1 fF | 906.9 | 898.0 | 898.0, `q = 0` |
| L1 | 8.9 um, 1 um over the tiles | 4 um | metal3 2 um and metal4 2.6 um | 405.4 fF | 901.8 | 895.6 | 896.9, `q = 0` |
| Va | 4 um | 2 um | metal3 2 um and metal4 2.6 um | 391.9 fF | 904.8 | 897.6 | 898.9, `q = 0` |
| Vb | 4 um | 4 um | metal3 2 um and metal4 2.6 um | 393.5 fF | 904.5 | 897.2 | 898.5, `q = 0` |
| Vc | 7.6 um, clear of the tiles | 2 um | metal3 2 um and metal4 2.6 um | 399.4 fF | 902.9 | 896.5 | not run |
| Vd | 7.6 um, clear of the tiles | 2 um | metal3, 1 um | 394.5 fF | 904.3 | 897.8 | not run |
| landed | 4 um | 2 um | metal3, 1 um | 386.7 fF | 906.3 | 898.9 | 900.3, `q` 15.24 |

Every wider route took back part of the resistance's cost but added more capacitance on TANK than it gave back.
L1's spine cut the pin's resistance to the tank capacitors to 1.0 and 1.5 ohm and to the Q follower's gate to 0.26 ohm, and the range lost to resistance fell from 8.9 to 6.2 MHz, yet the spine lay over the tuner MIM's bottom plate and the tiles' rings and added 21 fF, so the range's high end fell 5 MHz before any resistance.
A wider route of the Q pair's VDD over the common-gate device's drain fingers added 5.3 fF to VDD and gave back 0.2 MHz.
The landed layout therefore keeps the first layout's TANK routes and changes only those that add little capacitance:

- VDD runs on a 5 um metal4 rail with metal5 over it in three pieces between the metal5 of IQ and OUT, and leaves the block on a 5 um metal5 strap, in place of a 2 um rail and a 1.6 um strap.
- The cascode's gate is fed along its whole pad by a 2.6 um metal3 strap from the rail.
- The tank capacitors' sources are joined by a metal3 strap, and 3 um metal4 trunks take that return straight down to the input row's VSS plate at the pin, beside the cascode (three in this sizing). Where the input row leaves no room beside the cascode, as with the half-width input device of the `cascode_half_width` faults, the trunks cross the cascode instead, over a drain strap narrowed to 1 um.

The landed layout gave these figures, from the same kind of runs.

| Netlist | tt_rc_high `f0_high_mhz` | `q` | ss_hot `f0_low_mhz` | `f0_high_mhz` | `iq_ua` | `idd_ma` |
|---|---|---|---|---|---|---|
| capacitance only | 906.3 | 15.25 | 840.8 | 917.0 | 75.6 | 4.75 |
| RC | 900.3 | 15.24 | 841.7 | 910.8 | 86.8 | 5.07 |
| RC, VSS shorted | 898.9 | 0 | 834.1 | 909.7 | 81.9 | 4.87 |
| RC, VSS and TANK shorted | 904.1 | 15.25 | 840.0 | 914.8 | 75.7 | 4.76 |
| RC, VSS and VDD shorted | 901.3 | 15.24 | 837.3 | 912.0 | 84.0 | 4.93 |
| RC, VSS, TANK and VDD shorted | 906.3 | 15.24 | 842.9 | 917.0 | 77.6 | 4.81 |

The RC row comes from `signoff sim signoff/bandpass_rc.toml tuned --samples 0` at all six corners on the layout of commit 61ba733 (380 s on six cores, on a netlist of 91,967 resistors, 80,008 of them on VSS), and the other rows from the diagnosis runs of the same layout.
Of the 8.9 MHz that resistance cost at tt_rc_high, 1.5 MHz came back, all of it on VDD (3.9 to 2.4 MHz), while TANK still costs 5.2 MHz, and 0.6 MHz went to the 2.6 fF that the VSS strap adds.
The aim of 5 MHz was not reached.
The VSS return now costs 0.20 mA of supply and 5 uA of IQ at ss_hot, against 0.43 mA and 10 uA before.
What TANK still costs lies mostly inside the tiles, because L1, which cut the wiring's share to about a third, gave back only 1.2 MHz of it.
Each gate finger on TANK lies 190 to 205 ohm from the pin, through its poly contacts (152 ohm a cut in the kit's Magic rules), its poly and a metal1 gate bus fed from one end.
A probe measured what that does to the tank capacitor.
Device tiles of 45 fingers were drawn with `hoya::device` at W of 4, 2 and 1 um (and 12 fingers at 4 um), extracted alone with `signoff extract` and `parasitics = "rc"`, and read with one AC point at 900 MHz, gate at 1.1 V, drain, source and body at ground, tt.

| Tile | Capacitance | Q at 900 MHz | Series resistance |
|---|---|---|---|
| `bp_tcap` as drawn (schematic) | 529 fF | 1926 | |
| `bp_tcap` extracted (45 fingers of 4 um) | 564 fF | 34.2 | 9.2 ohm |
| 45 fingers of 2 um | 289 fF | 75.4 | 8.1 ohm |
| 45 fingers of 1 um | 152 fF | 145.9 | 8.0 ohm |
| 12 fingers of 4 um | 152 fF | 52.5 | 22.1 ohm |

The series resistance follows the finger count and hardly the finger's width, so each finger brings about 360 ohm of contacts and gate bus, and the Q of a given capacitance rises with the number of fingers it is split into.
The two tank capacitor tiles thus add about 190 uS of loss on TANK (94 uS each, at Q 34), about a fifth of the tank's net conductance at Q 15, and neither the schematic nor the capacitance-only netlist shows it.
That loss, more than the block's wiring, is why the RC netlist needs more IQ and reaches a lower range.
Splitting the tank capacitance into fingers of 1 or 2 um needs two to four times the fingers, more than one device tile holds (64), and so a new floorplan and sizing, which are left to the recentring of the range.

## The searches on the RC netlist

On the first layout's RC netlist at ss_hot_rc_high, the bench printed `q` 15.25 and `f0_high_mhz` 901.4 and no `f0_low_mhz`.
The bench now prints a line for each search that gives no figure, and on the same netlist it printed `high-capacitance end: no f0_low_mhz, Q 12.7513 outside 15 to 15.5, at VTUNE 0.8 V, IQ 284.516 uA, f0 827.125 MHz`.
That IQ is the top of the search's span (four times the hand IQ), so the block fails there: at the high-capacitance end, where the tuner's loss is largest, the Q cell at its largest current cannot make up the loss that resistance adds.
On the landed layout the same end stops after its seven sweeps at Q 14.84 and 251.6 uA, and a run with sixteen sweeps, on the same layout before its trunks were spread (whose RC figures lie within 0.1 MHz and 0.01 mA of these), ends at Q 14.93 at the top of the span, so `tune_low` at ss_hot_rc_high is the one row of the six corners that the RC netlist still misses.

With VSS shorted on the first layout, the bench printed `f0_high_mhz` 901.2 and `q = 0`.
There the bench fails, not the block: the mid search ends at VTUNE 0.4 V with f0 901.16 MHz, outside its 1 MHz tolerance, although the low-capacitance end lies above 900 MHz and the tuning curve is flat below about 0.45 V.
A trace of each sweep showed why: f0 moves with IQ, and the fourth sweep reached VTUNE 0.4 V with IQ far too high (Q 48, f0 899.5 MHz), which bounded VTUNE from that side, so every later step was held between 0.4 and 0.403 V while the setting lay near 0.425 V.
The mid search now falls back on Illinois regula falsi once f0 is bracketed (`tuned-16-knee` in `tests/tuned.test`), lets only a sweep with qaim/Q - 1 within 0.3 bound VTUNE (`tuned-16-stale`), and takes at most 12 sweeps.
On the same copy it then settled at VTUNE 0.425 V with `q` 15.26 and f0 900.02 MHz.
A stand-in whose capacitance moves 1.7 times as much with IQ still fences the search off from its setting, because its stray sweep reads Q 19.5, inside that band, so the weakness is narrowed and not gone; it turns a reachable setting into `q = 0`, a miss, and never a pass.

## Recentring on the block's own load

These runs were made on 2026-12-24, each ngspice run on one thread, with `signoff sim` on signoff's RC netlist of each layout (`signoff/bandpass_rc.toml`) and on the schematic (`signoff/bandpass.toml --schematic`).
The aim was 900 MHz at least 2 MHz inside both ends of the range on both netlists: `f0_low_mhz` at most 898 on the schematic, binding at ss_hot, and `f0_high_mhz` at least 902 on the RC netlist, binding at tt_rc_high, where the MIM is high.
On the landed layout of f132364 the two read 897.8 and 900.3 MHz, 2.5 MHz apart where 4 MHz are needed, and at ss_hot_rc_high the RC netlist's high-capacitance end stopped at Q 14.84.

### The Q cell at its top

An AC sweep of the RC netlist at ss_hot_rc_high, VTUNE 0.8 V, found the zero of susceptance at TANK and Q there at each IQ: Q 8.6 at 150 uA, 13.0 at 200, 14.80 at 250, 14.82 at 300, 14.24 at 350 and 13.45 at 400 uA.
The cell's negative conductance stops growing near 280 uA (a tail of 6.7 mA), so more IQ span cannot reach Q 15 there; the loss has to fall.
At the same corner the end's Q against VTUNE was 16.3 at 0.74 V, 14.1 at 0.77 V, 14.84 at 0.80 V and 22.6 at 0.83 V, the tuner's loss peaking just below its capacitance peak.

### Levers tried

Each row changes the landed design as said in a working copy that was not committed, and was sized with the sizing of its day; the figures are `f0_low_mhz` on the schematic at ss_hot and, on the RC netlist, `f0_high_mhz` at tt_rc_high and the end at ss_hot_rc_high.

| Layout and sizing | Schematic, ss_hot low end | RC, tt_rc_high high end | RC, ss_hot_rc_high low end |
|---|---|---|---|
| landed (f132364), VTUNE 0.4 to 0.8 V | 897.8 | 900.3 | none, Q 14.84 |
| tank capacitance in four tiles of 46 fingers of 2 um, two rows | 897.8 | 887.3 | none, Q 14.99 at 221 uA |
| VTUNE 0.35 to 0.85 V | 909.6 | 901.6 | 838.4 |
| both tank capacitors fed at both ends, VTUNE 0.25 V | 897.8 | 901.7 | 824.3 |
| as above, Q cell of 52 fingers | 897.3 | 899.2 | 822.2 |
| as above, and 8 coupling units | 895.9 | below 900 (`q = 0` at 897.9 MHz) | 818.1 |
| first tank capacitor fed at both ends, VTUNE 0.25 V | 897.8 | 902.9 | 825.2 |

- Fingers of 2 um split the tank capacitance into more, shorter fingers of the same series resistance each; on the same layout's RC netlist at ss_hot the layout's conductance on TANK fell by about 0.13 mS at every VTUNE, but its capacitance rose by about 60 fF (378 against 318 fF at VTUNE 0.4 V), from the gate buses of twice the fingers and the second row's routes, and the range fell far below 900 MHz before any recentring.
- Above 0.8 V the tuner's common-source load runs out of headroom and its capacitance falls, so a higher top raised the schematic's high-capacitance end (909.6 MHz at 0.85 V).
- Below 0.4 V the common-source device is nearly off, yet the tuner's capacitance still falls: on the landed layout's RC netlist at tt_rc_high, the zero of susceptance at 85 uA lay at 899.3 MHz at 0.4 V, 900.6 at 0.35, 901.3 at 0.3, 901.9 at 0.25 and 902.3 at 0.2 V.
- A tank capacitor tile's gate buses, fed at one end, put about a third of their resistance in series with every finger. Feeding both tiles at both ends took 48 uS off the layout's conductance on TANK at VTUNE 0.4 V (0.479 against 0.527 mS) and let the ss_hot_rc_high end reach Q 15.25, but the far end of the second tile needs a via stack up to the metal5 strap, which cost 1.2 MHz at tt_rc_high; the first tile's far end takes a via from the pad between the two tiles, which adds almost nothing.
- A larger Q cell reaches a higher top but adds its capacitance to both netlists, and the RC netlist lost more of its high end than the schematic of its low end.
- More coupling units raise the tuner's gain, but the array's own capacitance on TANK costs the RC netlist's high end more than the schematic's low end gains.

The landed design takes the last row with VTUNE's low end at 0.2 V, and the sizing centres it on the layout's own load (the next section).

### The layout's load in the sizing

`make bandpass-load` runs the schematic and signoff's RC netlist at ss_hot with the spiral and the bench's sources and writes the difference of their admittance at TANK into `blocks/bandpass/tank_load.tcl`.
The difference grows with IQ: on the RC netlist with both tank capacitors fed at both ends, at VTUNE 0.8 V and 840 MHz, it read 257 fF and 0.74 mS at 71 uA, 274 fF and 0.87 mS at 150 uA, 278 fF and 0.99 mS at 200 uA and 280 fF and 1.04 mS at 250 uA.
A load read at the start IQ and 900 MHz therefore put the predicted low end of the RC netlist's range at ss_hot about 5 MHz above the run, so the script reads each end at the IQ and frequency where the sizing predicts the RC netlist's end, and the sizing and the script are run in turn until the sizing's parameters repeat.
In the sizing's prediction the load's conductance must leave the operating point alone, since a resistor to ground there would draw about 1 mA through the spiral; before that was mended, the prediction found no Q 15 at the high-capacitance end. It is now a current source driven through a high-pass of 1 nF and 100 MOhm from TANK, which takes a conductance of either sign; a high-pass of a farad and a gigaohm moved the predicted frequency by 0.8 MHz through the matrix's conditioning.

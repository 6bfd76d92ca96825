# Q-enhanced 900 MHz bandpass amplifier

`bandpass_amp` is a tuned amplifier for a sub-GHz receiver front end on a 1.2 V rail.
It follows the reference chip (The Design of a 3-V 900-MHz CMOS Bandpass Amplifier, Sections III and IV): a cascode gain stage drives an LC tank whose spiral loss is cancelled by a Q-enhancement cell, a Miller tuner sets the centre frequency, and two source followers drive the mixer.
Every device is an instance of a hoya-tiles primitive, written by that primitive's own netlist writer with the parameters that the layout will use.
The block is laid out from its tiles by `blocks/bandpass/layout.tcl`, and the spiral is the locked lumped model between TANK and TANKR, which the layout leaves to the next release.

## Circuit

| Stage | Tiles | Size | Role |
|---|---|---|---|
| Input device | `bp_in`, two instances | nfet_01v8_lvt, 44 fingers of 4 um each (352 um) | about 2.0 mA, gm 28 mS at tt |
| Cascode | `bp_cas` | nfet_01v8_lvt, 40 fingers of 4 um, gate on VDD | drives TANK |
| DC block and gate bias | `bp_block`, `bp_gate` | 8 by 12 MIM units (16.1 pF) with the top plates on GIN and the bottom plates on IN, 16 resistor units in series (99 kOhm) from IBIAS | the block is 20 times the input gate's 781 fF, and the input device mirrors the bias diodes through the resistor, so its current follows its width |
| Tank capacitance | `bp_tcap`, two instances | nfet_01v8_lvt, 45 fingers of 4 um each, gate on TANK, drain, source and body on VSS (1.06 pF); the first fed at both ends of its gate buses | with the spiral, sets f0 |
| Q-enhancement cell | `bp_qf` (two instances), `bp_qtail`, `bp_qref`, `bp_qfilt` | follower and common-gate device of 44 fingers of 4 um each, a tail of 24 fingers fed from a one-finger diode on IQ through 4 resistor units and a filler | adds negative conductance, set by IQ (tail 24 times IQ) |
| Miller tuner | `bp_tcs`, `bp_tcouple`, `bp_tbias`, `bp_tload`, `bp_tsf`, `bp_tcf` | common-source device of 10 fingers, AC-coupled from TANK (6 MIM units) and biased from VTUNE (16 units), 310 Ohm load (20 units in parallel), follower of 16 fingers, two feedback MIM units (333 fF) | adds a Miller capacitance to TANK, set by VTUNE |
| Output buffer | `bp_buf1`, `bp_buf2` | nfet_01v8_lvt of 16 fingers of 4 um, then nfet_03v3_nvt of 16 fingers of 4 um at L = 0.5 um | two followers into the 200 fF load |
| Bias mirrors | `bp_bias` and `bp_btail`, two instances each | nfet_01v8_lvt at L = 0.35 um, 2 input fingers, ratio 6 and 4 | tails of the tuner's follower (273 uA each) and of the two buffer followers (182 uA each) |
| Bypass | `bp_fill`, four instances | 4 by 2 filler units | on VDD, TANKR, IBIAS and the Q cell's tail gate |

Every resistor tile brings its substrate out with `-substrate port`, and the block ties it to VSS.
Inside the block only the filler `xftankr` touches TANKR.
The tank's fixed capacitance is a MOS capacitor of short fingers rather than MIM, because the kit's capacitor corners move a MIM by +13.6 % and -12.7 %, while the MOS capacitance moves by -2.0 % at ss_hot and +1.8 % at ff_cold.
Its fingers are L = 0.35 um, because the models and the extraction leave out a MOS capacitor's channel resistance, and by hand a finger's channel Q is 324 at 900 MHz, where a 2 um filler unit's would be near 12.
The first buffer follower is an nfet_01v8_lvt, whose threshold puts its source (B1) about 0.6 V below TANK, so it keeps its drain headroom at ff, 85 C and 1.14 V, where a native follower ran in triode.

## Pins

| Pin | Direction | Description |
|---|---|---|
| IN | input | RF input from a 50 ohm source, DC-blocked inside the block. The largest input at which every device stays within its voltage rating is not characterised, and a strong input at f0 drives TANK above the rating of the 1.8 V devices on it. |
| OUT | output | buffered output into the mixer's 200 fF, about 0.55 V DC |
| TANK | inout | tank node, one end of the spiral |
| TANKR | inout | tank return, the other end of the spiral; tie it to the supply that feeds VDD |
| VTUNE | input | centre-frequency control voltage, 0.2 V (low-capacitance end) to 0.8 V (high-capacitance end) |
| IQ | input | Q control current into the Q cell's diode, about 57 to 102 uA for Q 15 |
| IBIAS | input | 182 uA reference current into the bias diodes |
| VDD | supply | 1.2 V rail from the LDO |
| VSS | ground | ground and guard rings |

## Using the block

Drive IBIAS with 182 uA and set VTUNE for the centre frequency, then raise IQ until Q reaches its target.
Q rises steeply with IQ near 15, and past the point where the cell cancels the whole tank loss the amplifier oscillates, so a Q loop must approach its setting from below.
At power-up the input device's gate settles through the 99 kOhm gate resistor against the DC block, and an IQ at its setting before then makes the tank oscillate until that bias has settled, so turn IQ on, or start the Q loop from below, only once IBIAS has been on that long.
The IQ that gives Q 15 moves with process, temperature and mismatch (see the tables below), and it changes with VTUNE because the tuner's loss grows towards its high-capacitance end.
A setting of VTUNE and IQ holds f0 and Q only near the temperature and supply at which it was made, so the Q loop must keep running, and VTUNE must be set again, as they move.
A setting made hot and held while the die cools raises Q until the amplifier oscillates.
Below a VTUNE of about 0.45 V the tuner's common-source device is nearly off, so the tuning curve is flat there and steep above it, though its capacitance still falls down to 0.2 V, the range's low-capacitance end; above about 0.8 V its load runs out of headroom and the tuner's capacitance falls again.
Expect 900 MHz near 0.7 V on the schematic and near 0.4 to 0.5 V once the layout's parasitics are on TANK.

## Inductance and tuning range

The sizing script sets the spiral to 12.02 nH.
A larger inductance raises the tank's parallel resistance and the gain per milliampere, and leaves less capacitance for the tuner and the devices, so the 6 mA budget closes only near 11 to 13 nH, as the design review's R14 found.
The tuning range must hold 900 MHz for two netlists: the schematic, and signoff's RC netlist of the layout.
`blocks/bandpass/tank_load.tcl` gives what the layout adds on TANK against the schematic at ss_hot, read by `make bandpass-load` from the two netlists' admittance at TANK with the spiral and the bench's sources: 322 fF and 0.496 mS at the low-capacitance end, 292 fF and 0.609 mS at mid tuning and 268 fF and 0.864 mS at the high-capacitance end, each end read at the IQ and frequency where the sizing predicts it.
Part of that capacitance goes to nodes that follow TANK, so it is an effective load and not a sum of couplings (the design review's R32).
The two netlists thus reach 900 MHz about 320 fF of tank capacitance apart, against a tuner range of about 330 fF at ss_hot in the hand model and more in the bench.
The script puts the schematic near the tuner's high-capacitance end and the RC netlist near its low-capacitance end, sets the MOS fingers for that point at 12 nH, and then sets the inductance that centres it exactly.
It stops with an error when the result falls outside 11 to 13 nH.

The sizing then predicts the range at ss_hot on both netlists from AC runs of the schematic it has written, at each end at the IQ where Q reaches 15.25 (read on straight lines in 1/Q between ten IQ steps), with the layout's load added for the RC netlist; the load's conductance is a current source driven through a high-pass from TANK, so that the operating point stays.
The table compares the prediction with the `tuned` bench on the schematic and on signoff's RC netlist at ss_hot, both from the clean-clone run of c5c0953.

| Netlist at ss_hot | Predicted low end | Bench | Predicted high end | Bench |
|---|---|---|---|---|
| schematic | 897.4 | 897.4 | 997.7 | 997.7 |
| RC netlist | 841.1 | 841.2 | 913.8 | 913.5 |

The predicted figures are those of the sizing of the commit that reads the end in 1/Q; the load file was read at the ends that the sizing of c5c0953 predicted, which put the low-capacitance end at 72.9 uA where the present sizing puts it at 77.4 uA. Reading the load again there moves its capacitance at that end by 1.3 fF and the inductance by 0.03 %, and leaves the tiles' parameters as they are; the file was kept, so that the design stays the one whose runs this guide gives.

The range cannot also hold the kit's capacitor corners, which move the tuner's MIM by about 50 fF at its low-capacitance end and 90 fF at its high one.
The script prints that shortfall and writes its sizing, and two crossings with the passives low stay open on the schematic (see Crossings below).

## Sizing and hand figures

`blocks/bandpass/size.tcl` reads its device figures from ngspice runs of the kit's models, with the header of each run taken from the process's section of `sky130.lib.spice` in the kit's combined model folder.
Single fingers give gm, gmb, gds, the saturation voltage and the gate and drain capacitance, a `.noise` run gives the input device's drain noise, and AC runs of the tuner's and the Q cell's own tiles give their admittance on TANK.
It then applies the reference paper's design equations (Section IV-A): f0 from the spiral's parallel inductance and the tank capacitance (equations 5 and 10), Q from the tank's conductance less the Q cell's (equation 6, with the cell's conductance from equation 3), the gain as the input's gm over the tank conductance at Q 15 times the buffer's gain and the DC block's divider (equation 8), and the noise factor from the input device, the spiral's loss and the Q cell referred to the 50 ohm source at 290 K (equation 9).

- The input device has the fewest fingers that give gm of 22 mS or more and gm/ID of 14 or more at 2.0 mA.
- The DC block has the fewest columns of 8 units that give 20 times the input gate's capacitance.
- The tuner is read at both ends and mid tuning at tt, ss_hot and ff_cold, from AC runs of its tiles with their tail mirrors, and each end of the range is taken at its worst corner, with the Q cell's capacitance at the IQ that sets Q there and the MOS capacitance's move at that corner.
- The feedback MIM has the fewest units whose range also holds the MIM corners, or else the most range whose loss at the high-capacitance end stays under 2 mS at ss_hot, which is two units.
- The hand model reads the range shorter than the bench at both ends, so the centre moves 32 fF toward the RC netlist's side; with the layout's load that leaves the schematic's high-capacitance end at ss_hot and the RC netlist's low-capacitance end at tt_rc_high, the two binding ends, each more than 2 MHz inside 900 MHz.
- The Q cell is read with its tail mirror at its real drain voltage, so the hand IQ counts the mirror's error, and IQ is found by secant steps on the tank's net conductance with the tuner's loss from its AC run.
- The script checks that the Q cell at ss_hot, at the top of the IQ search (four times the hand IQ), covers the tank's loss at the tuner's high-capacitance end with the MIM 12.7 % low and the layout's load on TANK (9.08 mS against 6.02 mS needed), and stops when it does not. The bench finds the cell's negative conductance levelling off near 280 uA on the RC netlist, so this hand check is looser than the bench (the report "RC extraction of the amplifier").
- It checks both buffer followers at ff, 85 C and 1.14 V (0.674 V across the first against 0.106 V of saturation voltage, 0.499 V across the second against 0.076 V), and stops naming the follower whose drain-source voltage is under its saturation voltage plus 50 mV.

The `tuned` bench compares each hand figure with its simulated value at tt.
The schematic's figures come from `make schematic` and the RC netlist's from `make rc`, both in the clean-clone run of c5c0953; the hand figures are those of the sizing of that commit.

| Figure | Hand | Schematic at tt | Difference | RC netlist at tt | Difference | Limit |
|---|---|---|---|---|---|---|
| f0 at mid tuning (VTUNE 0.6 V) | 937.2 MHz | 941.8 MHz | 0.49 % | 875.4 MHz | 7.1 % | 30 % |
| IQ for Q 15 | 71.0 uA | 78.2 uA | 9.2 % | 73.6 uA | 3.5 % | 30 % |
| voltage gain at Q 15 | 22.01 (26.85 dB) | 22.84 (27.17 dB) | 3.6 % | 21.69 (26.73 dB) | 1.5 % | 30 % |
| noise factor at Q 15 | 3.24 (5.10 dB) | 3.61 (5.57 dB) | 10.2 % | 3.83 (5.83 dB) | 15.4 % | 30 % |

The hand figures describe the schematic, so the RC netlist's f0 at mid tuning lies 7 % lower, by the layout's load on TANK.
The RC netlist's IQ for Q 15 lands close to the hand figure only because it sits at a lower VTUNE, where the tuner loses less, which makes up for the loss that the layout adds.

## Performance on the schematic

The figures below come from `make schematic` (`signoff sim signoff/bandpass.toml tuned --schematic`) in the clean-clone run of commit c5c0953, which met every row on the schematic.
The crossings ff_hot_low (ff, 85 C, 1.14 V), tt_rc_high and ss_hot_rc_high (the kit's resistors and capacitors high) are corners of that configuration.
The last column gives the least and greatest of 30 fixed-seed mismatch samples at tt, where the bench searches VTUNE and IQ again for each sample, each from the same start.

| Row | Limit | tt | ss_hot | ff_cold | ff_hot_low | tt_rc_high | ss_hot_rc_high | 30 samples at tt |
|---|---|---|---|---|---|---|---|---|
| `tune_low` (`f0_low_mhz`) | at most 900 MHz | 870.1 | 897.4 | 837.2 | 895.9 | 845.3 | 877.0 | 869.7 to 870.9 |
| `tune_high` (`f0_high_mhz`) | at least 900 MHz | 994.8 | 997.7 | 992.8 | 995.9 | 983.9 | 987.7 | 994.3 to 995.3 |
| `q` | at least 15 | 15.249 | 15.250 | 15.250 | 15.236 | 15.246 | 15.220 | 15.247 to 15.250 |
| `ringdown` (`ring_decay`) | at most 0.5 | 0.143 | 0.142 | 0.145 | 0.142 | 0.141 | 0.140 | 0.143 to 0.143 |
| `gain` (`gain_db`) | at least 14 dB | 27.17 | 25.52 | 29.14 | 25.93 | 27.29 | 25.60 | 26.95 to 27.48 |
| `nf` (`nf_db`) | at most 8 dB | 5.57 | 6.92 | 4.01 | 6.70 | 5.59 | 6.97 | 5.43 to 5.67 |
| `current` (`idd_ma`) | at most 6 mA | 5.24 | 5.81 | 4.90 | 5.63 | 5.16 | 5.59 | 5.13 to 5.41 |

IQ for Q 15 read 78 uA at tt, 95 uA at ss_hot and 68 uA at ff_cold, and 68 to 87 uA over the samples.
The tightest rows are `tune_low` at ss_hot, 2.6 MHz inside its limit, and `current` at ss_hot, 0.19 mA inside, because the schematic reaches 900 MHz near the tuner's high-capacitance end, where the layout's load on TANK is not.

## On the tiles' extracted view

`make bandpass-tiles` still builds the view with each tile extracted alone, but the sizing now reads the layout's own load instead (see Inductance and tuning range).
The view's figures of the earlier sizing are in the earlier run of `reports/bandpass-crossings.md`.

## Layout

![bandpass_amp](bandpass_amp.png)

The picture is `doc/bandpass_amp.png`, made by `doc/render.py` from `build/bandpass/bandpass_amp.gds` (900 px wide, all layers).
`make bandpass-layout` writes `build/bandpass/bandpass_amp.mag` and `.gds` beside the schematic.
The script builds each tile of `bandpass::tiles` once, places one instance per line of `bandpass::instances` with the same instance names, and draws the routes with `hoya::block`, which puts a via stack or via array on every junction of a net between two metals.
The block is 279.6 by 127.6 um (35,753 um2).

The floorplan runs from left to right:

| Region | Contents |
|---|---|
| left | the DC block (`xblock`, 141 by 101 um) with IN on its left apron, and the TANKR filler (`xftankr`) above it |
| channel | GIN on metal5 low along the input row, and the spine of TANK on metal5, 4 um wide, from the cascode up to the upper edge |
| core rows, bottom up | `xin1 xin2 xgate`, `xcas`, `xtcap1 xtcap2`, `xqtail xqref xqfilt`, `xqf xqg`, `xbtail1 xbtail2`, `xbuf1 xbuf2`, then the tuner row `xttail1 xttail2 xtsf xtcs xtload xtbias` and the tuner MIMs `xtcf xtcouple` at the top |
| right of the stack | the IBIAS and VDD rails on metal4, then the fillers `xfbias`, `xfqg` and `xfvdd` beside the nodes they bypass |

Each core row abuts the one below, so the rings of neighbouring tiles join into one piece of tap.
Every tile whose gate is on TANK keeps its gate strip on the spine's side, and the others are mirrored so that theirs face the rails.
TANK reaches the cascode's drain bus and the Q pair's drain through metal3 strips over the buses, the gates of the tank capacitors, the Q follower and the first buffer through metal2 pads, and the tuner MIMs' top plates through metal5 stubs, one into each MIM unit, from a strap over their upper dummy row.
A via4 array cannot cross the gap between two MIM units, because the unit's contact leaves a sliver of via4 too narrow for the rules there, so each stub takes its own array.
The input devices' sources run to VSS on a metal4 plate, 1.5 um tall and as wide as both devices, straight down to the VSS pin on the lower edge.
The tank capacitors return the tank's current through VSS, in series with the tank, so a metal3 strap joins their source straps and three metal4 trunks, 3 um wide, take it down to that plate beside the cascode.
VDD runs up the right of the stack on a metal4 rail 5 um wide with metal5 over it, in three pieces between the metal5 of IQ and OUT, and leaves the block on a metal5 strap 5 um wide.
The cascode's gate is fed along its whole pad by a metal3 strap 2.6 um wide from that rail.
The spine of TANK stays 4 um wide, because a wider spine added more capacitance on TANK than its resistance cost (the report "RC extraction of the amplifier").
Each tank capacitor's gate strip at the far end of its tile is unlabelled; the first tile takes a metal1 strip over it (its place from `hoya::device::far_gate`), joined by via1 cuts to the metal2 pad between the two tiles, so its gate buses are fed from both ends. The second tile's far end is left alone, because a via stack up to the metal5 strap there added more capacitance on TANK than its loss was worth.
IQ, OUT, VDD and VTUNE leave the block at the right edge of its widest row.

| Pin | Edge | Metal |
|---|---|---|
| IN | left, on the DC block's apron | metal3 |
| VSS | lower, under the input devices | metal4 |
| IBIAS | lower, on the gate resistor's bus | metal2 |
| TANK, TANKR | upper, side by side, 5 um between their edges | metal5 |
| VTUNE | right, on the tuner bias resistor's bus | metal2 |
| IQ, OUT, VDD | right | metal5 |

IN and GIN stay in the left and lower part of the block, below the cascode row, and away from the TANK spine, B1 and OUT.

## After extraction

`signoff/bandpass.toml` names the layout, and `signoff run` checks it with the kit's full DRC (KLayout and Magic) and with LVS against the schematic, then judges every row on the netlist extracted with capacitance only (`parasitics = "c"`), at every corner and over 30 samples.
`make rc` holds the netlist extracted with wire resistance as well (`signoff/bandpass_rc.toml`, `parasitics = "rc"`) at the same six corners with `signoff sim`, and the `tuned` bench is gated there: CI fails when it misses a row at any of the six.
That netlist holds about 92,000 resistors, 80,000 of them on VSS, and a `tuned` run on it takes 2 to 5 minutes of one core, so its mismatch samples and the faults are not in CI yet; `signoff/pending` holds them open under `unbuilt:bandpass:layout`, and the 30 samples are a recorded run (below).

| Corner | `f0_low_mhz` C / RC | `f0_high_mhz` C / RC | `iq_ua` C / RC | `idd_ma` C / RC | `gain_db` C / RC | `nf_db` C / RC |
|---|---|---|---|---|---|---|
| tt | 816.8 / 820.3 | 917.4 / 911.2 | 64.5 / 73.6 | 4.54 / 4.84 | 26.58 / 26.73 | 5.64 / 5.83 |
| ss_hot | 840.4 / 841.2 | 919.9 / 913.5 | 75.4 / 85.3 | 4.74 / 5.04 | 24.69 / 24.82 | 7.01 / 7.17 |
| ff_cold | 787.8 / 795.5 | 915.8 / 909.9 | 57.1 / 66.7 | 4.39 / 4.74 | 28.75 / 28.91 | 4.06 / 4.29 |
| ff_hot_low | 837.6 / 836.2 | 918.5 / 912.1 | 72.0 / 81.5 | 4.76 / 5.06 | 25.21 / 25.22 | 6.78 / 6.95 |
| tt_rc_high | 797.8 / 800.3 | 909.2 / 902.9 | 66.0 / 74.8 | 4.55 / 4.85 | 26.67 / 26.79 | 5.63 / 5.82 |
| ss_hot_rc_high | 825.0 / 824.8 | 912.3 / 906.0 | 77.5 / 87.1 | 4.76 / 5.05 | 24.76 / 24.89 | 7.01 / 7.17 |

The C columns come from `signoff run signoff/bandpass.toml` and the RC columns from `make rc`, both in the clean-clone run of c5c0953 recorded in `reports/ci-budget.md`, each ngspice run on one core.
On the capacitance-only netlist the 30 samples at tt read `f0_low_mhz` 816.2 to 817.7, `f0_high_mhz` 916.8 to 917.9, `gain_db` 26.25 to 26.91, `nf_db` 5.52 to 5.76 and `idd_ma` 4.43 to 4.73, and `q` and `ring_decay` stay within 15.250 to 15.255 and 0.149 to 0.149.
On the RC netlist, the lowest `q` is 15.005 at ff_hot_low, where the mid search settled at f0 899.53 MHz inside its 1 MHz and Q band.

### Margins at both ends

900 MHz must lie at least 2 MHz inside both ends of the range on the schematic and on the RC netlist at every kept corner: `f0_low_mhz` at most 898 and `f0_high_mhz` at least 902.
The table gives each end's distance from 900 MHz, from the same run (schematic figures from `make schematic`).

| Corner | Schematic: 900 - `f0_low_mhz` | Schematic: `f0_high_mhz` - 900 | RC: 900 - `f0_low_mhz` | RC: `f0_high_mhz` - 900 |
|---|---|---|---|---|
| tt | 29.9 | 94.8 | 79.7 | 11.2 |
| ss_hot | 2.6 | 97.7 | 58.8 | 13.5 |
| ff_cold | 62.8 | 92.8 | 104.5 | 9.9 |
| ff_hot_low | 4.1 | 95.9 | 63.8 | 12.1 |
| tt_rc_high | 54.7 | 83.9 | 99.7 | 2.9 |
| ss_hot_rc_high | 23.0 | 87.7 | 75.2 | 6.0 |

The binding ends are the schematic's high-capacitance end at ss_hot and the RC netlist's low-capacitance end at tt_rc_high, where the MIM is high.

### 30 samples after RC extraction

`signoff sim signoff/bandpass_rc.toml tuned --samples 30 --corner tt`, run outside CI on the layout of 22e5fd5 (whose design the later commits keep) on 2026-12-24, each ngspice run on one core, searched VTUNE and IQ again for each of 30 fixed-seed mismatch samples on signoff's RC netlist, and met every row.

| Row | Limit | Nominal tt | Least of 30 | Greatest of 30 |
|---|---|---|---|---|
| `tune_low` (`f0_low_mhz`) | at most 900 MHz | 820.33 | 819.59 | 821.21 |
| `tune_high` (`f0_high_mhz`) | at least 900 MHz | 911.20 | 910.65 | 911.67 |
| `q` | at least 15 | 15.254 | 15.249 | 15.258 |
| `ringdown` (`ring_decay`) | at most 0.5 | 0.146 | 0.146 | 0.147 |
| `gain` (`gain_db`) | at least 14 dB | 26.73 | 26.42 | 27.03 |
| `nf` (`nf_db`) | at most 8 dB | 5.83 | 5.72 | 5.94 |
| `current` (`idd_ma`) | at most 6 mA | 4.84 | 4.73 | 5.05 |

IQ for Q 15 read 68.4 to 78.8 uA over the samples and VTUNE 0.499 to 0.509 V.

### Where the layout costs

Wire resistance lowers the high end of the tuning range by about 6 MHz at every corner against the capacitance-only netlist and costs about 10 uA of IQ, because resistance in series with the tank capacitance adds loss that the Q search pays for, and the Q cell's capacitance grows with its current.
"RC extraction of the amplifier" locates the loss with copies of the RC netlist in which the resistors of chosen nets are removed (`reports/short_nets.tcl`).
On the first layout, TANK's resistance cost 5.3 MHz of the range's high end at tt_rc_high and VDD's 3.9 MHz, and the VSS return of the tank capacitors 0.43 mA of supply at ss_hot.
The layout of f132364 widened VDD and the capacitors' VSS return, which brought VDD's cost down to 2.4 MHz and the VSS return's to 0.20 mA, while TANK's stayed at 5.2 MHz.
Most of TANK's cost lies inside the tiles: each tank capacitor tile, extracted alone, reads a Q of 34 at 900 MHz from about 360 ohm of poly contacts and gate bus in each finger.
The present layout feeds the first tank capacitor at both ends of its gate buses, which takes 39 uS off the layout's conductance on TANK at mid tuning at ss_hot (0.609 mS in `blocks/bandpass/tank_load.tcl`, against 0.648 mS that `make bandpass-load`'s script read at the same point from signoff's RC netlist of the layout of f132364).
The recentring's attempts, and why the tank capacitance stays in fingers of 4 um, are in the same report.

Against the schematic, the tuning range moves down by about 80 MHz at its high end, because the layout adds the tiles' junctions and the wiring on TANK.

## Crossings

`signoff/bandpass_crossings.toml` runs the `tuned` bench at the crossings that the specification's ranges allow.
The table gives where each crossing stands in the run of the recentred design in `reports/bandpass-crossings.md`, which has every figure; on the RC netlist the three kept crossings are those of `make rc` above.

| Crossing | Schematic | signoff's RC netlist |
|---|---|---|
| ss, -40 C, 1.14 V (`ss_cold_low`) | met | met |
| ff, 85 C, 1.14 V (`ff_hot_low`) | met, kept as a corner | met, kept as a corner |
| tt, passives high (`tt_rc_high`) | met, kept as a corner | met, kept as a corner |
| tt, passives low (`tt_rc_low`) | `tune_low` 900.2 MHz | met |
| ss_hot, passives high (`ss_hot_rc_high`) | met, kept as a corner | met, kept as a corner |
| ss_hot, passives low (`ss_hot_rc_low`) | `q = 0`, `tune_low` 922.2 MHz | met |
| ff_cold, passives high (`ff_cold_rc_high`) | met | met (`tune_high` 900.9 MHz) |
| ff_cold, passives low (`ff_cold_rc_low`) | met | met |

With the passives low, the kit's capacitor corners take about 90 fF of MIM off the tuner's high-capacitance end, and the schematic's end rises above 900 MHz; `signoff/pending` holds the two crossings under `unbuilt:bandpass:crossings`.

## The tuned bench

`benches/tuned.spice` puts the locked spiral model between TANK and TANKR, with TANKR and VDD on one source, a 50 ohm noiseless source at IN and 200 fF on OUT, and drives a 1 A AC probe current into TANK to read the tank's admittance.
The bench reads each bias point (VTUNE and IQ) from one AC sweep from 600 to 1200 MHz in 40 MHz steps.
f0 is where the susceptance rises through zero, found on the parabola through the three sweep points around that crossing, and Q is f dB/df / 2G there, with the slope and the conductance taken from the same points.
A sweep whose susceptance changes sign anywhere else, or nowhere, gives no f0.

At mid tuning the bench solves for f0 of 900 MHz and Q of 15.25 in VTUNE and IQ together.
It starts from the point that the sizing script writes into `hand.spice` (the hand IQ, and the VTUNE at which the hand model of the tuner gives 900 MHz on the schematic), takes the first Jacobian from one step in each, and then makes Newton steps with the Jacobian updated by Broyden's rule, for at most 12 sweeps in all.
It stops sooner once f0 lies within 18 kHz of 900 MHz and 1/Q within 0.2 % of 1/15.25.
VTUNE stays inside the tuning range.
Once f0 has been seen on both sides of 900 MHz, the search keeps the last VTUNE on each side with its f0 error.
A Newton step that leaves this bracket, or that follows a sweep which did not halve the f0 error, is replaced by regula falsi on the bracket, and when the same end of the bracket is replaced twice running, the error kept for the other end is halved (the Illinois variant).
This is needed because the tuning curve of an extracted netlist can be nearly flat towards an edge of the span (below about 0.45 V), where the Jacobian of the steep part gives VTUNE steps far too small.
Only a sweep with qaim/Q - 1 within 0.3 may replace an end of the bracket, since f0 moves with IQ (`tuned-16-stale` in `tuned.test`).
Each IQ step is taken from the Jacobian with the VTUNE step as it was taken, so IQ still settles where VTUNE is held at an edge of its span, and a step of less than 1e-5 of the spans leaves the Jacobian as it is, since it holds more of the solver's noise than of the slope.
IQ stays between iq_max/32768 and the top of the search (four times the hand figure).
Every mismatch sample starts from the same point, so no sample depends on another.
A search that ends outside Q 15 to 15.5, or more than 1 MHz from 900 MHz, prints `q = 0` and measures nothing else at mid tuning, and the bench still goes on to both ends, starting their IQ searches from the searches' start IQ, so that you can see which end missed.

At the setting found, the bench prints the gain from IN to OUT, the noise figure against the source at 290 K (the source resistor is noiseless in the run and its noise is added at 290 K), `idd_ma` (the VDD and TANKR source plus IBIAS and IQ), and a ring-down after a current pulse of 2 mA for about 60 ps (0.12 pC) into TANK, 0.1 ns into the transient.
`ring_decay` is the peak of the whole TANK waveform ten f0 cycles after an early peak, over that early peak, and `ring_q` is the Q that this decay gives.
The early peak is the largest in the period that starts two f0 cycles after the kick, so that a strongly damped mode that the kick also excites has died away before it (`tuned.test` holds a 3 GHz mode of Q 1 within 2 % of the plain tank, and a copy of the bench without the lead-in 38 % low).
It is found again within a quarter period of its largest sample, and each peak is read from the parabola through its three samples.
At 35 ps a sample can lie 0.5 % below the crest, which matters for a slow ring (`tuned.test` reads the `ring_q` of a ring that decays to 0.9 within 0.1 % of the Q of the ratio that the trapezoidal rule gives at that step, and a copy of the bench that takes each peak from its largest sample reads it 1 % high).
The swing is taken about the operating point at the start of the transient, and the ratio is scaled to exactly ten cycles of the AC f0.
This ring runs at a 35 ps step, which reads the ratio within 2 % of a 20 ps step (`tuned.test`).
`ring_q` reads about 16.1 against a `q` of 15.25 on the schematic at tt.
The two differ because the spiral's series resistance makes the admittance's Q lower than the Q of the tank's poles.

At each end of the tuning range the bench steps IQ alone by secant to Q 15.25, for at most 7 sweeps, runs a ring-down there, and prints `f0_low_mhz` or `f0_high_mhz` only when Q lies in the window and that ring-down decays.
Both ends start from the IQ and the slope found at mid tuning, so that one end does not take its first step from the other end's slope.
Until Q has been seen on both sides of 15.25, a step moves IQ by no more than half of IQ or a sixteenth of the span, whichever is more.
After that, the search keeps the last IQ on each side of the aim, and a secant step that does not land between the present IQ and the middle of those two is replaced by the middle, as in Dekker's method.
Where a secant sees Q not rise with IQ, as on the flat part of a saturated Q cell, the step heads for the end of the IQ span that the error points to, within the same limit.
The search also stops when IQ is held at an edge of its span, because the next sweep would repeat the last one.
Where the mid search left no slope, the first step moves IQ by a twentieth, so that the secant starts from a slope rather than from a step across the whole span.
These two rings run at a 100 ps step and read the late peak five cycles after the early one, with the ratio scaled to ten cycles.
The trapezoidal rule then reads a decay of 0.16 as 0.18, but it maps a decaying mode to a decaying one and a growing mode to a growing one at any step, and the ends ask only which of the two they have.
Last, after a mid search that succeeded, one sweep at the sizing's mid tuning (VTUNE 0.6 V) with the IQ of mid tuning gives `f0_mid_mhz` and the hand figure of f0.

An extracted netlist has thousands of nodes, so the bench selects ngspice's KLU solver, which solves such a netlist two to three times faster than the default sparse solver.
ngspice 45 has no noise analysis with KLU, so the bench switches to the sparse solver for its one noise run.
A run took 6.8 s of one core on the schematic at ss_hot, against 26.6 s for the bisection bench that it replaced, and 28.8 s on the earlier tiles' view at ss_hot (see `reports/tuned-speed.md`, which also compares every figure of the two benches).

### When a search gives no figure

A search that ends without its figure prints one line that starts with `tuned:`, names the search and the cause, and gives the last VTUNE, IQ, Q and f0 of that search, for example:

    tuned: high-capacitance end: no f0_low_mhz, Q 7.8798 outside 15 to 15.5, at VTUNE 0 V, IQ 1000 uA, f0 842.199 MHz

The line holds no equals sign, because sign-off reads every `name = number` line as a figure.
A failed mid search still prints `q = 0` before its line.

| Search | Missing figures |
|---|---|
| `mid search` | every figure at mid tuning except `q = 0` |
| `high-capacitance end` | `f0_low_mhz` |
| `low-capacitance end` | `f0_high_mhz` |
| `mid tuning of the sizing` | `f0_mid_mhz` and `hand_f0_pct` |

| Cause | Text | Searches |
|---|---|---|
| The last sweep has no single rising zero of susceptance | `no single rising zero of susceptance in the sweep at VTUNE ... V and IQ ... uA`, then the last Q and f0 of the search, or `no Q or f0 read` | all |
| The conductance at f0 is zero or negative | `conductance ... S not positive` | mid search and ends |
| Q lies outside 15 to 15.5 | `Q ... outside 15 to 15.5` | mid search and ends |
| f0 lies more than 1 MHz from 900 MHz | `f0 ... MHz more than 1 MHz from 900 MHz`, joined to the Q cause by "and" when both apply | mid search |
| The ring-down grows | `ring-down did not decay, ratio ... over ten cycles` | ends |

The mid tuning of the sizing is not swept after a failed mid search, so it prints no line then.

## The two-tone bench

`benches/twotone.spice` measures the stretch row `iip3`.
It sets VTUNE for 900 MHz and IQ for Q 15.25 with the mid search of the `tuned` bench, whose control code both decks include (`benches/search_state.inc`, `search_sweep.inc` and `search_mid.inc`).
Two sources of equal amplitude in series behind the 50 ohm source then drive IN at 890 and 910 MHz.
The window is 100 ns, one period of the 10 MHz bin, so the tones lie one bin either side of 900 MHz, the products 2 f1 - f2 and 2 f2 - f1 (870 and 930 MHz) three bins out, and every one of them is a whole number of periods of the window.
Each run settles for thirty tank time constants (2Q/w0 each, about 162 ns) before the window, at a fixed step of 25 ps, and the deck writes the DFT of v(OUT) at the 17 bins from 820 to 980 MHz into `twotone.spectrum`.

The level is the available power of one tone from the 50 ohm source.
The first run is at -65 dBm, and the deck moves the level until the products lie 40 to 56 dB below the tones (at most five levels), then runs one more level 2 dB higher.
`benches/twotone.tcl` reads the spectrum file and judges the last two levels.
It prints `level_dbm` (the lower of the two), `fund_slope` and `im3_slope` (over the 2 dB step, each from the side farther from 1 or 3), `products_below_db` and `floor_margin_db`, and `iip3_dbm`, the lesser of the two sides' level plus half the products' distance below the tones.
`iip3_dbm` is printed only where the products lie at least 20 dB below the tones and 20 dB above the floor, and both slopes lie within 0.3 of 1 and 3.
The floor is the largest even bin, because no intermodulation product of any order falls on an even bin (every a f1 + b f2 with a + b = 1 lies on an odd one).
A missed search writes its cause into the spectrum file, and the script then prints no figure.

The tests in `tests/twotone.test` run the deck's measurement on a memoryless cubic stand-in behind the 50 ohm source, whose intercept is known by hand (-14.96 dBm read against -14.98, with the tones in both orders, and -4.95 against -4.98 for a second cubic coefficient), and the script on spectra written by hand.
On the extracted netlist at ss_hot (a probe on 41959c6), the tones' gain from the source's EMF to OUT at -60 dBm read 15.05 at 890 MHz and 16.92 at 910 MHz, against 15.25 and 17.81 in an AC run at the same setting.
The 25 ps step thus reads the tones 0.1 and 0.45 dB low, and a 50 ps step read 15.97 for both, because the trapezoidal rule shifts the tank's resonance at a coarse step.

### IIP3 at every corner

| Corner | After extraction, C only | Schematic |
|---|---|---|
| tt | -41.10 | -41.80 |
| ss_hot | -39.20 | -40.15 |
| ff_cold | -42.31 | -42.87 |
| ff_hot_low | -39.74 | -40.61 |
| tt_rc_high | -41.06 | no figure, floor margin 19.7 dB |
| ss_hot_rc_high | -39.34 | -40.32 |

All figures are in dBm, and every corner was judged at -65 and -63 dBm.
Both columns come from `signoff sim signoff/bandpass.toml twotone --samples 0` on 9871f4e, the schematic column with `--schematic`, on 2026-12-24.
On the extracted netlist the products lay 45.4 to 51.6 dB below the tones at -65 dBm, the floor margin was 23.1 dB (ff_cold) to 26.6 dB (tt_rc_high), and the slopes read 0.94 to 0.97 and 2.76 to 2.89.
On the schematic at tt_rc_high the products lay 46.2 dB below the tones, which puts the intercept near -41.9 dBm, but the floor was only 19.7 dB under them, so the script printed no figure.
Because of that corner, `make schematic` does not run the `twotone` bench.
The stretch row asks for at least -15 dBm, and every corner misses it by about 24 dB.

The reference chip reads -14 dBm at 78 mW from 3 V (The Design of a 3-V 900-MHz CMOS Bandpass Amplifier, Section V), while this block reads -39 to -42 dBm at 4.4 to 4.8 mA (`idd_ma` after extraction, at most 5.7 mW) from 1.2 V.

### What limits it

TANK compresses first.
In a one-off probe of the schematic at tt on 9871f4e (the bench's deck as signoff wrote it, cut after the mid search, not kept in the project), with one tone at f0, the gain from the source to TANK fell by 0.55 dB at -55 dBm and 1.4 dB at -50 dBm against -70 dBm, while the gain from TANK to B1 and from B1 to OUT stayed within 0.03 dB, so the input 1 dB compression point lies near -52 dBm, with about 45 mV of swing on TANK.
With two tones at -55 dBm in the same probe, the products at B1 and OUT stood within 0.4 dB of their distance below the tones on TANK.
No device leaves saturation at that level.
Of the eight devices probed (input device, cascode, the Q cell's three, the tuner's two and the first follower), the least headroom (vds - vdsat) at the operating point is the Q cell's tail at 0.28 V, and TANK swings by about 56 mV at -50 dBm.

What compresses is the transconductance of the Q cell's follower (`bp_qf` with its gate on TANK).
The spiral's series resistance carries the 3.3 mA of the cascode and the common-gate device, so TANK sits 76 mV below VDD, and the pair runs unbalanced.
Its follower carries 0.42 mA of the tail's 1.78 mA at 39 mV of overdrive (gm/ID 18), and the common-gate device the rest at 115 mV.
At -50 dBm the follower's current already swings from 0.18 to 0.76 mA.
The tuner's common-source device (148 mV of overdrive) swings from 0.25 to 0.74 mA about 0.44 mA, and the input device and the cascode move by less than 3 %.
Because Q 15 is reached by cancelling most of the tank's loss, the net conductance on TANK is a small difference, and a small loss of the Q cell's negative conductance lowers the gain strongly.
The reference chip shows the same trend, since its linearity falls as Q rises (Section V).

### Spacing

The tones lie 20 MHz apart so that the window is short.
The tank then passes the tones at about -0.5 dB and the products at about -3 dB, so the bench reads the intercept about 2 dB higher than tones inside the passband would.
A run of the same deck with tones 4 MHz apart (898 and 902 MHz, a window of 500 ns) at ss_hot on the extracted netlist read -41.49 dBm against -39.20 dBm, with products 47.0 dB below the tones at -65 dBm and a floor margin of 21.5 dB.
That run took 4 min 9 s of one core, against 2 min 9 s for the bench as it stands.

### The floor

The even bins next to the tones (880 and 920 MHz) are not a numerical floor.
They grow with the products, about 5.6 dB for each 2 dB of level, so raising the level does not lift the products out of them.
They are the skirt of the tones' envelope, which still settles when the window starts, with a time constant of about 150 ns (from the two floor margins below).
The settling of thirty tank time constants is therefore three times what the tank itself needs, and on the extracted netlist at ss_hot a settle of 65 ns left only about 20 dB of floor margin, against 25.4 dB at 162 ns.

### Time

A `twotone` run on the extracted netlist at ss_hot took 2 min 9 s of one core (`signoff sim ... --corner ss_hot`, on 9871f4e), and the six corners took 6 min 19 s on two cores (11 min 53 s of CPU).
On the schematic the six corners took 6 min 35 s on two cores.

# Bandpass amplifier at the crossings

This report gives the `tuned` bench's figures for the amplifier at the three CI corners and at every crossing of `signoff/bandpass_crossings.toml`.
The first section is the run of the recentred design (commit 22e5fd5, whose layout and sizing the later commits keep), on the schematic and on signoff's RC netlist of the layout; the sections after it keep the earlier run on the schematic and on the tiles' extracted view with its wiring allowance, which the sizing then read.

## The recentred design

The runs were made on 2026-12-24, each ngspice run on one thread:

    signoff sim signoff/bandpass_crossings.toml tuned --schematic --samples 0 --out build/signoff/xsch
    signoff run signoff/bandpass_rc.toml --only pex
    signoff sim signoff/bandpass_crossings.toml tuned --schematic --samples 0 \
        --corner ss_cold_low,tt_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_cold_rc_low \
        -D netlist=build/signoff/bandpass_rc/netlists/bandpass_amp.spice --out build/signoff/xrc

On the RC netlist the three CI corners and the three kept crossings (ff_hot_low, tt_rc_high, ss_hot_rc_high) are those of `make rc`, whose figures `doc/bandpass.md` gives, so the second run takes only the other five crossings.
Figures past a limit are in bold.

| Corner | Netlist | q | f0_low_mhz | f0_high_mhz | gain_db | nf_db | idd_ma | IQ (uA) | VTUNE (V) | ring_decay |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 15.25 | 870.1 | 994.8 | 27.17 | 5.57 | 5.24 | 78.2 | 0.685 | 0.143 |
| ss_hot | schematic | 15.25 | 897.4 | 997.7 | 25.52 | 6.92 | 5.81 | 94.8 | 0.761 | 0.142 |
| ff_cold | schematic | 15.25 | 837.2 | 992.8 | 29.14 | 4.01 | 4.90 | 67.6 | 0.649 | 0.145 |
| ss_cold_low | schematic | 15.25 | 865.7 | 994.0 | 28.23 | 4.28 | 4.78 | 70.8 | 0.718 | 0.143 |
| ff_hot_low | schematic | 15.24 | 895.9 | 995.9 | 25.93 | 6.70 | 5.63 | 88.1 | 0.668 | 0.142 |
| tt_rc_high | schematic | 15.25 | 845.3 | 983.9 | 27.29 | 5.59 | 5.16 | 83.1 | 0.635 | 0.141 |
| tt_rc_low | schematic | 15.25 | **900.2** | 1005.8 | 27.11 | 5.55 | 5.83 | 74.3 | 0.800 | 0.144 |
| ss_hot_rc_high | schematic | 15.22 | 877.0 | 987.7 | 25.61 | 6.97 | 5.59 | 101.6 | 0.676 | 0.140 |
| ss_hot_rc_low | schematic | **0** | **922.2** | 1008.1 | - | - | - | - | - | - |
| ff_cold_rc_high | schematic | 15.25 | 809.3 | 981.1 | 29.23 | 4.01 | 4.86 | 71.3 | 0.614 | 0.142 |
| ff_cold_rc_low | schematic | 15.25 | 872.3 | 1004.4 | 29.05 | 4.01 | 5.14 | 64.4 | 0.706 | 0.146 |
| ss_cold_low | RC netlist | 15.25 | 817.6 | 910.7 | 27.90 | 4.54 | 4.52 | 67.9 | 0.563 | 0.146 |
| tt_rc_low | RC netlist | 15.25 | 843.1 | 919.7 | 26.65 | 5.84 | 4.86 | 72.4 | 0.559 | 0.147 |
| ss_hot_rc_low | RC netlist | 15.25 | 859.7 | 921.4 | 24.74 | 7.19 | 5.05 | 83.6 | 0.582 | 0.147 |
| ff_cold_rc_high | RC netlist | 15.25 | 770.7 | 900.9 | 28.98 | 4.28 | 4.75 | 67.7 | 0.303 | 0.147 |
| ff_cold_rc_low | RC netlist | 15.25 | 822.9 | 919.0 | 28.85 | 4.31 | 4.75 | 65.9 | 0.553 | 0.148 |

On signoff's RC netlist every crossing is met; the tightest is `tune_high` at ff_cold_rc_high, 0.9 MHz above 900 MHz.
On the schematic nine of the eleven corners are met, and the two with the passives low at tt and ss_hot miss `tune_low`, at 900.2 and 922.2 MHz.
The tuner's low-capacitance end at VTUNE 0.2 V and the centring on the layout's own load moved the range's low-capacitance end up on both netlists and left the high-capacitance end where it was, so the passive-low crossings on the schematic, which bind at the high-capacitance end, stand as before (900.6 and 922.6 MHz in the earlier run).

## The earlier run on the schematic and the view

These figures are of the sizing before the recentring, on the schematic and on the tiles' extracted view with its wiring allowance (1 Ohm in series with the whole tank and 100 fF on the tiles' side).
All runs were made on 2026-12-23 with the sizing of the change that adds this report, one run per corner on one core:

    make bandpass-tiles
    signoff sim signoff/bandpass_crossings.toml tuned --schematic --samples 0 --corner NAME \
        --out build/runs/sch.NAME
    signoff sim signoff/bandpass_crossings.toml tuned --schematic --samples 0 --corner NAME \
        -D netlist=build/bandpass/bandpass_amp_tiles.spice --out build/runs/view.NAME

The crossings configuration includes the locked limits, so each run also covers tt, ss_hot and ff_cold.

### Figures

A row that reads `q = 0` had no VTUNE and IQ at mid tuning that give 900 MHz and Q 15 to 15.5, and then prints only the f0 of each end whose IQ search reached Q and whose ring-down decays.
Figures past a limit are in bold.

| Corner | Netlist | q | f0_low_mhz | f0_high_mhz | gain_db | nf_db | idd_ma | IQ (uA) | VTUNE (V) | ring_decay |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 15.25 | 870.5 | 990.6 | 27.17 | 5.57 | 5.25 | 78.3 | 0.686 | 0.143 |
| ss_hot | schematic | 15.27 | 897.8 | 993.5 | 25.53 | 6.92 | 5.83 | 95.1 | 0.763 | 0.143 |
| ff_cold | schematic | 15.25 | 837.6 | 989.0 | 29.13 | 4.01 | 4.91 | 67.7 | 0.649 | 0.145 |
| ss_cold_low | schematic | 15.25 | 866.1 | 991.6 | 28.22 | 4.28 | 4.79 | 70.9 | 0.718 | 0.143 |
| ff_hot_low | schematic | 15.25 | 896.3 | 988.7 | 25.93 | 6.70 | 5.64 | 88.3 | 0.669 | 0.143 |
| tt_rc_high | schematic | 15.25 | 845.8 | 979.8 | 27.28 | 5.60 | 5.16 | 83.2 | 0.636 | 0.141 |
| tt_rc_low | schematic | 15.25 | **900.6** | 1001.6 | 27.10 | 5.55 | 5.83 | 74.3 | 0.800 | 0.144 |
| ss_hot_rc_high | schematic | 15.24 | 877.5 | 983.4 | 25.61 | 6.97 | 5.60 | 101.9 | 0.677 | 0.141 |
| ss_hot_rc_low | schematic | **0** | **922.6** | 1004.0 | - | - | - | - | - | - |
| ff_cold_rc_high | schematic | 15.25 | 809.7 | 977.5 | 29.23 | 4.02 | 4.87 | 71.4 | 0.614 | 0.142 |
| ff_cold_rc_low | schematic | 15.26 | 872.8 | 1000.4 | 29.04 | 4.01 | 5.15 | 64.5 | 0.707 | 0.146 |
| tt | view | 15.25 | 810.0 | 902.0 | 26.38 | 5.95 | 4.63 | 71.7 | 0.443 | 0.147 |
| ss_hot | view | 15.24 | 831.4 | 904.1 | 24.54 | 7.30 | 4.82 | 82.9 | 0.472 | 0.147 |
| ff_cold | view | 15.25 | 783.6 | 901.1 | 28.46 | 4.40 | 4.49 | 64.4 | 0.430 | 0.148 |
| ss_cold_low | view | 15.25 | 806.6 | 902.8 | 27.50 | 4.66 | 4.30 | 65.8 | 0.495 | 0.147 |
| ff_hot_low | view | 15.25 | 828.3 | 900.5 | 25.05 | 7.08 | 4.84 | 79.2 | 0.400 | 0.147 |
| tt_rc_high | view | **0** | 789.3 | **893.4** | - | - | - | - | - | - |
| tt_rc_low | view | 15.25 | 833.9 | 910.8 | 26.30 | 5.97 | 4.63 | 70.7 | 0.528 | 0.147 |
| ss_hot_rc_high | view | **0** | - | - | - | - | - | - | - | - |
| ss_hot_rc_low | view | 15.25 | 852.8 | 914.2 | 24.46 | 7.32 | 4.83 | 81.5 | 0.548 | 0.148 |
| ff_cold_rc_high | view | **0** | 759.1 | **891.9** | - | - | - | - | - | - |
| ff_cold_rc_low | view | 15.26 | 812.2 | 910.4 | 28.39 | 4.42 | 4.50 | 63.7 | 0.525 | 0.148 |

Every binding row is met at tt, ss_hot and ff_cold on both netlists, and the noise figure at ss_hot on the view is 7.30 dB.
The margins at those corners are small: the schematic's high-capacitance end sits 2.2 MHz below 900 MHz at ss_hot, and the view's low-capacitance end 1.1 MHz above it at ff_cold.
On the schematic six of the eight crossings are met, and the two with the passives low miss `tune_low`.
On the view the five crossings with typical or low passives are met, and the three with the passives high miss `tune_high`.
At ss_hot_rc_high on the view, VTUNE held at 0.4 V gave 896.0 MHz at Q 15.25, so the run printed `q = 0`.
Neither end printed its f0 there: the high-capacitance end reached only Q 14.5 at 273 uA in its 7 sweeps, and the low-capacitance end's first step took the slope left by the other end, jumped to the top of the IQ span and ended at Q 14.99.
That second miss is a weakness of the bench's end search, which takes its first slope from the end before it, and it is not mended in this change.

Before this change, the schematic missed at five of the six crossings tried (the design review's R20 and R25): the four with the passives high or low lost the tuning range, and ff_hot_low lost gain (13.86 dB) to the first follower in triode.
The crossings that were missed then and are met now on the schematic (ff_hot_low, tt_rc_high and ss_hot_rc_high) are kept as corners of `signoff/bandpass.toml`.

### Why the passive crossings cannot all be met

The view adds 234 fF on TANK at the low-capacitance end (`blocks/bandpass/tank_parasitics.tcl`), and the wiring allowance adds 100 fF more, so the schematic and the view reach 900 MHz about 330 fF apart in tank capacitance.
The tuner spans about 310 fF at ss_hot in the hand model, and a little more in the bench, which is just enough to hold both netlists at the typical passives.
The kit's capacitor corners move the tuner's MIM by +13.6 % and -12.7 %, which adds about 50 fF at its low-capacitance end with the passives high and takes about 90 fF off its high-capacitance end with them low, and the resistor corners move the load of its common-source stage, and with it the tuner's gain.
With the passives low, the schematic's high-capacitance end rises above 900 MHz; with them high, the view's low-capacitance end falls below it.
Holding both would need a tuner range of about 470 fF at ss_hot.

Three attempts were made and recorded by the sizing script and by AC runs of the tuner's tiles (`size::tuner_run`) at ss_hot:

1. Three feedback MIM units. The hand range grows to 407 fF, but the loss at the high-capacitance end at ss_hot rises from 1.53 to 2.72 mS, and the sizing found no IQ up to 2 mA that sets Q 15.25 at the tt setting ("no IQ between 10 uA and 2 mA sets Q 15.25").
2. A stronger common-source stage. With two feedback units, 8 fingers on 16 load units, 10 on 20, 12 on 20 and 12 on 24 gave 330, 335, 346 and 338 fF of range from 0.4 to 0.8 V at ss_hot, and one feedback unit with 16 or 24 fingers gave at most 276 fF, because the stage's load runs out of headroom near 0.8 V whatever its size.
3. VTUNE to 0.85 V. At ss_hot the tuner's capacitance peaks near 0.8 V, and at 0.85 V it read 675 fF against 717 fF at 0.8 V, so the range shrinks.

The two crossings that the schematic misses (tt_rc_low and ss_hot_rc_low) stay listed under `unbuilt:bandpass:crossings` with these figures.
The recentring took the range's low-capacitance end down to VTUNE 0.2 V, which helps only the crossings with the passives high; the passive-low crossings bind at the high-capacitance end, and on the recentred design the schematic still reads 900.2 and 922.2 MHz there (the first section).
A wider range needs a tuner with less phase lag in its loop, because its loss grows by about 3 uS for each femtofarad of range (a loop phase lag near 27 degrees), or less capacitance on TANK from the layout.

### Noise at ss_hot on the view

`reports/noise_split.tcl` runs one `.noise` at 900 MHz at the setting that a `tuned` run found and splits the noise factor's excess by instance, referred to the 50 ohm source at 290 K.
Each total matches the bench's `nf_db` at the same setting.
Before is the view of the design before this change (commit 3353c2c) at 10.75 nH, VTUNE 0.667 V and IQ 328 uA, the setting of the design review's R28; after is this change's view at VTUNE 0.472 V and IQ 82.9 uA.

    tclsh reports/noise_split.tcl build/bandpass/bandpass_amp_tiles.spice ss 1.14 85 0.667 328e-6 10.75e-9
    tclsh reports/noise_split.tcl build/bandpass/bandpass_amp_tiles.spice ss 1.14 85 0.47215 82.906e-6

| Generator | Before | After |
|---|---|---|
| input device | 2.985 | 2.477 |
| Q cell | 1.381 | 1.214 |
| spiral | 0.387 | 0.284 |
| tuner | 0.324 | 0.138 |
| buffer and its tails | 0.204 | 0.141 |
| cascode | 0.115 | 0.092 |
| wiring allowance, bias and bypass | 0.002 | 0.025 |
| excess of the noise factor | 5.398 | 4.372 |
| noise figure | 8.06 dB | 7.30 dB |

By hand the 16 pF DC block passes about 0.93 of the source's EMF to the gate, against 0.82 through the 5 pF block, which lowers every contribution.
The inductance stays at 12.0 nH, where the tank needs less negative conductance than at 10.75 nH, and the spiral's and the Q cell's parts fall with it.
The input device still gives more than half of the excess.
On the schematic at ss_hot the same split reads an excess of 3.925 (6.92 dB), of which the input device gives 2.211 and the Q cell 1.101.

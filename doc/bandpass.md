# Q-enhanced 900 MHz bandpass amplifier

`bandpass_amp` is a tuned amplifier for a sub-GHz receiver front end on a 1.2 V rail.
It follows the reference chip (The Design of a 3-V 900-MHz CMOS Bandpass Amplifier, Sections III and IV): a cascode gain stage drives an LC tank whose spiral loss is cancelled by a Q-enhancement cell, a Miller tuner sets the centre frequency, and two source followers drive the mixer.
Every device is an instance of a hoya-tiles primitive, written by that primitive's own netlist writer with the parameters that the layout will use.
This release contains the schematic only, and the spiral is the locked lumped model between TANK and TANKR.

## Circuit

| Stage | Tiles | Size | Role |
|---|---|---|---|
| Input device | `bp_in`, two instances | nfet_01v8_lvt, 44 fingers of 4 um each (352 um) | about 2.0 mA, gm 28 mS at tt |
| Cascode | `bp_cas` | nfet_01v8_lvt, 48 fingers of 4 um, gate on VDD | drives TANK |
| DC block and gate bias | `bp_block`, `bp_gate` | 5 by 6 MIM units (5 pF) from IN, 16 units in series (99 kOhm) from IBIAS | the input device mirrors the bias diodes through the resistor, so its current follows its width |
| Tank | `bp_tank` | 2 by 4 MIM units (1.33 pF) from TANK to VSS | with the spiral, sets f0 |
| Q-enhancement cell | `bp_qf` (two instances), `bp_qtail`, `bp_qref`, `bp_qfilt` | follower and common-gate device of 40 fingers of 4 um each, a tail of 16 fingers fed from a 2-finger diode on IQ through 4 resistor units and a filler | adds negative conductance, set by IQ (tail 8 times IQ) |
| Miller tuner | `bp_tcs`, `bp_tcouple`, `bp_tbias`, `bp_tload`, `bp_tsf`, `bp_tcf` | common-source device of 4 fingers, AC-coupled from TANK (6 MIM units) and biased from VTUNE (16 units), 516 Ohm load (12 units in parallel), follower of 16 fingers, two feedback MIM units (333 fF) | adds a Miller capacitance to TANK, set by VTUNE |
| Output buffer | `bp_buf`, two instances | nfet_03v3_nvt, 16 fingers of 4 um at L = 0.5 um | two followers into the 200 fF load |
| Bias mirrors | `bp_bias`, four instances | nfet_01v8_lvt at L = 0.35 um, 2 input fingers and ratio 6 | tails of both followers (about 270 uA each) and of the tuner's follower (two instances) |
| Bypass | `bp_fill`, four instances | 4 by 2 filler units | on VDD, TANKR, IBIAS and the Q cell's tail gate |

Every resistor tile brings its substrate out with `-substrate port`, and the block ties it to VSS.
Inside the block only the filler `xftankr` touches TANKR.

## Pins

| Pin | Direction | Description |
|---|---|---|
| IN | input | RF input from a 50 ohm source, DC-blocked inside the block |
| OUT | output | buffered output into the mixer's 200 fF, about 1.0 V DC |
| TANK | inout | tank node, one end of the spiral |
| TANKR | inout | tank return, the other end of the spiral; tie it to the supply that feeds VDD |
| VTUNE | input | centre-frequency control voltage, 0.4 V (low-capacitance end) to 0.8 V (high-capacitance end) |
| IQ | input | Q control current into the Q cell's diode, about 190 to 270 uA for Q 15 |
| IBIAS | input | 182 uA reference current into the bias diodes |
| VDD | supply | 1.2 V rail from the LDO |
| VSS | ground | ground and guard rings |

## Using the block

Drive IBIAS with 182 uA and set VTUNE for the centre frequency, then raise IQ until Q reaches its target.
Q rises steeply with IQ near 15, and past the point where the cell cancels the whole tank loss the amplifier oscillates, so a Q loop must approach its setting from below.
The IQ that gives Q 15 moves with process, temperature and mismatch (see the table below), and it changes with VTUNE because the tuner's loss grows towards its high-capacitance end.
Below a VTUNE of about 0.45 V the tuner's common-source device is nearly off, so the tuning curve is flat there and steep above it.

## Inductance

The sizing script sets the spiral to 11.98 nH.
A larger inductance raises the tank's parallel resistance and the gain per milliampere, and leaves less capacitance for the tuner and the devices, so the 6 mA budget closes only near 11 to 13 nH, as the design review's R14 found.
The script first places as many MIM units as the tank needs at 12 nH, then sets the inductance so that 900 MHz lies at the centre of the tuning range in capacitance.
The script stops with an error when the result falls outside 11 to 13 nH.

## Sizing and hand figures

`blocks/bandpass/size.tcl` reads its device figures from ngspice runs of the kit's models at tt (one finger at its bias for gm, gmb, gds and the gate and drain capacitance, a `.noise` run for the input device's drain noise, one finger pair for the Q cell's admittance, and one unit each of the MIM and the resistor).
It then applies the reference paper's design equations (Section IV-A): f0 from the spiral's parallel inductance and the tank capacitance (equations 5 and 10), Q from the tank's conductance less the Q cell's (equation 6, with the cell's conductance from equation 3), the gain as the input's gm over the tank conductance at Q 15 times the buffer's gain (equation 8), and the noise factor from the input device, the spiral's loss and the Q cell referred to the 50 ohm source at 290 K (equation 9).
The input device has the fewest fingers that give gm of 22 mS or more and gm/ID of 14 or more at 2.0 mA.
The feedback MIM of the tuner has the fewest units whose range in the hand model moves f0 by 4 % either way, which is what the kit's MIM corners (+13.6 % and -12.7 %) ask of the tank, and two units give 4.5 %.
The hand model of the tuner counts the follower's output resistance in series with the feedback MIM, which loads the tank by about 0.46 mS even with the common-source device off.
The script then checks that the Q cell at ss_hot, at the top of the IQ search, covers the tank's loss at the tuner's high-capacitance end with the MIM 12.7 % low (8.32 mS against 5.21 mS needed), and stops when it does not.

The `tuned` bench compares each hand figure with its simulated value at tt.
The simulated figures come from the `signoff run signoff/bandpass.toml` of the clean-clone `.ci/run` recorded in `reports/ci-budget.md`.

| Figure | Hand | Simulated at tt | Difference | Limit |
|---|---|---|---|---|
| f0 at mid tuning (VTUNE 0.6 V) | 917.4 MHz | 916.3 MHz | 0.12 % | 30 % |
| IQ for Q 15 | 171.7 uA | 221.9 uA | 22.6 % | 30 % |
| voltage gain at Q 15 | 19.24 (25.7 dB) | 17.24 (24.73 dB) | 11.6 % | 30 % |
| noise factor at Q 15 | 3.54 (5.49 dB) | 3.98 (6.00 dB) | 11.0 % | 30 % |

The hand model gives the Q cell's conductance from an AC run of the cell at its bias, because the common-gate device's gate at VDD draws about 2.5 times the follower's share of the tail.
It still places the IQ for Q 15 below the simulated one.
Part of that is the tail's mirror error, since the diode and the tail sit at different drain voltages (the tail carried 3.7 % less than 8 times IQ in a run of the cell alone), and part is the tuner's loss, which the hand model puts about 0.1 mS under an AC run of the tuner on the schematic.

## Performance on the schematic

The figures below come from the `signoff run signoff/bandpass.toml` of the clean-clone `.ci/run` recorded in `reports/ci-budget.md`, on the schematic, which met every `ROW/schematic` item.
The last column gives the least and greatest of 30 fixed-seed mismatch samples at tt, where the bench searches VTUNE and IQ again for each sample, each from the same start.

| Row | Limit | tt | ss_hot | ff_cold | 30 samples at tt |
|---|---|---|---|---|---|
| `tune_low` (`f0_low_mhz`) | at most 900 MHz | 862.9 | 879.3 | 839.9 | 862.0 to 864.7 |
| `tune_high` (`f0_high_mhz`) | at least 900 MHz | 945.2 | 944.7 | 946.4 | 944.9 to 945.7 |
| `q` | at least 15 | 15.250 | 15.232 | 15.234 | 15.249 to 15.250 |
| `ringdown` (`ring_decay`) | at most 0.5 | 0.145 | 0.145 | 0.145 | 0.145 to 0.145 |
| `gain` (`gain_db`) | at least 14 dB | 24.73 | 22.81 | 26.93 | 24.26 to 24.95 |
| `nf` (`nf_db`) | at most 8 dB | 6.00 | 7.38 | 4.39 | 5.93 to 6.15 |
| `current` (`idd_ma`) | at most 6 mA | 5.21 | 5.53 | 4.99 | 5.03 to 5.33 |

IQ for Q 15 read 222 uA at tt, 269 uA at ss_hot and 192 uA at ff_cold, and 213 to 234 uA over the samples.
The noise figure at ss_hot is the tightest row, with 0.62 dB in hand, and the current at ss_hot has 0.47 mA in hand.
The tuning range covers about 4 % of f0 below 900 MHz at tt but only 2.3 % at ss_hot, so ss_hot with the MIM at its low corner may not reach 900 MHz.
The crossings that would show this are not run yet.
On the tiles' extracted view (`make bandpass-tiles`), with the inductance lowered to 10.75 nH so that 900 MHz stays in the tuning range, the noise figure at ss_hot read 8.06 dB, past the 8 dB row, and the gain 21.03 dB (`reports/tuned-speed.md`), so the tiles' parasitics alone use up the noise margin (design review R26).

The first buffer follower runs close to triode at ss_hot (0.14 V across it against a saturation voltage of 0.15 V), which costs some gain there and will show in IIP3, which no bench measures yet.

## The tuned bench

`benches/tuned.spice` puts the locked spiral model between TANK and TANKR, with TANKR and VDD on one source, a 50 ohm noiseless source at IN and 200 fF on OUT, and drives a 1 A AC probe current into TANK to read the tank's admittance.
The bench reads each bias point (VTUNE and IQ) from one AC sweep from 600 to 1200 MHz in 40 MHz steps.
f0 is where the susceptance rises through zero, found on the parabola through the three sweep points around that crossing, and Q is f dB/df / 2G there, with the slope and the conductance taken from the same points.
A sweep whose susceptance changes sign anywhere else, or nowhere, gives no f0.

At mid tuning the bench solves for f0 of 900 MHz and Q of 15.25 in VTUNE and IQ together.
It starts from the point that the sizing script writes into `hand.spice` (the hand IQ, and the VTUNE at which the hand model of the tuner gives 900 MHz), takes the first Jacobian from one step in each, and then makes Newton steps with the Jacobian updated by Broyden's rule, for at most 10 sweeps in all.
It stops sooner once f0 lies within 18 kHz of 900 MHz and 1/Q within 0.2 % of 1/15.25.
VTUNE stays inside the tuning range and, once f0 has been seen on both sides of 900 MHz, between the two VTUNE values that gave them, because the tuning curve is flat below about 0.45 V.
Each IQ step is taken from the Jacobian with the VTUNE step as it was taken, so IQ still settles where VTUNE is held at an edge of its span, and a step of less than 1e-5 of the spans leaves the Jacobian as it is, since it holds more of the solver's noise than of the slope.
IQ stays between 0 and the top of the search (three times the hand figure).
Every mismatch sample starts from the same point, so no sample depends on another.
A search that ends outside Q 15 to 15.5, or more than 1 MHz from 900 MHz, prints `q = 0` and nothing else.

At the setting found, the bench prints the gain from IN to OUT, the noise figure against the source at 290 K (the source resistor is noiseless in the run and its noise is added at 290 K), `idd_ma` (the VDD and TANKR source plus IBIAS and IQ), and a ring-down after a current pulse of 2 mA for about 60 ps (0.12 pC) into TANK, 0.1 ns into the transient.
`ring_decay` is the peak of the whole TANK waveform ten f0 cycles after an early peak, over that early peak, and `ring_q` is the Q that this decay gives.
The early peak is the largest in the period that starts two f0 cycles after the kick, found again within a quarter period of its largest sample, and each peak is read from the parabola through its three samples.
The swing is taken about the operating point at the start of the transient, and the ratio is scaled to exactly ten cycles of the AC f0.
This ring runs at a 35 ps step, which reads the ratio within 2 % of a 20 ps step (`tuned.test`).
In the comparison run of `reports/tuned-speed.md`, `ring_q` read 16.27 against a `q` of 15.25 on the schematic at tt.
The two differ because the spiral's series resistance makes the admittance's Q lower than the Q of the tank's poles, and their ratio of 0.94 compares with 0.89 (1 - R^2 C / L) for a plain tank of the same series RL and parallel C.

At each end of the tuning range the bench steps IQ alone by secant from the IQ and slope found at mid tuning, for at most 7 sweeps, to Q 15.25, runs a ring-down there, and prints `f0_low_mhz` or `f0_high_mhz` only when that ring-down decays.
These two rings run at a 100 ps step and read the late peak five cycles after the early one, with the ratio scaled to ten cycles.
The trapezoidal rule then reads a decay of 0.16 as 0.18, but it maps a decaying mode to a decaying one and a growing mode to a growing one at any step, and the ends ask only which of the two they have.
Last, one sweep at the sizing's mid tuning (VTUNE 0.6 V) with the IQ of mid tuning gives `f0_mid_mhz` and the hand figure of f0.

An extracted netlist has thousands of nodes, so the bench selects ngspice's KLU solver, which solves such a netlist two to three times faster than the default sparse solver.
ngspice 45 has no noise analysis with KLU, so the bench switches to the sparse solver for its one noise run.
A run took 6.8 s of one core on the schematic at ss_hot, against 26.6 s for the bisection bench that it replaced, and 28.8 s on the tiles' extracted view at ss_hot with the inductance at 10.75 nH (see `reports/tuned-speed.md`, which also compares every figure of the two benches).

# Speed of the tuned bench

The `tuned` bench was reworked so that a run fits on an extracted netlist (design review R27).
The earlier bench found VTUNE and IQ by bisection on one-point AC analyses (about 200 of them) and ran three 24 ns ring-downs at a 20 ps step with an eight-cycle lead-in.
The new one reads f0 and Q from one 21-point sweep per bias point, solves VTUNE and IQ by Newton and Broyden steps at mid tuning and by secant steps at the ends, runs its ring-downs with a two-cycle lead-in at 35 ps (mid tuning) and 100 ps (ends), and uses ngspice's KLU solver.
`doc/bandpass.md` describes the method.

All runs below were made on 2026-12-23 with `signoff sim ... tuned --schematic --samples 0 --corner NAME`, each on one core of its own (`taskset -c N`).
The bisection bench is the `benches/tuned.spice` of the commit before this change, run through a copy of `signoff/bandpass.toml` that names it, on the same schematic and hand file.
Times are the wall time of the whole `signoff sim` command, which adds a few seconds to the ngspice run.

## On the schematic

The schematic is the one that `make bandpass` writes (`build/bandpass/bandpass_amp.spice`).

| Figure | tt, bisection | tt, new | ss_hot, bisection | ss_hot, new | ff_cold, bisection | ff_cold, new |
|---|---|---|---|---|---|---|
| `q` | 15.252 | 15.245 | 15.248 | 15.232 | 15.247 | 15.238 |
| `f0_mhz` | 900 | 900 | 900 | 900 | 900 | 899.98 |
| `vtune_v` | 0.64828 | 0.64828 | 0.68329 | 0.6833 | 0.6285 | 0.62854 |
| `iq_ua` | 221.89 | 221.87 | 268.79 | 268.73 | 191.9 | 191.88 |
| `gain_db` | 24.726 | 24.724 | 22.82 | 22.813 | 26.93 | 26.924 |
| `nf_db` | 5.9999 | 5.9999 | 7.3837 | 7.3838 | 4.3861 | 4.3861 |
| `idd_ma` | 5.2097 | 5.2096 | 5.5311 | 5.5307 | 4.9926 | 4.9925 |
| `ring_decay` | 0.14652 | 0.14495 | 0.14573 | 0.14467 | 0.1475 | 0.14538 |
| `ring_q` | 16.358 | 16.266 | 16.311 | 16.25 | 16.414 | 16.291 |
| `f0_low_mhz` | 862.89 | 862.89 | 879.33 | 879.34 | 839.86 | 839.86 |
| `f0_high_mhz` | 945.2 | 945.2 | 944.72 | 944.72 | 946.37 | 946.37 |
| `f0_mid_mhz` | 916.27 | 916.27 | 921.34 | 921.35 | 913.12 | 913.13 |
| `hand_f0_pct` | 0.11875 | 0.1187 | 0.43241 | 0.43286 | 0.46407 | 0.46291 |
| `hand_qbias_pct` | 22.627 | 22.622 | 36.128 | 36.115 | 10.536 | 10.528 |
| `hand_gain_pct` | 11.66 | 11.686 | 39.066 | 39.183 | 13.36 | 13.296 |
| `hand_f_pct` | 10.99 | 10.99 | 35.278 | 35.279 | 29.068 | 29.067 |
| time on one core | 27.3 s | 6.1 s | 26.6 s | 5.9 s | 31.4 s | 5.9 s |

Every figure stays within its tolerance: f0 moved by at most 0.02 MHz (tolerance 1 MHz), the gain by at most 0.007 dB (0.2 dB), the noise figure by at most 0.0001 dB (0.1 dB) and `ring_decay` by at most 0.0021 (0.01).
The hand rows at ss_hot and ff_cold are printed for comparison only, since the specification judges them at tt.

`ring_decay` reads 0.7 to 1.4 % lower than before.
Two changes account for it, and both were measured on the schematic at ss_hot with the new bench.
The shorter lead-in reads the early peak two cycles after the kick instead of eight, where the envelope still falls a little faster than later on, and moved the ratio from 0.1456 (lead-in of eight) to 0.1427 (two), at a 20 ps step.
The coarser step then raises it again, to 0.1446 at 35 ps, because the trapezoidal rule damps a ring less at a larger step.
`ring_q` follows `ring_decay`.
`q` lands 0.007 to 0.016 lower, because the Newton search stops once 1/Q lies within 0.2 % of 1/15.25, where the bisection went on for 14 steps.

## On the tiles' extracted view

The view is the one that `make bandpass-tiles` writes (`build/bandpass/bandpass_amp_tiles.spice`), run through `signoff/bandpass_tiles.toml` with `--at bp_l=10.75e-9`, since at the sizing's 11.98 nH the tiles' capacitance puts 900 MHz outside the tuning range (R26).

| Figure | tt, bisection | tt, new | ss_hot, new | ff_cold, new |
|---|---|---|---|---|
| `q` | 15.252 | 15.242 | 15.245 | 15.24 |
| `f0_mhz` | 900 | 900.01 | 900 | 900 |
| `vtune_v` | 0.64039 | 0.64036 | 0.6673 | 0.62535 |
| `iq_ua` | 257.85 | 257.8 | 328.42 | 214.05 |
| `gain_db` | 23.029 | 23.025 | 21.032 | 25.322 |
| `nf_db` | 6.6311 | 6.6311 | 8.0603 | 4.9512 |
| `idd_ma` | 5.4442 | 5.4438 | 5.9055 | 5.1238 |
| `ring_decay` | 0.14714 | 0.14594 | 0.14686 | 0.14528 |
| `ring_q` | 16.393 | 16.324 | 16.377 | 16.286 |
| `f0_low_mhz` | 868.8 | 868.8 | 881.12 | 850.36 |
| `f0_high_mhz` | 933.5 | 933.49 | 931.17 | 936.41 |
| `f0_mid_mhz` | 910.41 | 910.41 | 912.86 | 909.19 |
| `hand_f0_pct` | 0.76311 | 0.76326 | 0.49313 | 0.89852 |
| `hand_qbias_pct` | 33.419 | 33.407 | 47.725 | 19.796 |
| `hand_gain_pct` | 35.761 | 35.815 | 70.856 | 4.2619 |
| `hand_f_pct` | 23.031 | 23.031 | 44.615 | 13.319 |
| time on one core | 6 min 1 s | 32.0 s | 29.5 s | 29.6 s |

The bisection bench was run on the view at tt only, which took 6 min 1 s.
At tt every figure of the new bench lies within its tolerance of the bisection bench's.
A full run at ss_hot took 29.5 s, within the 40 s that the plan allows.
The same run shows the noise figure at ss_hot at 8.06 dB, past the 8 dB row, once the tiles' parasitics are counted, and `hand_q` and `hand_gain` past their 30 % at tt, which the crossings work takes up (R26).

In a profile of the new bench on the view at tt, with the 31-point sweep that it first had, the three ring-downs took 16.7 s, the 15 sweeps 9.1 s, the operating points and the noise run 1.8 s, and reading the netlist about 2.5 s.
The 21-point sweep took the run from 30.7 to 26.8 s of ngspice alone, with f0 unchanged to 0.001 MHz.

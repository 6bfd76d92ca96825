# Speed of the tuned bench

The `tuned` bench was reworked so that a run fits on an extracted netlist (design review R27).
The earlier bench found VTUNE and IQ by bisection on one-point AC analyses (about 200 of them) and ran three 24 ns ring-downs at a 20 ps step with an eight-cycle lead-in.
The new one reads f0 and Q from one 16-point sweep per bias point, solves VTUNE and IQ by Newton and Broyden steps at mid tuning and by secant steps at the ends, and uses ngspice's KLU solver.
Its ring-downs have a two-cycle lead-in and read ten cycles at a 35 ps step at mid tuning, and five cycles at a 100 ps step at the ends.
`doc/bandpass.md` describes the method.

All runs below were made on 2026-12-23 with `signoff sim ... tuned --schematic --samples 0 --corner NAME`, each on one core of its own (`taskset -c N`).
The bisection bench is the `benches/tuned.spice` of the commit before this change, run through a copy of `signoff/bandpass.toml` that names it, on the same schematic and hand file.
Times are the wall time of the whole `signoff sim` command, which adds one to a few seconds to the ngspice run.
The speed of this machine varied during the day: the same deck of an earlier version of the new bench took 29.5 s at one time and 41.5 s at another, with ngspice alone at 31 to 32 s.
The sweep was then cut from 21 to 16 points, the ends' rings from ten cycles to five, and the separate operating point before each ring was dropped, and the figures below come from the bench as committed.

## On the schematic

The schematic is the one that `make bandpass` writes (`build/bandpass/bandpass_amp.spice`).

| Figure | tt, bisection | tt, new | ss_hot, bisection | ss_hot, new | ff_cold, bisection | ff_cold, new |
|---|---|---|---|---|---|---|
| `q` | 15.252 | 15.25 | 15.248 | 15.232 | 15.247 | 15.234 |
| `f0_mhz` | 900 | 900 | 900 | 900 | 900 | 899.98 |
| `vtune_v` | 0.64828 | 0.64828 | 0.68329 | 0.68331 | 0.6285 | 0.62854 |
| `iq_ua` | 221.89 | 221.91 | 268.79 | 268.75 | 191.9 | 191.9 |
| `gain_db` | 24.726 | 24.729 | 22.82 | 22.814 | 26.93 | 26.926 |
| `nf_db` | 5.9999 | 5.9999 | 7.3837 | 7.3838 | 4.3861 | 4.3861 |
| `idd_ma` | 5.2097 | 5.2099 | 5.5311 | 5.5309 | 4.9926 | 4.9927 |
| `ring_decay` | 0.14652 | 0.14509 | 0.14573 | 0.14472 | 0.1475 | 0.14544 |
| `ring_q` | 16.358 | 16.274 | 16.311 | 16.253 | 16.414 | 16.295 |
| `f0_low_mhz` | 862.89 | 862.89 | 879.33 | 879.33 | 839.86 | 839.86 |
| `f0_high_mhz` | 945.2 | 945.2 | 944.72 | 944.72 | 946.37 | 946.37 |
| `f0_mid_mhz` | 916.27 | 916.27 | 921.34 | 921.35 | 913.12 | 913.13 |
| `hand_f0_pct` | 0.11875 | 0.11879 | 0.43241 | 0.4328 | 0.46407 | 0.46292 |
| `hand_qbias_pct` | 22.627 | 22.634 | 36.128 | 36.119 | 10.536 | 10.534 |
| `hand_gain_pct` | 11.66 | 11.623 | 39.066 | 39.153 | 13.36 | 13.319 |
| `hand_f_pct` | 10.99 | 10.99 | 35.278 | 35.279 | 29.068 | 29.067 |
| time on one core | 27.3 s | 6.7 s | 26.6 s | 6.8 s | 31.4 s | 8.3 s |

Every figure stays within its tolerance: f0 moved by at most 0.02 MHz (tolerance 1 MHz), the gain by at most 0.006 dB (0.2 dB), the noise figure by at most 0.0001 dB (0.1 dB) and `ring_decay` by at most 0.0021 (0.01).
The hand rows at ss_hot and ff_cold are printed for comparison only, since the specification judges them at tt.

`ring_decay` reads 0.7 to 1.4 % lower than before.
Two changes account for it, and both were measured on the schematic at ss_hot with the new bench.
The shorter lead-in reads the early peak two cycles after the kick instead of eight, where the envelope still falls a little faster than later on, and moved the ratio from 0.1456 (lead-in of eight) to 0.1427 (two), at a 20 ps step.
The coarser step then raises it again, to 0.1446 at 35 ps, because the trapezoidal rule damps a ring less at a larger step.
`ring_q` follows `ring_decay`.
`q` lands up to 0.016 lower, because the Newton search stops once 1/Q lies within 0.2 % of 1/15.25, where the bisection went on for 14 steps.

## On the tiles' extracted view

The view is the one that `make bandpass-tiles` writes (`build/bandpass/bandpass_amp_tiles.spice`), run through `signoff/bandpass_tiles.toml` with `--at bp_l=10.75e-9`, since at the sizing's 11.98 nH the tiles' capacitance puts 900 MHz outside the tuning range (R26).

| Figure | tt, bisection | tt, new | ss_hot, new | ff_cold, new |
|---|---|---|---|---|
| `q` | 15.252 | 15.248 | 15.245 | 15.244 |
| `f0_mhz` | 900 | 900 | 900 | 900 |
| `vtune_v` | 0.64039 | 0.64037 | 0.66732 | 0.62536 |
| `iq_ua` | 257.85 | 257.85 | 328.45 | 214.08 |
| `gain_db` | 23.029 | 23.031 | 21.034 | 25.326 |
| `nf_db` | 6.6311 | 6.6311 | 8.0603 | 4.9512 |
| `idd_ma` | 5.4442 | 5.4441 | 5.9057 | 5.124 |
| `ring_decay` | 0.14714 | 0.1461 | 0.14691 | 0.14541 |
| `ring_q` | 16.393 | 16.333 | 16.38 | 16.293 |
| `f0_low_mhz` | 868.8 | 868.8 | 881.12 | 850.36 |
| `f0_high_mhz` | 933.5 | 933.5 | 931.17 | 936.41 |
| `f0_mid_mhz` | 910.41 | 910.41 | 912.86 | 909.19 |
| `hand_f0_pct` | 0.76311 | 0.76329 | 0.49317 | 0.8985 |
| `hand_qbias_pct` | 33.419 | 33.418 | 47.73 | 19.807 |
| `hand_gain_pct` | 35.761 | 35.731 | 70.819 | 4.2077 |
| `hand_f_pct` | 23.031 | 23.03 | 44.615 | 13.319 |
| time on one core | 6 min 1 s | 25.7 s | 28.8 s | 27.5 s |

The bisection bench was run on the view at tt only, which took 6 min 1 s.
At tt every figure of the new bench lies within its tolerance of the bisection bench's (f0 unchanged, gain 0.002 dB, `ring_decay` 0.0010).
A full run at ss_hot took 28.8 s, within the 40 s that the plan allows, and ngspice alone took 25.8 s at ff_cold.
The same runs show the noise figure at ss_hot at 8.06 dB, past the 8 dB row, once the tiles' parasitics are counted, and `hand_q` and `hand_gain` past their 30 % at tt, which the crossings work takes up (R26).

In a profile of an earlier version of the new bench on the view at tt, with a 31-point sweep and ten-cycle rings at the ends, the three ring-downs took 16.7 s, the 15 sweeps 9.1 s, the operating points and the noise run 1.8 s, and reading the netlist about 2.5 s.

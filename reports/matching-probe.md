# Mismatch probe for the pair and mirror

`reports/matching_probe.tcl` runs nfet_01v8_lvt mirrors and pairs drawn as plain finger instances (no layout) on the kit's continuous models at tt, with the mismatch switch on, over 20 seeds each.
It was run once on 2026-12-22 with `tclsh reports/matching_probe.tcl` (40 s on one core), and the table below is its output.
The mirror figure is the output current error in percent with the output held at the input's voltage, and the pair figure is the input offset in mV with 20 uA of tail current.

| Size | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| mirror, 8 + 8 fingers of 4 um, L 0.35 um, 500 uA | -0.191 | 1.708 | -5.315 | 4.934 |
| mirror, 8 + 8 fingers of 4 um, L 0.35 um, 2 mA | -0.083 | 0.770 | -2.392 | 2.226 |
| mirror, 8 + 8 fingers of 4 um, L 1 um, 100 uA | -0.144 | 1.295 | -4.028 | 3.740 |
| mirror, 8 + 8 fingers of 4 um, L 2 um, 100 uA | -0.073 | 0.676 | -2.100 | 1.954 |
| mirror, 4 + 4 fingers of 4 um, L 4 um, 100 uA | -0.104 | 0.533 | -1.702 | 1.494 |
| mirror, 8 + 8 fingers of 4 um, L 4 um, 100 uA | -0.037 | 0.342 | -1.061 | 0.988 |
| pair, 16 + 16 fingers of 4 um, L 0.35 um | -0.481 | 1.790 | -5.850 | 4.889 |
| pair, 32 + 32 fingers of 4 um, L 0.35 um | 0.012 | 1.226 | -3.666 | 3.690 |

At L 0.35 um a 1:1 mirror meets the 3 % bound of `mirror_error_mc` only near 2 mA, which no bias network of either block can spend, so the mirror tiles are drawn at longer lengths and the reference mirror case uses L 4 um.
The reference pair keeps L 0.35 um and 32 fingers a side, because its offset at that size lies inside the 5 mV bound of `pair_offset`.
Twenty seeds estimate sigma to about 16 %, so these figures choose the sizes and the sign-off runs over 30 seeds judge them.

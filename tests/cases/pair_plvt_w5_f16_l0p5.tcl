# Largest pfet_01v8_lvt pair, at L 0.5 um
package require hoya
hoya::pair pair_plvt_w5_f16_l0p5 -type plvt -width 5 -length 0.5 -fingers 16

# pfet_01v8_lvt 1:1 mirror at L 4 um, as an active load
package require hoya
hoya::mirror mirror_plvt_w5_f4_r1_l4 -type plvt -width 5 -length 4 -fingers 4 -ratio 1 -dummies 2

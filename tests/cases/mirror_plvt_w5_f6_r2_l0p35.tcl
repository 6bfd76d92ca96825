# pfet_01v8_lvt mirror at L 0.35 um with an input group at the centre
package require hoya
hoya::mirror mirror_plvt_w5_f6_r2_l0p35 -type plvt -width 5 -length 0.35 -fingers 6 -ratio 2

# pfet_01v8_lvt mirror of ratio 1
package require hoya
hoya::mirror mirror_plvt_w5_f4_r1 -type plvt -width 5 -fingers 4 -ratio 1

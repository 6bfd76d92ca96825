# Smallest pfet_01v8_lvt mirror
package require hoya
hoya::mirror mirror_plvt_w1_f2_r2 -type plvt -width 1 -fingers 2 -ratio 2

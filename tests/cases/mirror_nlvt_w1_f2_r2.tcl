# Smallest nfet_01v8_lvt mirror
package require hoya
hoya::mirror mirror_nlvt_w1_f2_r2 -type nlvt -width 1 -fingers 2 -ratio 2

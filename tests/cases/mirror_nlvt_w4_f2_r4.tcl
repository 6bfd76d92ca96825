# nfet_01v8_lvt mirror of ratio 4
package require hoya
hoya::mirror mirror_nlvt_w4_f2_r4 -type nlvt -width 4 -fingers 2 -ratio 4

# Reference nfet_01v8_lvt mirror at L 4 um, measured by the mirror bench
package require hoya
hoya::mirror mirror_nlvt_w4_f4_r1_l4 -type nlvt -width 4 -length 4 -fingers 4 -ratio 1 -dummies 2

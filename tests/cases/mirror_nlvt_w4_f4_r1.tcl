# nfet_01v8_lvt 1:1 mirror at L 0.5 um
package require hoya
hoya::mirror mirror_nlvt_w4_f4_r1 -type nlvt -width 4 -length 0.5 -fingers 4 -ratio 1 -dummies 2

# Largest nfet_01v8_lvt mirror, ratio 8 with four dummies at each end
package require hoya
hoya::mirror mirror_nlvt_w4_f8_r8 -type nlvt -width 4 -fingers 8 -ratio 8 -dummies 4

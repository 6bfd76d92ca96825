# nfet_01v8_lvt pair at L 0.5 um with four dummies at each end
package require hoya
hoya::pair pair_nlvt_w4_f8_l0p5 -type nlvt -width 4 -length 0.5 -fingers 8 -dummies 4

# Reference nfet_01v8_lvt pair, measured by the pair bench
package require hoya
hoya::pair pair_nlvt_w4_f32 -type nlvt -width 4 -fingers 32 -dummies 2

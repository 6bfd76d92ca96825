# Smallest nfet_01v8_lvt pair
package require hoya
hoya::pair pair_nlvt_w1_f4 -type nlvt -width 1 -fingers 4

# Smallest pfet_01v8_lvt pair
package require hoya
hoya::pair pair_plvt_w1_f4 -type plvt -width 1 -fingers 4

# Middle pfet_01v8_lvt pair
package require hoya
hoya::pair pair_plvt_w5_f8 -type plvt -width 5 -fingers 8

# Smallest pfet_01v8_lvt RF device
package require hoya
hoya::device dev_plvt_w1_f2 -type plvt -width 1 -fingers 2

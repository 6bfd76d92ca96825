# Smallest nfet_01v8_lvt RF device
package require hoya
hoya::device dev_nlvt_w1_f2 -type nlvt -width 1 -fingers 2

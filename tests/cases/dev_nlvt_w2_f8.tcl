# Middle nfet_01v8_lvt RF device
package require hoya
hoya::device dev_nlvt_w2_f8 -type nlvt -width 2 -fingers 8

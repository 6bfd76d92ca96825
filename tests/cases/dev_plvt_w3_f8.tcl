# Middle pfet_01v8_lvt RF device
package require hoya
hoya::device dev_plvt_w3_f8 -type plvt -width 3 -fingers 8

# Largest nfet_01v8_lvt RF device, measured by the rf bench
package require hoya
hoya::device dev_nlvt_w4_f16 -type nlvt -width 4 -fingers 16

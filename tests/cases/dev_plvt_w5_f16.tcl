# Largest pfet_01v8_lvt RF device
package require hoya
hoya::device dev_plvt_w5_f16 -type plvt -width 5 -fingers 16

# Smallest nfet_03v3_nvt RF device
package require hoya
hoya::device dev_nnvt_w1_f2 -type nnvt -width 1 -fingers 2

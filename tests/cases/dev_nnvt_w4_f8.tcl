# Largest nfet_03v3_nvt RF device
package require hoya
hoya::device dev_nnvt_w4_f8 -type nnvt -width 4 -fingers 8

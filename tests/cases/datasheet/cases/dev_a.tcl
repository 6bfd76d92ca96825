# Small device
package require hoya
hoya::device dev_a -type nlvt -width 1 -fingers 2

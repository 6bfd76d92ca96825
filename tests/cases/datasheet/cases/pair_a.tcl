# A pair
package require hoya
hoya::pair pair_a -type nlvt -width 4 -fingers 32

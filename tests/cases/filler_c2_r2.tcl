# Smallest bypass filler
package require hoya
hoya::filler filler_c2_r2 -columns 2 -rows 2

# Square bypass filler of 16 units
package require hoya
hoya::filler filler_c4_r4 -columns 4 -rows 4

# Wide bypass filler of 32 units
package require hoya
hoya::filler filler_c8_r4 -columns 8 -rows 4

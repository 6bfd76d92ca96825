# One MIM unit with no dummy border
package require hoya
hoya::mim mim_r1_c1_d0 -rows 1 -columns 1 -dummies 0

# MIM array with a dummy border two units wide
package require hoya
hoya::mim mim_r4_c4_d2 -rows 4 -columns 4 -dummies 2

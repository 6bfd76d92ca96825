# Largest MIM array case, one dummy unit around it
package require hoya
hoya::mim mim_r8_c8 -rows 8 -columns 8 -dummies 1

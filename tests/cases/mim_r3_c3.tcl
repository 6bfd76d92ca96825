# MIM array of about 1.5 pF for the tank, one dummy unit around it
package require hoya
hoya::mim mim_r3_c3 -rows 3 -columns 3 -dummies 1

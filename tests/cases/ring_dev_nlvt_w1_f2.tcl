# Second ring, two strips wide, around the smallest device tile
package require hoya
hoya::ring ring_dev_nlvt_w1_f2 -cell dev_nlvt_w1_f2 -spacing 0.6 -strips 2

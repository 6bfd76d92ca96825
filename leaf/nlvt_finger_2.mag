magic
tech sky130A
magscale 1 2
timestamp 1797974165
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmoslvt >>
rect 31 106 101 506
<< ndiff >>
rect -29 494 31 506
rect -29 118 -17 494
rect 17 118 31 494
rect -29 106 31 118
rect 101 494 161 506
rect 101 118 115 494
rect 149 118 161 494
rect 101 106 161 118
<< ndiffc >>
rect -17 118 17 494
rect 115 118 149 494
<< poly >>
rect 0 596 132 612
rect 0 562 31 596
rect 101 562 132 596
rect 0 546 132 562
rect 31 506 101 546
rect 31 66 101 106
rect 0 50 132 66
rect 0 16 31 50
rect 101 16 132 50
rect 0 0 132 16
<< polycont >>
rect 31 562 101 596
rect 31 16 101 50
<< locali >>
rect 0 562 31 596
rect 101 562 132 596
rect -17 494 17 510
rect -17 102 17 118
rect 115 494 149 510
rect 115 102 149 118
rect 0 16 31 50
rect 101 16 132 50
<< viali >>
rect 49 562 83 596
rect -17 130 17 482
rect 115 130 149 482
rect 49 16 83 50
<< metal1 >>
rect 0 596 132 602
rect 0 562 49 596
rect 83 562 132 596
rect 0 556 132 562
rect -26 482 26 494
rect -26 130 -17 482
rect 17 130 26 482
rect -26 118 26 130
rect 106 482 158 494
rect 106 130 115 482
rect 149 130 158 482
rect 106 118 158 130
rect 0 50 132 56
rect 0 16 49 50
rect 83 16 132 50
rect 0 10 132 16
<< properties >>
string FIXED_BBOX 0 0 132 612
string generator leaf/draw.tcl
<< end >>

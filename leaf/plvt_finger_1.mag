magic
tech sky130A
magscale 1 2
timestamp 1797980613
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -65 0 197 532
<< pmoslvt >>
rect 31 226 101 426
<< pdiff >>
rect -29 414 31 426
rect -29 238 -17 414
rect 17 238 31 414
rect -29 226 31 238
rect 101 414 161 426
rect 101 238 115 414
rect 149 238 161 414
rect 101 226 161 238
<< pdiffc >>
rect -17 238 17 414
rect 115 238 149 414
<< nsubdiff >>
rect 0 82 132 94
rect 0 48 49 82
rect 83 48 132 82
rect 0 36 132 48
<< nsubdiffcont >>
rect 49 48 83 82
<< poly >>
rect 0 516 132 532
rect 0 482 31 516
rect 101 482 132 516
rect 0 466 132 482
rect 31 426 101 466
rect 31 186 101 226
rect 0 170 132 186
rect 0 136 31 170
rect 101 136 132 170
rect 0 120 132 136
<< polycont >>
rect 31 482 101 516
rect 31 136 101 170
<< locali >>
rect 0 482 31 516
rect 101 482 132 516
rect -17 414 17 430
rect -17 222 17 238
rect 115 414 149 430
rect 115 222 149 238
rect 0 136 31 170
rect 101 136 132 170
rect 0 82 132 94
rect 0 48 49 82
rect 83 48 132 82
rect 0 36 132 48
<< viali >>
rect 49 482 83 516
rect -17 250 17 402
rect 115 250 149 402
rect 49 136 83 170
rect 49 48 83 82
<< metal1 >>
rect 0 516 132 522
rect 0 482 49 516
rect 83 482 132 516
rect 0 476 132 482
rect -26 402 26 414
rect -26 250 -17 402
rect 17 250 26 402
rect -26 238 26 250
rect 106 402 158 414
rect 106 250 115 402
rect 149 250 158 402
rect 106 238 158 250
rect 0 170 132 176
rect 0 136 49 170
rect 83 136 132 170
rect 0 130 132 136
rect 0 82 132 94
rect 0 48 49 82
rect 83 48 132 82
rect 0 36 132 48
<< properties >>
string FIXED_BBOX 0 0 132 532
string generator leaf/draw.tcl
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1797974165
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmoslvt >>
rect 31 106 101 306
<< ndiff >>
rect -29 294 31 306
rect -29 118 -17 294
rect 17 118 31 294
rect -29 106 31 118
rect 101 294 161 306
rect 101 118 115 294
rect 149 118 161 294
rect 101 106 161 118
<< ndiffc >>
rect -17 118 17 294
rect 115 118 149 294
<< poly >>
rect 0 396 132 412
rect 0 362 31 396
rect 101 362 132 396
rect 0 346 132 362
rect 31 306 101 346
rect 31 66 101 106
rect 0 50 132 66
rect 0 16 31 50
rect 101 16 132 50
rect 0 0 132 16
<< polycont >>
rect 31 362 101 396
rect 31 16 101 50
<< locali >>
rect 0 362 31 396
rect 101 362 132 396
rect -17 294 17 310
rect -17 102 17 118
rect 115 294 149 310
rect 115 102 149 118
rect 0 16 31 50
rect 101 16 132 50
<< viali >>
rect 49 362 83 396
rect -17 130 17 282
rect 115 130 149 282
rect 49 16 83 50
<< metal1 >>
rect 0 396 132 402
rect 0 362 49 396
rect 83 362 132 396
rect 0 356 132 362
rect -26 282 26 294
rect -26 130 -17 282
rect 17 130 26 282
rect -26 118 26 130
rect 106 282 158 294
rect 106 130 115 282
rect 149 130 158 282
rect 106 118 158 130
rect 0 50 132 56
rect 0 16 49 50
rect 83 16 132 50
rect 0 10 132 16
<< properties >>
string FIXED_BBOX 0 0 132 412
string generator leaf/draw.tcl
<< end >>

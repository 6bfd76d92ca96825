magic
tech sky130A
magscale 1 2
timestamp 1797980613
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nnmos >>
rect 30 106 130 306
<< mvndiff >>
rect -29 294 30 306
rect -29 118 -17 294
rect 17 118 30 294
rect -29 106 30 118
rect 130 294 189 306
rect 130 118 143 294
rect 177 118 189 294
rect 130 106 189 118
<< mvndiffc >>
rect -17 118 17 294
rect 143 118 177 294
<< poly >>
rect 0 396 160 412
rect 0 362 30 396
rect 130 362 160 396
rect 0 346 160 362
rect 30 306 130 346
rect 30 66 130 106
rect 0 50 160 66
rect 0 16 30 50
rect 130 16 160 50
rect 0 0 160 16
<< polycont >>
rect 30 362 130 396
rect 30 16 130 50
<< locali >>
rect 0 362 30 396
rect 130 362 160 396
rect -17 294 17 310
rect -17 102 17 118
rect 143 294 177 310
rect 143 102 177 118
rect 0 16 30 50
rect 130 16 160 50
<< viali >>
rect 63 362 97 396
rect -17 130 17 282
rect 143 130 177 282
rect 63 16 97 50
<< metal1 >>
rect 0 396 160 402
rect 0 362 63 396
rect 97 362 160 396
rect 0 356 160 362
rect -26 282 26 294
rect -26 130 -17 282
rect 17 130 26 282
rect -26 118 26 130
rect 134 282 186 294
rect 134 130 143 282
rect 177 130 186 282
rect 134 118 186 130
rect 0 50 160 56
rect 0 16 63 50
rect 97 16 160 50
rect 0 10 160 16
<< properties >>
string FIXED_BBOX 0 0 160 412
string generator leaf/draw.tcl
<< end >>

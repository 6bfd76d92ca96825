magic
tech sky130A
magscale 1 2
timestamp 1797982217
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmoslvt >>
rect 30 106 130 306
rect 190 106 290 306
<< ndiff >>
rect -29 294 30 306
rect -29 118 -17 294
rect 17 118 30 294
rect -29 106 30 118
rect 130 294 190 306
rect 130 118 143 294
rect 177 118 190 294
rect 130 106 190 118
rect 290 294 349 306
rect 290 118 303 294
rect 337 118 349 294
rect 290 106 349 118
<< ndiffc >>
rect -17 118 17 294
rect 143 118 177 294
rect 303 118 337 294
<< poly >>
rect 30 306 130 346
rect 190 306 290 346
rect 30 66 130 106
rect 190 66 290 106
rect 30 50 290 66
rect 30 16 46 50
rect 114 16 206 50
rect 274 16 290 50
rect 30 0 290 16
<< polycont >>
rect 46 16 114 50
rect 206 16 274 50
<< locali >>
rect -17 294 17 310
rect -17 102 17 118
rect 143 294 177 310
rect 143 102 177 118
rect 303 294 337 310
rect 303 102 337 118
rect 30 16 46 50
rect 114 16 206 50
rect 274 16 290 50
<< viali >>
rect -17 130 17 282
rect 143 130 177 282
rect 303 130 337 282
rect 63 16 97 50
rect 223 16 257 50
<< metal1 >>
rect -26 282 26 294
rect -26 130 -17 282
rect 17 130 26 282
rect -26 118 26 130
rect 134 282 186 294
rect 134 130 143 282
rect 177 130 186 282
rect 134 118 186 130
rect 294 282 346 294
rect 294 130 303 282
rect 337 130 346 282
rect 294 118 346 130
rect 30 50 290 56
rect 30 16 63 50
rect 97 16 223 50
rect 257 16 290 50
rect 30 10 290 16
<< properties >>
string FIXED_BBOX 0 0 320 412
string generator leaf/draw.tcl
<< end >>

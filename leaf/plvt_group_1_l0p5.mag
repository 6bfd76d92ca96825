magic
tech sky130A
magscale 1 2
timestamp 1797982217
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -65 0 385 652
<< pmoslvt >>
rect 30 226 130 426
rect 190 226 290 426
<< pdiff >>
rect -29 414 30 426
rect -29 238 -17 414
rect 17 238 30 414
rect -29 226 30 238
rect 130 414 190 426
rect 130 238 143 414
rect 177 238 190 414
rect 130 226 190 238
rect 290 414 349 426
rect 290 238 303 414
rect 337 238 349 414
rect 290 226 349 238
<< pdiffc >>
rect -17 238 17 414
rect 143 238 177 414
rect 303 238 337 414
<< nsubdiff >>
rect 0 604 320 616
rect 0 570 63 604
rect 97 570 223 604
rect 257 570 320 604
rect 0 558 320 570
rect 0 82 320 94
rect 0 48 63 82
rect 97 48 223 82
rect 257 48 320 82
rect 0 36 320 48
<< nsubdiffcont >>
rect 63 570 97 604
rect 223 570 257 604
rect 63 48 97 82
rect 223 48 257 82
<< poly >>
rect 30 426 130 466
rect 190 426 290 466
rect 30 186 130 226
rect 190 186 290 226
rect 30 170 290 186
rect 30 136 46 170
rect 114 136 206 170
rect 274 136 290 170
rect 30 120 290 136
<< polycont >>
rect 46 136 114 170
rect 206 136 274 170
<< locali >>
rect 0 604 320 616
rect 0 570 63 604
rect 97 570 223 604
rect 257 570 320 604
rect 0 558 320 570
rect -17 414 17 430
rect -17 222 17 238
rect 143 414 177 430
rect 143 222 177 238
rect 303 414 337 430
rect 303 222 337 238
rect 30 136 46 170
rect 114 136 206 170
rect 274 136 290 170
rect 0 82 320 94
rect 0 48 63 82
rect 97 48 223 82
rect 257 48 320 82
rect 0 36 320 48
<< viali >>
rect 63 570 97 604
rect 223 570 257 604
rect -17 250 17 402
rect 143 250 177 402
rect 303 250 337 402
rect 63 136 97 170
rect 223 136 257 170
rect 63 48 97 82
rect 223 48 257 82
<< metal1 >>
rect 0 604 320 616
rect 0 570 63 604
rect 97 570 223 604
rect 257 570 320 604
rect 0 558 320 570
rect -26 402 26 414
rect -26 250 -17 402
rect 17 250 26 402
rect -26 238 26 250
rect 134 402 186 414
rect 134 250 143 402
rect 177 250 186 402
rect 134 238 186 250
rect 294 402 346 414
rect 294 250 303 402
rect 337 250 346 402
rect 294 238 346 250
rect 30 170 290 176
rect 30 136 63 170
rect 97 136 223 170
rect 257 136 290 170
rect 30 130 290 136
rect 0 82 320 94
rect 0 48 63 82
rect 97 48 223 82
rect 257 48 320 82
rect 0 36 320 48
<< properties >>
string FIXED_BBOX 0 0 320 652
string generator leaf/draw.tcl
<< end >>

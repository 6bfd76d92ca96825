magic
tech sky130A
magscale 1 2
timestamp 1797982217
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -65 0 329 652
<< pmoslvt >>
rect 31 226 101 426
rect 163 226 233 426
<< pdiff >>
rect -29 414 31 426
rect -29 238 -17 414
rect 17 238 31 414
rect -29 226 31 238
rect 101 414 163 426
rect 101 238 115 414
rect 149 238 163 414
rect 101 226 163 238
rect 233 414 293 426
rect 233 238 247 414
rect 281 238 293 414
rect 233 226 293 238
<< pdiffc >>
rect -17 238 17 414
rect 115 238 149 414
rect 247 238 281 414
<< nsubdiff >>
rect 0 604 264 616
rect 0 570 49 604
rect 83 570 181 604
rect 215 570 264 604
rect 0 558 264 570
rect 0 82 264 94
rect 0 48 49 82
rect 83 48 181 82
rect 215 48 264 82
rect 0 36 264 48
<< nsubdiffcont >>
rect 49 570 83 604
rect 181 570 215 604
rect 49 48 83 82
rect 181 48 215 82
<< poly >>
rect 31 426 101 466
rect 163 426 233 466
rect 31 186 101 226
rect 163 186 233 226
rect 31 170 233 186
rect 31 136 47 170
rect 85 136 179 170
rect 217 136 233 170
rect 31 120 233 136
<< polycont >>
rect 47 136 85 170
rect 179 136 217 170
<< locali >>
rect 0 604 264 616
rect 0 570 49 604
rect 83 570 181 604
rect 215 570 264 604
rect 0 558 264 570
rect -17 414 17 430
rect -17 222 17 238
rect 115 414 149 430
rect 115 222 149 238
rect 247 414 281 430
rect 247 222 281 238
rect 31 136 47 170
rect 85 136 179 170
rect 217 136 233 170
rect 0 82 264 94
rect 0 48 49 82
rect 83 48 181 82
rect 215 48 264 82
rect 0 36 264 48
<< viali >>
rect 49 570 83 604
rect 181 570 215 604
rect -17 250 17 402
rect 115 250 149 402
rect 247 250 281 402
rect 49 136 83 170
rect 181 136 215 170
rect 49 48 83 82
rect 181 48 215 82
<< metal1 >>
rect 0 604 264 616
rect 0 570 49 604
rect 83 570 181 604
rect 215 570 264 604
rect 0 558 264 570
rect -26 402 26 414
rect -26 250 -17 402
rect 17 250 26 402
rect -26 238 26 250
rect 106 402 158 414
rect 106 250 115 402
rect 149 250 158 402
rect 106 238 158 250
rect 238 402 290 414
rect 238 250 247 402
rect 281 250 290 402
rect 238 238 290 250
rect 31 170 233 176
rect 31 136 49 170
rect 83 136 181 170
rect 215 136 233 170
rect 31 130 233 136
rect 0 82 264 94
rect 0 48 49 82
rect 83 48 181 82
rect 215 48 264 82
rect 0 36 264 48
<< properties >>
string FIXED_BBOX 0 0 264 652
string generator leaf/draw.tcl
<< end >>

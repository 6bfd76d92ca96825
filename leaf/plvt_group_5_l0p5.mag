magic
tech sky130A
magscale 1 2
timestamp 1797982217
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -65 0 385 1452
<< pmoslvt >>
rect 30 226 130 1226
rect 190 226 290 1226
<< pdiff >>
rect -29 1214 30 1226
rect -29 238 -17 1214
rect 17 238 30 1214
rect -29 226 30 238
rect 130 1214 190 1226
rect 130 238 143 1214
rect 177 238 190 1214
rect 130 226 190 238
rect 290 1214 349 1226
rect 290 238 303 1214
rect 337 238 349 1214
rect 290 226 349 238
<< pdiffc >>
rect -17 238 17 1214
rect 143 238 177 1214
rect 303 238 337 1214
<< nsubdiff >>
rect 0 1404 320 1416
rect 0 1370 63 1404
rect 97 1370 223 1404
rect 257 1370 320 1404
rect 0 1358 320 1370
rect 0 82 320 94
rect 0 48 63 82
rect 97 48 223 82
rect 257 48 320 82
rect 0 36 320 48
<< nsubdiffcont >>
rect 63 1370 97 1404
rect 223 1370 257 1404
rect 63 48 97 82
rect 223 48 257 82
<< poly >>
rect 30 1226 130 1266
rect 190 1226 290 1266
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
rect 0 1404 320 1416
rect 0 1370 63 1404
rect 97 1370 223 1404
rect 257 1370 320 1404
rect 0 1358 320 1370
rect -17 1214 17 1230
rect -17 222 17 238
rect 143 1214 177 1230
rect 143 222 177 238
rect 303 1214 337 1230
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
rect 63 1370 97 1404
rect 223 1370 257 1404
rect -17 250 17 1202
rect 143 250 177 1202
rect 303 250 337 1202
rect 63 136 97 170
rect 223 136 257 170
rect 63 48 97 82
rect 223 48 257 82
<< metal1 >>
rect 0 1404 320 1416
rect 0 1370 63 1404
rect 97 1370 223 1404
rect 257 1370 320 1404
rect 0 1358 320 1370
rect -26 1202 26 1214
rect -26 250 -17 1202
rect 17 250 26 1202
rect -26 238 26 250
rect 134 1202 186 1214
rect 134 250 143 1202
rect 177 250 186 1202
rect 134 238 186 250
rect 294 1202 346 1214
rect 294 250 303 1202
rect 337 250 346 1202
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
string FIXED_BBOX 0 0 320 1452
string generator leaf/draw.tcl
<< end >>

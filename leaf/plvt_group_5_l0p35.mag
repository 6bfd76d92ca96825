magic
tech sky130A
magscale 1 2
timestamp 1797982217
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -65 0 329 1452
<< pmoslvt >>
rect 31 226 101 1226
rect 163 226 233 1226
<< pdiff >>
rect -29 1214 31 1226
rect -29 238 -17 1214
rect 17 238 31 1214
rect -29 226 31 238
rect 101 1214 163 1226
rect 101 238 115 1214
rect 149 238 163 1214
rect 101 226 163 238
rect 233 1214 293 1226
rect 233 238 247 1214
rect 281 238 293 1214
rect 233 226 293 238
<< pdiffc >>
rect -17 238 17 1214
rect 115 238 149 1214
rect 247 238 281 1214
<< nsubdiff >>
rect 0 1404 264 1416
rect 0 1370 49 1404
rect 83 1370 181 1404
rect 215 1370 264 1404
rect 0 1358 264 1370
rect 0 82 264 94
rect 0 48 49 82
rect 83 48 181 82
rect 215 48 264 82
rect 0 36 264 48
<< nsubdiffcont >>
rect 49 1370 83 1404
rect 181 1370 215 1404
rect 49 48 83 82
rect 181 48 215 82
<< poly >>
rect 31 1226 101 1266
rect 163 1226 233 1266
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
rect 0 1404 264 1416
rect 0 1370 49 1404
rect 83 1370 181 1404
rect 215 1370 264 1404
rect 0 1358 264 1370
rect -17 1214 17 1230
rect -17 222 17 238
rect 115 1214 149 1230
rect 115 222 149 238
rect 247 1214 281 1230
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
rect 49 1370 83 1404
rect 181 1370 215 1404
rect -17 250 17 1202
rect 115 250 149 1202
rect 247 250 281 1202
rect 49 136 83 170
rect 181 136 215 170
rect 49 48 83 82
rect 181 48 215 82
<< metal1 >>
rect 0 1404 264 1416
rect 0 1370 49 1404
rect 83 1370 181 1404
rect 215 1370 264 1404
rect 0 1358 264 1370
rect -26 1202 26 1214
rect -26 250 -17 1202
rect 17 250 26 1202
rect -26 238 26 250
rect 106 1202 158 1214
rect 106 250 115 1202
rect 149 250 158 1202
rect 106 238 158 250
rect 238 1202 290 1214
rect 238 250 247 1202
rect 281 250 290 1202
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
string FIXED_BBOX 0 0 264 1452
string generator leaf/draw.tcl
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1797980613
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -65 0 197 1332
<< pmoslvt >>
rect 31 226 101 1226
<< pdiff >>
rect -29 1214 31 1226
rect -29 238 -17 1214
rect 17 238 31 1214
rect -29 226 31 238
rect 101 1214 161 1226
rect 101 238 115 1214
rect 149 238 161 1214
rect 101 226 161 238
<< pdiffc >>
rect -17 238 17 1214
rect 115 238 149 1214
<< nsubdiff >>
rect 0 82 132 94
rect 0 48 49 82
rect 83 48 132 82
rect 0 36 132 48
<< nsubdiffcont >>
rect 49 48 83 82
<< poly >>
rect 0 1316 132 1332
rect 0 1282 31 1316
rect 101 1282 132 1316
rect 0 1266 132 1282
rect 31 1226 101 1266
rect 31 186 101 226
rect 0 170 132 186
rect 0 136 31 170
rect 101 136 132 170
rect 0 120 132 136
<< polycont >>
rect 31 1282 101 1316
rect 31 136 101 170
<< locali >>
rect 0 1282 31 1316
rect 101 1282 132 1316
rect -17 1214 17 1230
rect -17 222 17 238
rect 115 1214 149 1230
rect 115 222 149 238
rect 0 136 31 170
rect 101 136 132 170
rect 0 82 132 94
rect 0 48 49 82
rect 83 48 132 82
rect 0 36 132 48
<< viali >>
rect 49 1282 83 1316
rect -17 250 17 1202
rect 115 250 149 1202
rect 49 136 83 170
rect 49 48 83 82
<< metal1 >>
rect 0 1316 132 1322
rect 0 1282 49 1316
rect 83 1282 132 1316
rect 0 1276 132 1282
rect -26 1202 26 1214
rect -26 250 -17 1202
rect 17 250 26 1202
rect -26 238 26 250
rect 106 1202 158 1214
rect 106 250 115 1202
rect 149 250 158 1202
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
string FIXED_BBOX 0 0 132 1332
string generator leaf/draw.tcl
<< end >>

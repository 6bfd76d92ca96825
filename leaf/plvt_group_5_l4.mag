magic
tech sky130A
magscale 1 2
timestamp 1797983322
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -65 0 1789 1452
<< pmoslvt >>
rect 31 226 831 1226
rect 893 226 1693 1226
<< pdiff >>
rect -29 1214 31 1226
rect -29 238 -17 1214
rect 17 238 31 1214
rect -29 226 31 238
rect 831 1214 893 1226
rect 831 238 845 1214
rect 879 238 893 1214
rect 831 226 893 238
rect 1693 1214 1753 1226
rect 1693 238 1707 1214
rect 1741 238 1753 1214
rect 1693 226 1753 238
<< pdiffc >>
rect -17 238 17 1214
rect 845 238 879 1214
rect 1707 238 1741 1214
<< nsubdiff >>
rect 0 1404 1724 1416
rect 0 1370 414 1404
rect 448 1370 1276 1404
rect 1310 1370 1724 1404
rect 0 1358 1724 1370
rect 0 82 1724 94
rect 0 48 414 82
rect 448 48 1276 82
rect 1310 48 1724 82
rect 0 36 1724 48
<< nsubdiffcont >>
rect 414 1370 448 1404
rect 1276 1370 1310 1404
rect 414 48 448 82
rect 1276 48 1310 82
<< poly >>
rect 31 1226 831 1266
rect 893 1226 1693 1266
rect 31 186 831 226
rect 893 186 1693 226
rect 31 170 1693 186
rect 31 136 47 170
rect 815 136 909 170
rect 1677 136 1693 170
rect 31 120 1693 136
<< polycont >>
rect 47 136 815 170
rect 909 136 1677 170
<< locali >>
rect 0 1404 1724 1416
rect 0 1370 414 1404
rect 448 1370 1276 1404
rect 1310 1370 1724 1404
rect 0 1358 1724 1370
rect -17 1214 17 1230
rect -17 222 17 238
rect 845 1214 879 1230
rect 845 222 879 238
rect 1707 1214 1741 1230
rect 1707 222 1741 238
rect 31 136 47 170
rect 815 136 909 170
rect 1677 136 1693 170
rect 0 82 1724 94
rect 0 48 414 82
rect 448 48 1276 82
rect 1310 48 1724 82
rect 0 36 1724 48
<< viali >>
rect 414 1370 448 1404
rect 1276 1370 1310 1404
rect -17 250 17 1202
rect 845 250 879 1202
rect 1707 250 1741 1202
rect 414 136 448 170
rect 1276 136 1310 170
rect 414 48 448 82
rect 1276 48 1310 82
<< metal1 >>
rect 0 1404 1724 1416
rect 0 1370 414 1404
rect 448 1370 1276 1404
rect 1310 1370 1724 1404
rect 0 1358 1724 1370
rect -26 1202 26 1214
rect -26 250 -17 1202
rect 17 250 26 1202
rect -26 238 26 250
rect 836 1202 888 1214
rect 836 250 845 1202
rect 879 250 888 1202
rect 836 238 888 250
rect 1698 1202 1750 1214
rect 1698 250 1707 1202
rect 1741 250 1750 1202
rect 1698 238 1750 250
rect 31 170 1693 176
rect 31 136 414 170
rect 448 136 1276 170
rect 1310 136 1693 170
rect 31 130 1693 136
rect 0 82 1724 94
rect 0 48 414 82
rect 448 48 1276 82
rect 1310 48 1724 82
rect 0 36 1724 48
<< properties >>
string FIXED_BBOX 0 0 1724 1452
string generator leaf/draw.tcl
<< end >>

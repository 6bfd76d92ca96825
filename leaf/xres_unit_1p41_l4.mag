magic
tech sky130A
magscale 1 2
timestamp 1797984186
<< checkpaint >>
rect -1260 -1260 1261 1261
<< xpolycontact >>
rect 39 1232 321 1664
rect 39 0 321 432
<< xpolyres >>
rect 39 432 321 1232
<< viali >>
rect 51 1244 309 1652
rect 51 12 309 420
<< metal1 >>
rect 39 1652 321 1664
rect 39 1244 51 1652
rect 309 1244 321 1652
rect 39 1232 321 1244
rect 39 420 321 432
rect 39 12 51 420
rect 309 12 321 420
rect 39 0 321 12
<< properties >>
string FIXED_BBOX 0 0 360 1664
string generator leaf/draw.tcl
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1797974165
<< checkpaint >>
rect -1260 -1260 1261 1261
<< psubdiff >>
rect 0 58 144 82
rect 0 24 19 58
rect 53 24 91 58
rect 125 24 144 58
rect 0 0 144 24
<< psubdiffcont >>
rect 19 24 53 58
rect 91 24 125 58
<< locali >>
rect 0 58 144 82
rect 0 24 19 58
rect 53 24 91 58
rect 125 24 144 58
rect 0 0 144 24
<< viali >>
rect 19 24 53 58
rect 91 24 125 58
<< metal1 >>
rect 0 58 144 82
rect 0 24 19 58
rect 53 24 91 58
rect 125 24 144 58
rect 0 0 144 24
<< properties >>
string FIXED_BBOX 0 0 144 82
string generator leaf/draw.tcl
<< end >>

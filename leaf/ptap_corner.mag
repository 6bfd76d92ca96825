magic
tech sky130A
timestamp 1797974165
<< checkpaint >>
rect -630 -630 630 630
<< psubdiff >>
rect 0 29 41 41
rect 0 12 12 29
rect 29 12 41 29
rect 0 0 41 12
<< psubdiffcont >>
rect 12 12 29 29
<< locali >>
rect 0 29 41 41
rect 0 12 12 29
rect 29 12 41 29
rect 0 0 41 12
<< viali >>
rect 12 12 29 29
<< metal1 >>
rect 0 29 41 41
rect 0 12 12 29
rect 29 12 41 29
rect 0 0 41 12
<< properties >>
string FIXED_BBOX 0 0 41 41
string generator leaf/draw.tcl
<< end >>

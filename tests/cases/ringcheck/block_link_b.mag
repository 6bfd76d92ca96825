magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -200 -200 1200 -160
rect -200 660 1200 700
rect -200 -160 -160 660
rect 1160 -160 1200 660
<< psubdiffcont >>
rect 0 -190 40 -170
<< locali >>
rect -200 -200 1200 -160
<< metal1 >>
rect 290 100 810 140
use tile_strap  xb
timestamp 0
transform -1 0 1000 0 1 100
box 0 0 400 400
use tile_strap  xa
timestamp 0
transform 1 0 100 0 1 100
box 0 0 400 400
<< labels >>
rlabel locali -190 -190 -180 -180 0 VSS
port 1 nsew
<< end >>

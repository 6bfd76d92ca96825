magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -400 -400 1000 -360
rect -400 960 1000 1000
rect -400 -360 -360 960
rect 960 -360 1000 960
<< psubdiffcont >>
rect 0 -390 40 -370
<< locali >>
rect -400 -400 1000 -360
<< metal1 >>
rect 290 140 330 400
use tile_strap  xs
timestamp 0
transform 1 0 100 0 1 100
box 0 0 400 400
<< labels >>
rlabel locali -390 -390 -380 -380 0 VSS
port 1 nsew
<< end >>

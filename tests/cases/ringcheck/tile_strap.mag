magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 400 40
rect 0 360 400 400
rect 0 40 40 360
rect 360 40 400 360
<< psubdiffcont >>
rect 300 10 340 30
<< locali >>
rect 0 0 400 40
<< viali >>
rect 200 10 220 30
<< metal1 >>
rect 190 0 230 40
rect 100 300 300 340
use finger  finger_0
timestamp 0
transform 1 0 150 0 1 45
box -30 0 100 200
<< labels >>
rlabel locali 10 10 20 20 0 VSS
port 1 nsew
rlabel metal1 110 310 120 320 0 S
port 2 nsew
<< end >>

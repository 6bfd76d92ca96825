magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 40 40
use finger  finger_0
timestamp 0
transform 1 0 150 0 1 100
box -30 0 100 200
<< labels >>
rlabel locali 10 10 20 20 0 VSS
port 1 nsew
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 150 150 250 250
<< psubdiff >>
rect 0 0 400 40
rect 0 360 400 400
rect 0 40 40 360
rect 360 40 400 360
<< psubdiffcont >>
rect 300 10 340 30
<< locali >>
rect 0 0 400 40
<< labels >>
rlabel locali 10 10 20 20 0 VN
port 1 nsew
<< end >>

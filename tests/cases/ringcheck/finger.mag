magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 0 0 70 200
<< ndiff >>
rect -30 0 0 200
rect 70 0 100 200
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 1600 100 1700 200
use tile_ringed  xr1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 400 400
use tile_bare  xbare
timestamp 0
transform 1 0 500 0 1 0
box 0 0 400 400
use tile_ringed  xr2
timestamp 0
transform 1 0 1000 0 1 0
box 0 0 400 400
<< end >>

magic
tech sky130A
timestamp 1797984402
<< checkpaint >>
rect -630 -630 630 630
<< metal3 >>
rect 0 0 1000 1000
<< mimcap >>
rect 50 942 950 950
rect 50 58 58 942
rect 942 58 950 942
rect 50 50 950 58
<< mimcapcontact >>
rect 58 58 942 942
<< metal4 >>
rect 50 942 950 950
rect 50 58 58 942
rect 942 58 950 942
rect 50 50 950 58
<< properties >>
string FIXED_BBOX 0 0 1000 1000
string generator leaf/draw.tcl
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1797980613
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect -65 0 197 932
<< pmoslvt >>
rect 31 226 101 826
<< pdiff >>
rect -29 814 31 826
rect -29 238 -17 814
rect 17 238 31 814
rect -29 226 31 238
rect 101 814 161 826
rect 101 238 115 814
rect 149 238 161 814
rect 101 226 161 238
<< pdiffc >>
rect -17 238 17 814
rect 115 238 149 814
<< nsubdiff >>
rect 0 82 132 94
rect 0 48 49 82
rect 83 48 132 82
rect 0 36 132 48
<< nsubdiffcont >>
rect 49 48 83 82
<< poly >>
rect 0 916 132 932
rect 0 882 31 916
rect 101 882 132 916
rect 0 866 132 882
rect 31 826 101 866
rect 31 186 101 226
rect 0 170 132 186
rect 0 136 31 170
rect 101 136 132 170
rect 0 120 132 136
<< polycont >>
rect 31 882 101 916
rect 31 136 101 170
<< locali >>
rect 0 882 31 916
rect 101 882 132 916
rect -17 814 17 830
rect -17 222 17 238
rect 115 814 149 830
rect 115 222 149 238
rect 0 136 31 170
rect 101 136 132 170
rect 0 82 132 94
rect 0 48 49 82
rect 83 48 132 82
rect 0 36 132 48
<< viali >>
rect 49 882 83 916
rect -17 250 17 802
rect 115 250 149 802
rect 49 136 83 170
rect 49 48 83 82
<< metal1 >>
rect 0 916 132 922
rect 0 882 49 916
rect 83 882 132 916
rect 0 876 132 882
rect -26 802 26 814
rect -26 250 -17 802
rect 17 250 26 802
rect -26 238 26 250
rect 106 802 158 814
rect 106 250 115 802
rect 149 250 158 802
rect 106 238 158 250
rect 0 170 132 176
rect 0 136 49 170
rect 83 136 132 170
rect 0 130 132 136
rect 0 82 132 94
rect 0 48 49 82
rect 83 48 132 82
rect 0 36 132 48
<< properties >>
string FIXED_BBOX 0 0 132 932
string generator leaf/draw.tcl
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1797982217
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmoslvt >>
rect 31 106 101 906
rect 163 106 233 906
<< ndiff >>
rect -29 894 31 906
rect -29 118 -17 894
rect 17 118 31 894
rect -29 106 31 118
rect 101 894 163 906
rect 101 118 115 894
rect 149 118 163 894
rect 101 106 163 118
rect 233 894 293 906
rect 233 118 247 894
rect 281 118 293 894
rect 233 106 293 118
<< ndiffc >>
rect -17 118 17 894
rect 115 118 149 894
rect 247 118 281 894
<< poly >>
rect 31 906 101 946
rect 163 906 233 946
rect 31 66 101 106
rect 163 66 233 106
rect 31 50 233 66
rect 31 16 47 50
rect 85 16 179 50
rect 217 16 233 50
rect 31 0 233 16
<< polycont >>
rect 47 16 85 50
rect 179 16 217 50
<< locali >>
rect -17 894 17 910
rect -17 102 17 118
rect 115 894 149 910
rect 115 102 149 118
rect 247 894 281 910
rect 247 102 281 118
rect 31 16 47 50
rect 85 16 179 50
rect 217 16 233 50
<< viali >>
rect -17 130 17 882
rect 115 130 149 882
rect 247 130 281 882
rect 49 16 83 50
rect 181 16 215 50
<< metal1 >>
rect -26 882 26 894
rect -26 130 -17 882
rect 17 130 26 882
rect -26 118 26 130
rect 106 882 158 894
rect 106 130 115 882
rect 149 130 158 882
rect 106 118 158 130
rect 238 882 290 894
rect 238 130 247 882
rect 281 130 290 882
rect 238 118 290 130
rect 31 50 233 56
rect 31 16 49 50
rect 83 16 181 50
rect 215 16 233 50
rect 31 10 233 16
<< properties >>
string FIXED_BBOX 0 0 264 1012
string generator leaf/draw.tcl
<< end >>

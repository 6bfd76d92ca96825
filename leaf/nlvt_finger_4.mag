magic
tech sky130A
magscale 1 2
timestamp 1797974165
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmoslvt >>
rect 31 106 101 906
<< ndiff >>
rect -29 894 31 906
rect -29 118 -17 894
rect 17 118 31 894
rect -29 106 31 118
rect 101 894 161 906
rect 101 118 115 894
rect 149 118 161 894
rect 101 106 161 118
<< ndiffc >>
rect -17 118 17 894
rect 115 118 149 894
<< poly >>
rect 0 996 132 1012
rect 0 962 31 996
rect 101 962 132 996
rect 0 946 132 962
rect 31 906 101 946
rect 31 66 101 106
rect 0 50 132 66
rect 0 16 31 50
rect 101 16 132 50
rect 0 0 132 16
<< polycont >>
rect 31 962 101 996
rect 31 16 101 50
<< locali >>
rect 0 962 31 996
rect 101 962 132 996
rect -17 894 17 910
rect -17 102 17 118
rect 115 894 149 910
rect 115 102 149 118
rect 0 16 31 50
rect 101 16 132 50
<< viali >>
rect 49 962 83 996
rect -17 130 17 882
rect 115 130 149 882
rect 49 16 83 50
<< metal1 >>
rect 0 996 132 1002
rect 0 962 49 996
rect 83 962 132 996
rect 0 956 132 962
rect -26 882 26 894
rect -26 130 -17 882
rect 17 130 26 882
rect -26 118 26 130
rect 106 882 158 894
rect 106 130 115 882
rect 149 130 158 882
rect 106 118 158 130
rect 0 50 132 56
rect 0 16 49 50
rect 83 16 132 50
rect 0 10 132 16
<< properties >>
string FIXED_BBOX 0 0 132 1012
string generator leaf/draw.tcl
<< end >>

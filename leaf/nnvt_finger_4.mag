magic
tech sky130A
magscale 1 2
timestamp 1797980613
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nnmos >>
rect 30 106 130 906
<< mvndiff >>
rect -29 894 30 906
rect -29 118 -17 894
rect 17 118 30 894
rect -29 106 30 118
rect 130 894 189 906
rect 130 118 143 894
rect 177 118 189 894
rect 130 106 189 118
<< mvndiffc >>
rect -17 118 17 894
rect 143 118 177 894
<< poly >>
rect 0 996 160 1012
rect 0 962 30 996
rect 130 962 160 996
rect 0 946 160 962
rect 30 906 130 946
rect 30 66 130 106
rect 0 50 160 66
rect 0 16 30 50
rect 130 16 160 50
rect 0 0 160 16
<< polycont >>
rect 30 962 130 996
rect 30 16 130 50
<< locali >>
rect 0 962 30 996
rect 130 962 160 996
rect -17 894 17 910
rect -17 102 17 118
rect 143 894 177 910
rect 143 102 177 118
rect 0 16 30 50
rect 130 16 160 50
<< viali >>
rect 63 962 97 996
rect -17 130 17 882
rect 143 130 177 882
rect 63 16 97 50
<< metal1 >>
rect 0 996 160 1002
rect 0 962 63 996
rect 97 962 160 996
rect 0 956 160 962
rect -26 882 26 894
rect -26 130 -17 882
rect 17 130 26 882
rect -26 118 26 130
rect 134 882 186 894
rect 134 130 143 882
rect 177 130 186 882
rect 134 118 186 130
rect 0 50 160 56
rect 0 16 63 50
rect 97 16 160 50
rect 0 10 160 16
<< properties >>
string FIXED_BBOX 0 0 160 1012
string generator leaf/draw.tcl
<< end >>

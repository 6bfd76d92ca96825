magic
tech sky130A
magscale 1 2
timestamp 1797983322
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmoslvt >>
rect 31 106 831 906
rect 893 106 1693 906
<< ndiff >>
rect -29 894 31 906
rect -29 118 -17 894
rect 17 118 31 894
rect -29 106 31 118
rect 831 894 893 906
rect 831 118 845 894
rect 879 118 893 894
rect 831 106 893 118
rect 1693 894 1753 906
rect 1693 118 1707 894
rect 1741 118 1753 894
rect 1693 106 1753 118
<< ndiffc >>
rect -17 118 17 894
rect 845 118 879 894
rect 1707 118 1741 894
<< poly >>
rect 31 906 831 946
rect 893 906 1693 946
rect 31 66 831 106
rect 893 66 1693 106
rect 31 50 1693 66
rect 31 16 47 50
rect 815 16 909 50
rect 1677 16 1693 50
rect 31 0 1693 16
<< polycont >>
rect 47 16 815 50
rect 909 16 1677 50
<< locali >>
rect -17 894 17 910
rect -17 102 17 118
rect 845 894 879 910
rect 845 102 879 118
rect 1707 894 1741 910
rect 1707 102 1741 118
rect 31 16 47 50
rect 815 16 909 50
rect 1677 16 1693 50
<< viali >>
rect -17 130 17 882
rect 845 130 879 882
rect 1707 130 1741 882
rect 414 16 448 50
rect 1276 16 1310 50
<< metal1 >>
rect -26 882 26 894
rect -26 130 -17 882
rect 17 130 26 882
rect -26 118 26 130
rect 836 882 888 894
rect 836 130 845 882
rect 879 130 888 882
rect 836 118 888 130
rect 1698 882 1750 894
rect 1698 130 1707 882
rect 1741 130 1750 882
rect 1698 118 1750 130
rect 31 50 1693 56
rect 31 16 414 50
rect 448 16 1276 50
rect 1310 16 1693 50
rect 31 10 1693 16
<< properties >>
string FIXED_BBOX 0 0 1724 1012
string generator leaf/draw.tcl
<< end >>

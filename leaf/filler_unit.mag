magic
tech sky130A
magscale 1 2
timestamp 1797984437
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nmoslvt >>
rect 50 170 450 1870
rect 550 170 950 1870
rect 1050 170 1450 1870
rect 1550 170 1950 1870
<< ndiff >>
rect -29 1858 50 1870
rect -29 182 -17 1858
rect 17 182 50 1858
rect -29 170 50 182
rect 450 1858 550 1870
rect 450 182 483 1858
rect 517 182 550 1858
rect 450 170 550 182
rect 950 1858 1050 1870
rect 950 182 983 1858
rect 1017 182 1050 1858
rect 950 170 1050 182
rect 1450 1858 1550 1870
rect 1450 182 1483 1858
rect 1517 182 1550 1858
rect 1450 170 1550 182
rect 1950 1858 2029 1870
rect 1950 182 1983 1858
rect 2017 182 2029 1858
rect 1950 170 2029 182
<< ndiffc >>
rect -17 182 17 1858
rect 483 182 517 1858
rect 983 182 1017 1858
rect 1483 182 1517 1858
rect 1983 182 2017 1858
<< psubdiff >>
rect 0 82 2000 94
rect 0 48 33 82
rect 67 48 133 82
rect 167 48 233 82
rect 267 48 333 82
rect 367 48 433 82
rect 467 48 533 82
rect 567 48 633 82
rect 667 48 733 82
rect 767 48 833 82
rect 867 48 933 82
rect 967 48 1033 82
rect 1067 48 1133 82
rect 1167 48 1233 82
rect 1267 48 1333 82
rect 1367 48 1433 82
rect 1467 48 1533 82
rect 1567 48 1633 82
rect 1667 48 1733 82
rect 1767 48 1833 82
rect 1867 48 1933 82
rect 1967 48 2000 82
rect 0 36 2000 48
<< psubdiffcont >>
rect 33 48 67 82
rect 133 48 167 82
rect 233 48 267 82
rect 333 48 367 82
rect 433 48 467 82
rect 533 48 567 82
rect 633 48 667 82
rect 733 48 767 82
rect 833 48 867 82
rect 933 48 967 82
rect 1033 48 1067 82
rect 1133 48 1167 82
rect 1233 48 1267 82
rect 1333 48 1367 82
rect 1433 48 1467 82
rect 1533 48 1567 82
rect 1633 48 1667 82
rect 1733 48 1767 82
rect 1833 48 1867 82
rect 1933 48 1967 82
<< poly >>
rect 50 1960 1950 1976
rect 50 1926 66 1960
rect 434 1926 566 1960
rect 934 1926 1066 1960
rect 1434 1926 1566 1960
rect 1934 1926 1950 1960
rect 50 1910 1950 1926
rect 50 1870 450 1910
rect 550 1870 950 1910
rect 1050 1870 1450 1910
rect 1550 1870 1950 1910
rect 50 144 450 170
rect 550 144 950 170
rect 1050 144 1450 170
rect 1550 144 1950 170
<< polycont >>
rect 66 1926 434 1960
rect 566 1926 934 1960
rect 1066 1926 1434 1960
rect 1566 1926 1934 1960
<< locali >>
rect 50 1926 66 1960
rect 1934 1926 1950 1960
rect -17 1858 17 1874
rect -17 166 17 182
rect 483 1858 517 1874
rect 483 166 517 182
rect 983 1858 1017 1874
rect 983 166 1017 182
rect 1483 1858 1517 1874
rect 1483 166 1517 182
rect 1983 1858 2017 1874
rect 1983 166 2017 182
rect 0 82 2000 94
rect 0 48 33 82
rect 67 48 133 82
rect 167 48 233 82
rect 267 48 333 82
rect 367 48 433 82
rect 467 48 533 82
rect 567 48 633 82
rect 667 48 733 82
rect 767 48 833 82
rect 867 48 933 82
rect 967 48 1033 82
rect 1067 48 1133 82
rect 1167 48 1233 82
rect 1267 48 1333 82
rect 1367 48 1433 82
rect 1467 48 1533 82
rect 1567 48 1633 82
rect 1667 48 1733 82
rect 1767 48 1833 82
rect 1867 48 1933 82
rect 1967 48 2000 82
rect 0 36 2000 48
<< viali >>
rect 80 1926 434 1960
rect 434 1926 566 1960
rect 566 1926 934 1960
rect 934 1926 1066 1960
rect 1066 1926 1434 1960
rect 1434 1926 1566 1960
rect 1566 1926 1920 1960
rect -17 194 17 1846
rect 483 194 517 1846
rect 983 194 1017 1846
rect 1483 194 1517 1846
rect 1983 194 2017 1846
rect 33 48 67 82
rect 133 48 167 82
rect 233 48 267 82
rect 333 48 367 82
rect 433 48 467 82
rect 533 48 567 82
rect 633 48 667 82
rect 733 48 767 82
rect 833 48 867 82
rect 933 48 967 82
rect 1033 48 1067 82
rect 1133 48 1167 82
rect 1233 48 1267 82
rect 1333 48 1367 82
rect 1433 48 1467 82
rect 1533 48 1567 82
rect 1633 48 1667 82
rect 1733 48 1767 82
rect 1833 48 1867 82
rect 1933 48 1967 82
<< metal1 >>
rect 68 1924 80 1976
rect 1920 1924 1932 1976
rect 68 1920 1932 1924
rect -26 1846 26 1858
rect -26 1840 -17 1846
rect 17 1840 26 1846
rect -26 94 26 188
rect 474 1846 526 1858
rect 474 1840 483 1846
rect 517 1840 526 1846
rect 474 94 526 188
rect 974 1846 1026 1858
rect 974 1840 983 1846
rect 1017 1840 1026 1846
rect 974 94 1026 188
rect 1474 1846 1526 1858
rect 1474 1840 1483 1846
rect 1517 1840 1526 1846
rect 1474 94 1526 188
rect 1974 1846 2026 1858
rect 1974 1840 1983 1846
rect 2017 1840 2026 1846
rect 1974 94 2026 188
rect -26 82 2026 94
rect -26 48 33 82
rect 67 48 133 82
rect 167 48 233 82
rect 267 48 333 82
rect 367 48 433 82
rect 467 48 533 82
rect 567 48 633 82
rect 667 48 733 82
rect 767 48 833 82
rect 867 48 933 82
rect 967 48 1033 82
rect 1067 48 1133 82
rect 1167 48 1233 82
rect 1267 48 1333 82
rect 1367 48 1433 82
rect 1467 48 1533 82
rect 1567 48 1633 82
rect 1667 48 1733 82
rect 1767 48 1833 82
rect 1867 48 1933 82
rect 1967 48 2026 82
rect -26 36 2026 48
<< via1 >>
rect 80 1960 1920 1976
rect 80 1926 1920 1960
rect 80 1924 1920 1926
rect -26 194 -17 1840
rect -17 194 17 1840
rect 17 194 26 1840
rect -26 188 26 194
rect 474 194 483 1840
rect 483 194 517 1840
rect 517 194 526 1840
rect 474 188 526 194
rect 974 194 983 1840
rect 983 194 1017 1840
rect 1017 194 1026 1840
rect 974 188 1026 194
rect 1474 194 1483 1840
rect 1483 194 1517 1840
rect 1517 194 1526 1840
rect 1474 188 1526 194
rect 1974 194 1983 1840
rect 1983 194 2017 1840
rect 2017 194 2026 1840
rect 1974 188 2026 194
<< metal2 >>
rect 71 1922 80 1978
rect 1920 1922 1929 1978
rect -26 1840 2026 1860
rect 26 188 474 1840
rect 526 188 974 1840
rect 1026 188 1474 1840
rect 1526 188 1974 1840
rect -26 40 2026 188
<< via2 >>
rect 80 1976 1920 1978
rect 80 1924 1920 1976
rect 80 1922 1920 1924
<< metal3 >>
rect 0 1978 2000 2000
rect 0 1922 80 1978
rect 1920 1922 2000 1978
rect 0 0 2000 1922
<< mimcap >>
rect 100 1884 1900 1900
rect 100 116 116 1884
rect 1884 116 1900 1884
rect 100 100 1900 116
<< mimcapcontact >>
rect 116 116 1884 1884
<< metal4 >>
rect 0 1884 2000 2000
rect 0 116 116 1884
rect 1884 116 2000 1884
rect 0 0 2000 116
<< properties >>
string FIXED_BBOX 0 0 2000 2000
string generator leaf/draw.tcl
<< end >>

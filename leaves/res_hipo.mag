magic
tech sky130A
magscale 1 2
timestamp 1798007711
<< checkpaint >>
rect -1260 -1260 2660 3220
<< psubdiff >>
rect 0 60 1400 86
rect 0 26 28 60
rect 1372 26 1400 60
rect 0 0 1400 26
<< psubdiffcont >>
rect 28 26 1372 60
<< xpolycontact >>
rect 127 1404 1273 1836
rect 127 182 1273 614
<< ppolyres >>
rect 127 614 1273 1404
<< locali >>
rect 0 26 28 60
rect 1372 26 1400 60
rect 0 0 1400 26
<< viali >>
rect 147 1424 1253 1816
rect 147 202 1253 594
rect 40 26 1360 60
<< metal1 >>
rect 0 72 34 1960
rect 90 1816 1310 1836
rect 90 1424 147 1816
rect 1253 1424 1310 1816
rect 90 1404 1310 1424
rect 90 780 310 1404
rect 410 614 630 1240
rect 770 614 990 1240
rect 1090 780 1310 1404
rect 90 594 1310 614
rect 90 202 147 594
rect 1253 202 1310 594
rect 90 182 1310 202
rect 1366 72 1400 1960
rect 0 60 1400 72
rect 0 26 40 60
rect 1360 26 1400 60
rect 0 0 1400 26
<< labels >>
flabel metal1 174 1000 226 1052 0 FreeSans 0 0 0 0 P
port 1 nsew
flabel metal1 494 1000 546 1052 0 FreeSans 0 0 0 0 M
port 2 nsew
flabel metal1 0 0 1400 72 0 FreeSans 0 0 0 0 B
port 3 nsew
<< properties >>
string FIXED_BBOX 0 0 1400 1960
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 1797998657
<< checkpaint >>
rect -1260 -1260 1350 1380
<< psubdiff >>
rect 0 77 90 120
rect 0 43 28 77
rect 62 43 90 77
rect 0 0 90 43
<< psubdiffcont >>
rect 28 43 62 77
<< locali >>
rect 0 77 90 120
rect 0 43 28 77
rect 62 43 90 77
rect 0 0 90 43
<< viali >>
rect 28 43 62 77
<< metal1 >>
rect 0 77 90 120
rect 0 43 28 77
rect 62 43 90 77
rect 0 0 90 43
<< labels >>
flabel metal1 0 0 90 120 0 FreeSans 0 0 0 0 T
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 90 120
<< end >>

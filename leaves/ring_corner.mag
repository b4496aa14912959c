magic
tech sky130A
magscale 1 2
timestamp 1797998657
<< checkpaint >>
rect -1260 -1260 1380 1380
<< psubdiff >>
rect 0 77 120 120
rect 0 43 43 77
rect 77 43 120 77
rect 0 0 120 43
<< psubdiffcont >>
rect 43 43 77 77
<< locali >>
rect 0 77 120 120
rect 0 43 43 77
rect 77 43 120 77
rect 0 0 120 43
<< viali >>
rect 43 43 77 77
<< metal1 >>
rect 0 77 120 120
rect 0 43 43 77
rect 77 43 120 77
rect 0 0 120 43
<< labels >>
flabel metal1 0 0 120 120 0 FreeSans 0 0 0 0 T
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 120 120
<< end >>

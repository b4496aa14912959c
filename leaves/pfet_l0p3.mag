magic
tech sky130A
magscale 1 2
timestamp 1798103334
<< checkpaint >>
rect -1260 -1260 1860 2160
<< nwell >>
rect 0 0 600 900
<< pmos >>
rect 212 170 272 770
rect 328 170 388 770
<< pdiff >>
rect 154 758 212 770
rect 154 182 167 758
rect 201 182 212 758
rect 154 170 212 182
rect 272 758 328 770
rect 272 198 283 758
rect 317 198 328 758
rect 272 170 328 198
rect 388 758 446 770
rect 388 182 399 758
rect 433 182 446 758
rect 388 170 446 182
<< pdiffc >>
rect 167 182 201 758
rect 283 198 317 758
rect 399 182 433 758
<< nsubdiff >>
rect 36 80 564 90
rect 36 46 60 80
rect 540 46 564 80
rect 36 36 564 46
<< nsubdiffcont >>
rect 60 46 540 80
<< poly >>
rect 59 844 541 854
rect 59 810 75 844
rect 109 810 491 844
rect 525 810 541 844
rect 59 800 541 810
rect 212 770 272 800
rect 328 770 388 800
rect 212 144 272 170
rect 328 144 388 170
<< polycont >>
rect 75 810 109 844
rect 491 810 525 844
<< locali >>
rect 75 844 109 862
rect 75 792 109 810
rect 491 844 525 862
rect 491 792 525 810
rect 167 758 201 774
rect 283 758 317 774
rect 283 182 317 198
rect 399 758 433 774
rect 167 148 201 182
rect 399 148 433 182
rect 167 114 433 148
rect 0 60 60 80
rect 540 60 600 80
rect 0 26 40 60
rect 560 26 600 60
rect 0 0 600 26
<< viali >>
rect 75 810 109 844
rect 491 810 525 844
rect 167 182 201 758
rect 283 198 317 758
rect 399 182 433 758
rect 40 46 60 60
rect 60 46 540 60
rect 540 46 560 60
rect 40 26 560 46
<< metal1 >>
rect 0 72 34 900
rect 66 844 118 860
rect 66 810 75 844
rect 109 810 118 844
rect 66 110 118 810
rect 158 758 210 860
rect 158 182 167 758
rect 201 182 210 758
rect 158 110 210 182
rect 274 758 326 860
rect 274 198 283 758
rect 317 198 326 758
rect 274 110 326 198
rect 390 758 442 860
rect 390 182 399 758
rect 433 182 442 758
rect 390 110 442 182
rect 482 844 534 860
rect 482 810 491 844
rect 525 810 534 844
rect 482 110 534 810
rect 566 72 600 900
rect 0 60 600 72
rect 0 26 40 60
rect 560 26 600 60
rect 0 0 600 26
<< labels >>
flabel metal1 274 400 326 452 0 FreeSans 0 0 0 0 D
port 1 nsew
flabel metal1 66 400 118 452 0 FreeSans 0 0 0 0 G
port 2 nsew
flabel metal1 158 400 210 452 0 FreeSans 0 0 0 0 S
port 3 nsew
flabel metal1 0 0 600 72 0 FreeSans 0 0 0 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 600 900
<< end >>

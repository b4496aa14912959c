magic
tech sky130A
magscale 1 2
timestamp 1797998657
<< checkpaint >>
rect -1260 -1260 1800 2160
<< nmos >>
rect 212 170 242 770
rect 298 170 328 770
<< ndiff >>
rect 154 758 212 770
rect 154 182 167 758
rect 201 182 212 758
rect 154 170 212 182
rect 242 758 298 770
rect 242 190 253 758
rect 287 190 298 758
rect 242 170 298 190
rect 328 758 386 770
rect 328 182 339 758
rect 373 182 386 758
rect 328 170 386 182
<< ndiffc >>
rect 167 182 201 758
rect 253 190 287 758
rect 339 182 373 758
<< psubdiff >>
rect 0 60 540 86
rect 0 26 28 60
rect 512 26 540 60
rect 0 0 540 26
<< psubdiffcont >>
rect 28 26 512 60
<< poly >>
rect 59 844 481 854
rect 59 810 75 844
rect 109 810 431 844
rect 465 810 481 844
rect 59 800 481 810
rect 212 770 242 800
rect 298 770 328 800
rect 212 144 242 170
rect 298 144 328 170
<< polycont >>
rect 75 810 109 844
rect 431 810 465 844
<< locali >>
rect 75 844 109 862
rect 75 792 109 810
rect 431 844 465 862
rect 431 792 465 810
rect 167 758 201 774
rect 167 140 201 182
rect 253 758 287 774
rect 253 174 287 190
rect 339 758 373 774
rect 339 140 373 182
rect 167 106 373 140
rect 0 26 28 60
rect 512 26 540 60
rect 0 0 540 26
<< viali >>
rect 75 810 109 844
rect 431 810 465 844
rect 167 182 201 758
rect 253 190 287 758
rect 339 182 373 758
rect 40 26 500 60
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
rect 244 758 296 860
rect 244 190 253 758
rect 287 190 296 758
rect 244 110 296 190
rect 330 758 382 860
rect 330 182 339 758
rect 373 182 382 758
rect 330 110 382 182
rect 422 844 474 860
rect 422 810 431 844
rect 465 810 474 844
rect 422 110 474 810
rect 506 72 540 900
rect 0 60 540 72
rect 0 26 40 60
rect 500 26 540 60
rect 0 0 540 26
<< labels >>
flabel metal1 244 400 296 452 0 FreeSans 0 0 0 0 D
port 1 nsew
flabel metal1 66 400 118 452 0 FreeSans 0 0 0 0 G
port 2 nsew
flabel metal1 158 400 210 452 0 FreeSans 0 0 0 0 S
port 3 nsew
flabel metal1 0 0 540 72 0 FreeSans 0 0 0 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 540 900
<< end >>

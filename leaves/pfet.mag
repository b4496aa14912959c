magic
tech sky130A
magscale 1 2
timestamp 1798007069
<< checkpaint >>
rect -1260 -1260 1800 2160
<< nwell >>
rect 0 0 540 900
<< pmos >>
rect 212 170 242 770
rect 298 170 328 770
<< pdiff >>
rect 154 758 212 770
rect 154 182 167 758
rect 201 182 212 758
rect 154 170 212 182
rect 242 758 298 770
rect 242 198 253 758
rect 287 198 298 758
rect 242 170 298 198
rect 328 758 386 770
rect 328 182 339 758
rect 373 182 386 758
rect 328 170 386 182
<< pdiffc >>
rect 167 182 201 758
rect 253 198 287 758
rect 339 182 373 758
<< nsubdiff >>
rect 36 80 504 90
rect 36 46 60 80
rect 480 46 504 80
rect 36 36 504 46
<< nsubdiffcont >>
rect 60 46 480 80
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
rect 253 758 287 774
rect 253 182 287 198
rect 339 758 373 774
rect 167 148 201 182
rect 339 148 373 182
rect 167 114 373 148
rect 0 60 60 80
rect 480 60 540 80
rect 0 26 40 60
rect 500 26 540 60
rect 0 0 540 26
<< viali >>
rect 75 810 109 844
rect 431 810 465 844
rect 167 182 201 758
rect 253 198 287 758
rect 339 182 373 758
rect 40 46 60 60
rect 60 46 480 60
rect 480 46 500 60
rect 40 26 500 46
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
rect 244 198 253 758
rect 287 198 296 758
rect 244 110 296 198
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

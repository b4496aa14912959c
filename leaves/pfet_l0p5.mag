magic
tech sky130A
magscale 1 2
timestamp 1798103334
<< checkpaint >>
rect -1260 -1260 1940 2160
<< nwell >>
rect 0 0 680 900
<< pmos >>
rect 212 170 312 770
rect 368 170 468 770
<< pdiff >>
rect 154 758 212 770
rect 154 182 167 758
rect 201 182 212 758
rect 154 170 212 182
rect 312 758 368 770
rect 312 198 323 758
rect 357 198 368 758
rect 312 170 368 198
rect 468 758 526 770
rect 468 182 479 758
rect 513 182 526 758
rect 468 170 526 182
<< pdiffc >>
rect 167 182 201 758
rect 323 198 357 758
rect 479 182 513 758
<< nsubdiff >>
rect 36 80 644 90
rect 36 46 60 80
rect 620 46 644 80
rect 36 36 644 46
<< nsubdiffcont >>
rect 60 46 620 80
<< poly >>
rect 59 844 621 854
rect 59 810 75 844
rect 109 810 571 844
rect 605 810 621 844
rect 59 800 621 810
rect 212 770 312 800
rect 368 770 468 800
rect 212 144 312 170
rect 368 144 468 170
<< polycont >>
rect 75 810 109 844
rect 571 810 605 844
<< locali >>
rect 75 844 109 862
rect 75 792 109 810
rect 571 844 605 862
rect 571 792 605 810
rect 167 758 201 774
rect 323 758 357 774
rect 323 182 357 198
rect 479 758 513 774
rect 167 148 201 182
rect 479 148 513 182
rect 167 114 513 148
rect 0 60 60 80
rect 620 60 680 80
rect 0 26 40 60
rect 640 26 680 60
rect 0 0 680 26
<< viali >>
rect 75 810 109 844
rect 571 810 605 844
rect 167 182 201 758
rect 323 198 357 758
rect 479 182 513 758
rect 40 46 60 60
rect 60 46 620 60
rect 620 46 640 60
rect 40 26 640 46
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
rect 314 758 366 860
rect 314 198 323 758
rect 357 198 366 758
rect 314 110 366 198
rect 470 758 522 860
rect 470 182 479 758
rect 513 182 522 758
rect 470 110 522 182
rect 562 844 614 860
rect 562 810 571 844
rect 605 810 614 844
rect 562 110 614 810
rect 646 72 680 900
rect 0 60 680 72
rect 0 26 40 60
rect 640 26 680 60
rect 0 0 680 26
<< labels >>
flabel metal1 314 400 366 452 0 FreeSans 0 0 0 0 D
port 1 nsew
flabel metal1 66 400 118 452 0 FreeSans 0 0 0 0 G
port 2 nsew
flabel metal1 158 400 210 452 0 FreeSans 0 0 0 0 S
port 3 nsew
flabel metal1 0 0 680 72 0 FreeSans 0 0 0 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 680 900
<< end >>

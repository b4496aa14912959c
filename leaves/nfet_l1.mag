magic
tech sky130A
magscale 1 2
timestamp 1798103334
<< checkpaint >>
rect -1260 -1260 2160 2160
<< nmos >>
rect 222 170 422 770
rect 478 170 678 770
<< ndiff >>
rect 164 758 222 770
rect 164 182 177 758
rect 211 182 222 758
rect 164 170 222 182
rect 422 758 478 770
rect 422 190 433 758
rect 467 190 478 758
rect 422 170 478 190
rect 678 758 736 770
rect 678 182 689 758
rect 723 182 736 758
rect 678 170 736 182
<< ndiffc >>
rect 177 182 211 758
rect 433 190 467 758
rect 689 182 723 758
<< psubdiff >>
rect 0 60 900 86
rect 0 26 28 60
rect 872 26 900 60
rect 0 0 900 26
<< psubdiffcont >>
rect 28 26 872 60
<< poly >>
rect 69 844 831 854
rect 69 810 85 844
rect 119 810 781 844
rect 815 810 831 844
rect 69 800 831 810
rect 222 770 422 800
rect 478 770 678 800
rect 222 144 422 170
rect 478 144 678 170
<< polycont >>
rect 85 810 119 844
rect 781 810 815 844
<< locali >>
rect 85 844 119 862
rect 85 792 119 810
rect 781 844 815 862
rect 781 792 815 810
rect 177 758 211 774
rect 177 140 211 182
rect 433 758 467 774
rect 433 174 467 190
rect 689 758 723 774
rect 689 140 723 182
rect 177 106 723 140
rect 0 26 28 60
rect 872 26 900 60
rect 0 0 900 26
<< viali >>
rect 85 810 119 844
rect 781 810 815 844
rect 177 182 211 758
rect 433 190 467 758
rect 689 182 723 758
rect 40 26 860 60
<< metal1 >>
rect 0 72 34 900
rect 76 844 128 860
rect 76 810 85 844
rect 119 810 128 844
rect 76 110 128 810
rect 168 758 220 860
rect 168 182 177 758
rect 211 182 220 758
rect 168 110 220 182
rect 424 758 476 860
rect 424 190 433 758
rect 467 190 476 758
rect 424 110 476 190
rect 680 758 732 860
rect 680 182 689 758
rect 723 182 732 758
rect 680 110 732 182
rect 772 844 824 860
rect 772 810 781 844
rect 815 810 824 844
rect 772 110 824 810
rect 866 72 900 900
rect 0 60 900 72
rect 0 26 40 60
rect 860 26 900 60
rect 0 0 900 26
<< labels >>
flabel metal1 424 400 476 452 0 FreeSans 0 0 0 0 D
port 1 nsew
flabel metal1 76 400 128 452 0 FreeSans 0 0 0 0 G
port 2 nsew
flabel metal1 168 400 220 452 0 FreeSans 0 0 0 0 S
port 3 nsew
flabel metal1 0 0 900 72 0 FreeSans 0 0 0 0 B
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 900 900
<< end >>

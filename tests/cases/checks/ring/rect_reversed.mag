magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 332 290 362 890
rect 418 290 448 890
<< psubdiff >>
rect 0 0 780 120
rect 0 1020 780 1140
rect 0 120 120 1020
rect 780 120 660 1020
rect 120 120 660 206
<< end >>

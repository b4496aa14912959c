magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 285 200 315 600
<< ndiff >>
rect 227 200 285 600
rect 315 200 373 600
<< psubdiff >>
rect 0 0 283 34
rect 317 0 600 34
rect 0 766 283 800
rect 317 766 600 800
rect 0 34 34
rect 0 417 34 766
rect 566 34 600 383
rect 566 417 600 766
<< psubdiffcont >>
rect 283 0 317 34
rect 283 766 317 800
rect 0 383 34 417
rect 566 383 600 417
<< labels >>
flabel metal1 0 0 600 34 0 FreeSans 0 0 0 0 VSS
<< end >>

magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 285 200 315 600
<< ndiff >>
rect 227 200 285 600
rect 315 200 373 600
<< labels >>
flabel metal1 0 0 600 34 0 FreeSans 0 0 0 0 VSS
<< end >>

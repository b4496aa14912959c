magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 332 290 362 890
<< end >>

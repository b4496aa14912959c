magic
tech sky130A
timestamp 1798007418
<< checkpaint >>
rect -490 630 1798 2129
rect -630 -159 1798 630
rect -630 -370 1648 -159
rect -630 -618 1643 -370
rect -630 -630 630 -618
<< metal1 >>
rect 295 295 321 298
rect 295 12 321 269
rect 459 295 485 298
rect 459 12 485 269
rect 823 295 849 298
rect 823 12 849 269
rect 987 295 1013 298
rect 987 12 1013 269
<< via1 >>
rect 295 269 321 295
rect 459 269 485 295
rect 823 269 849 295
rect 987 269 1013 295
<< metal2 >>
rect 290 297 490 300
rect 290 295 335 297
rect 290 269 295 295
rect 321 269 335 295
rect 445 295 490 297
rect 445 269 459 295
rect 485 269 490 295
rect 290 260 490 269
rect 818 297 1018 300
rect 818 295 863 297
rect 818 269 823 295
rect 849 269 863 295
rect 973 295 1018 297
rect 973 269 987 295
rect 1013 269 1018 295
rect 818 260 1018 269
<< via2 >>
rect 335 269 445 297
rect 863 269 973 297
<< metal3 >>
rect 140 471 1168 1499
rect 290 337 490 346
rect 290 305 299 337
rect 481 305 490 337
rect 290 297 490 305
rect 290 269 335 297
rect 445 269 490 297
rect 290 260 490 269
rect 818 297 1018 471
rect 818 269 863 297
rect 973 269 1018 297
rect 818 260 1018 269
<< via3 >>
rect 299 305 481 337
<< mimcap >>
rect 154 1477 1154 1485
rect 154 493 162 1477
rect 1146 493 1154 1477
rect 154 485 1154 493
<< mimcapcontact >>
rect 162 493 1146 1477
<< metal4 >>
rect 154 1477 1154 1485
rect 154 493 162 1477
rect 1146 493 1154 1477
rect 154 485 1154 493
rect 292 337 488 485
rect 292 305 299 337
rect 481 305 488 337
rect 292 298 488 305
<< labels >>
flabel metal1 295 100 321 126 0 FreeSans 0 0 0 0 CT
port 1 nsew
flabel metal1 823 100 849 126 0 FreeSans 0 0 0 0 CB
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 1308 1510
<< end >>

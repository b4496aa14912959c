* a C-only extraction written by hand in the form signoff extract gives
.subckt cell dp dn vbl VDD
X0 dp vbl VDD VDD sky130_fd_pr__pfet_01v8 ad=0.42 pd=3.28 as=0.87 ps=6.58 w=3 l=0.3
Cw0 VDD dp 1.785e-14
Cw1 dp dn 2.2f
Cw2 vbl dp -8.18e-15
cw3 dp untied_substrate 60a
Cw4 dn VDD 0.01772p
Cw5 dp vbl 1.0e-15
.ends cell

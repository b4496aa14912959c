* profile case cells
.subckt rload a
R1 a 0 1k
.ends

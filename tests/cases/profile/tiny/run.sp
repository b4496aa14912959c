* profile case: one source into a resistor, 10 ns at 10 ps
.include cells.spice
V1 a 0 sin(0 1 1e9)
X1 a rload
.control
set num_threads=1
tran 10p 10n 0 10p
.endc
.end

* profile case: no transient
.include cells.spice
V1 a 0 1
X1 a rload
.control
op
.endc
.end

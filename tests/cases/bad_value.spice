* resistor with a value that is not a number
.subckt tiny A Y
R0 A Y ohms
.ends

* RC load whose capacitance is a run parameter
.subckt rcload out
R1 out 0 {rload}
C1 out 0 {cload}
.ends rcload

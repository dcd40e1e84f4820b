* RC load standing in for the cells
.subckt rcload out
R1 out 0 {rload}
C1 out 0 20f
.ends rcload

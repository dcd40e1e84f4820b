* two-level netlist for the vce probe writer, under another top name
.subckt biessa_other IN OUT IREF VCC GND
Xcore IN N VCC GND core
XQout VCC N OUT GND npn13G2 Nx=1
.ends biessa_other

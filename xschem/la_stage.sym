v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 90 {}
T {@symname} -60 100 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=INP dir=inout sim_pinnumber=1}
T {INP} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=INM dir=inout sim_pinnumber=2}
T {INM} -75 24 0 0 0.15 0.15 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSINK dir=inout sim_pinnumber=3}
T {VSINK} -75 44 0 0 0.15 0.15 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=OUTP dir=inout sim_pinnumber=4}
T {OUTP} 75 4 0 1 0.15 0.15 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=OUTM dir=inout sim_pinnumber=5}
T {OUTM} 75 24 0 1 0.15 0.15 {}
L 4 100 50 80 50 {}
B 5 97.5 47.5 102.5 52.5 {name=VCC dir=inout sim_pinnumber=6}
T {VCC} 75 44 0 1 0.15 0.15 {}
L 4 100 70 80 70 {}
B 5 97.5 67.5 102.5 72.5 {name=GND dir=inout sim_pinnumber=7}
T {GND} 75 64 0 1 0.15 0.15 {}

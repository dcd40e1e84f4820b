* Bench photodiode: 0.3 pF with a 1 kOhm shunt, and its bondwire into the IN pad

* The photocurrent source sits in each bench, from REF into PD. REF is a bench
* source held at the run's own .op level of IN, so the shunt loads the signal
* but carries no bias current, also while the supply ramps.
.subckt photodiode IN PD REF
Cpd PD REF 0.3p
Rsh PD REF 1k
Lbond PD WIRE {lbond}
Rbond WIRE IN {2 * 3.14159265 * 7e9 * lbond / 20}
.ends photodiode

# Biessa

Biessa is a 10 Gb/s optical receiver front end on IHP SG13G2. It turns a photodiode's
current into a single-ended voltage for a limiting amplifier, with 1 kOhm of
transimpedance and a fourth-order Bessel response of 7 GHz.

The photodiode's bondwire is part of the filter rather than a parasitic. A common-base
input with a series damping resistor makes one Bessel pole pair with the bondwire and the
photodiode capacitance, and a cascoded shunt-feedback stage makes the other (Adeyemi,
"The Design of GaAs HEMT and HBT Bessel-Type Transimpedance Amplifiers", sections 4.2 and
4.3). A degenerated pair on a replica reference and a follower drive the output, and a
bias network holds the bases at low impedance.

```
 Ipd --- Lbond --- IN +--------- biessa_core ----------+
 Cpd, Rsh            | cb_input ---> gain_stage         |--- N ---> out_driver ---> OUT ---> LA
                     |  CB, RQ, RE    cascoded CE, Rf   |          pair, cascodes,
                     +----^VBCB ^VCOR-----^VBCAS ^VTOP--+          follower
 IREF ---> bias_net: VBCB VBCAS VCOR VTOP VREF VTAIL
```

## Results at typical

Every figure below comes from the schematic (no layout is drawn yet), from the
sign-off run `signoff run signoff/biessa.toml` that `make test` makes on this
commit, at tt (2.5 V, 27 C) with the bench photodiode and a 0.8 nH bondwire unless a
range of bondwires is given. The worst figure over corners and the open rows are in
the next section.

| figure | limit | at tt | testbench |
|---|---|---|---|
| transimpedance at 100 MHz | at least 58 dBOhm | 61.7 dBOhm | ac |
| -3 dB bandwidth, 0.6 to 1.0 nH | at least 6.0 GHz | 8.9 to 9.7 GHz | ac |
| group-delay variation, 100 MHz to 5 GHz | at most 20 ps | 30.4 to 33.0 ps (open) | ac |
| input-referred noise, average to 7 GHz | at most 25 pA/rtHz | 20.4 to 21.1 pA/rtHz | noise |
| 127-bit PRBS eye height, 100 uA | at least 80 % | 99.7 % | eye |
| 31-bit PRBS eye height, 0.6 to 1.0 nH | at least 70 % | 97.3 to 99.9 % | pattern |
| overshoot on a 100 uA step | at most 5 % | 0.1 to 0.5 % | step |
| ripple 1.5 to 2.5 ns after the step | at most 1 % | 0.54 % | step |
| settling after a 20 ns supply ramp | at most 500 ns | 35 ns | startup |
| power, VCC and IREF | at most 40 mW | 38.8 mW | startup |

## Over corners

The corners are tt, ss_hot (2.25 V, 125 C), ss_cold (2.25 V, -40 C) and ff_cold
(2.75 V, -40 C), and the vce rows also run each corner at both supply ends and both
temperature ends. The worst figures of the same run:

| row | limit | worst | where | state |
|---|---|---|---|---|
| zt_100mhz | at least 58 dBOhm | 61.1 dBOhm | ss_hot | met |
| bw | at least 6.0 GHz | 7.00 GHz | ss_hot, 0.6 nH | met |
| gd_var | at most 20 ps | 37.3 ps | ss_hot, 0.6 nH | open |
| noise | at most 25 pA/rtHz | 24.1 pA/rtHz | ss_hot, 0.6 nH | met |
| mm_bw, 30 samples | at least 6.0 GHz | 6.50 GHz | ss_hot, 0.6 nH | met |
| mm_dc, 30 samples | within 250 mV | 116 mV | ss_hot | met |
| vce_max | at most 1.5 V | 1.72 V | ff_cold, 2.75 V, -40 C | open |
| pattern | at least 70 % | 93.8 % | ss_cold, 0.6 nH | met |
| overshoot | at most 5 % | 1.5 % | ss_hot, 1.0 nH | met |
| ringing | at most 1 % | 1.02 % | ff_cold, 1.0 nH | open |
| startup | at most 500 ns | 77 ns | ss_hot | met |
| vce_noiref (project row) | at most 1.5 V | 1.65 V | ff_cold, 2.75 V, -40 C | open |
| vce_iref_late (project row) | at most 1.5 V | 1.28 V | ss_hot, 2.75 V, 125 C | met |

The open rows and their reasons are listed in signoff/pending. The vce rows miss only
during the 20 ns supply ramp; at DC the highest Vce is 1.28 V. The Verilog-A model
and the layout are later work.

## Commands

| command | what it does |
|---|---|
| `make netlists` | writes the cells' netlists from the xschem schematics into build/netlists |
| `make test` | the test command: the measurement tests, the sign-off run on each configuration in signoff/, then the open list |

`make test` is what CI runs (`.ci/run` installs what it needs first).

## Tools

The project needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`,
the sign-off command that judges every row of the specification over corners. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is on the open list in signoff/pending, which `make test` prints.

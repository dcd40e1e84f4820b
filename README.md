# Biessa

Biessa is a 10 Gb/s optical receiver front end on IHP SG13G2. It turns a photodiode's
current into a single-ended voltage for a limiting amplifier, with about 61 dBOhm
(1.2 kOhm) of transimpedance. Its bandwidth is 10.0 GHz at tt with a 0.8 nH
bondwire, and 7.3 to 11.8 GHz over the corners and bondwires of the specification
(schematic, `signoff run signoff/biessa.toml`). The reference the response is
compared with is the ideal fourth-order Bessel of 7 GHz, whose pole pairs are 11 GHz
with Q 0.81 and 9.9 GHz with Q 0.52 (Adeyemi, "The Design of GaAs HEMT and HBT
Bessel-Type Transimpedance Amplifiers", Table 4.1). The built response is
faster than that reference, with the shunt-feedback pair near 15 GHz, so that the
slow corner still keeps the 6 GHz limit. The process corner moves the bandwidth most
(doc/datasheet_tables.md, "What moves the bandwidth").

The photodiode's bondwire is part of the filter rather than a parasitic. A common-base
input with a series damping resistor makes one Bessel pole pair with the bondwire and the
photodiode capacitance, and a cascoded shunt-feedback stage makes the other (Adeyemi,
sections 4.2 and 4.3). A degenerated pair on a replica reference and a follower drive the output, and a
bias network holds the bases at low impedance.

```
 Ipd --- Lbond --- IN +--------- biessa_core ----------+
 Cpd, Rsh            | cb_input ---> gain_stage         |--- N ---> out_driver ---> OUT ---> LA
                     |  CB, RQ, RE    cascoded CE, Rf   |          pair, cascodes,
                     +----^VBCB ^VCOR-----^VBCAS ^VTOP--+          follower
 IREF ---> bias_net: VBCB VBCAS VCOR VTOP VREF VTAIL
```

## Blocks

Leaf blocks are xschem schematics in xschem/, one block a file, with the reason for
each size beside the device. spice/biessa_core.spice joins cb_input and gain_stage
into the core, and spice/biessa.spice is the top level. The cells that sign-off lists
are biessa_core, out_driver and bias_net.

| block | ports | what it does |
|---|---|---|
| cb_input | IN VBCB VCOR OUT VCC GND | CB (Nx=4, about 1.3 mA, PTAT), RQ 47 Ohm, RE 208 Ohm, pull-up RC 850 Ohm and a correction sink on VCOR; its pad is drawn with the core (doc/layout.md) |
| gain_stage | IN VBCAS VTOP OUT VCC GND | cascoded CE with RL 303 Ohm, a follower cascoded from VTOP, Rf 1.5 kOhm with 3.6 fF across it |
| out_driver | IN VREF VTAIL VTOP OUT VCC GND | Nx=8 pair with one sink under each emitter and 96 Ohm between the emitters, cascodes on VTOP, 140 Ohm loads, a follower into OUT |
| bias_net | IREF VBCB VBCAS VCOR VTOP VREF VTAIL VCC GND | bandgap shunt reference fed by IREF and an 18 kOhm floor from VCC, followers for VBCB and VTAIL, VBCAS on two diodes, the VCOR replica, the 3 Vbe VTOP clamp, and the quarter-scale dummy behind VREF |
| biessa | IN OUT IREF VCC GND | the core, out_driver, bias_net and 60 pF of supply decoupling |

Some budgets moved from the first plan. The supply current is 15.5 mA at tt (38.8 mW,
against 40 mW), a little over the planned 15 mA. The bias outputs come from a bandgap
level near 1.1 V that is flat in temperature, which makes the CB current close to
PTAT. VBCAS sits on two diodes rather than being derived from IREF, so it follows VCC
at power-up, and the driver uses two sinks instead of one tail, because one tail had
no headroom at 125 C. doc/design_review.rst keeps the review findings and how each
is covered, and doc/failures.rst the failures met on the way.

## Results at typical

Every figure below comes from the schematic (no layout is drawn yet), from the
sign-off run `signoff run signoff/biessa.toml` that `make test` makes on this
commit, at tt (2.5 V, 27 C) with the bench photodiode and a 0.8 nH bondwire unless a
range of bondwires is given.

| figure | limit | at tt | testbench |
|---|---|---|---|
| transimpedance at 100 MHz | at least 58 dBOhm | 61.7 dBOhm | ac |
| -3 dB bandwidth, 0.6 to 1.0 nH | at least 6.0 GHz | 9.5 to 10.2 GHz | ac |
| group-delay variation, 100 MHz to 5 GHz, 0.6 to 1.0 nH | at most 20 ps | 14.7 to 16.2 ps | ac |
| input-referred noise, average to 7 GHz, 0.6 and 1.0 nH | at most 25 pA/rtHz | 20.4 and 21.0 pA/rtHz | noise |
| 127-bit PRBS eye height, 100 uA | at least 80 % | 99.7 % | eye |
| 31-bit PRBS eye height, 0.6 and 1.0 nH | at least 70 % | 98.4 and 99.9 % | pattern |
| overshoot on a 100 uA step, 0.6 and 1.0 nH | at most 5 % | 0.1 and 2.1 % | step |
| ripple 1.5 to 2.5 ns after the step | at most 1 % | 0.39 % | step |
| settling after a 20 ns supply ramp | at most 500 ns | 48 ns | startup |
| power, VCC and IREF | at most 40 mW | 38.8 mW | startup |

## Over corners

The corners are tt, ss_hot (2.25 V, 125 C), ss_cold (2.25 V, -40 C) and ff_cold
(2.75 V, -40 C), and the vce rows also run each corner at both supply ends and both
temperature ends. The worst figures of the same run:

| row | limit | worst | where | state |
|---|---|---|---|---|
| zt_100mhz | at least 58 dBOhm | 61.3 dBOhm | ss_hot | met |
| bw | at least 6.0 GHz | 7.32 GHz | ss_hot, 0.6 nH | met |
| gd_var | at most 20 ps | 17.0 ps | ff_cold, 0.6 nH | met |
| noise | at most 25 pA/rtHz | 24.0 pA/rtHz | ss_hot, 0.6 nH | met |
| mm_bw, 30 samples | at least 6.0 GHz | 6.47 GHz | ss_hot, 0.6 nH | met |
| mm_dc, 30 samples | within 250 mV | 131 mV | ss_hot, 0.6 nH | met |
| vce_max | at most 1.5 V | 1.76 V | ff_cold, 2.75 V, -40 C | open |
| pattern | at least 70 % | 95.9 % | ss_cold, 0.6 nH | met |
| overshoot | at most 5 % | 3.1 % | ff_cold, 1.0 nH | met |
| ringing | at most 1 % | 0.53 % | ff_cold, 1.0 nH | met |
| startup | at most 500 ns | 78 ns | ss_cold | met |
| vce_noiref (project row) | at most 1.5 V | 1.73 V | ff_cold, 2.75 V, -40 C | open |
| vce_iref_late (project row) | at most 1.5 V | 1.35 V | ff_cold, 2.75 V, -40 C | met |

The vce rows miss only in a snap at the end of the 20 ns supply ramp (doc/failures.rst
explains it); at DC the highest Vce is 1.33 V with IREF and 1.35 V without it, and
through the largest input (300 uA peak) 1.33 V. The stretch rows (7.5 GHz at every
corner, 15 pA/rtHz) are printed and missed: 7.32 GHz and 24.0 pA/rtHz at worst. The open rows
and their reasons are listed in signoff/pending. The Verilog-A model and the layout
are later work. The thinnest margin is noise at ss_hot (1.0 pA/rtHz).

## DC levels

The operating point with a dark input and IREF at 100 uA, typical models, from the
datasheet runs of `make sim` on the schematic (doc/datasheet_tables.md holds the full
tables, including the Vce of every npn13G2 at each condition).

| node (V) | level | 2.25 V, -40 C | 2.5 V, 27 C | 2.75 V, 125 C | 2.25 V, 125 C | 2.75 V, -40 C |
|---|---|---|---|---|---|---|
| CB emitter | PTAT current x RE | 0.206 | 0.279 | 0.379 | 0.333 | 0.237 |
| X, the CE base | 1 Vbe | 0.891 | 0.858 | 0.796 | 0.761 | 0.919 |
| F, follower emitter | 1 Vbe - surplus x Rf | 0.791 | 0.775 | 0.757 | 0.774 | 0.794 |
| N | 2 Vbe - surplus x Rf | 1.761 | 1.692 | 1.598 | 1.622 | 1.758 |
| VTOP | min(VCC, 3 Vbe) | 2.246 | 2.391 | 2.290 | 2.114 | 2.604 |
| pair emitters (E1, E2) | N - Vbe, VREF - Vbe | 0.887, 0.887 | 0.866, 0.861 | 0.848, 0.832 | 0.878, 0.864 | 0.881, 0.883 |
| driver collectors (D1, D2) | VCC - tail/2 x Rc | 2.004, 2.004 | 2.158, 2.172 | 2.275, 2.321 | 1.838, 1.879 | 2.466, 2.460 |
| OUT | D1 - Vbe | 1.098 | 1.298 | 1.492 | 1.073 | 1.546 |
| VBCB | bandgap level | 1.082 | 1.109 | 1.135 | 1.082 | 1.117 |
| VBCAS | 2 Vbe | 1.697 | 1.595 | 1.424 | 1.392 | 1.726 |
| VCOR | sink mirror | 1.093 | 1.023 | 0.867 | 0.707 | 1.271 |
| VREF | dummy N | 1.761 | 1.685 | 1.577 | 1.603 | 1.761 |
| VTAIL | bandgap level | 1.082 | 1.107 | 1.127 | 1.076 | 1.116 |
| VCC current (mA) | | 11.96 | 15.48 | 19.72 | 14.99 | 16.31 |
| lowest Vce | | 0.46 | 0.58 | 0.42 | 0.37 | 0.52 |
| highest Vce | | 1.09 | 1.11 | 1.23 | 1.09 | 1.32 |

## Noise by block

From the same datasheet runs, tt with 0.8 nH. ngspice's integrated output noise of
each device is summed by block, and each block's share of the output noise power is
applied to the input-referred average. This is an approximation, because the
response weights each block's spectrum differently.

| block | share of output noise power | input-referred |
|---|---|---|
| cb_input | 80.8 % | 18.6 pA/rtHz |
| gain_stage | 6.5 % | 5.3 pA/rtHz |
| bias_net | 6.8 % | 5.4 pA/rtHz |
| out_driver | 1.6 % | 2.6 pA/rtHz |
| bench photodiode shunt and bondwire | 4.3 % | 4.3 pA/rtHz |
| total | 100 % | 20.7 pA/rtHz |

In cb_input the CB transistor, RE, RQ and the pull-up dominate.

![transimpedance](doc/plots/response.png)
![group delay](doc/plots/group_delay.png)
![eye](doc/plots/eye.png)

## Commands

| command | what it does |
|---|---|
| `make netlists` | writes the cells' netlists from the xschem schematics into build/netlists |
| `make layout` | writes biessa_core's device GDS and the drawn core into build/layout (doc/layout.md) |
| `make layout-plot` | redraws doc/plots/biessa_core_layout.png from the built layout |
| `make sim` | the typical-corner datasheet runs, doc/datasheet_tables.md and the plots in doc/plots |
| `make test` | the test command: the layout, the measurement tests, the sign-off run on each configuration in signoff/, then the open list |
| `make crossings` | the ac, step and start-up benches at crossings of process, supply, temperature and passives, and a slow supply ramp, into doc/crossings.rst (not part of `make test`) |

`make test` is what CI runs (`.ci/run` installs what it needs first).

## Tools

The project needs ngspice, xschem, Magic, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`,
the sign-off command that judges every row of the specification over corners. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is on the open list in signoff/pending, which `make test` prints.

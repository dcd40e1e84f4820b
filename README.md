# Biessa

Biessa is a 10 Gb/s optical receiver front end on IHP SG13G2. It turns a photodiode's
current into a single-ended voltage for a limiting amplifier, with about 61 dBOhm
(1.2 kOhm) of transimpedance. Its bandwidth is 9.2 GHz at tt with a 0.8 nH
bondwire, and 6.9 to 10.6 GHz over the corners and bondwires of the specification
(all three cells extracted, `signoff run signoff/biessa.toml`). The reference the response is
compared with is the ideal fourth-order Bessel of 7 GHz, whose pole pairs are 11.2 GHz
with Q 0.81 and 10.0 GHz with Q 0.52 (Adeyemi, "The Design of GaAs HEMT and HBT
Bessel-Type Transimpedance Amplifiers", Table 4.1). The built response is
faster than that reference, so that the slow corner still keeps the 6 GHz limit. The
model's fit at tt puts the bondwire pair at 11.4 GHz with Q 0.63 (0.8 nH) and the
shunt-feedback pair at 19.2 GHz with Q 0.76 (model testbench of
`signoff run signoff/biessa.toml`). The process corner moves the bandwidth most
(doc/datasheet.md, "What moves the bandwidth"). doc/datasheet.md is the datasheet.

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
 IREF ---> bias_net: VBCB VBCAS VCOR VTOP VREF VTAIL VSINK
```

## Blocks

Leaf blocks are xschem schematics in xschem/, one block a file, with the reason for
each size beside the device. spice/biessa_core.spice joins cb_input and gain_stage
into the core, and spice/biessa.spice is the top level. The cells that sign-off lists
are biessa_core, out_driver and bias_net.

| block | ports | what it does |
|---|---|---|
| cb_input | IN VBCB VCOR OUT VCC GND | CB (Nx=4, about 1.0 mA, PTAT), RQ 43.5 Ohm, RE 300 Ohm, pull-up RC 1.1 kOhm in two halves with 71.5 pF at their junction and a ramp follower that charges it, and a correction sink on VCOR; its pad is drawn with the core (doc/layout.md) |
| gain_stage | IN VBCAS VTOP OUT VCC GND | cascoded CE with RL 303 Ohm, a follower cascoded from VTOP, Rf 1.5 kOhm with 3.6 fF across it |
| out_driver | IN VREF VTAIL VTOP OUT VCC GND | Nx=8 pair with one sink under each emitter and 96 Ohm between the emitters, cascodes on VTOP, 140 Ohm loads, a follower into OUT |
| bias_net | IREF VBCB VBCAS VCOR VTOP VREF VTAIL VSINK VCC GND | bandgap shunt reference fed by IREF and an 18 kOhm floor from VCC, followers for VBCB and VTAIL (VTAIL delayed by 1 kOhm into its 10 pF), VBCAS on two diodes, the VCOR replica, the 3 Vbe VTOP clamp, the quarter-scale dummy behind VREF with its pull-up filtered by Cdpu (12 pF) as the core's is by Cpu, and VSINK, a follower without the delay for biessa_diff's limiting stages (unloaded in biessa) |
| biessa | IN OUT IREF VCC GND | the core, out_driver, bias_net and 60 pF of supply decoupling |

Some budgets moved from the first plan. The supply current is 15.0 mA at tt (37.6 mW with
IREF, against 40 mW), just under the planned 15 mA. The bias outputs come from a bandgap
level near 1.1 V that is flat in temperature, which makes the CB current close to
PTAT. VBCAS sits on two diodes rather than being derived from IREF, so it follows VCC
at power-up, and the driver uses two sinks instead of one tail, because one tail had
no headroom at 125 C. doc/design_review.rst keeps the review findings and how each
is covered, and doc/failures.rst the failures met on the way.

## Results at typical

Every figure below comes from the sign-off run `signoff run signoff/biessa.toml` that
`make test` makes on this commit, with biessa_core, out_driver and bias_net all
extracted from their layouts (doc/layout.md). It is taken at tt
(2.5 V, 27 C) with the bench photodiode and a 0.8 nH bondwire unless a range of
bondwires is given.

| figure | limit | at tt | testbench |
|---|---|---|---|
| transimpedance at 100 MHz | at least 58 dBOhm | 61.2 dBOhm | ac |
| -3 dB bandwidth, 0.6 to 1.0 nH | at least 6.0 GHz | 8.7 to 9.3 GHz | ac |
| group-delay variation, 100 MHz to 5 GHz, 0.6 to 1.0 nH | at most 20 ps | 5.4 to 6.7 ps | ac |
| input-referred noise, average to 7 GHz, 0.6 and 1.0 nH | at most 25 pA/rtHz | 19.6 and 19.1 pA/rtHz | noise |
| 127-bit PRBS eye height, 100 uA | at least 80 % | 97.9 % | eye |
| 31-bit PRBS eye height, 0.6 and 1.0 nH | at least 70 % | 98.2 and 99.6 % | pattern |
| overshoot on a 100 uA step, 0.6 and 1.0 nH | at most 5 % | 0.16 and 0.32 % | step |
| ripple 1.5 to 2.5 ns after the step | at most 1 % | 0.78 % | step |
| settling after a 20 ns supply ramp | at most 500 ns | 121 ns | startup |
| power, VCC and IREF | at most 40 mW | 37.6 mW | startup |

## Over corners

The corners are tt, ss_hot (2.25 V, 125 C), ss_cold (2.25 V, -40 C), ff_cold
(2.75 V, -40 C) and the project's hbt_slow_hot (slow HBTs with fast resistors and
capacitors, 2.25 V, 125 C), which the crossing runs showed to damp the bondwire pair
least (doc/crossings.rst). The vce rows also run each corner at both supply ends and
both temperature ends. The worst figures of the same run:

| row | limit | worst | where | state |
|---|---|---|---|---|
| zt_100mhz | at least 58 dBOhm | 58.5 dBOhm | hbt_slow_hot | met |
| bw | at least 6.0 GHz | 6.91 GHz | ss_hot, 0.6 nH | met |
| gd_var | at most 20 ps | 8.2 ps | ff_cold, 0.6 nH | met |
| noise | at most 25 pA/rtHz | 23.6 pA/rtHz | hbt_slow_hot, 0.6 nH | met |
| mm_bw, 30 samples | at least 6.0 GHz | 6.48 GHz | ss_hot, 0.6 nH | met |
| mm_dc, 30 samples, against the same corner without mismatch | within 250 mV | 82 mV | ss_hot, 0.6 nH | met |
| vce_max | at most 1.5 V | 1.444 V | ss, 2.25 V, -40 C | met |
| pattern | at least 70 % | 94.8 % | ss_cold, 0.6 nH | met |
| overshoot | at most 5 % | 1.7 % | ff_cold, 1.0 nH | met |
| ringing | at most 1 % | 0.90 % | ff_cold, 0.6 nH | met |
| startup | at most 500 ns | 148 ns | ss_hot | met |
| vce_noiref (project row) | at most 1.5 V | 1.454 V | ss, 2.25 V, -40 C | met |
| vce_iref_late (project row) | at most 1.5 V | 1.35 V | ff_cold, 2.75 V, -40 C | met |
| vce_ramp (project row), 20 ns to 3 us | at most 1.5 V | 1.463 V | ss, 50 ns, 2.75 V, -40 C | met |
| model_bw | at most 10 % | 1.51 % | ss_hot | met |

The ss rows of the vce testbench are the same at ss_hot and ss_cold, since each corner
runs both supply ends and both temperature ends. The highest Vce of all, 1.463 V, comes
with the supply and IREF ramped together in 50 ns, on out_driver's N-side sink Q3 at ss,
2.75 V and -40 C, and the gain stage's cascode Q2 reaches 1.462 V with a 100 ns ramp at
hbt_slow_hot (vce_ramp, which sweeps the ramp from 20 ns to 3 us). The ramp follower's
base sits on 4 pF from VCC and 125 kOhm to P, so that the CB pull-up's midpoint P keeps
up with ramps of 50 to 150 ns (doc/failures.rst, "Pull-up midpoint lagging a 100 ns
supply ramp"). In the 20 ns ramp of the vce testbench the highest Vce, with and without
IREF, is on out_driver's VREF-side sink Q4 at ss, 2.25 V and -40 C (doc/failures.rst,
"Driver tails saturated in the supply ramp" and "Supply ripple through the CB pull-up").
At DC the highest is 1.33 V with IREF and 1.35 V without it, and through the largest
input (300 uA peak) 1.33 V. The stretch rows (7.5 GHz at every corner, 15 pA/rtHz) are
printed and missed: 6.91 GHz and 23.6 pA/rtHz at worst. The thinnest margins are
vce_ramp (37 mV), vce_noiref (46 mV), zt_100mhz at hbt_slow_hot (0.5 dB), vce_max (56
mV) and the ringing at ff_cold (0.1 %). No row of biessa.toml is open, and
signoff/pending holds only differential rows. Every row is met on the three extracted
cells, and the run ends SIGNOFF PASS.

On the schematic with its former wire loads (40 fF on IN), before the core was drawn,
the worst noise was 22.1 pA/rtHz at ss_hot with 0.6 nH (doc/design_review.rst, finding
19). The extracted core's own row, core_bw, is met at 6.96 GHz at worst (`signoff run
signoff/biessa_core.toml`, which also runs DRC, LVS and the layout's planted fault). The
extracted driver's own row, driver_bw, is met at 29.7 GHz at worst (ss_hot) against a
floor of 20 GHz (`signoff run signoff/out_driver.toml`). The extracted bias network's
own row, vbcb_z, holds VBCB at 0.63 Ohm at worst at 7 GHz (ff_cold) against 5 Ohm
(`signoff run signoff/bias_net.toml`). The chain at crossings of process, supply,
temperature and passives, and on a 10 us supply ramp, is in doc/crossings.rst (`make
crossings`, all three cells extracted). Past the largest input, a Vce first reaches 1.5
V at 529 uA pp (ss_cold, 2.75 V, -40 C). After a burst of 400 uA pp, OUT is within 5 %
of its swing of the same pattern one period (12.7 ns) later, which still carries the
burst's thermal tail, at most 1.62 ns after the burst's last bit, and after 1000 uA pp
within 12.5 ns at tt, 2.75 V. At tt, 2.5 V the 1000 uA pp run gave no recovery time
(doc/crossings.rst). The return to an output that never saw the burst is not measured.
The gain stage's shunt-feedback loop and the bias reference's shunt loop, each opened by
a Tian probe on the schematic, keep at least 81.8 and 88.9 degrees of phase margin at
every corner (doc/stability.md, `make stability`). The fitted model also plays a
1023-bit PRBS at every corner, noiseless and with its noise as seeded transient sources
(an estimate from .noise), and keeps an inner eye of at least 97.7 % with a BER estimate
under 1e-70 at 100 uA (doc/records.md, `make records`).

## Open items

Two repairs are not complete, and doc/failures.rst keeps what was tried. The
input-referred noise rises below 300 MHz, to 42.3 pA/rtHz at 10 MHz at tt (0.6 nH)
against 15.3 pA/rtHz at 1 GHz (noise bench of `signoff run signoff/biessa.toml`),
mostly from the bandgap reference. vce_ramp and vce_noiref are met, but with less than
the 50 mV of margin we aim for in the supply ramp (the worst figures are in the table
above). The datasheet's supply rejection table, where OUT stays under VCC at every
corner, comes from the psrr and startup benches that `make sim` runs at every corner.

## Differential mode

biessa_diff is a second product on the same core and bias network. In place of the
single-ended driver it has a differential driver and three limiting stages, so it
drives a decision circuit with a limited pair OUTP and OUTM, and an offset loop holds
the decision threshold at the centre of the eye. spice/biessa_diff.spice is its top
level (IN OUTP OUTM IREF VCC GND), and signoff/biessa_diff.toml holds its rows, which
are the project's own.

```
 IN --> biessa_core --N--> diff_driver --DP/DM--> la_stage --> la_stage --> la_stage --+--> OUTP/OUTM --> decision input
                              ^ VR                                                     |
 VREF (bias_net) --RVR---+----+                                                        |
                         +<------------- offset_loop: divider, gm-C integrator <-------+
```

| block | ports | what it does |
|---|---|---|
| diff_driver | IN VR VTAIL VTOP DP DM VCC GND | out_driver's Nx=8 pair, sinks, cascodes, 140 Ohm loads and clamps, with both collectors brought out and no follower; N on one base, VR on the other; RDEG is 10 Ohm with 1.6 pF across it, a zero near 10 GHz, so the driver gives about 6.8 from N - VR at tt |
| la_stage | INP INM VSINK OUTP OUTM VCC GND | npn13G2 Nx=3 pair with 63 Ohm loads, direct-coupled, about 4.7 mA at tt from an Nx=5 sink on VSINK with 45 Ohm under it and 60 Ohm in its collector for the limited state; gain 2.6 at tt, and 34 GHz at ss_hot with the next stage as load |
| offset_loop | SP SM VREF VR VTAIL VCC GND | SP and SM through 150k/100k dividers and 0.2 pF into an HV PMOS pair degenerated by 1.32 MOhm, a 34 pF integrator between two mirror nodes that rise together in the supply ramp, and two mirrored sinks that push and pull current into RVR (2 kOhm, 5 pF on VR) |

The decision input of the benches is an npn13G2 pair (Nx = 2) with 20 fF a side
(benches/decision_input.spice). The eye benches start from the .op at the pattern's
average current, and measure/eye.py reads each run's log first and refuses a run whose
operating point did not converge. The Vce bench is the single-ended template with
biessa_diff's chain (build/benches/diff_vce.spice).

Results of `signoff run signoff/biessa_diff.toml` on the tree of this landing, with
biessa_core and bias_net extracted and diff_driver, la_stage and offset_loop from their
schematics:

| row | limit | worst | where | status |
|---|---|---|---|---|
| diff_zt | at least 90 dBOhm | 91.8 dBOhm | hbt_slow_hot | met |
| diff_bw | at least 6.0 GHz | 6.40 GHz | ss_hot, 0.6 nH | met |
| diff_eye | at least 80 % | 99.98 % | tt | met |
| diff_pattern (20 and 300 uA pp) | at least 70 % | 99.86 % | hbt_slow_hot, 20 uA | met |
| diff_pattern_jitter | at most 20 ps | 3.81 ps | ss_cold, 300 uA | met |
| diff_offset (0, 50, 150 uA) | within 20 mV | 9.6 mV | tt, 150 uA | met |
| diff_offset_mm (30 samples) | within 20 mV | 199 mV | ss_cold, 0 uA | pending |
| diff_hp (transient) | at most 500 kHz | 439 kHz | ff_cold | met |
| diff_loop | at least 60 deg | 88.1 deg | ff_cold | met |
| diff_vce | at most 1.5 V | 1.481 V | ff_cold, 2.75 V, 125 C | met |
| diff_vce_noiref | at most 1.5 V | 1.482 V | ff_cold, 2.75 V, 125 C | met |
| diff_vce_iref_late | at most 1.5 V | 1.413 V | ff_cold, 2.75 V, -40 C | met |
| diff_vce_ramp (20 ns to 3 us) | at most 1.5 V | 1.481 V | ff_cold, 20 ns, 2.75 V, 125 C | met |
| diff_startup | at most 20 us | 15.0 us | ss_hot | met |
| diff_power | at most 75 mW | 70.4 mW | tt | met |
| diff_noise | at most 25 pA/rtHz | 23.2 pA/rtHz | hbt_slow_hot, 0.6 nH | met |
| diff_psrr | at most 0.5 uA/mV | 0.86 uA/mV | hbt_slow_hot | pending |

The plan's Vce line is four rows here (IREF present, absent and late, and the ramp time
swept as in vce_ramp), and its offset and pattern lines two each, so that every limit is
a row of its own. The rows still missed stand in signoff/pending with their reasons, and
the planted fault (the offset loop's sense inputs crossed) is caught by diff_offset.

diff_hp is read in a transient: the photocurrent steps by 0.05 uA from 10 uA with
self-heating on, and the corner is 1/(2 pi tau) of OUTP - OUTM's decay from 50 ns after
the step. ngspice's .ac gives the npn13G2's thermal feedback the wrong sign, so below
about 30 MHz it puts each stage's gain under its 100 MHz value when it is above it
(benches/la_thermal.spice, doc/failures.rst), and the .ac corner printed beside it
(hp_ac_khz) reads 16.7 MHz at ff_cold, on that shelf. Read in the transient the corner
is 55 kHz at ss_hot, 149 kHz at tt and 439 kHz at ff_cold. The spread follows the
forward gain from N - VR to OUTP - OUTM, about 93 at ss_hot, 178 at tt and 311 at
ff_cold (DC steps with the loop open, in a scratch deck). The worst Vce is bias_net's
dummy device Qd2 in the 20 ns supply ramp, and the limiting stages' sinks, now on
VSINK, stay under it.

## The model

model/biessa.va is a Verilog-A model of the IP, written as ddt state nodes and
compiled by OpenVAF (`make model`). It presents the input impedance to the bondwire
and carries the shunt-feedback pole pair, the driver's pole, a small excess delay, the
output level with its soft limit, and the input noise. Besides its white sources, the
input noise holds two shunt currents with one pole each (in_lf with f_lf, and in_lf2
with f_lf2) for the bias network's noise, which the transistors show below about
100 MHz. One pole alone cannot follow that rise, which falls slowly from 1 to 10 MHz
and steeply from 30 to 100 MHz, so the bench fits both terms over every pair of corners
on its grid. The model testbench (measure/model.py) fits its parameters at each
corner from transistor runs at that corner, runs it with the bench photodiode at 0.6,
0.8 and 1.0 nH, and prints the largest bandwidth error against the transistors. In the
sign-off run of this commit (`signoff run signoff/biessa.toml`, all three cells
extracted) the error is 1.27 % at tt, 1.51 % at ss_hot, 1.40 % at ss_cold, 1.15 % at
ff_cold and 0.87 % at hbt_slow_hot, against the 10 % of row model_bw. The model's
.noise gives 19.3 pA/rtHz averaged to 7 GHz at tt, as the transistors do (0.8 nH), and
its density stays within 0.9 to 4.8 % of theirs from 1 to 100 MHz over the corners
(4.8 % at ff_cold). At 10 MHz and tt it reads 42.7 against the transistors'
41.8 pA/rtHz. The fitted parameters of every corner, and how to instance the model,
are in doc/datasheet.md.

## DC levels

The operating point with a dark input and IREF at 100 uA, typical models, from the
datasheet runs of `make sim` with the extracted core (doc/datasheet.md holds the
full tables, including the Vce of every npn13G2 at each condition).

| node (V) | level | 2.25 V, -40 C | 2.5 V, 27 C | 2.75 V, 125 C | 2.25 V, 125 C | 2.75 V, -40 C |
|---|---|---|---|---|---|---|
| CB emitter | PTAT current x RE | 0.217 | 0.293 | 0.398 | 0.354 | 0.246 |
| X, the CE base | 1 Vbe | 0.888 | 0.855 | 0.794 | 0.761 | 0.916 |
| F, follower emitter | 1 Vbe - surplus x Rf | 0.825 | 0.804 | 0.771 | 0.768 | 0.837 |
| N | 2 Vbe - surplus x Rf | 1.799 | 1.725 | 1.613 | 1.614 | 1.806 |
| VTOP | min(VCC, 3 Vbe) | 2.246 | 2.392 | 2.291 | 2.115 | 2.604 |
| pair emitters (E1, E2) | N - Vbe, VREF - Vbe | 0.924, 0.923 | 0.900, 0.897 | 0.866, 0.860 | 0.872, 0.864 | 0.929, 0.929 |
| driver collectors (D1, D2) | VCC - tail/2 x Rc | 2.002, 2.006 | 2.167, 2.176 | 2.309, 2.328 | 1.859, 1.883 | 2.466, 2.466 |
| OUT | D1 - Vbe | 1.097 | 1.308 | 1.524 | 1.094 | 1.546 |
| VBCB | bandgap level | 1.085 | 1.112 | 1.138 | 1.089 | 1.118 |
| VBCAS | 2 Vbe | 1.748 | 1.666 | 1.523 | 1.479 | 1.787 |
| VCOR | sink mirror | 1.059 | 1.000 | 0.870 | 0.730 | 1.207 |
| VREF | dummy N | 1.797 | 1.721 | 1.605 | 1.603 | 1.807 |
| VTAIL | bandgap level | 1.081 | 1.101 | 1.110 | 1.065 | 1.113 |
| VCC current (mA) | | 11.50 | 14.91 | 18.96 | 14.38 | 15.76 |
| lowest Vce | | 0.43 | 0.56 | 0.40 | 0.38 | 0.58 |
| highest Vce | | 1.09 | 1.11 | 1.24 | 1.09 | 1.32 |

## Noise by block

From the same datasheet runs, tt with 0.8 nH. ngspice's integrated output noise of
each device is summed by block, and each block's share of the output noise power is
applied to the input-referred average. This is an approximation, because the
response weights each block's spectrum differently. The split is run on the
schematic (without the drawn pad), because Magic's extraction keeps no block names on
the core's resistors. Its total of 19.0 pA/rtHz at 0.8 nH is a little below the
extracted chain's 19.6 and 19.1 pA/rtHz at 0.6 and 1.0 nH.

| block | share of output noise power | input-referred |
|---|---|---|
| cb_input | 80.3 % | 17.0 pA/rtHz |
| gain_stage | 8.3 % | 5.5 pA/rtHz |
| bias_net | 4.1 % | 3.9 pA/rtHz |
| out_driver | 2.1 % | 2.8 pA/rtHz |
| bench photodiode shunt and bondwire | 5.2 % | 4.3 pA/rtHz |
| total | 100 % | 19.0 pA/rtHz |

In cb_input the CB transistor, RE, RQ and the pull-up dominate.

![transimpedance](doc/plots/response.png)
![group delay](doc/plots/group_delay.png)
![input-referred noise, transistors and model](doc/plots/noise.png)
![eye](doc/plots/eye.png)
![1023-bit eye on the model](doc/plots/eye_model_1023.png)

The drawn core (doc/layout.md, `make layout-plot`):

![biessa_core layout](doc/plots/biessa_core_layout.png)

## Commands

| command | what it does |
|---|---|
| `make netlists` | writes the cells' netlists from the xschem schematics into build/netlists |
| `make layout` | writes the device GDS of biessa_core, out_driver and bias_net and the three drawn cells into build/layout (doc/layout.md) |
| `make layout-plot` | redraws doc/plots/biessa_core_layout.png, doc/plots/out_driver_layout.png and doc/plots/bias_net_layout.png from the built layouts |
| `make model` | compiles model/biessa.va with OpenVAF into build/model/biessa.osdi |
| `make sim` | the datasheet runs (response, what moves the bandwidth, thermal tail, eye, noise by block, DC levels), the sign-off run, `make stability` and `make records`, then doc/datasheet.md and the plots in doc/plots |
| `make test` | the test command: the layout, the measurement tests, the sign-off runs of every configuration in signoff/ side by side, each log printed whole once all have ended, then the open list |
| `make crossings` | the ac, step and start-up benches at crossings of process, supply, temperature and passives, a slow supply ramp, the ac and noise benches with a 60 um opening pad, and overload bursts past the largest input, into doc/crossings.rst (not part of `make test`) |
| `make stability` | the gain stage's and the bias reference's loop gain through a Tian probe, and the bias followers' load steps, at every corner on the schematic, into doc/stability.md (not part of `make test`) |
| `make records` | fits the Verilog-A model at every corner and runs its 1023-bit PRBS eye, noiseless and with the noise estimate, into doc/records.md and doc/plots/eye_model_1023.png (not part of `make test`) |

`make test` is what CI runs (`.ci/run` installs what it needs first).

## Tools

The project needs ngspice, xschem, Magic, KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`,
the sign-off command that judges every row of the specification over corners. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is on the open list in signoff/pending, which `make test` prints.

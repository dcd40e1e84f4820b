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

## Status

The blocks are being designed. No figure has been measured yet; every row of the
specification is listed as open in signoff/pending.

## Commands

| command | what it does |
|---|---|
| `make netlists` | writes the cells' netlists from the xschem schematics into build/netlists |
| `make test` | the test command: the sign-off run on each configuration in signoff/, then the open list |

`make test` is what CI runs (`.ci/run` installs what it needs first).

## Tools

The project needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`,
the sign-off command that judges every row of the specification over corners. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
miss is on the open list in signoff/pending, which `make test` prints.

# Biessa datasheet

Biessa is the front end of a 10 Gb/s optical receiver on IHP SG13G2. It takes the
current of a photodiode that is bonded to its IN pad and gives a single-ended voltage at
OUT for a limiting amplifier, with about 1.3 kOhm of transimpedance and a response close
to a fourth-order Bessel filter. It runs from one supply of 2.25 to 2.75 V, from -40 to
125 C, and draws 14.8 mA at tt plus a 100 uA reference current (37.1 mW, see
"Performance over corners").

Every figure below names the run that made it and says whether the core was simulated
from its extracted layout, from its schematic, or as the Verilog-A model. Most come from
the sign-off run (`signoff run signoff/biessa.toml`), in which biessa_core, out_driver
and bias_net are all extracted from their layouts.

## How it works

The bondwire of the photodiode is part of the filter rather than a parasitic to fight.
A common-base input presents about 76 Ohm at IN, most of it the series resistor RQ,
and this resistance damps the bondwire against the photodiode's 0.3 pF. The bondwire,
the photodiode and the input resistance thus form the first pole pair of the response,
and the damping, not the bandwidth of a transistor, sets its Q. The CB passes the
photocurrent at low impedance into the cascoded shunt-feedback stage, whose Rf sets
the transimpedance and whose loop forms the second pole pair. The Bessel alignment and
the way the two pairs share the work follow Adeyemi, "The Design of GaAs HEMT and HBT
Bessel-Type Transimpedance Amplifiers", sections 4.2 and 4.3.

The shunt-feedback stage drives node N. A degenerated pair compares N with VREF, the
level of a quarter-scale dummy of the stage, so that the output's dark level tracks
process and temperature, and a follower drives OUT into the limiting amplifier's input.
The bias network is a bandgap shunt reference fed by IREF. Followers hold the CB's base
(VBCB) and the driver's sinks (VTAIL) at low impedance, and the cascode bases, the CB's
correction sink and the VTOP clamp come from the same network.

The blocks are one file each, as xschem schematics in xschem/. The core (cb_input,
gain_stage and the IN pad) is drawn in Magic, and doc/layout.md describes it.

## Ports

| port | direction | what it carries |
|---|---|---|
| IN | input | the photodiode's current through its bondwire; sits at about 0.29 V dark at tt, with about 76 Ohm in parallel with 27 fF into the core |
| OUT | output | single-ended voltage, about 1.30 V dark at tt, rising by about 1.36 V/mA of photocurrent up to a soft limit about 0.33 V above the dark level |
| IREF | input | reference current, 100 uA into the pin |
| VCC | supply | 2.25 to 2.75 V |
| GND | supply | ground and substrate |

The IN and OUT figures above are the model's fit at tt (see "The model"), and their
levels over supply and temperature are under "DC levels".

## Operating conditions

| condition | value |
|---|---|
| supply | 2.25 to 2.75 V |
| VCC ramp from zero | 20 ns or longer |
| VCC source | low impedance at the pad (an ideal source in every run) |
| temperature | -40 to 125 C |
| reference current | 100 uA |
| photodiode (bench) | 0.3 pF in parallel with 1 kOhm |
| bondwire (bench) | 0.6 to 1.0 nH with Q 20 at 7 GHz |
| load | the limiting amplifier's input follower (one npn13G2, Nx=2) and 20 fF |
| bit rate | 10 Gb/s NRZ |
| IN pad | 46 um of TopMetal2 with a 32 um passivation opening, drawn with the core |

The photodiode's shunt returns to a bench source held at the dark level of IN, so it
carries no bias current.

The vce_ramp row ramps VCC and IREF together from zero in 20 ns to 3 us, at every corner
and at both ends of the supply and temperature ranges. A faster ramp takes an npn13G2 Vce
above 1.5 V. With VCC through a 1 nH bondwire, the on-chip decoupling resonates with it
and the group-delay row fails.

Every figure assumes the IN pad as drawn (doc/layout.md). A ball bond usually needs an
opening of 50 to 60 um, and a 60 um opening adds capacitance at IN. Its cost in
bandwidth and noise is in doc/crossings.rst ("Standard bond pad"), from the standard-pad
runs of `make crossings` with all three cells extracted.

{{corners}}

{{response}}

{{spread}}

{{poles}}

{{model}}

{{noise}}

{{records}}

{{eye}}

{{tail}}

{{stability}}

{{levels}}

{{supply}}

## Overload

The specification's largest input is 300 uA peak. Above it the gain stage's feedback
follower is the first npn13G2 to reach 1.5 V of Vce, at the high supply. The absolute
maximum input, the smallest PRBS current at which any Vce reaches 1.5 V over tt, ss_hot,
ss_cold and ff_cold at their own supply and at 2.75 V, is 529 uA pp, at ss_cold, 2.75 V
and -40 C. After a burst of 400 uA pp, OUT is within 5 % of its swing of the same pattern
one period (12.7 ns) later, which still carries the burst's thermal tail, at most 1.62 ns
after the burst's last bit, delay of the chain included. Against that same reference it
takes up to 4.03 ns after 600 uA pp and up to 12.5 ns after 1000 uA pp (tt, 2.75 V). At
tt, 2.5 V OUT was still outside that band 12.7 ns after a 1000 uA pp burst, so that run
gave no recovery time, and the absolute maximum input leaves out tt, 2.5 V, whose
crossing lies above 600 uA pp. The return to an output that never saw the burst is
not measured here. These figures come from the overload runs of `make crossings`
(bench overload of signoff/crossings/biessa_crossings.toml) with all three cells
extracted, and doc/crossings.rst ("Overload") holds them by corner, supply and burst.

## Area

biessa_core is drawn as one cell of 234 um by 332 um (77,789 um²) with the IN pad and
the pull-up's 71.5 pF supply filter, which takes most of it, and its extraction holds
428.6 fF of wiring capacitance, 17.2 fF of it on IN (doc/layout.md,
from `make layout` and `signoff extract signoff/biessa.toml biessa_core`). out_driver
is 170 um by 84 um (14,245 um²) and bias_net 436 um by 268 um (116,757 um²), most of
it capacitor (the lvs figures of `signoff run signoff/out_driver.toml` and
`signoff run signoff/bias_net.toml`). The 60 pF of supply decoupling is not drawn.

![biessa_core layout](plots/biessa_core_layout.png)

{{plots}}

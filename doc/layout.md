# biessa_core layout

biessa_core is drawn as one cell of 129 um by 46 um (5929 um²): cb_input, gain_stage
and the IN pad. Every device comes from the kit's KLayout PCells, which
layout/devices.py writes into build/layout/devices.gds. layout/biessa_core.tcl reads
that file into Magic with `gds readonly true`, so the devices keep the kit's layers,
and then places and wires them and writes build/layout/biessa_core.gds. `make layout`
runs both steps.

![biessa_core layout](plots/biessa_core_layout.png)

The picture is written by layout/plot.py (`make layout-plot`) from
build/layout/biessa_core.gds.

## Floorplan

The signal runs from left to right. The pad sits at the left edge, with Rq right
beside its via stack, so IN is a few microns of Metal1. Re drops from the CB's emitter
node to ground next to Rq. The CB transistor and its correction sink stand side by side
and share the X bar, a Metal1 strip over their collectors that also takes Rc up to
VCC, the base of Q1 and the top of Rf. Q1 and its cascode Q2 are stacked, both
mirrored, so that Q1's base faces the X bar and its collector faces Q2's emitter. The
follower Q3 sits under its cascode Q4, with Rf beside it and Cf on top of Rf's upper
end, where its Metal5 plate is X and its TopMetal1 plate is F.

GND runs along the bottom on Metal1 and Metal2 with four ptap1 substrate taps, and VCC
along the top on Metal1. Q1's emitter reaches ground and Rl reaches VCC on Metal3,
over the gain stage.

The pad is 46 um of TopMetal2 with a 32 um passivation opening, which leaves the 7 um
of metal around the opening that the kit's pad rules recommend. It is brought down to
Metal1 by a 3 um via stack outside the opening, and no device sits under it. The
kit's bondpad PCell is not used, so the pad extracts as wiring only.

Every figure of the specification and the datasheet assumes this pad, 46 um of
TopMetal2 with a 32 um opening, which is close to the kit's smallest recommended pad.
A ball bond usually needs an opening of 50 to 60 um. layout/pad60.tcl reads the pad
from layout/biessa_core.tcl, draws it alone and beside it a pad with a 60 um opening
in the same construction (the same 7 um border and the via stack outside the opening),
and Magic extracts both, capacitance only. `make crossings` puts the difference on IN
and gives the bandwidth and noise cost of the larger pad in doc/crossings.rst
("Standard bond pad").

## Device sizes

The sizes are set once, in the table at the top of layout/devices.py, and must agree
with the schematics, because LVS compares them within 1%. devices.py also writes every
resistor's width and length to build/layout/devices.tcl, and the Magic script finds
each resistor's contacts from them, so a resistor of cb_input can change length
without moving any other wire. A resistor that grows past the room around it will
show up as a DRC or LVS failure.

Rq is 4.6 um by 0.5 um (43.5 Ohm), since the rppd PCell draws no shorter body than 0.5 um.

## Ports

The ports are labelled in the top cell, in the order of the .subckt line.

| port | layer | place |
|---|---|---|
| IN | TopMetal2 | the pad |
| VBCB | Metal1 | below the CB transistor's base |
| VBCAS | Metal1 | between Q1 and Q2 |
| VCOR | Metal1 | below the sink's base |
| VTOP | Metal1 | right of Q4's base |
| OUT | Metal1 | the N strip under Q2 and Q3 |
| VCC | Metal1 | top rail |
| GND | Metal1 | bottom rail |

## Extracted loads

`signoff extract signoff/biessa_core.toml biessa_core` writes the extracted netlist
to build/extracted/biessa_core.spice (Magic, capacitance only). The wire loads that
the schematics carried until the layout was drawn are given for comparison. The
whole core carries 78.0 fF of wiring (biessa_core.wiring_fF of `signoff run
signoff/biessa_core.toml`).

| node | to GND | with coupling | former schematic load |
|---|---|---|---|
| IN (pad) | 16.2 fF | 16.6 fF | 40 fF |
| X (x in the netlist, the gain stage's input) | 8.9 fF | 11.6 fF | 5 fF |
| N (OUT) | 4.3 fF | 5.1 fF | 10 fF |
| E (xinput_e, the CB's emitter) | 3.2 fF | 5.0 fF | none |
| F (xgain_f, the follower's emitter) | 3.6 fF | 4.9 fF | none |

X carries more than its old 5 fF because the X bar spans the CB, the sink, Q1 and Rf.
Its coupling is mostly to the CB's emitter node and the sink's emitter (0.7 fF each),
VCC (0.5 fF) and F (0.3 fF, besides Cf itself).

## Bandwidth of the extracted core

From `signoff run signoff/biessa_core.toml` on the extracted layout (core_ac bench, the
driver's input as the load on N). The limit is 6.0 GHz.

| corner | 0.6 nH | 1.0 nH |
|---|---|---|
| tt | 8.87 GHz | 9.38 GHz |
| ss_hot | 7.01 GHz | 7.60 GHz |
| ff_cold | 10.52 GHz | 10.54 GHz |

The same run reports zero DRC errors in the kit's KLayout deck and an LVS match.

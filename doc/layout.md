# biessa_core layout

biessa_core is drawn as one cell of 234 um by 332 um (77789 um², biessa_core.area_um2 of
`signoff run signoff/biessa_core.toml`): cb_input, gain_stage, the IN pad, the pull-up's
supply filter capacitor Cpu, which takes most of the area, and the ramp follower that
charges Cpu while the supply comes up. Every device comes from the kit's KLayout PCells,
which layout/devices.py writes into build/layout/devices.gds. layout/biessa_core.tcl
reads that file into Magic with `gds readonly true`, so the devices keep the kit's
layers, and then places and wires them and writes build/layout/biessa_core.gds. `make
layout` runs both steps.

![biessa_core layout](plots/biessa_core_layout.png)

The picture is written by layout/plot.py (`make layout-plot`) from
build/layout/biessa_core.gds.

## Floorplan

The signal runs from left to right along the bottom 46 um of the cell. The pad sits at
the left edge, with Rq right beside its via stack, so IN is a few microns of Metal1. Re
drops from the CB's emitter node to ground next to Rq. The CB transistor and its
correction sink stand side by side and share the X bar, a Metal1 strip over their
collectors that also takes the pull-up, the base of Q1 and the top of Rf. Q1 and its
cascode Q2 are stacked, both mirrored, so that Q1's base faces the X bar and its
collector faces Q2's emitter. The follower Q3 sits under its cascode Q4, with Rf beside
it and Cf on top of Rf's upper end, where its Metal5 plate is X and its TopMetal1 plate
is F.

The pull-up is split into two halves in one column above the X bar. Rcb runs from the
X bar up to P, and Rca from P up to the VCC rail, so X is wired exactly as it was with
a single pull-up. P leaves the column on Metal1 to the left, passes the end of the VCC
rail and climbs a via stack to TopMetal1 under the lower left square of Cpu.

Cpu is a grid of three by three cmim squares above the VCC rail, 3 um apart. The top
plates (P) are joined on TopMetal1 across the two column gaps and the bottom plates
(GND) on Metal5 across the two row gaps. GND reaches them on Metal3 up the right side
of the core from the GND rail.

The ramp follower sits under the lower right square of Cpu, right of the gain stage.
Qsu stands with its collector towards VCC, and Rsu's ten pieces stand upright beside
it, joined in turn at their lower and upper ends. The lower joints reach 2.7 um below
the pad and set the bottom edge of the cell. P runs from Qsu's emitter on Metal2 and
Metal3, and from the upper end of Rsu's first piece on Metal1, to a via stack that
climbs to TopMetal1 under the lower middle square of Cpu. B joins Qsu's base and the
upper end of Rsu's last piece on Metal1.

Csu is too large for that corner, so its square sits above Cpu, 3 um over its top row
and flush with its right side. This adds 66 um to the height of the cell. VCC and B
reach it up the right side of the core, outside Cpu, which makes the cell 8 um wider. VCC leaves the
end of the rail on 2 um of Metal2, under GND's Metal3 strap, passes Qsu's collector
and climbs the right side on 3 um of Metal2 to a via stack. From there a TopMetal1
strap meets the top plate near its upper edge. B leaves Rsu's corner on 3 um of Metal3
just under Cpu, climbs beside VCC and turns into the bottom plate on Metal5 near its
lower edge. The corner right of Rsu is
left empty apart from these two runs. The ramp follower's branches are ordinary
widths, because Qsu carries its few mA only while the supply ramps.

GND runs along the bottom and VCC along the top, each 6 um of Metal1, Metal2 and Metal3
joined by via arrays, and GND holds four ptap1 substrate taps. Q1's emitter reaches
ground and Rl reaches VCC on straps of Metal3 4.5 um wide, over the gain stage.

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
resistor's width and length to build/layout/devices.tcl, and the Magic script finds each
resistor's contacts from them, so most resistors of cb_input can change length without
moving any other wire. Rca and Rcb are the exception, because they are stacked in one
column under the VCC rail, and so are Rsu's ten pieces, which fill the height under
the lower right square of Cpu. A resistor that grows past the room around it will show
up as a DRC or LVS failure.

Rq is 4.6 um by 0.5 um (43.5 Ohm), since the rppd PCell draws no shorter body than 0.5 um.
Rca and Rcb are 2 um by 3.965 um each.

Rsu (125 kOhm) is drawn as ten rppd of 1 um by 49 um in series, because a straight 490 um
body is taller than the room under Cpu. LVS merges series resistors, so the ten match the
schematic's single 490 um device. The 18 ends in the middle add 35 Ohm each in the kit's
model, about 0.5% on Rsu.

Cpu (71.5 pF) is drawn as nine squares of 72.83 um in parallel, because the kit's rule
MIM.g allows at most 5625 um² of MIM in one device. Their 47738 um² is within 0.01% of
the schematic's 218.5 um by 218.5 um, and LVS merges the nine into one device. Csu
(4 pF) is one square of 51.64 um above Cpu, where there is room for it.
Their 5333 um² matches the schematic's 73.03 um by 73.03 um, and LVS merges the two.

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
whole core carries 464.0 fF of wiring (biessa_core.wiring_fF of `signoff run
signoff/biessa_core.toml`). Of that, 136 fF lies between P and GND around Cpu, 0.2% on
top of its 71.5 pF, 61 fF between B and GND, mostly Csu's bottom plate over the
substrate, and 87 fF between VCC and GND. Rsu's ten bodies hold 7.9 to 8.3 fF each over
the substrate, on nets of their own in the extraction.

| node | to GND | with coupling | former schematic load |
|---|---|---|---|
| IN (pad) | 16.3 fF | 17.2 fF | 40 fF |
| X (x in the netlist, the gain stage's input) | 9.2 fF | 11.9 fF | 5 fF |
| N (OUT) | 4.4 fF | 5.3 fF | 10 fF |
| E (xinput_e, the CB's emitter) | 3.2 fF | 5.0 fF | none |
| F (xgain_f, the follower's emitter) | 3.6 fF | 5.0 fF | none |
| P (xinput_p, between Rca and Rcb) | 136.3 fF | 145.7 fF | none |
| B (xinput_b, Qsu's base) | 60.6 fF | 76.3 fF | none |

X carries more than its old 5 fF because the X bar spans the CB, the sink, Q1 and Rf.
Its coupling is mostly to the sink's emitter and the CB's emitter node (0.8 and 0.7
fF), F (0.3 fF, besides Cf itself) and VCC (0.3 fF). IN couples 0.6 fF to P, where the
pad's upper edge faces the lower left square of Cpu. Cpu holds P at ground in the
signal band, so this loads IN like its capacitance to GND. P couples 6.6 fF to VCC and
1.8 fF to B, and B couples 11.6 fF to VCC besides Csu itself. None of these touch the
signal nodes, whose loads are the same as before the ramp follower was drawn.

## Bandwidth of the extracted core

From `signoff run signoff/biessa_core.toml` on the extracted layout (core_ac bench, the
driver's input as the load on N). The limit is 6.0 GHz.

| corner | 0.6 nH | 1.0 nH |
|---|---|---|
| tt | 8.76 GHz | 9.32 GHz |
| ss_hot | 6.96 GHz | 7.58 GHz |
| ff_cold | 10.42 GHz | 10.49 GHz |

The same run reports zero DRC errors in the kit's KLayout deck, an LVS match and the
planted fault (tests/faults/cb_emitter_open.patch, the via from the CB's emitter strip
to E left out) caught by LVS.

The split pull-up costs the core a little speed and gain on its own. Rcb alone now
ties X to a signal ground at P, where the single pull-up had twice its resistance to
VCC. On the schematic, with no wire loads (`signoff sim signoff/biessa_core.toml core_ac
--corner ss_hot --at lbond=0.6e-9 --schematic`), the bandwidth is 7.37 GHz with the
split against 7.43 GHz with the single pull-up, and the transimpedance at 100 MHz is
60.8 dBOhm against 61.8 dBOhm. The extracted core went from 7.01 to 6.95 GHz at ss_hot
with 0.6 nH, the same 0.06 GHz, so the new wiring itself moves it by less than 0.01 GHz.
The ramp follower carries no current once the supply has settled, and the extracted
core with it gives 6.96 GHz there (the table above).

## Rails of the core

The kit's current-density rule is in the SG13G2 Process Specification, Rev. 1.2,
section 2.15 ($PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf). It allows
1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a cut on Via1 and Via2 for
11 years at 105 C. The kit gives no figure at 125 C, so we keep a rail at or under
half the 105 C figure there.

The core draws 8.07 mA from VCC at 2.75 V and 125 C with ff models, 7.23 mA with tt
and 6.53 mA with ss, dark, and the same current returns through GND. These come from
a one-off operating point of the extracted core in the core_ac bench's surroundings,
with the core on a supply source of its own, and that deck is not kept.

Each rail is 6 um of Metal1, 6 um of Metal2 and 6 um of Metal3, stacked and joined
along its whole length by via arrays. At half the rule that is 3 + 6 + 6 = 15 mA, so
the 8.07 mA leaves a margin of 46%. The split pull-up and the ramp follower do not move
these figures, because Rca carries Rc's former current and Qsu carries none once the
supply has settled.

A tap from a rail to a device carries only that device's current, not the whole
8.07 mA. The tap currents below come from the same operating point at ff, 2.75 V and
125 C, with a zero-volt source in series with each tap.

| tap | rail | current | drawn as | half the rule |
|---|---|---|---|---|
| Rca | VCC | 1.95 mA | its contact lies under the rail | |
| Rc4 | VCC | 1.94 mA | 4 um of Metal1 | 1.98 mA |
| Rl | VCC | 4.18 mA | 4.5 um of Metal3, 24 cuts each of Via1 and Via2 | 4.5 mA, 4.8 mA |
| Q1's emitter | GND | 4.19 mA | 4.5 um of Metal3, 51 cuts of Via2 | 4.5 mA, 10.2 mA |
| Re | GND | 1.44 mA | 2 um of Metal1 | 1.0 mA |
| Rsink | GND | 0.49 mA | 2 um of Metal1 | 1.0 mA |
| Rfe | GND | 1.96 mA | 2 um of Metal1 | 1.0 mA |

Re and Rfe are the exceptions. Their Metal1 runs are as wide as their contacts, so
they carry 0.72 and 0.98 mA/um, within the 105 C figure but above our half. The
resistors themselves are held to 1.2 mA/um of width at 105 C (section 2.8), and Rl,
Rca, Rcb and Rfe run at about 1 mA/um, again above our half. Closing either gap needs wider
resistors, which is a change of the schematics and is not made here.

The loads, bandwidths, DRC and LVS results above are from `signoff run
signoff/biessa_core.toml` on the extracted layout with these rails.

# out_driver layout

out_driver is one cell of 170 um by 84 um (14245 um², out_driver.area_um2 of
`signoff run signoff/out_driver.toml`). Its devices come from the kit's KLayout PCells
like the core's: `DEVICES_CELL=out_driver` makes layout/devices.py take the driver's
own table and write build/layout/out_driver_devices.gds and its resistor sizes, and
layout/out_driver.tcl places and wires them into build/layout/out_driver.gds. The
driver's device cells are named driver_q1, driver_rdeg and so on, so that they can
meet the core's in one GDS. `make layout` builds both cells.

![out_driver layout](plots/out_driver_layout.png)

`make layout-plot` writes the picture from build/layout/out_driver.gds.

## Floorplan

The pair is drawn as two mirror halves about the line x = 60 um. From the GND rail
upwards each half holds its sink resistor (RS1, RS2), the sink (Q3, Q4), the Nx=8 pair
device (Q1, Q2), the cascode (Q5, Q6) and the load (RC1, RC2), with the clamp (Qcl1,
Qcl2) beside the load on the outer side. Q1 and Q2 stand side by side, 1.3 um apart,
so a gradient across the cell moves both halves alike. RDEG lies across the centre
line in the sinks' row, turned so that its ends face E1 and E2. VTAIL and VTOP cross
the centre line on Metal2.

The follower Q7 sits at the left, on the D1 side, with RC7 above it and RF beside it.
D1 reaches Q7's base on Metal2 through Qcl1's emitter. Cvref fills the right side and
is drawn as two cmim halves of 40.5 um by 81 um in parallel, because the kit's rule
MIM.g allows at most 5625 um² of MIM in one device, and LVS merges the two into the
schematic's 81 um by 81 um. Note that bias_net's cmim of 81 um and 163 um will need
the same split. Q2's base reaches the top plate through a via stack to TopMetal1 beside
the capacitor. IN is labelled, and VREF is strapped, from the first finger of each pair
device, so a pair drawn with a smaller Nx stays connected.

Every resistor's contacts are found from the sizes that devices.py writes. RS1 and RS2
can grow to about 7 um in length, RC1 and RC2 to about 13 um, RC7 to about 16 um, RF to
about 27 um and RDEG to about 9 um before a wire has to move.

## Ports

The ports are labelled in the top cell, in the order of the .subckt line.

| port | layer | place |
|---|---|---|
| IN | Metal1 | Q1's base strip, at its first finger |
| VREF | Metal1 | the strap along Q2's base to Cvref |
| VTAIL | Metal2 | the strap between the sink bases, under RDEG |
| VTOP | Metal2 | the strap between the cascode bases |
| OUT | Metal2 | the strap from Q7's emitter down to RF |
| VCC | Metal1 | top rail |
| GND | Metal1 | bottom rail |

## Rails

The driver draws at most 8.97 mA from VCC at 2.75 V and 125 C (ff models), against
8.00 mA with tt and 7.16 mA with ss (driver_ac bench, `signoff sim
signoff/out_driver.toml driver_ac --at vdd=2.75 --at temp=125`, schematic). The same
current returns through GND, plus base currents under 0.1 mA. Each rail is 6 um of
Metal1, Metal2 and Metal3 joined by via arrays, good for 30 mA at the 105 C figure of
section 2.15 and 15 mA at half of it, so 8.97 mA is inside our 125 C margin.

## Extracted loads

`signoff extract signoff/biessa.toml out_driver` writes build/extracted/out_driver.spice
(Magic, capacitance only), 189 fF of wiring in all (out_driver.wiring_fF). Its schematic carried no wire loads.

| node | to GND | with coupling | largest coupling |
|---|---|---|---|
| IN (N) | 0.7 fF | 2.1 fF | E1, 1.3 fF |
| D1 | 5.0 fF | 7.4 fF | C1, 0.8 fF |
| D2 | 3.6 fF | 5.3 fF | C2, 0.8 fF |
| OUT | 4.5 fF | 5.8 fF | C7, 0.5 fF |
| E1 | 3.7 fF | 7.4 fF | IN, 1.3 fF |
| E2 | 3.7 fF | 7.5 fF | VREF, 1.4 fF |

D1 carries 1.3 fF more than D2 to ground because of its Metal2 run to Q7's base. Most
of the rest is the VCC and GND rails facing each other (57 fF) and VREF's strap and
via stack (29 fF).

## Bandwidth of the extracted driver

From `signoff run signoff/out_driver.toml` (driver_ac bench: IN held at VREF, which
bias_net makes the replica of N's level, plus 1 V of ac, with la_load on OUT). Row
driver_bw asks for at least 20 GHz, because a driver pole at 20 GHz in cascade with the
core's slowest 7.0 GHz leaves about 6.6 GHz, still above the chain's 6.0 GHz.

| corner | bandwidth | gain at 100 MHz |
|---|---|---|
| tt | 37.6 GHz | 0.41 dB |
| ss_hot | 29.2 GHz | -0.03 dB |
| ss_cold | 33.5 GHz | 0.24 dB |
| ff_cold | 47.1 GHz | 0.70 dB |
| hbt_slow_hot | 35.3 GHz | -0.34 dB |

The same run reports zero DRC errors in the kit's KLayout deck, an LVS match and the
planted fault (tests/faults/out_driver_cascode_base_open.patch, Q5's base via left out)
caught by LVS.

# bias_net layout

bias_net is one cell of 544 um by 274 um (148,797 um², bias_net.area_um2 of
`signoff run signoff/bias_net.toml`), and most of it is capacitor: its eight cap_cmim
hold 52,949 um² of MIM. `DEVICES_CELL=bias_net` makes layout/devices.py take the bias
network's own table and write build/layout/bias_net_devices.gds with its sizes, and
layout/bias_net.tcl places and wires the devices into build/layout/bias_net.gds. The
device cells are named bias_qr1, bias_rsu and so on. `make layout` builds all three
drawn cells.

![bias_net layout](plots/bias_net_layout.png)

`make layout-plot` writes the picture from build/layout/bias_net.gds.

## Floorplan

The 22 transistors and 45 resistors stand upright in five rows at the left, and the
capacitors fill the right. From the bottom, the first two rows hold the quarter-scale
dummy, drawn as the core draws its devices: the resistor chains upright, Qdcb and Qds
upright as the CB and its sink, Qd1 and Qd2 upside down as Q1 and Q2, and Qd3 and Qd4
upright as Q3 and Q4. The second row ends with Qsr and Rref on VREF. The third row is the
bandgap, with Qr1 (Nx=1), Qr2 (Nx=8) and Qr3 side by side and Rr3 next to Qr2, followed by
the level-shift diode Qdl, the followers Qfb and Qft and the start-up diode Qcf. The
fourth row holds the VCOR replica and sink mirror, the VTOP clamp and the VBCAS diodes,
and the top row the 1 um resistors (Rsu, Rr1, Rr2, Rt, Rcas1, Rfb, Rft and VTAIL's
delay resistor Rtd). The VSINK follower Qfs closes the top row with its collector
resistor Rcs and its load Rfs. There CS stays in the channel above the row, and T and
VSINK drop into the channel below it, where T already runs, so CS needs no trunk.

The wiring follows one scheme everywhere, so the script holds the rows as a table of
devices and nets and draws every wire from it. Below each row runs a channel with one
Metal3 track for each net that the channel serves. A device's lower pins (a resistor's
bottom contact, a transistor's emitter and lower strip) drop into the channel below on
Metal2, and its upper pins rise into the channel above on Metal4, so drops and rises
never meet. A net found in more than one channel is joined by a Metal4 trunk at the
left edge. The capacitor nets get their trunks at the right instead, where a via stack
takes each up to a TopMetal2 strap across to its plates. The straps pass over the other
capacitors' plates, which is where most of the coupling between the bias outputs comes
from (VTAIL and VCOR cross Cbcb).

Csink sits above Cbcb's fourth and fifth slices, right of Ccas, and its bottom plate's
Metal5 strap runs down over the fourth slice, whose plate is GND as well. VSINK's
trunk is the sixth at the right, which made the cell 6 um wider.

Cdpu, the 12 pF filter at the middle of the dummy's pull-up (D2), stands at the far
right as two halves beside Ctail. D2 gets its own trunk and a TopMetal2 strap 60 um
above the GND rail, which crosses Cbcb, Ctail and nothing else. The two halves made the
cell 102 um wider.

Cbcb is drawn as five slices of 32.6 um by 163 um, Ctail as two halves of 40.5 um by
81 um and Cdpu as two halves of 44.75 um by 89.5 um, because MIM.g allows at most
5625 um² a device. The totals match the schematic's 163 um, 81 um and 89.5 um squares
exactly, and LVS merges the parallel slices. Every bottom plate
reaches the GND rail on a Metal5 strap 10 um wide, because a wider Metal5 plane would need
slits (Slt.c.M5).

Every resistor's contacts and every transistor's width are found from the sizes that
devices.py writes, so any device can change size in place. A longer resistor makes its row
taller and moves the rows above it, and the capacitors stay put.

## Ports

The ports are labelled in the top cell, in the order of the .subckt line. The channels
are counted from the bottom, channel 0 lying under the dummy's first row.

| port | layer | place |
|---|---|---|
| IREF | Metal3 | its track in channel 2, under the bandgap row |
| VBCB | Metal3 | its track in channel 0 |
| VBCAS | Metal3 | its track in channel 1 |
| VCOR | Metal3 | its track in channel 0 |
| VTOP | Metal3 | its track in channel 1 |
| VREF | Metal3 | its track in channel 1 |
| VTAIL | Metal3 | its track in channel 2 |
| VSINK | Metal3 | its track in channel 4, under the top row |
| VCC | Metal1 | top rail |
| GND | Metal1 | bottom rail |

## Rails

bias_net draws at most 4.64 mA from VCC, at 2.75 V and 125 C with fast models in
biessa_diff, and 4.61 mA in biessa. These come from a one-off operating point of the
extracted cell inside the diff_vce and vce benches' netlists at ff_cold, 2.75 V and
125 C, with a zero-volt source in its VCC lead, and that deck is not kept. The VSINK
branch takes 0.165 mA of it through Rcs in biessa_diff, where Rfs carries 0.119 mA and
the three limiting stages' sinks draw 0.046 mA of base current, and 0.120 mA in
biessa, where VSINK has no load. The same current returns through GND, plus IREF's
0.1 mA.

Each rail is 4 um of Metal1, Metal2 and Metal3 joined by via arrays, good for 20 mA
at the 105 C figure of section 2.15 and 10 mA at half of it. The trunks that carry VCC
and GND to the inner channels are 5 um of Metal4, and the inner VCC and GND tracks
are 5 um of Metal3, so each part of the supply path would carry the whole 4.64 mA
within half the 105 C figure (5 mA). The inner tracks were 4.5 um until the VSINK
branch took the total past 4.5 mA. Rcs and Rfs, at 0.17 and 0.12 mA in 1 um of width,
are far inside the resistors' 1.2 mA/um.

ptap1 substrate taps sit under the GND rail every 20 um and under each inner GND track
beside its trunk.

## Extracted loads

`signoff extract signoff/biessa.toml bias_net` writes build/extracted/bias_net.spice
(Magic, capacitance only), 1224 fF of wiring in all (bias_net.wiring_fF). Its schematic
carried no wire loads. Next to the 40 pF on VBCB and the 5 to 10 pF on the other
decoupled outputs, the wiring is small.

| node | to GND | with coupling | largest coupling |
|---|---|---|---|
| IREF | 21.7 fF | 53.1 fF | T, 14.5 fF |
| VBCB | 96.2 fF | 185.6 fF | VCOR, 22.4 fF |
| VBCAS | 27.2 fF | 57.5 fF | VREF, 8.6 fF |
| VCOR | 46.3 fF | 84.8 fF | VBCB, 22.4 fF |
| VTOP | 46.4 fF | 74.8 fF | VCOR, 5.2 fF |
| VREF | 26.8 fF | 51.4 fF | VBCAS, 8.6 fF |
| VTAIL | 51.9 fF | 94.3 fF | VBCB, 19.4 fF |
| VSINK | 26.7 fF | 42.2 fF | VREF, 6.1 fF |

VSINK's strap crosses Cref's plate on its way to Csink, which gives its largest
coupling. Next to Csink's 2 pF and Cref's 5 pF that is small.

## Impedance of VBCB

The CB's base must stay at AC ground in the band, or its impedance, divided by the CB's
current gain, adds to the resistance that damps the bondwire pair. The gain of an Nx=4
npn13G2 at the CB's 1.0 to 1.3 mA is about 27 at 7 GHz at tt and 20 at ss and 125 C
(a one-off ac run of the lone device, not kept).
Row vbcb_z of signoff/bias_net.toml holds VBCB's impedance at 7 GHz to at most 5 Ohm,
which over a gain of 10 adds at most 0.5 Ohm to the 70 Ohm or so of RQ with 1/gm, under
1 %. The bias_ac bench drives 1 A of ac into VBCB of the extracted cell, with IREF at
100 uA and DC sinks on every output for the core's and the driver's base currents at tt.

From `signoff run signoff/bias_net.toml` on the extracted cell. Up to 7 GHz the 40 pF
sets the impedance, so the figure follows the capacitor corner (wcs reads lowest). At
100 MHz the same capacitor gives 36 to 44 Ohm.

| corner | at 7 GHz | at 100 MHz | VBCB | VCC current |
|---|---|---|---|---|
| tt | 0.567 Ohm | 39.7 Ohm | 1.111 V | 3.00 mA |
| ss_hot | 0.516 Ohm | 36.2 Ohm | 1.100 V | 2.51 mA |
| ss_cold | 0.516 Ohm | 36.2 Ohm | 1.093 V | 2.03 mA |
| ff_cold | 0.630 Ohm | 43.9 Ohm | 1.110 V | 3.75 mA |
| hbt_slow_hot | 0.629 Ohm | 44.1 Ohm | 1.096 V | 2.98 mA |

The same run reports zero DRC errors in the kit's KLayout deck, an LVS match and the
planted fault (tests/faults/bias_net_qr2_emitter_grounded.patch, Qr2's emitter drawn to
GND and so left off Rr3) caught by LVS. Magic extracts no inductance, so the straps to
the plates add none to the figure.

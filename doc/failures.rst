Design failures and their fixes
===============================

Each note gives what failed, why, and what changed. Figures come from schematic runs
at the corner named.

Group delay raised by self-heating
----------------------------------
The first core had 30 ps of group-delay variation at tt, almost all of it below
300 MHz. The kit's npn13G2 has a thermal network (about 5 ns for every Nx), so a
signal current that changes a device's dissipation moves its Vbe inside the band.
Turning self-heating off device by device (a diagnosis only) showed the gain stage's
Q1 and the CB as the main sources in the core, and then the driver pair, whose two
sides heat and cool in opposite directions, so their Vbe shifts add as an offset.
Q1 went to Nx=4 with its Vce near 0.6 V, the CB to Nx=4, and the driver pair to Nx=8,
under a third of the Nx=2 thermal resistance. The Nx=8 pair has less emitter
resistance of its own, which raised the transimpedance by 2 dB until RDEG went from
69 to 96 Ohm, and its lower Vbe took the pair's Vce to 0.40 V at ss_cold until the
cascodes went to Nx=4.

ngspice's .ac treats that thermal feedback with the wrong sign: a single npn13G2
with a 500 Ohm load has a DC slope of 10.4 V/V, while .ac gives 7.2 at 1 kHz and 8.5
at 1 GHz, and for out_driver the low-frequency gain error in .ac is the negative of
the settled one at every corner. The row is still judged from .ac, so the design
reduces the real self-heating rather than tuning a network to the .ac figure.

VREF moved by the pair's base current
-------------------------------------
VREF came through 2 kOhm from the dummy, and the VREF-side base current, which
moves with the signal, moved VREF below 16 MHz and added to the low-frequency group
delay. Rref is now 500 Ohm with 15 pF in all (10 pF of it inside out_driver), which
keeps the dummy's noise out above about 20 MHz and lets VREF follow the supply ramp.

Correction sink off by its own degeneration
-------------------------------------------
VCOR came from a pull-up replica into a degenerated diode, so the replica's
resistor ended at VCOR rather than at the gain stage's input level. The surplus then
moved by a third of the sink current over corners. The replica diode's emitter
resistor was set to 2 Rsink RC/(RC - Rsink), which cancels that term.

Dummy surplus did not follow the core
-------------------------------------
With the core's sink at Nx=2 and the quarter-scale dummy's at Nx=1, the two ran at
different current densities and N - VREF spread over 150 mV. The core's sink went to
Nx=4, which matches the dummy and the VCOR replica, and N - VREF now stays within
about 20 mV.

Cascode base too slow at power-up
---------------------------------
VBCAS first came from the bandgap reference, which charged the filter capacitors of
VBCB and VTAIL through resistors and took about 250 ns to rise. During the 20 ns
supply ramp the gain stage's Q1 saturated from the pull-up while its cascode base
was still low, and the cascode held 2.4 V. A divider on VCC (0.63 VCC) was still
too low while VCC was under 1.5 V, and the cascode held 1.7 V. VBCAS now sits on two
diodes fed from VCC, so it follows VCC until VCC passes 2 Vbe, and Q1 keeps 0.56 to
0.72 V of Vce at DC over temperature.

Followers that lag their filter
-------------------------------
VBCB and VTAIL then came from followers whose bases sat behind a 10 kOhm and 2 pF
low-pass. The followers' emitters lagged the ramp while their collectors followed
VCC, and they held 2.0 V. The low-pass is gone: each follower drives a large
capacitor (40 pF on VBCB), which with the follower's output resistance filters the
reference's noise at about 8 MHz, and the follower can charge it within the ramp.
Above the followers a 3 kOhm resistor carries their DC, and a diode beside it
limits the drop to one Vbe while they charge their capacitors, so their Vce is 0.86 V
at 2.25 V and -40 C and 1.31 V at 2.75 V and -40 C.

Output follower at the supply
-----------------------------
out_driver's output follower had its collector on VCC, so it held 1.2 to 1.3 V at DC
and up to 1.7 V while OUT lagged the supply ramp. 300 Ohm above it takes 0.45 V off.

Breakpoints 1 ps apart
----------------------
The vce testbench started IREF's ramp 1 ps after VCC's, and ngspice stopped with
"timestep too small" at 20 ns at -40 C. IREF's ramp now ends with VCC's.

Comparisons read as redirection
-------------------------------
In ngspice control lines, < and > redirect input and output, so
`let window = time > 0` wrote a file named 0. The testbenches use lt, ge and gt.

Header parameters lost in the mismatch command
----------------------------------------------
The mismatch command put the sample's header first and the testbench body after
it, so the body's default bondwire won over the header's and both bondwire values
gave the same bandwidth. The command now repeats the header's parameters at the
end of the deck.

Single tail with no room when hot
---------------------------------
A single tail sink under a pair with degeneration on each side left under 0.1 V for
the tail device at 125 C. out_driver has one sink under each emitter with the
degeneration resistor between the emitters. Larger sinks (Nx=8) put capacitance
on the emitters that bypassed the degeneration and peaked the response by 1.9 dB,
so the sinks stay at Nx=2.

Snap at the end of the supply ramp
----------------------------------
While VCC is under about 2 V the CB has no bias yet, the pull-up lifts X, and the
gain stage's Q1 saturates with N near 0.4 V. When VBCB comes up near the end of the
20 ns ramp, Q1 leaves saturation and N jumps by about 0.8 V in 0.25 ns while VREF,
from the dummy, is still low. The driver pair then swings fully to one side, D1
dips and the output follower turns off for a moment with its collector at VCC:
1.76 V at ff_cold, 2.75 V and -40 C. Diodes from VCC now clamp D1 and D2 one Vbe
under VCC (1.89 V before them); 300 or 400 Ohm above the follower makes no
difference, because it carries almost no current at that instant. A smaller VREF
capacitor does not move the figure either. A fix would have to hold X down, or
bring VBCB up, before VCC reaches 2 Vbe. The largest input
alone stays at or under 1.33 V at every corner. Larger capacitors on VBCB (80 pF)
and VTAIL (40 pF) took the noise at ss_hot from 24.0 to 23.7 pA/rtHz but raised the
ramp's highest Vce at tt from 1.47 to 1.75 V, so they were not kept.

The third attempt brings VBCB up earlier. While VCC ramps, the 40 pF on VBCB and the
10 pF on VTAIL draw about 7 mA through the CF diode and the followers. With Nx=1
devices the diode dropped 1.0 V at -40 C and the VBCB follower saturated, so VBCB
trailed VCC by 1.4 V. Qcf went to Nx=8, Qfb and Qft to Nx=4, and the level-shift
diode Qdl to Nx=4 as well, so that VBCB and VTAIL keep their DC levels. At ff_cold,
2.75 V and -40 C, VBCB now trails VCC by about 1.05 V, the CB pulls X down when VCC
is at 2.15 V instead of 2.46 V, and the output follower's peak falls from 1.75 to
1.45 V. VBCB cannot rise above VCC - Vbe, so Q1 still saturates for a few
nanoseconds and the snap is smaller rather than gone. As a diagnosis only, 10 pF on
VBCB gave 1.49 V and 2 pF 1.39 V, which confirmed that VBCB's lag sets the peak.

This left the gain stage's follower cascode Q4 at 1.51 V at the ss corners, 2.75 V
and -40 C. Early in the ramp N falls as Q1 saturates while VTOP still trails VCC
through Rtop and Ctop (800 Ohm and 5.5 pF), and Q4's emitter sits one Vbe under
VTOP. A faster VTOP (Ctop of 2.6 to 3.7 pF, or Rtop of 600 Ohm) put the driver pair
at 1.59 to 1.77 V instead, because the pair's collectors then rise before its
emitters. Q4 went to Nx=4, whose lower Vbe holds its emitter higher, and its peak
is 1.48 V. With both changes, `signoff run signoff/biessa.toml` on the schematic
gives 1.49 V as the highest Vce (ss, 2.75 V, -40 C, driver cascode Q5), 1.47 V at
ff_cold, 1.49 V with IREF absent and 1.35 V with IREF arriving late, so vce_max and
vce_noiref are met with 13 mV to spare.

Noise margin at ss_hot
----------------------
Worst input-referred noise was 24.0 pA/rtHz (ss_hot, 0.6 nH) against the 25 pA/rtHz
limit. cb_input carried 81 % of the output noise power at tt. Inside it the CB
accounted for 27 % (most of it base resistance, then shot noise), RE for 20 %, the
sink's resistor for 12 %, RQ for 12 % and RC for 8 %. RE went from 208 to 300 Ohm,
which takes the CB from 1.3 to about 1.0 mA at tt, and RQ from 47 to 40 Ohm, which
keeps RQ + 1/gm and so the bondwire pair's damping. RC went from 850 Ohm to
1.1 kOhm, so the sink keeps the current it had rather than taking up the CB's
share. The VCOR replica follows: Rrep1 equals RC, Rrep2 stays about 1.15 RC, Res1
and Res2 each equal the new RE, and Rcr is 2 Rsink RC/(RC - Rsink), now 1.35 kOhm.
The dummy's RC and RE copies went to the new values as well. N - VREF stays between
-14 and 26 mV at the four corners, as before.

The old RQ, 0.45 um long, was also under the kit's 0.50 um minimum salicide-block
length for rppd (rule Rppd.e), so the new RQ is 5 um wide and 0.5 um long.

With this change alone, worst noise was 22.1 pA/rtHz (ss_hot, 0.6 nH) and
19.2 pA/rtHz at tt, and power at tt fell from 38.8 to 37.0 mW (`signoff sim
signoff/biessa.toml noise --corner CORNER --at lbond=0.6e-9` and `startup --corner
tt`, schematic). The change was kept. It costs a little bandwidth, 7.20 GHz instead
of 7.32 GHz at ss_hot and 0.6 nH. With the start-up changes above as well, `signoff
run signoff/biessa.toml` gives 22.1 pA/rtHz, 37.1 mW and 7.22 GHz on the schematic.

TopMetal1 at the MIM top plate
------------------------------
The 1.5 um cap_cmim has a TopMetal1 plate 1.26 um wide, under the 1.64 um minimum
(TM1.a), and a TopVia1 stack drawn as wide as its wire kept 0.12 um of TopMetal1
around its cuts against 0.42 um (TV1.d). The plate is now covered by a 1.64 um square
of TopMetal1, and the wire from F is 2.6 um wide over the stack.

Pad metal exit
--------------
A 40 um opening in 46 um of TopMetal2 left 3 um of metal around the opening, where
the kit's pad rules ask for 7 um (Pad.fR). The opening is now 32 um in the same
metal, which keeps the pad's load as drawn.

Overshoot at the slow-HBT crossing
----------------------------------
With the core drawn, IN carries 16.6 fF of pad and wiring rather than the 40 fF the
schematic assumed, and the bondwire pair is damped less. The crossing runs then put
the overshoot at 5.38 % with 1.0 nH at slow HBTs with fast resistors and capacitors,
2.25 V and 125 C (hbt_slow_hot), against the 5 % limit, and at 4.38 % at ff_cold.
RQ went from 40 to 43.5 Ohm (4.6 um wide). At hbt_slow_hot the overshoot is then
4.42 %, at ff_cold 3.27 %, the worst noise 21.8 pA/rtHz and the bandwidth at ss_hot
with 0.6 nH 6.99 GHz instead of 7.26 GHz (`signoff sim signoff/crossings/biessa_crossings.toml
step --corner hbt_slow_hot --at lbond=1.0e-9`, and the noise and ac benches at ss_hot,
extracted core). RQ of 46.8 Ohm gave 3.59 % but 6.75 GHz, so the smaller step was
kept. hbt_slow_hot is now a corner of signoff/biessa.toml, so every row runs there.

Schematic probe names on the extracted core
-------------------------------------------
Once biessa_core ran from its extraction, the vce and levels testbenches stopped
with "RHS v(xdut.xcore.xinput.e) invalid", because Magic's netlist is flat and names
that net xinput_e. make now writes the Vce decks from build/extracted/biessa_core.spice
(`signoff extract`), measure/vce_deck.py takes the extraction's lower-case npn13g2,
and the levels testbench names the core's inner nets as the extraction does.

Noise split on the extracted core
---------------------------------
noise_split.py gives each device to a block by its instance path, and the extracted
core's resistors lose theirs (xdut.xcore.x0), so the split stopped. It now runs on the
schematic (`signoff sim ... noise_split --schematic`), and the datasheet names that
run's netlists.

Driver tails saturated in the supply ramp
-----------------------------------------
With bias_net's extraction in the chain, the 20 ns supply ramp put out_driver's output
follower Q7 at 1.52 V at ff_cold, 2.75 V and -40 C (`signoff sim signoff/biessa.toml vce
--corner ff_cold`). While the gain stage saturates in the ramp, N and VREF both sit near
0.4 V, but VTAIL is already up, so both of the driver's tail sinks saturate with their
collectors about 30 mV above ground. When N snaps up, Q1 has to draw the stored charge
out of its sink, and a spike of about 5 mA, under 0.1 ns long, dips D1 by 0.7 V and
drags OUT down with it while Q7's collector stays at VCC. The same low emitters put the
whole supply across the driver's cascode and pair, which is what held Q5 at 1.49 V at
ss, 2.75 V and -40 C.

VTAIL now comes from its follower through Rtd (1 kOhm) into Ctail, about 10 ns, so the
tails stay off until N is up and the pair's emitters stay where N left them. Rft moved
to the follower's side of Rtd, so that its 50 uA does not drop across it. The tails'
base currents still take 8 mV off VTAIL at tt and 23 mV at ss_hot, 3 % and 7 % of the
tail current.

The pair's emitters no longer at ground, VTOP could then come up faster, which the
driver's cascodes wanted. With Ctop at 3.7 pF instead of 5.5 pF the driver stayed under
1.36 V at ss_cold and ff_cold, but the core's follower Q3 reached 1.53 V with IREF
absent at ss, 2.75 V and -40 C, because its emitter F sits at ground while N is low and
its collector follows VTOP. Ctop is 4.6 pF, between the two. The gain stage's cascode
Q2 then held 1.51 V early in the ramp, while VCC is near 1.65 V and VBCAS trails it, so
Rcas1 went from 6.8 to 3.4 kOhm as well.

Supply ripple through the CB pull-up
------------------------------------
With an ac source on VCC, OUT followed it at +6.8 dB from 100 MHz up at tt and
+7.4 dB at ff_cold (`signoff sim signoff/biessa.toml psrr`, core and driver
extracted), because the CB's pull-up turns supply ripple into a current at X and
VREF tracks N only at low frequencies. RC is now split into two 550 Ohm halves (Rca,
Rcb) with 71.5 pF of cap_cmim (Cpu) at their junction P, and a ramp follower (Qsu,
Csu, Rsu) charges P from VCC while the supply ramps. With all three cells extracted,
OUT now stays 1.5 dB or more under VCC from 1 MHz to 5 GHz at every corner. The steps
on the way, each on the schematic:

1. With 55 pF, and the replica's and the dummy's pull-ups filtered with the same
   time constant, OUT still rose 3.5 dB above VCC near 10 MHz. Filtering the
   replica also changes the impedance at its collector, so it stops cancelling the
   VBCB noise, and the 10 MHz noise at tt went from 46 to 61 pA/rtHz. The replica
   and the dummy keep their plain pull-ups.
2. In the 20 ns supply ramp P lags VCC, X falls while the CB and the sink are
   already on, the CE turns off and N runs toward VCC, and the gain stage's cascode
   Q2 reached 1.69 V at ff_cold, 2.75 V and -40 C. A diode from VCC to N did not
   change that figure. A follower (Qsu) that charges P from VCC while the supply
   ramps, driven through a capacitor from VCC and returned to P through 25 kOhm,
   brought Q2 to 1.40 V there. With 4 pF of drive Q2 still reached 1.52 V at ss,
   2.75 V and -40 C, because VBCAS lags the CE, and 12 pF slowed start-up to
   520 ns at ss_hot. 8 pF with Rcas1 at 3.4 kOhm gave 1.41 V and 347 ns.
3. RC split as 300 and 800 Ohm (90 pF) or 450 and 650 Ohm (74 pF) kept more
   transimpedance and less noise, but P then settles further from VCC than Qsu
   brings it, and Q2 reached 1.68 and 1.50 V in the ramp.

With all three cells extracted, the whole chain then missed vce_max (1.54 V) and
vce_noiref (1.59 V) at 2.75 V and 125 C, on the driver pair's VREF side (Q2 of
out_driver), in the supply ramp (`signoff run signoff/biessa.toml`). N came up faster
than the quarter-scale dummy behind VREF, which has no such follower, so the VREF side
of the pair was off while its collector rose. With VTAIL delayed (the note on the
saturated driver tails above) the pair stays off until both sides are up. The gain
stage's cascode Q2 then reached 1.51 V at tt, 2.75 V and -40 C in the ramp with IREF
absent (`signoff sim signoff/biessa.toml vce --corner tt`), because VBCAS trailed VCC
by 0.9 V while Q1 drew on the cascode. Rcas1 went from 3.4 to 2.2 kOhm, which gave
1.48 V there (`signoff run signoff/biessa.toml`), and the split now keeps both rows
met with all three cells extracted.
The split costs 0.6 dB of transimpedance at 100 MHz and about 1 pA/rtHz of noise.

A ramp follower on VREF (Qvr from VCC, driven through 1 pF from VCC and returned to
VREF through 20 kOhm) was tried on bias_net's schematic and is not kept. It took the
driver's Q2 from 1.49 to 1.01 V at tt, 2.75 V and 125 C with IREF absent (a one-off run
of the vce deck, not kept) and left the supply rejection as it was, but Qvr itself then
held 1.70 V at tt, 2.75 V and -40 C, and 1.63 V with 520 Ohm in its collector
(`signoff sim` of vce at tt with a configuration that took bias_net's schematic and the
other two cells' extractions). VREF is tied to the saturated dummy through Rref in the
ramp, so Qvr has to carry milliamps while VCC runs ahead of VREF.

Giving the dummy the same filter and follower at quarter scale (17.9 pF at the
midpoint of its pull-up, Qsd at Nx=1 with 2 pF and 100 kOhm) was tried on bias_net's
schematic and is not kept. OUT then rose to -0.24 dB of VCC at tt instead of -2.15 dB,
and the highest Vce at ss moved from the dummy's follower at 2.75 V and -40 C to the
driver's Q2 at 2.25 V and -40 C, 1.451 V instead of 1.470 V, so the margin did not grow
either (`signoff sim` of psrr at tt and vce at ss_cold, with a configuration that took
bias_net's schematic and the other two cells' extractions).

Bias noise filtered ahead of the followers (open)
-------------------------------------------------
Below 300 MHz the input-referred noise at tt rises to 46 pA/rtHz at 10 MHz and
59 pA/rtHz at 1 MHz, against about 15 pA/rtHz near 1 GHz. A .noise run of the chain,
integrated over 5 to 20 MHz, puts the bandgap's Rr3, Qr1, Qr2 and Rr2 first
(about three quarters of the power), then the quarter-scale dummy behind VREF and
the VCOR replica. Three filters were tried on the schematic of bias_net, and none is
kept.

1. 3 kOhm and 20 pF between T and a base node shared by the VBCB and VTAIL
   followers took the 10 MHz figure to 29.6 pA/rtHz, and to 25.5 pA/rtHz with Rref
   at 2 kOhm. Start-up then took 795 ns at tt and 1061 ns at ss_cold (`signoff sim
   signoff/biessa.toml startup`, limit 500 ns). T is fed by Rt, 10 kOhm from VCC, so
   only about 65 uA charges the filter capacitor, and the followers stay off until
   it has.
2. A follower from VTOP that charges the filter node to 2 Vbe at power-up, with
   3 kOhm and 6.3 pF, VCOR behind 1 kOhm and 15 pF, and Rref at 2 kOhm, met start-up
   (386 ns at ss_hot) with 29 pA/rtHz at 10 MHz. In the 20 ns supply ramp at ss,
   2.75 V and -40 C the VBCB follower then held 2.24 V, because VTOP and T still lag
   the ramp while the followers' collector node follows VCC. The VCOR filter also
   stops the replica from cancelling the pull-up's ripple, and OUT rose 3.5 dB above
   VCC near 10 MHz.
3. Rt at 3.3 kOhm with the level-shift diode at Nx=12 made T faster, but moved VBCB
   by 36 mV, and the filter node still lagged the ramp.

Rref at 2 kOhm alone had been tried before (the note on VREF and the pair's base
current above), so VREF keeps 500 Ohm. The filter would have to be charged from
VCC without loading T, or the bandgap's own noise has to come down.

Differential eye started from the dark level
--------------------------------------------
The first 127-bit eye of biessa_diff was 46 % with a settled swing of 25 mV, because
OUTP - OUTM sat at its upper limit for the whole run. The pattern source carried a dc
value of half its swing so that the .op would take the average photocurrent, and the
.op commands did. The transient's own operating point took the PWL's value at time
zero instead, so the offset loop started settled for a dark input and N sat 113 mV
under VR once the pattern played. measure/prbs.py now writes a rest level, held
until the first bit, and the differential patterns rest at their average. The eye at
tt went to 99.6 % (diff_eye bench, `signoff sim signoff/biessa_diff.toml diff_eye
--corner tt`, with diff_driver, la_stage and offset_loop as schematics).

Decision input saturated at 300 uA
----------------------------------
The 31-bit pattern at 300 uA pp stopped at tt with 'timestep too small' in the bench's
decision pair. Its collector resistors were about 0.9 kOhm, so with the whole tail on
one side that collector fell to 1.50 V against an emitter near 1.5 V. At about
0.4 kOhm the conducting side keeps about 0.5 V of Vce, and the run finishes with a
99.99 % eye (diff_pattern bench at tt).

Lower corner read on the .ac shelf
----------------------------------
The first diff_hp searched OUTP - OUTM's .ac response down from 100 MHz and found
12.9 MHz at ff_cold, on a shelf 2.3 to 3.1 dB under the 100 MHz value from 1 to
30 MHz, while the offset loop's own corner was near 300 kHz. The shelf is not in the
circuit. la_stage's pair device alone (benches/la_thermal.spice, one Nx=3 npn13G2 on
200 Ohm at about 2.7 mA) has a settled .dc slope of 11.1 V/V at tt, while .ac gives
7.2 V/V at 1 kHz and 8.7 V/V at 1 GHz. At ss_hot the figures are 8.3, 6.4 and 7.2, and
at ff_cold 15.9, 8.3 and 10.9. So .ac puts a stage's gain below its thermal corner
under the high-frequency value when it is really above it, and it understates the
offset loop's gain by the same amount per stage.

diff_hp now steps the photocurrent by 0.5 uA from 10 uA in a transient with
self-heating on, and reads the 1/e time tau of OUTP - OUTM's decay from 50 ns after
the step, once the thermal rise is over. The corner is 1/(2 pi tau), and the .ac
corner at the same photocurrent is printed beside it as hp_ac_khz. On the first cut
(core and bias_net extracted, the new blocks as schematics) this gives 324 kHz at
tt, 86 kHz at ss_hot, 141 kHz at ss_cold, 122 kHz at hbt_slow_hot and 1071 kHz at
ff_cold, where .ac gives 260, 79, 119, 106 and 12923 kHz. The loop misses at ff_cold,
where the stages' gain is highest, and at ff_cold its decay steepens after the first
100 ns, a sign of a second pole near the crossover.

The rebalanced cascade raised the low-frequency gain from N - VR to OUTP - OUTM about
2.4 times, so a 0.5 uA step moved OUTP - OUTM by over 300 mV at ff_cold, where the
stages limit and the loop's input pair leaves its linear range. The step is now
0.05 uA. It moves OUTP - OUTM by 20 mV at ff_cold in a scratch run with VR held at its
operating point, and by about 11 mV at tt from the settled gain that diff_hp reads.

Differential Vce run stalls at ff_cold and 125 C with Csink
-----------------------------------------------------------
With the limiting stages' sinks on VSINK, diff_vce at ff_cold, 2.75 V and 125 C stops
with 'timestep too small' at 305.8 ns, 5.8 ns into the 300 uA pp pattern, on the
extracted bias_net, and at 306.1 ns on its schematic (`signoff sim signoff/biessa_diff.toml
diff_vce --corner ff_cold --at vdd=2.75 --at temp=125`). The device named differs from
run to run (xla3's Q1, the gain stage's Q4, the CB), and the waveforms up to the stop
show the stages switching normally with VSINK still within 3 mV of 1.091 V, so no
node oscillates. The same point with the sinks on VTAIL finishes (la_stage's Q3 at
2.03 V in the ramp). On the schematic the first transient finishes when Csink is made
1 um square, when Qfs is Nx=2 or when Rfs is halved to 5 kOhm, and stops again with
Csink at 81 um square or Rcs at 1 um, so the stop follows small changes of the
follower and not one value. The schematic keeps its values. With the rebalanced
cascade (diff_driver's 10 Ohm RDEG, la_stage's 45 Ohm RS) the same point runs to its
end, and it is the row's worst at 1.48 V (`signoff run signoff/biessa_diff.toml`).

VSINK sits above the level VTAIL gave the stages
------------------------------------------------
With the limiting stages' sinks on VSINK, diff_power at tt reads 77.05 mW against
72.20 mW with them on VTAIL (`signoff sim signoff/biessa_diff.toml diff_dc --corner
tt`, extracted bias_net, the other new cells as schematics), over the 75 mW limit.
VTAIL had sat at 1.066 V at tt, 35 mV under its follower, because the three stages'
base currents crossed Rtd. Qfs has no such drop and carries Rfs's 0.1 mA on top of
the base currents, so VSINK sits at 1.086 V, and each stage's sink emitter rises
from 0.187 to 0.202 V, about 8 % more tail current. la_stage's RS went from 36 to
45 Ohm with the cascade's new sizes, which brings the power at tt to 70.4 mW (diff_dc,
bias_net as a schematic), and Qfs stays at Nx=4.

Lower driver loads without peaking
----------------------------------
With the stages' sinks on VSINK, biessa_diff gave 85.3 dBOhm at hbt_slow_hot and
5.67 GHz at ss_hot with 0.6 nH (diff_ac, core extracted, bias_net and the new blocks
as schematics). diff_driver's loads at 100 Ohm with RDEG at 20 Ohm took these to 88.3
dBOhm and 5.98 GHz, RDEG at 5 Ohm to 90.6 dBOhm and 6.01 GHz, and loads at 80 Ohm
with RDEG at 10 Ohm to 87.9 dBOhm and 6.08 GHz. With diff_ac writing the internal
nodes as well, DP - DM over N was at 21 to 24 GHz by then, so the driver node was no
longer the main loss. The pair's input capacitance, less bootstrapped by the smaller
RDEG, took N itself from 6.95 to 6.80 GHz. The loads went back to 140 Ohm, and a
1.6 pF cap_cmim across a 10 Ohm RDEG now lifts the band edge instead: 6.37 GHz
against 5.77 GHz without it, at the same 92.6 dBOhm at hbt_slow_hot (la_stage's
RS at 41 Ohm).

Limiting stages at Nx=4
-----------------------
la_stage's pair at Nx=4, with diff_driver at 100 Ohm loads and a 10 Ohm RDEG, raised
diff_zt at hbt_slow_hot from 89.8 to 93.4 dBOhm, but diff_bw at ss_hot with 0.6 nH
fell from 5.99 to 5.60 GHz. Each stage dropped from 34.8 to 27.7 GHz and the driver
node from 21.5 to 17.5 GHz (diff_ac with the internal nodes written). Lowering RL to
trade that gain back for bandwidth leaves Nx=4 under Nx=3, so the pair stays at Nx=3.

Driver pair at Nx=4
-------------------
diff_driver's Q1 and Q2 at Nx=4 were tried to unload N. At hbt_slow_hot diff_zt fell
from 90.6 to 88.7 dBOhm, and diff_bw at ss_hot with 0.6 nH moved from 6.01 to 5.98
GHz (diff_ac, 100 Ohm loads, 5 Ohm RDEG). The emitter resistance of the smaller pair
costs more than its capacitance saves, so the pair stays at Nx=8.

Driver cascodes at Nx=2
-----------------------
The cascodes Q5 and Q6 at Nx=2 took diff_bw at ss_hot with 0.6 nH from 6.37 to 6.44
GHz (diff_ac, RDEG 10 Ohm with 1.6 pF, la_stage's RS at 41 Ohm), but Q1's Vce in the
dark fell from 0.405 to 0.374 V at ss_cold, because the smaller cascode's Vbe comes
out of Q1's headroom. The bandwidth was not needed, so the cascodes stay at Nx=4.

Offset loop corner with the raised forward gain
-----------------------------------------------
The faster, higher-gain cascade raises the DC gain from N - VR to OUTP - OUTM (steps
of 1 mV with the loop open, schematic bias_net) from 74 to 178 at tt, 41 to 93 at
ss_hot and 131 to 311 at ff_cold. The offset loop keeps its own gain, so diff_hp at
tt went from 292 to 616 kHz (diff_hp, .ac) and diff_loop's phase margin from 85.5 to
80.2 degrees. The loop's own gain has to come down by about 2.4 for its corner to
return.

Dummy pull-up filtered by a full quarter of Cpu
-----------------------------------------------
VREF's ripple lagged N's and partly cancelled it because the dummy's pull-up went
straight to VCC while the core's sits behind Cpu. With 17.9 pF (a quarter of Cpu) at
the middle of Rd1 to Rd4, DN followed N within 0.01 V/V at 10 MHz, and diff_psrr at
hbt_slow_hot fell to 0.288 uA/mV with CVR split 3 pF to VREF and 2 pF to VCC (psrr
deck with the nodes written, schematic bias_net). biessa's supply curve at ff_cold
then rose from -1.53 to +0.32 dB, peaking at 8.2 MHz (psrr bench, schematic bias_net).
out_driver inverts N - VREF by about 1.1 onto an output that follows VCC, and VREF
lags N by 20 to 26 degrees from 5 to 10 MHz behind Rref, Cref and Cvref, so a matched
VREF leaves a quadrature term that lifts OUT over VCC. Cdpu is 12 pF instead, which
keeps VREF's ripple a little under N's: -1.50 dB at ff_cold and 0.298 uA/mV at
hbt_slow_hot, both on the extracted cell.

Matched dummy behind the 30/70 CVR split
----------------------------------------
With Cdpu in place and CVR split 1.5 pF to VCC and 3.5 pF to GND, diff_psrr on the
extracted bias_net read 0.63 uA/mV at hbt_slow_hot, 0.57 at tt and 0.62 at ss_cold,
peaking between 20 and 40 MHz. RVR with the grounded part of CVR filters VREF's ripple
from about 16 MHz, where N still follows VCC by 0.8. Tying CVR to VREF alone gave 0.52
uA/mV (schematic bias_net, 17.9 pF), short of VCC's part above 300 MHz. CVR split 3 pF
to VREF and 2 pF to VCC with no part to GND reads 0.20 to 0.32 uA/mV at every corner.

Offset loop's npn sense pair at a few tens of nA
------------------------------------------------
offset_loop now senses OUTP and OUTM through 60 kOhm series resistors and npn
followers (2 uA) into an undegenerated npn pair on one 45 nA tail, with a PMOS mirror
load, 20 pF between X and Y, and a push-pull output into RVR (M6 from the bias diode,
M5 into a 1:10 NMOS mirror). Its tail comes from (VTAIL - Vbe)/RB, which rises faster
than VT with temperature, so the loop's spread over the corners shrank. The 0.5 uA
step from 10 uA (self-heating on, scratch deck from diff_dc's chain) gives 349 kHz at
ff_cold, 310 kHz at tt and 154 kHz at ss_hot, against 995, 322 and 89 kHz before.
diff_dc at ss_cold with 30 samples holds every converged sample within -7.3 to +6.7 mV
(one sigma about 3.6 mV, against 92.7 mV at worst before), but 18 of the 90 runs end
with 'Transient op failed, timestep too small', so diff_offset_mm reads as not
measured. The failing op is the first one, where the photodiode's shunt returns to
0.25 V and the loop is driven to its end: the pair is then fully switched, and at
-40 C its off device carries almost no current, where the HBT's self-heating network
stalls. On the 18 failing decks, a 4 times larger RS5 left 2 falling back to the
transient op, a 4 times larger tail 4, both together 3, and 10 kOhm between LP and LM
1, but that resistor divides the differential input and multiplies the pair's own
offset referred to OUTP - OUTM, so none of these is taken yet.

Convergence of the first npn pair cut
-------------------------------------
With the follower sinks at about 70 nA the .op failed at ss_cold, ss_hot and
ff_cold in turn as the output devices were resized (diff_dc's deck by hand), and
the transient op that ngspice falls back to cannot charge the loop's nodes at nA, so
it returns values that break KCL (320 mV at ff_cold). Raising the follower sinks to
2 uA made every corner converge on the nominal design. With the load's M6 gated from
Y, the 20 nA load diode set M6's current and Vov at once, and at ss_hot its 0.98 V of
Vsg let Q2's collector fall 0.32 V under its base, a nominal offset of 15 mV; M6 now
takes its gate from the bias diode PB.

Offset loop's NMOS sense pair at 22 nA
--------------------------------------
The npn pair of the note above went to an HV NMOS pair (40 x 5 um, one 22 nA tail)
behind the same npn followers, with 34 pF between X and Y and VR split between GND
and VCC. Every one of the 90 mismatch runs at ss_cold then converged, and OUTP - OUTM
stayed within -4.4 to +9.0 mV (one sigma 3.2 mV, diff_dc with 30 samples). The loop
failed elsewhere. At ff_cold diff_hp's transient rang near 4 MHz and then ran to the
output's limits about 2.5 us after the step, toggling between them for the rest of
the run. With VR held at its operating point the same step settled cleanly, so the
loop itself was unstable there. diff_startup never came within 20 mV in 25 us at ss_hot or
ff_cold, because an integrator that slews at 22 nA into 34 pF, about 0.65 mV/us, takes
longer than that to cross the residue the supply ramp leaves. diff_vce at ss_hot,
2.75 V and 125 C read 2.52 V. This loop was not taken.

Offset loop's corner on the rebalanced cascade
----------------------------------------------
With the first-cut loop on the rebalanced cascade, diff_hp read 874 kHz at tt, 289 kHz
at ss_hot and 2283 kHz at ff_cold. RE went from 330 kOhm to 1.32 MOhm and CI from 20 to
34 pF, which brings the transient corner to 149 kHz at tt, 55 kHz at ss_hot and 439 kHz
at ff_cold, with 88 to 89 degrees of phase margin at the Tian probe. The loop then slews
three times slower, and diff_startup at ss_hot missed at 25 us: after the ramp VR sat
18 mV under VREF, 23 mV from its settled level, because M8 gave less than M5's current
at its lower Vds. M8 at 84, 86 and 88 um (against M7's 80 um) gave 17.5, 13.2 and 8.8
us at ss_hot and 8.1, 12.6 and 17.0 us at ff_cold, so M8 is 86 um. diff_startup now
reads 8.2 to 15.0 us over the corners (15.0 us at ss_hot).

VR split between VREF and VCC
-----------------------------
With bias_net's dummy filtered by Cdpu, CVR as 3 pF from VR to VREF and 2 pF from VR
to VCC (in place of 5 pF to GND) gives diff_psrr 0.20 to 0.32 uA/mV over the corners,
against 0.5. In the 20 ns supply ramp, however, VCC then lifts VR, CVR carries it into
VREF, and VREF pulls up DN, so bias_net's dummy device Qd2 reached 1.655 V at ff_cold,
2.75 V and -40 C (diff_vce), and the driver's VR-side sink Q4 1.53 V at ss_cold, 2.25
V and -40 C. A 1.5 pF and 3.5 pF split between VCC and GND kept Qd2 at 1.509 V but left
diff_psrr at 0.47 to 0.63 uA/mV. CVR stays 5 pF to GND, where Qd2 reads 1.463 V, and
diff_psrr stays open.

Offset loop at microamp currents without the dividers
-----------------------------------------------------
The third attempt kept the integrator at microamp currents: npn followers (four Nx=1
instances a side on 275 kOhm, about 4 uA) into an HV NMOS pair at 10 by 10 um, each
source on its own 3.2 MOhm rhigh with no tail device, a PMOS mirror on 1 MOhm, 34 pF
between X and XD, and a 160 um push-pull output on 1 kOhm. The kit draws each
npn13G2 instance's area mismatch at 10 % one sigma whatever its Nx, so one Nx=8
follower a side left 5.3 mV one sigma, while four separate Nx=1 instances gave
2.2 mV. With 10 samples OUTP - OUTM was 2.3 mV one sigma at ss_cold (5.7 mV worst) and
2.7 mV at ss_hot (6.6 mV worst), and diff_hp read 124 kHz at tt, 42 kHz at ss_hot and
413 kHz at ff_cold. A first output stage of 80 um on 2 kOhm idled at 64 uA at ss_cold
and ran out of sink current at 150 uA (32.1 mV on one sample), and a 20 by 20 um pair
read 1745 kHz at ff_cold, because its source capacitance bypasses RT near the
crossover. The loop was not taken, because diff_startup at tt settled in 19.4 us and
at ss_hot its transient found no operating point (gmin and source stepping failed with
the loop's nodes at megohm levels), where the landed loop settles in 15.0 us. The pair's
0.1 to 0.35 uA slews 34 pF at a few mV/us, so start-up and offset pull against each
other in this form. This is the third recorded attempt at diff_offset_mm.

Pull-up midpoint lagging a 100 ns supply ramp
---------------------------------------------
With the supply and IREF ramped together in 100 ns in place of 20 ns, the gain
stage's cascode Q2 reached 1.577 V at ff_cold, 2.75 V and -40 C, about 8 ns after the
ramp's end (vce_ramp with all three cells extracted, `signoff sim signoff/biessa.toml
vce_ramp`). Seven of its 140 runs passed 1.5 V, all with 100 or 150 ns ramps at 2.75 V
and -40 C, up to 1.571 V at ss with 150 ns. The 20 ns ramp of the vce bench and the
10 us ramp of the crossing runs both stay under 1.45 V, so nothing had run in between.

Qsu's base B is driven through Csu from VCC and bled into P through Rsu. While Qsu
conducts, Rsu carries about a Vbe, so B sags behind VCC at Vbe / (Rsu Csu), 4 mV/ns
with 25 kOhm and 8 pF. In a 100 ns ramp B ends 0.36 V under VCC and P at 1.54 V against
1.83 V settled, while P's own RC (Rca, Rcb, Cpu, about 20 ns) lags the ramp by even
more. The pull-up then gives less than the CB draws, the shunt feedback makes up the
rest through Rf by lifting N to 2.44 V, and Q2's emitter stays at VBCAS less a Vbe.

Rsu is now 125 kOhm (ten rppd of 1 by 49 um in series) and Csu 4 pF (one square), so
B sags 2.5 times slower. The steps, on the schematic over tt, ss, ff and hbt_slow_hot
at both supply and temperature ends with ramps of 20 to 200 ns unless stated:

1. Rsu at 100 kOhm with 8 pF brought the cold ramps to 1.36 V but held P above its
   settled level after a fast ramp when hot, where Qsu's Vbe is low. N then dipped
   and the feedback follower Q3 reached 1.495 V at ff, 2.75 V, 125 C with a 20 ns
   ramp. 70 and 60 kOhm gave 1.466 and 1.449 V at that point.
2. 50 kOhm with 8 pF gave 1.444 V at worst over the ramps and, extracted, 1.463 V
   (hbt_slow_hot, 100 ns, 2.75 V, -40 C) with every row of signoff/biessa.toml met. It
   slowed start-up, though, to 355 ns at ff_cold and to 547 ns at the hbt_fast_cold
   crossing (450 ns before). After the ramp Csu's charge drains into P through Rsu for
   about 400 ns, and the few microamps keep OUT just outside its 5 mV band.
3. 100 kOhm with 4 pF started up in 99 to 212 ns (hbt_fast_cold included) but left
   Q2 at 1.454 V with a 100 ns ramp at hbt_slow_hot.
4. 125 kOhm with 4 pF gives B 500 ns in place of 400 ns, with half the charge to
   drain. Start-up took 112 to 181 ns at tt, ff_cold and hbt_fast_cold, and the worst
   Vce over the ramps was 1.451 V.

With all three cells extracted (`signoff run signoff/biessa.toml`, run by `make sim`),
vce_ramp reads 1.463 V at worst, on out_driver's N-side sink Q3 at ss, 2.75 V and -40
C with a 50 ns ramp, and 1.462 V on Q2 at hbt_slow_hot with 100 ns. Start-up takes 96
to 148 ns over the corners, and 96 to 203 ns over the crossing runs (`make
crossings`), and every row of that configuration is met. A 10 ns ramp still reaches
1.877 V (ss_cold, 2.75 V, -40 C), so the datasheet asks for 20 ns or longer.
biessa_diff's diff_vce_ramp reads 1.481 V at worst, on bias_net's Qd2 at ff_cold, 2.75
V and 125 C with a 20 ns ramp, the point that diff_vce already had.

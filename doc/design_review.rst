Design review findings
======================

The plan was reviewed twice before any circuit existed, by reading and hand
calculation. The table keeps each finding with its failing case, its severity, what
the design does about it, and the run or test that covers it. Where a row of that run
misses, it stands in signoff/pending. The DC node table at the supply and temperature
ends, which several findings name, is in the README and in doc/datasheet.md.
Findings 19 to 23 come from the review of the first transistor chain.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A follower then a degenerated CE left no DC room for the degeneration.
     - high
     - Replaced by finding 10: the driver is an emitter-coupled pair on N and VREF.
     - .op node table in the README; ac and vce rows.
   * - 2
     - The output CE saw up to 2.3 V at 2.75 V with a large input, and the LA's
       follower 2.4 V.
     - high
     - Cascodes from VTOP on both pair collectors, collector resistors (300 Ohm
       above the output follower), and the
       largest input defined as 300 uA peak. The LA load has its own collector
       resistor and is a bench device outside the vce row.
     - vce_max at every corner, both supply ends and both temperature ends; the
       vce bench prints input_max_v, the highest Vce through the largest input.
       The row is met, 1.49 V at worst in the supply ramp (finding 12).
   * - 3
     - Ramped benches started the photodiode's hold capacitor at 0 V, so OUT sat
       0.4 V off and settle_ns passed on a false level.
     - high
     - The 1 kOhm shunt returns to a bench source set to the run's own .op level of
       IN in every testbench. Settling is judged against the .op level of OUT.
     - startup row; the startup bench prints in_error_mv, V(IN) at 2 us less its
       .op level.
   * - 4
     - Pair 1 damping spread over corners with a fixed CB current, 5.7 GHz at
       ss_hot and 0.6 nH.
     - high
     - The CB current is PTAT (VBCB from a bandgap shunt reference, flat in
       temperature), and pair 2 sits near 15 GHz.
     - bw, overshoot and pattern rows at ss_hot with 0.6 nH and ff_cold with 1.0 nH.
   * - 5
     - Dividing the output noise by Zt(100 MHz) read the noise 10 to 15 % low.
     - medium-high
     - in_avg_pa averages the input-referred spectrum from .noise.
     - tests/test_noise.py (white noise through a fourth-order Bessel returns its
       own density); noise row.
   * - 6
     - The pull-up current follows VCC and the CB current follows temperature, so
       their difference moved every level after it.
     - medium-high
     - Replaced by finding 15: a correction sink on a pull-up replica.
     - .op node table; mm_dc and vce rows.
   * - 7
     - The transimpedance budget left out the loss to the bench's 1 kOhm shunt.
     - medium
     - The stages after the CB give about 61 dBOhm at N.
     - zt_100mhz row at ff_cold.
   * - 8
     - The feedback follower's collector resistor could not serve both supply ends.
     - high
     - Replaced by finding 11.
     - vce row.
   * - 9
     - CI time, if the start-up run inherited a 0.5 ps step.
     - low
     - The start-up bench steps at 20 ps.
     - CI's run time.
   * - 10
     - A degenerated CE driver cannot give both gain and a follower output level at
       2.25 V and -40 C.
     - high
     - out_driver is a degenerated pair on N and VREF with a PTAT tail, cascodes
       from VTOP and a resistor-biased follower. The LA load's follower is biased
       by a resistor.
     - DC table at cold-low and hot-high; eye, pattern and vce rows.
   * - 11
     - The feedback follower reached 1.95 V Vce at the largest input.
     - high
     - A cascode with base VTOP holds the follower's collector, with 147 Ohm above it.
     - vce row at both supply and temperature ends.
   * - 12
     - With VCC up and IREF absent the bases sat near 0 V and a cascode held
       more than 2 V.
     - high
     - The bandgap shunt reference in bias_net is fed by an 18 kOhm floor from VCC
       as well as IREF, so every base level is at its full value without IREF.
     - vce bench: vce_noiref and vce_iref_late rows, both met. The snap at the
       end of the 20 ns supply ramp took three recorded attempts
       (doc/failures.rst); the third brings VBCB up early in the ramp.
   * - 13
     - Rows were judged on the schematic core after drawing.
     - high
     - biessa_core is the listed cell and its netlist file holds both leaves; no
       testbench includes a cell's netlist.
     - biessa_core has its layout key in signoff/biessa.toml, so every row runs
       on the extracted core with out_driver and bias_net from their schematics.
       The run's cells.spice holds the extraction (Magic's Cw capacitors and the
       flat device names), and the Vce decks probe the extraction's net names.
   * - 14
     - The CB saturated when hot with 0.45 V across RE.
     - high
     - RE sized from the hot end: 0.27 V at tt, 0.34 V at 125 C.
     - CB Vce in the DC table at 125 C; ac and noise rows at ss_hot.
   * - 15
     - A sink cannot correct a shortfall of the pull-up.
     - high
     - The pull-up exceeds the CB current at every corner, and a degenerated sink
       inside cb_input on VCOR takes the surplus.
     - DC table at all four ends; vce and mm_dc rows.
   * - 16
     - A +-100 uA window did not fit the follower.
     - high
     - A small one-sided standing surplus set by the VCOR replica, follower at 2 mA.
     - vce row at hot-high with the peak; DC table.
   * - 17
     - VREF's dummy noise was left out of the budget.
     - high
     - VREF is low-passed by 500 Ohm and 15 pF, a corner near 20 MHz, far below the
       band. The lower resistance also keeps the pair base current from moving VREF.
     - noise row; the noise contributions by block in the README.
   * - 18
     - IREF absent cut the follower off.
     - medium
     - The floor sets the reference itself, so VBCB and VCOR keep their full
       values.
     - vce_noiref row.
   * - 19
     - Noise was 24.0 pA/rtHz at ss_hot with 0.6 nH, 1.0 under the limit, on a
       schematic whose wire loads were estimates, and cb_input carried 81 % of
       the noise power at tt.
     - medium
     - RE from 208 to 300 Ohm takes the CB from 1.3 to 1.0 mA, RQ from 47 to
       40 Ohm keeps RQ + 1/gm, and RC from 850 Ohm to 1.1 kOhm keeps the sink's
       current, with the VCOR replica and the dummy following (RQ later went to
       43.5 Ohm for the crossing in finding 22). Before drawing,
       on the schematic with its wire loads, the worst noise was 22.1 pA/rtHz
       and power at tt 37.1 mW (`signoff run signoff/biessa.toml`). On the
       extracted core with RQ at 43.5 Ohm the worst noise is 21.8 pA/rtHz at
       ss_hot and 22.7 pA/rtHz at hbt_slow_hot (0.6 nH), since
       the drawn pad and wiring load IN with 16.6 fF rather than the 40 fF
       estimate.
     - noise row on the extracted core; doc/failures.rst, "Noise margin at
       ss_hot".
   * - 20
     - The README opened with a 7 GHz Bessel response, while the built bandwidth
       is 10.0 GHz at tt and 7.3 to 11.8 GHz over corners and bondwires.
     - low
     - The README states the built figures and names the 7 GHz Bessel only as
       the reference. The ac bench is run one condition at a time from tt
       (process, supply, temperature, bondwire). On the extracted core the
       process corner moves the bandwidth by -1.2 and +1.3 GHz from 9.3 GHz, the
       supply by -0.4 and +0.3 GHz, temperature and bondwire by 0.4 GHz or less.
     - "What moves the bandwidth" in doc/datasheet.md, written by
       `make sim`.
   * - 21
     - Most of gd_var is the npn13G2 thermal doublet near 30 MHz, and ngspice's
       .ac gives that term the wrong sign, so the row does not show the real
       thermal tail.
     - medium
     - The row stays judged from .ac as ngspice computes it. The thermal_tail
       bench holds a 100 uA step for 100 ns in a transient and prints the
       output's drift 1, 10, 50 and 100 ns after the step against its value
       0.5 ns after it. On the extracted core at tt the output keeps growing by
       0.2, 1.9 and 2.0 % of the step at 1, 10 and 50 ns, by 2.9 % at 50 ns at
       ff_cold, and at ss_hot it falls back by 0.3 %.
     - "Thermal tail" in doc/datasheet.md, written by `make sim`
       (`signoff sim signoff/biessa.toml thermal_tail --corner CORNER`).
   * - 22
     - The startup and vce benches ramp VCC in 20 ns only, and a self-biased
       block must also start on a slow ramp.
     - medium
     - The startup bench takes its ramp time as a parameter (20 ns by default),
       and settling is counted from the ramp's end. The crossing runs ramp VCC
       and IREF over 10 us at ss_cold and ff_cold with a Vce probe on every
       npn13G2. OUT is inside its 5 mV band before the ramp ends, and the
       highest Vce is 1.13 V at ss_cold and 1.33 V at ff_cold (extracted core).
       The crossings themselves found the overshoot at 5.4 % with slow HBTs and
       fast passives, hot at 2.25 V. RQ went to 43.5 Ohm and that crossing became
       the corner hbt_slow_hot of signoff/biessa.toml (doc/failures.rst). Power
       passes 40 mW at 2.75 V and -40 C with fast resistors (46.0 mW), outside
       the power row, which the specification sets at tt.
     - doc/crossings.rst, case slow-ramp and the other cases (`make crossings`);
       every row at hbt_slow_hot in `signoff run signoff/biessa.toml`.
   * - 23
     - This page still said that the DC table was not in the README.
     - low
     - The opening paragraph now says where the DC table is.
     - This page.
   * - 24
     - The specification asks for a model whose parameters come from the
       same corner's block runs and whose bandwidth agrees with the
       transistors within 10 %.
     - medium
     - model/biessa.va holds the input impedance, the shunt-feedback pole
       pair, the driver pole, an excess delay as a first-order all-pass, the
       output level with a soft limit, and the input noise as ddt states and
       noise sources. measure/model.py fits every parameter at each corner
       from a current driven into IN (.ac and a DC sweep) and the chain's
       .noise, and compares the model's bandwidth at 0.6, 0.8 and 1.0 nH.
     - Row model_bw at every corner in `signoff run signoff/biessa.toml`;
       tests/test_model.py (a known Bessel returns its own pole pairs, and the
       compiled model is run against its equations).
   * - 25
     - Two planted circuit faults are asked for, one of which must move a
       figure of the model, and one in the layout.
     - medium
     - tests/faults/driver_pair_nx1.patch leaves the driver pair at Nx=1 and
       is caught by gd_var. tests/faults/rq_long.patch draws RQ 1.0 um long
       in the schematic and the layout alike, which moves the model's r_in
       from 76 to about 104 Ohm at tt and the bondwire pair with it, and is
       caught by bw at ss_hot. Rf drawn 30 % long was tried first and left
       bw at 5.99 GHz, too close to the limit to count on.
       tests/faults/cb_emitter_open.patch drops the CB's emitter via and is
       caught by LVS.
     - The faults check of `signoff run` on signoff/biessa.toml and
       signoff/biessa_core.toml.
   * - 26
     - The overshoot and ringing rows show the closed loop only, and each
       feedback amplifier's stability must be shown.
     - medium
     - The shunt-feedback stage and the bias reference's shunt loop are opened
       by a Tian probe on the schematic, and the VBCB and VTAIL followers get a
       5 uA load step. The least phase margins over the corners are 75.9
       degrees (gain stage, ff_cold) and 96.9 degrees (bias reference, ff_cold),
       and both followers settle without overshoot.
     - doc/stability.md and the datasheet's "Stability" (`make stability`,
       outside CI).

   * - 27
     - The bias network's noise reaches IN below 300 MHz: 59 pA/rtHz at 1 MHz and
       about 46 pA/rtHz at 10 MHz at tt, against about 15 near 1 GHz.
     - medium-high
     - Open. The bandgap's Rr3, Qr1, Qr2 and Rr2 carry about three quarters of the
       power at 10 MHz. Three filters ahead of the followers were tried and each
       broke start-up, the supply ramp or the supply rejection (doc/failures.rst,
       "Bias noise filtered ahead of the followers"). The 1 kOhm that now delays
       VTAIL also filters that path: at tt with 0.6 nH the spectrum is 40.6
       pA/rtHz at 10 MHz with it and 41.8 pA/rtHz with the supply fix as well,
       against 15.4 pA/rtHz at 1 GHz (noise bench of `signoff run
       signoff/biessa.toml`).
       The model carries the residue as two low-frequency noise currents, fitted
       from 1 MHz, and follows the transistors' density within 4.8 % from 1 to
       100 MHz at every corner (model bench of `signoff run signoff/biessa.toml`).
     - Row noise (met, 22.7 pA/rtHz at worst); the datasheet's noise spectrum
       (`make sim`).
   * - 28
     - vce_max and vce_noiref were met by 12 mV, and drawing out_driver adds
       capacitance at the driver's cascode.
     - medium-high
     - With bias_net's extraction in the chain the driver's tails saturated in the
       supply ramp and its output follower reached 1.52 V. VTAIL now comes through
       1 kOhm into Ctail, so the tails stay off until N is up, and VTOP and VBCAS
       come up faster (doc/failures.rst, "Driver tails saturated in the supply
       ramp"). All three cells are extracted in the rows. Open for the margin:
       with the supply fix of finding 34 the rows keep 35 mV (vce_max) and 5 mV
       (vce_noiref). A filtered dummy and a ramp follower on VREF were tried to
       widen it and are not kept (doc/failures.rst).
     - vce_max and vce_noiref in `signoff run signoff/biessa.toml`, with every cell
       extracted.
   * - 29
     - The IN pad is close to the kit's smallest recommended pad.
     - medium
     - doc/layout.md and the datasheet state the pad every figure assumes (46 um of
       TopMetal2, 32 um opening). A pad with a 60 um opening is drawn and
       extracted beside it: 14.4 fF more at IN, which costs up to 2.9 % of
       bandwidth and 0.42 pA/rtHz of noise with all three cells extracted.
     - doc/crossings.rst, "Standard bond pad" (`make crossings`).
   * - 30
     - The offset loop slews for longer than diff_startup allows when its
       integrator starts at one end of its range.
     - high
     - offset_loop's 34 pF integrator sits between two mirror nodes that rise
       together in the supply ramp, so VR starts near VREF, and M8 is sized so
       that the push-pull output's balance leaves VR near its settled level.
       OUTP - OUTM settles within 20 mV 8.2 to 15.0 us after the ramp over the
       corners, with diff_driver, la_stage and offset_loop as schematics.
     - Row diff_startup (met) in `signoff run signoff/biessa_diff.toml`.
   * - 31
     - The VR pole is inside the loop and missing from its phase budget.
     - medium
     - RVR (2 kOhm) and CVR (5 pF) put VR's pole near 16 MHz, and the sense
       low-pass sits near 6 MHz, against a unity gain of about 68 kHz at tt at the Tian
       probe (149 kHz read in the transient). The loop keeps 88.1 to 89.4 degrees
       of phase margin over the corners. The poles have not been measured one at
       a time.
     - Row diff_loop (met) and diff_noise (met, 23.2 pA/rtHz at worst) in
       `signoff run signoff/biessa_diff.toml`.
   * - 32
     - The cascade misses 6.0 GHz at the worst corner.
     - high
     - diff_driver's RDEG is 10 Ohm with 1.6 pF across it, a zero near 10 GHz
       that makes up the driver node's pole, and each la_stage reaches 34.3 GHz at
       ss_hot with the next stage as its load. diff_bw is 6.40 GHz at ss_hot with
       0.6 nH (findings 44, 46 and 47).
     - Row diff_bw (met) in `signoff run signoff/biessa_diff.toml`; bench
       la_stage_ac.
   * - 33
     - Limiting puts the tail and the base-collector junction past the plan's
       figures.
     - medium
     - The sink's 60 Ohm collector resistor holds every la_stage Vce at or under
       1.23 V at DC and limited at 2.75 V and 125 C (bench la_stage_ac), with a
       limited swing of 0.31 to 0.33 V at the corners' own supply. In the supply
       ramp the sinks now take their base from VSINK (finding 41).
     - Rows diff_vce and diff_vce_noiref (met) in `signoff run
       signoff/biessa_diff.toml`.
   * - 34
     - Supply ripple reaches OUT amplified: +6.3 dB from 100 MHz to 5 GHz at tt.
     - high
     - RC is split into two 550 Ohm halves with 71.5 pF (Cpu) at their junction and
       a ramp follower that charges it while the supply ramps. With every cell
       extracted, OUT stays 1.5 dB or more under VCC from 1 MHz to 5 GHz at every
       corner (doc/failures.rst, "Supply ripple through the CB pull-up").
     - The datasheet's supply rejection table and curve at every corner (psrr and
       startup benches, `make sim`).
   * - 35
     - Overload above the largest input puts the gain stage's feedback follower
       past 1.5 V.
     - medium
     - The absolute maximum input is stated: 529 uA pp, at ss_cold, 2.75 V and
       -40 C, with all three cells extracted. OUT recovers within 1.64 ns of a
       400 uA pp burst's end, 4.04 ns of 600 uA pp and 12.3 ns of 1000 uA pp.
       Every burst ran to its end.
     - doc/crossings.rst, "Overload" (`make crossings`); the datasheet's
       "Overload".
   * - 36
     - A resistor ahead of the pull-up breaks the DC balance of the replica and
       the dummy.
     - high
     - RC is split into halves with a capacitor at their junction, which keeps
       the DC path.
     - doc/failures.rst, "Supply ripple through the CB pull-up".
   * - 37
     - Only the pull-up filtered stops tracking the CB and the sink in the ramp.
     - medium
     - Confirmed: the filtered pull-up put the gain stage's cascode at 1.69 V in
       the ramp, and the ramp follower Qsu mends it. Filtering the replica's
       pull-up broke the VBCB noise cancellation, so it keeps its plain pull-up.
       The dummy's pull-up is now filtered by Cdpu (12 pF), so that VREF follows
       N's supply ripple (finding 45). A full quarter of Cpu lifted the
       single-ended supply curve to +0.32 dB at ff_cold, and 12 pF keeps it at
       -1.50 dB at worst. The dummy's lag in the ramp is harmless since VTAIL
       holds the driver's tails off until both of the pair's bases are up.
     - doc/failures.rst, "Supply ripple through the CB pull-up"; vce_max and
       vce_noiref in `signoff run signoff/biessa.toml`.
   * - 38
     - An RC slow enough for the 1 MHz noise aim fails start-up.
     - high
     - Confirmed, and faster than planned: T is fed by 10 kOhm, so even 3 kOhm and
       20 pF (60 ns) took start-up to 1061 ns at ss_cold. Open with finding 27.
     - Row startup; doc/failures.rst.
   * - 39
     - An RC ahead of one follower leaves about half of the noise.
     - medium
     - One RC between T and a base node shared by both followers was tried, as
       planned. Open with finding 27.
     - doc/failures.rst, "Bias noise filtered ahead of the followers".
   * - 40
     - diff_hp reads a shelf that .ac makes, 12.6 MHz at ff_cold.
     - high
     - diff_hp is read in a transient from a 0.05 uA photocurrent step at 10 uA,
       with self-heating on, and the .ac corner is printed beside it. The loop's
       gain was lowered for the faster cascade (RE 1.32 MOhm, CI 34 pF): 55 kHz at
       ss_hot, 149 kHz at tt, 439 kHz at ff_cold.
     - Row diff_hp (met); bench la_thermal; doc/failures.rst, "Lower corner read
       on the .ac shelf".
   * - 41
     - The stages' sinks are off while the supply ramps and reach 2.24 V.
     - high
     - The sinks take their base from VSINK, a bias_net follower from T without
       VTAIL's delay, drawn in bias_net. The plan's 1.45 V for every sink in the
       ramp is missed narrowly: xla1's sink reaches 1.454 V at hbt_slow_hot,
       2.75 V and -40 C with IREF absent.
     - Rows diff_vce, diff_vce_noiref and diff_vce_iref_late (met, 1.48 V at
       worst, on bias_net's Qd2); bias_net.toml.
   * - 42
     - The driver's VR side lags in the ramp, 1.51 V.
     - medium
     - With the retuned loop and M8's balance, VR keeps up: Q2 is no longer the
       worst device in the ramp. The driver's sinks Q3 and Q4 reach 1.465 V at
       ss, 2.25 V and -40 C with IREF absent, over the plan's 1.45 V and under the
       row's 1.5 V. CVR to VCC was tried and lifts bias_net's dummy instead
       (finding 45).
     - Rows diff_vce and diff_vce_noiref (met).
   * - 43
     - The sense dividers set the offset, 92.7 mV over 30 samples.
     - high
     - Open. Three loops without the dividers were tried (doc/failures.rst): two
       met the offset but missed start-up or stability, and one failed its
       operating point in mismatch.
     - Row diff_offset_mm (pending).
   * - 44
     - Three stages give too little gain when hot, 81.4 dBOhm.
     - high
     - The sinks no longer sag on VTAIL, diff_driver's RDEG is 10 Ohm, and RS is
       45 Ohm for the power budget: 91.8 dBOhm at hbt_slow_hot and 70.4 mW at tt.
     - Rows diff_zt, diff_bw and diff_power (met).
   * - 45
     - Supply ripple reaches N and not VR, 1.29 uA/mV.
     - high
     - Open. bias_net's dummy is filtered by Cdpu so VREF follows N's ripple, and
       CVR split between VREF and VCC meets the row (0.32 uA/mV) but lifts
       bias_net's Qd2 to 1.655 V in the ramp.
     - Row diff_psrr (pending, 0.86 uA/mV); doc/failures.rst, "VR split between
       VREF and VCC".
   * - 46
     - The bandwidth floors taken one at a time miss diff_bw.
     - high
     - The cascade was sized as one, as in finding 32: 6.40 GHz at ss_hot with
       0.6 nH.
     - Row diff_bw (met).
   * - 47
     - The gain budget leaves out the driver.
     - high
     - The driver carries about 6.8 of the gain at tt, and the stages 2.6 each.
     - Rows diff_zt and diff_bw (met).
   * - 48
     - The integrator's own offset outweighs the dividers.
     - high
     - Open with finding 43; the loop's larger RE for the corner raised it further
       (199 mV worst over 30 samples at ss_cold).
     - Row diff_offset_mm (pending).
   * - 49
     - .ac gives the stages' self-heating the wrong sign.
     - high
     - Confirmed on la_stage's device: 11.1 V/V settled against 7.2 V/V in .ac at
       1 kHz and 8.7 V/V at 1 GHz at tt. diff_hp is read in a transient.
     - Bench la_thermal; row diff_hp (met).
   * - 50
     - The ripple budget at N is too loose at the slow hot corner.
     - medium
     - The budget is 0.45 V/V of N - VR; open with finding 45.
     - Row diff_psrr (pending).
   * - 51
     - Ramps of 50 to 150 ns left P behind VCC, and Q2 reached 1.577 V.
     - high
     - Rsu went from 25 to 125 kOhm and Csu from 8 to 4 pF, so Qsu's base sags 2.5
       times slower and drains less charge into P after the ramp.
     - Rows vce_ramp and diff_vce_ramp, ramps of 20 ns to 3 us (met).

* Biessa gain-stage loop gain: Tian probe between the follower's emitter and Rf, Cf

* The blocks are placed one by one as in biessa, with the gain stage's copy
* opened at F (written by make from the leaf netlists).
.include spice/biessa.spice
.include build/benches/core_tian.spice
.include benches/photodiode.spice
.include benches/la_load.spice
.param lbond=0.8n

Xinput in vbcb vcor x vcc 0 cb_input
Xgain x vbcas vtop n vcc 0 tian_out tian_in gain_stage_tian
Xdriver n vref vtail vtop out vcc 0 out_driver
Xbias iref vbcb vbcas vcor vtop vref vtail vsink vcc 0 bias_net
XCvcc1 vcc 0 cap_cmim w=100u l=100u m=1
XCvcc2 vcc 0 cap_cmim w=100u l=100u m=1
XCvcc3 vcc 0 cap_cmim w=100u l=100u m=1
XCvcc4 vcc 0 cap_cmim w=100u l=100u m=1
Xpd in pd pdref photodiode
Xla out vla 0 la_load

VCC vcc 0 {vdd}
VLA vla 0 {vdd}
IREF 0 iref 100u
RIREF iref 0 1meg
Vpdref pdref 0 0.25
Ipd pdref pd dc 0

* Tian probe: voltage in series from F towards Rf, current into the Rf side
Vtian tian_in tian_out dc 0 ac 1
Itian 0 tian_in dc 0 ac 0

.control
* shunt return at the run's own .op level of IN
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op

set wr_singlescale
set wr_vecnames
save v(tian_out) v(tian_in) i(vtian)
ac dec 20 1e3 300e9
wrdata loop_voltage.txt v(tian_out) v(tian_in) i(vtian)

alter vtian ac = 0
alter itian ac = 1
ac dec 20 1e3 300e9
wrdata loop_current.txt v(tian_out) v(tian_in) i(vtian)
.endc
.end

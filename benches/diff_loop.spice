* Biessa_diff offset loop gain: Tian probe between the loop's VR and the driver's base

* The blocks are placed one by one as in biessa_diff, with the probe in VR.
.include benches/photodiode.spice
.include benches/decision_input.spice
.param lbond=0.8n

Xcore in vbcb vbcas vcor vtop n vcc 0 biessa_core
Xbias iref vbcb vbcas vcor vtop vref vtail vsink vcc 0 bias_net
Xdriver n tian_in vtail vtop dp dm vcc 0 diff_driver
Xla1 dp dm vsink a1p a1m vcc 0 la_stage
Xla2 a1p a1m vsink a2p a2m vcc 0 la_stage
Xla3 a2p a2m vsink outp outm vcc 0 la_stage
Xloop outp outm vref tian_out vtail vcc 0 offset_loop
XCvcc1 vcc 0 cap_cmim w=100u l=100u m=1
XCvcc2 vcc 0 cap_cmim w=100u l=100u m=1
XCvcc3 vcc 0 cap_cmim w=100u l=100u m=1
XCvcc4 vcc 0 cap_cmim w=100u l=100u m=1
XCvcc5 vcc 0 cap_cmim w=100u l=100u m=1
XCvcc6 vcc 0 cap_cmim w=100u l=100u m=1
Xpd in pd pdref photodiode
Xdec outp outm vdec 0 decision_input

VCC vcc 0 {vdd}
VDEC vdec 0 {vdd}
IREF 0 iref 100u
RIREF iref 0 1meg
Vpdref pdref 0 0.25
Ipd pdref pd dc 0

* Tian probe: voltage in series from the loop's VR towards the driver, current into the driver's side
Vtian tian_in tian_out dc 0 ac 1
Itian 0 tian_in dc 0 ac 0

.control
op
alter vpdref dc = v(in)
op
alter vpdref dc = v(in)
op

set wr_singlescale
set wr_vecnames
save v(tian_out) v(tian_in) i(vtian)
ac dec 20 1 10e9
wrdata loop_voltage.txt v(tian_out) v(tian_in) i(vtian)

alter vtian ac = 0
alter itian ac = 1
ac dec 20 1 10e9
wrdata loop_current.txt v(tian_out) v(tian_in) i(vtian)
.endc
.end

* biessa_diff: the core and bias network of biessa, a differential driver, three
* limiting stages and the offset loop that holds VR at the average of N

* The cells come from their own netlists; this file includes none of them.
.subckt biessa_diff IN OUTP OUTM IREF VCC GND
Xcore IN VBCB VBCAS VCOR VTOP N VCC GND biessa_core
Xbias IREF VBCB VBCAS VCOR VTOP VREF VTAIL VSINK VCC GND bias_net
Xdriver N VR VTAIL VTOP DP DM VCC GND diff_driver
Xla1 DP DM VSINK A1P A1M VCC GND la_stage
Xla2 A1P A1M VSINK A2P A2M VCC GND la_stage
Xla3 A2P A2M VSINK OUTP OUTM VCC GND la_stage
Xloop OUTP OUTM VREF VR VTAIL VCC GND offset_loop

* supply decoupling, 6 x 15 pF
XCvcc1 VCC GND cap_cmim w=100u l=100u m=1
XCvcc2 VCC GND cap_cmim w=100u l=100u m=1
XCvcc3 VCC GND cap_cmim w=100u l=100u m=1
XCvcc4 VCC GND cap_cmim w=100u l=100u m=1
XCvcc5 VCC GND cap_cmim w=100u l=100u m=1
XCvcc6 VCC GND cap_cmim w=100u l=100u m=1
.ends biessa_diff

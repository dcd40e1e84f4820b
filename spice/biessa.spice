* biessa: receiver front end, core, output driver, bias network and decoupling

* The cells come from their own netlists; this file includes none of them.
.subckt biessa IN OUT IREF VCC GND
Xcore IN VBCB VBCAS VCOR VTOP N VCC GND biessa_core
Xdriver N VREF VTAIL VTOP OUT VCC GND out_driver
Xbias IREF VBCB VBCAS VCOR VTOP VREF VTAIL VSINK VCC GND bias_net

* supply decoupling, 4 x 15 pF
XCvcc1 VCC GND cap_cmim w=100u l=100u m=1
XCvcc2 VCC GND cap_cmim w=100u l=100u m=1
XCvcc3 VCC GND cap_cmim w=100u l=100u m=1
XCvcc4 VCC GND cap_cmim w=100u l=100u m=1
.ends biessa

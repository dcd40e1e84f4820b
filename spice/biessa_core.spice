* biessa_core: common-base input and shunt-feedback gain stage, drawn as one cell

* X is the shunt-feedback stage's input and stays inside the core.
.subckt biessa_core IN VBCB VBCAS VCOR VTOP OUT VCC GND
Xinput IN VBCB VCOR X VCC GND cb_input
Xgain X VBCAS VTOP OUT VCC GND gain_stage
.ends biessa_core

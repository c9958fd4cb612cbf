quiescent: front end current at a held rail with no carrier
.include field.spice
.include ../circuits/frontend.spice

* no reader signal; LA returns to LB through the tag loop
vsrc src 0 dc 0
xfield src rdr LA 0 field

* rail ramps to {vdd} and is held
vsupply supply 0 pwl(0 0 20u {vdd})
rsupply supply VDD 10
xdut LA 0 VDD LM 0 0 DEMOD CLK frontend

* LM held off by a kit inverter from the rail
xlmdrive VDD 0 0 VDD VDD LM sky130_fd_sc_hd__inv_1
.include loads.spice

.control
tran 10n 100u 0 20n
let isupply = -i(vsupply)
meas tran iq avg isupply from=90u to=100u
let iq_ua = iq * 1e6
print iq_ua
.endc
.end

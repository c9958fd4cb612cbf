rectify: rail and PCE into 120 kOhm from the reader field
.include field.spice
.include reader.spice
.include ../circuits/frontend.spice
.param vpk = 0.7

venvelope envelope 0 pwl(0 0 1u 1)
xdut LA 0 VDD LM 0 0 DEMOD CLK frontend
rload VDD 0 120k
* LM held off by a kit inverter from the rail
xlmdrive VDD 0 0 VDD VDD LM sky130_fd_sc_hd__inv_1
.include loads.spice

* storage preset 60 to 100 mV below the rail of every corner
.ic v(VDD)=1.31

.control
ac lin 1 13.56meg 13.56meg
let scale = 1 / mag(v(lafree))
alterparam gain = $&scale
reset
* A 2 ns step reads the rail 12 mV and PCE 0.25 point lower than 1 ns at tt, in 60% of the time.
tran 2n 150u 0 2n
set wr_singlescale
set wr_vecnames
wrdata rectify.dat v(la) i(vla) v(vdd)
.endc
.end

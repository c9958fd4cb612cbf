ask100: ASK recovery on DEMOD from the reader field
.include field.spice
.include reader.spice
.include envelope_ask100.spice
.include ../circuits/frontend.spice
.param vpk = 0.7

xdut LA 0 VDD LM 0 0 DEMOD CLK frontend
rload VDD 0 120k
.include loads.spice
* LM held off by a kit inverter from the rail
xlmdrive VDD 0 0 VDD VDD LM sky130_fd_sc_hd__inv_1

* storage preset near the rail; the envelope settles from field-on
.ic v(VDD)={vpk < 1 ? 1.35 : 1.7}

.control
save v(lafree)
ac lin 1 13.56meg 13.56meg
let scale = 1 / mag(v(lafree))
alterparam gain = $&scale
reset
save v(la) v(vdd) v(demod) v(xdut.env) v(xdut.avg)
tran 2n 130u 0 2n
set wr_singlescale
set wr_vecnames
wrdata ask100.dat v(la) v(vdd) v(demod) v(xdut.env) v(xdut.avg)
.endc
.end

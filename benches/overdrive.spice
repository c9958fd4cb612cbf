overdrive: highest rail at 3 V drive with a pause and an LM burst
.include field.spice
.include reader.spice
.include ../circuits/frontend.spice
.param vpk = 3.0

* carrier on, one 3 us pause at 20 us
venvelope envelope 0 pwl(0 0 1u 1 20u 1 20.3u 0 23u 0 23.3u 1 60u 1)
xdut LA 0 VDD LM 0 0 DEMOD CLK frontend
rload VDD 0 120k

* LM burst at 847.5 kHz from 30 us to 42 us, through a kit inverter from the rail
vlmwave lmwave 0 pulse(1 0 30u 5n 5n 590n 1.18u 10)
blmin lmin 0 v = v(VDD) * v(lmwave)
xlmdrive lmin 0 0 VDD VDD LM sky130_fd_sc_hd__inv_1

.include loads.spice

.ic v(VDD)=1.6

.control
save v(lafree)
ac lin 1 13.56meg 13.56meg
let scale = 1 / mag(v(lafree))
alterparam gain = $&scale
reset
save v(vdd) v(la)
tran 1n 55u 0 1n
set wr_singlescale
set wr_vecnames
wrdata overdrive.dat v(vdd)
.endc
.end

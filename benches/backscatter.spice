backscatter: rail, LA depth and reader sideband while LM toggles at fc/16 (847.5 kHz)
.include field.spice
.include reader.spice
.include ../circuits/frontend.spice
.param vpk = 0.7

venvelope envelope 0 pwl(0 0 1u 1)
xdut LA 0 VDD LM 0 0 DEMOD CLK frontend
rload VDD 0 120k
.include loads.spice

* subcarrier from 10 us, through a kit inverter from the rail
* The period is exactly 16 carrier periods, so carrier and sidebands fall on DFT bins.
.param t_subcarrier = {16/f_carrier}
vlmwave lmwave 0 pulse(1 0 10u 5n 5n {t_subcarrier/2 - 5n} {t_subcarrier})
blmin lmin 0 v = v(VDD) * v(lmwave)
xlmdrive lmin 0 0 VDD VDD LM sky130_fd_sc_hd__inv_1

* Storage preset about 0.11 V under the toggling rail of code 0 at 0.7 V drive: the first 10 us with
* LM off make that up, so the rail settles within the run.
.ic v(VDD)=0.9

.control
save v(lafree)
ac lin 1 13.56meg 13.56meg
let scale = 1 / mag(v(lafree))
alterparam gain = $&scale
reset
save v(vdd) v(lm) v(la) v(src) v(rdr)
tran 1n 100u 0 1n
set wr_singlescale
set wr_vecnames
wrdata backscatter.dat v(vdd) v(lm) v(la) v(src) v(rdr)
.endc
.end

answer: the reader's next command after the tag's answer
.include field.spice
.include reader.spice
.include envelope_answer.spice
.include ../circuits/frontend.spice
.param vpk = 0.7

xdut LA 0 VDD LM 0 0 DEMOD CLK frontend
rload VDD 0 120k
.include loads.spice

* ANSWER
* LM toggles at fc/16 for 17 subcarrier periods from 30 us, through a kit inverter from the rail, and
* is then held low. The window closes a quarter period before the next LM rise, so that its edge and
* the subcarrier's never coincide.
.param t_subcarrier = {16/f_carrier}
.param t_answer = 30u
vlmwave lmwave 0 pulse(1 0 {t_answer} 5n 5n {t_subcarrier/2 - 5n} {t_subcarrier})
vlmgate lmgate 0 pwl(0 0 {t_answer - 10n} 0 {t_answer - 5n} 1 {t_answer + 16.75*t_subcarrier} 1 {t_answer + 16.75*t_subcarrier + 5n} 0)
blmin lmin 0 v = v(VDD) * (1 - v(lmgate) * (1 - v(lmwave)))
xlmdrive lmin 0 0 VDD VDD LM sky130_fd_sc_hd__inv_1

* storage preset near the rail; the envelope settles from field-on
.ic v(VDD)={vpk < 1 ? 1.25 : 1.75}

.control
save v(lafree)
ac lin 1 13.56meg 13.56meg
let scale = 1 / mag(v(lafree))
alterparam gain = $&scale
reset
save v(la) v(vdd) v(demod) v(lm) v(xdut.env) v(xdut.avg)
tran 2n 80u 0 2n
set wr_singlescale
set wr_vecnames
wrdata answer.dat v(la) v(vdd) v(demod) v(lm) v(xdut.env) v(xdut.avg)
.endc
.end

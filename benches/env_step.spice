env_step: envelope detector alone on the antenna, through 10% dips
.include field.spice
.include reader.spice
.include ../circuits/reference.spice
.include ../circuits/envelope.spice
.include ../circuits/comparator.spice
.param vpk = 0.7

* DIPS
* The comparator holds AVG at VSS until its start-up timer has run, 12 to 22 us into this
* bench from fast to slow, so the dips start at 30 us, as in the chip's frames.
.include envelope_step.spice

* RAIL
* The rail that the drive gives the chip: its floor through a pause at 0.7 V drive, the
* clamped rail at 3 V drive.
.param vrail = {vpk < 1 ? 0.9 : 1.9}
vsupply supply 0 pwl(0 0 1u {vrail})
rsupply supply VDD 10

* The rest of the chip stands as its nominal input capacitance, as in the unloaded copy.
cchip LA 0 {c_chip_nom}

* DUT
xref VDD 0 PB NB reference
xdut LA VDD 0 NB 0 ENV AVG envelope

* NEXT STAGE
xcmp ENV AVG DEMOD VDD 0 PB NB comparator
xdemodload DEMOD 0 0 VDD VDD demodbar sky130_fd_sc_hd__inv_1
cdemod DEMOD 0 20f

.control
save v(lafree)
ac lin 1 13.56meg 13.56meg
let scale = 1 / mag(v(lafree))
alterparam gain = $&scale
reset
save v(la) v(vdd) v(env) v(avg)
tran 1n 57u 0 1n
set wr_singlescale
set wr_vecnames
wrdata env_step.dat v(la) v(vdd) v(env) v(avg)
.endc
.end

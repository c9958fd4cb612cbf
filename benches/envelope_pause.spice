envelope_pause: envelope, comparator and reference alone on the antenna, 100% ASK
.include field.spice
.include reader.spice
.include envelope_ask100.spice
.include ../circuits/reference.spice
.include ../circuits/envelope.spice
.include ../circuits/comparator.spice
.param vpk = 0.7

* RAIL
* Near the rail that the drive gives the whole chip: about 1.1 V at 0.7 V drive, clamped above.
.param vrail = {vpk < 1 ? 1.1 : 1.85}
vsupply supply 0 pwl(0 0 1u {vrail})
rsupply supply VDD 10

* The rest of the chip stands as its nominal input capacitance, as in the unloaded copy. The pump
* does not load LA here, so LA peaks at the full drive (3 V where the chip's LA reaches about
* 2.3 V), and ENV at 3 V drive reads about 0.15 V higher than in the whole-chip bench.
cchip LA 0 {c_chip_nom}

* DUT
xref VDD 0 PB NB reference
xenv LA VDD 0 NB 0 ENV AVG envelope
xcmp ENV AVG DEMOD VDD 0 PB NB comparator
xdemodload DEMOD 0 0 VDD VDD demodbar sky130_fd_sc_hd__inv_1
cdemod DEMOD 0 20f

.control
save v(lafree)
ac lin 1 13.56meg 13.56meg
let scale = 1 / mag(v(lafree))
alterparam gain = $&scale
reset
save v(la) v(vdd) v(demod) v(env) v(avg) v(xenv.envr)
tran 2n 130u 0 2n
set wr_singlescale
set wr_vecnames
wrdata envelope_pause.dat v(la) v(vdd) v(demod) v(env) v(avg) v(xenv.envr)
.endc
.end

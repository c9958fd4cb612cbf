pump: the drawn core alone with the storage cell, 0.7 V drive, 120 kOhm and the other blocks
.include field.spice
.include reader.spice
.include ../circuits/storage.spice
.param vpk = 0.7

venvelope envelope 0 pwl(0 0 1u 1)
xdut LA RFX VDD VDD 0 rectifier
xstore VDD 0 storage
* the 120 kOhm load as a kit resistor (120 kOhm at tt)
xload VDD 0 0 sky130_fd_pr__res_high_po w=5.73 l=2117
* the other blocks' 6.5 uA at a 1.45 V rail as a kit resistor (223 kOhm at tt)
xblocks VDD 0 0 sky130_fd_pr__res_high_po w=0.35 l=223

* storage preset near the rail of every corner
.ic v(VDD)=1.31

.control
ac lin 1 13.56meg 13.56meg
let scale = 1 / mag(v(lafree))
alterparam gain = $&scale
reset
tran 1n 150u 0 1n
set wr_singlescale
set wr_vecnames
wrdata pump.dat v(la) i(vla) v(vdd)
.endc
.end

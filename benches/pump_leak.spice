pump_leak: reverse charge of each pump stage at 0.7 V drive
.include field.spice
.include reader.spice
.param vpk = 0.7

venvelope envelope 0 pwl(0 0 1u 1)
xpump LA RFX VDD VDD 0 rectifier
xstore VDD 0 storage
* 120 kOhm load and the other blocks' 6 uA as one resistor
rload VDD 0 80k

.ic v(VDD)=1.4

.control
save v(la) v(vdd) v(lafree)
ac lin 1 13.56meg 13.56meg
let scale = 1 / mag(v(lafree))
alterparam gain = $&scale
reset
save v(la) v(vdd) v(rfx) v(xpump.n2) v(xpump.n3)
save @m.xpump.xs1.xm.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpump.xs2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpump.xs3.xm.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpump.xs4.xm.msky130_fd_pr__nfet_01v8_lvt[id]
tran 1n 60u 0 1n
* ngspice gives [id] unsigned for a reversed channel, so the sign comes from anode minus cathode
let i1 = @m.xpump.xs1.xm.msky130_fd_pr__nfet_01v8_lvt[id] * (2*((-v(rfx)) gt 0) - 1)
let i2 = @m.xpump.xs2.xm.msky130_fd_pr__nfet_01v8_lvt[id] * (2*((v(rfx) - v(xpump.n2)) gt 0) - 1)
let i3 = @m.xpump.xs3.xm.msky130_fd_pr__nfet_01v8_lvt[id] * (2*((v(xpump.n2) - v(xpump.n3)) gt 0) - 1)
let i4 = @m.xpump.xs4.xm.msky130_fd_pr__nfet_01v8_lvt[id] * (2*((v(xpump.n3) - v(vdd)) gt 0) - 1)
set wr_singlescale
set wr_vecnames
wrdata pump_leak.dat v(la) i1 i2 i3 i4
.endc
.end

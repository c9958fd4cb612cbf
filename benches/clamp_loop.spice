clamp_loop: phase margin of the shunt clamp, loop broken at SENSE
.include ../circuits/rectifier.spice
.include ../circuits/storage.spice
.param vfeed = 2.2

* Pump stand-in: its 15 kOhm output resistance from an open-circuit level.
* 2.2 V puts the shunt just past its knee; 10 V is the 3 V drive's full current.
vfeed feed 0 dc {vfeed}
rfeed feed VDD 15k
xrect 0 RFX VDD SENSE 0 rectifier
xstore VDD 0 storage
rload VDD 0 120k

* DC closes through a slow low-pass and a buffer, AC enters in series
rbreak VDD filtered 1g
cbreak filtered 0 1
ebreak buffered 0 filtered 0 1
vinject SENSE buffered dc 0 ac 1

.control
foreach level 2.2 10
alterparam vfeed = $level
reset
ac dec 20 100 1g
let loop = -v(vdd) / v(sense)
let loopdb = db(loop)
let phase = 180 / pi * cph(loop)
meas ac unity when loopdb=0 fall=1
meas ac phase_unity find phase at=unity
let pm_deg = 180 + phase_unity
print pm_deg
end
.endc
.end

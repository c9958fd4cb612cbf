clamp_leak: clamp current at a held rail with no carrier
.include ../circuits/rectifier.spice
.param vrail = 1.6
.param senseon = 1

* rail and SENSE each held from their own supply; LA returns to VSS as through the tag loop
vsupply supply 0 pwl(0 0 20u {vrail})
rsupply supply VDD 10
vsensesupply sensesupply 0 pwl(0 0 20u {vrail*senseon})
rsensesupply sensesupply SENSE 10
xdut 0 RFX VDD SENSE 0 rectifier

* The pump's gate-bias ladders also draw from the rail and settle over hundreds of us, so the
* clamp's current is taken as a difference: the run with SENSE on the rail less the run with
* SENSE on VSS, which turns the gain stage and the shunt off. Both runs settle alike. The shunt's
* own leakage with its gate on the rail is left out (under 0.1 nA at fast, schematic operating point).
.control
tran 20n 40u 0 50n
let irail = -i(vsupply)
let isense = -i(vsensesupply)
meas tran rail_on avg irail from=30u to=40u
meas tran sense_on avg isense from=30u to=40u
set rail_on = $&rail_on
set sense_on = $&sense_on
alterparam senseon = 0
reset
tran 20n 40u 0 50n
let irailoff = -i(vsupply)
meas tran rail_off avg irailoff from=30u to=40u
let clamp_ua = ($sense_on + $rail_on - rail_off) * 1e6
let sense_ua = $sense_on * 1e6
let rail_ua = $rail_on * 1e6
print clamp_ua sense_ua rail_ua
.endc
.end

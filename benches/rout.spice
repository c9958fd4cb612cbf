rout: output resistance of the drawn core at 1.2 V amplitude about a held 1.2 V rail
.param amp = 1.2
.param hold = 1.1

* DRIVE
* a stiff sine at LA, as in the model's fit runs
vdrive drive 0 sin(0 {amp} 13.56meg)
rdrive drive feed 5
vla feed LA 0

* SENSE on VSS keeps the shunt off, so only the pump feeds the held rail
xdut LA RFX VDD 0 0 rectifier
vhold hold 0 {hold}
rhold hold VDD 10
.ic v(xdut.N2)={hold/2}

* The current is read over the last 27 carrier cycles of each 20 us run; 40 us runs gave a figure
* 0.7 to 1.8% lower at tt and slow.
.control
tran 2n 20u 0 2n
meas tran ilow avg i(vhold) from=18.00885u to=20u
set first = "$&ilow"
alterparam hold = 1.3
reset
tran 2n 20u 0 2n
meas tran ihigh avg i(vhold) from=18.00885u to=20u
let ilow = $first
let gain = ilow - ihigh
if gain > 0
  let rout_kohm = 0.2/gain/1e3
  echo "rout_kohm = $&rout_kohm"
end
.endc
.end

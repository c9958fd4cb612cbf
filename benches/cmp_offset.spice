* comparator offset and hysteresis, slow triangle
.include ../circuits/reference.spice
.include ../circuits/comparator.spice

* SUPPLY
* short ramp so the reference starts through its own start-up
vsup vsrc 0 pwl(0 0 5u {vdd})
rsup vsrc vdd 10

* BIAS
xref vdd 0 pb nb reference

* INPUTS
* INN 0.4 V; INP 0.36 -> 0.44 -> 0.36 V, 0.8 mV/us
vinn innr 0 0.4
rinn innr inn 10k
vinp inpr 0 pwl(0 0.36 20u 0.36 120u 0.44 220u 0.36)
rinp inpr inp 10k

* DUT AND LOAD
* comparator fed through its own zero-volt source for its current
vcmp vdd vddc 0
xdut inp inn out vddc 0 pb nb comparator
xload out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
cload y 0 20f

.control
tran 20n 220u 0 20n
let hi = v(out) gt 0.5*v(vdd)
let ramp_up = (time gt 20u) and (time lt 120u)
let ramp_dn = time gt 120u
let t_r = vecmin(time + 1*(1 - hi*ramp_up))
let t_f = vecmin(time + 1*(1 - (1 - hi)*ramp_dn))
if (t_r < 1) and (t_f < 1)
  let v_r = 0.36 + 0.08*(t_r - 20u)/100u
  let v_f = 0.44 - 0.08*(t_f - 120u)/100u
  let offset_mv = 1000*((v_r + v_f)/2 - 0.4)
  let hyst_mv = 1000*(v_r - v_f)
  echo "offset_mv = $&offset_mv"
  echo "hyst_mv = $&hyst_mv"
  let hold_mv = hyst_mv/2 - abs(offset_mv)
  let reach_mv = hyst_mv/2 + abs(offset_mv)
  echo "hold_mv = $&hold_mv"
  echo "reach_mv = $&reach_mv"
end

* comparator current with OUT settled low, before the ramp
meas tran icmp avg i(vcmp) from=15u to=20u
if icmp > 0
  let icmp_ua = icmp*1e6
  echo "icmp_ua = $&icmp_ua"
end
.endc
.end

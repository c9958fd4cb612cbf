* comparator offset and hysteresis, slow triangle through the chip's input networks
.include ../circuits/reference.spice
.include ../circuits/comparator.spice

* CHIP INPUT NETWORKS
.include networks.spice

* SUPPLY
* short ramp so the reference starts through its own start-up
vsup vsrc 0 pwl(0 0 5u {vdd})
rsup vsrc vdd 10

* BIAS
xref vdd 0 pb nb reference

* INPUTS
* INN's source 0.4 V; INP's source 0.36 -> 0.44 -> 0.36 V, 0.8 mV/us
vinn innsrc 0 0.4
vinp inpsrc 0 pwl(0 0.36 50u 0.36 150u 0.44 250u 0.36)
xinp inpsrc inp envnet
xinn innsrc inn avgnet

* Unloaded copies of both networks: the comparator's trip points are read on these, so that
* the shift and kick that it puts on its own inputs count in the offset
xinpfree inpsrc inpfree envnet
xinnfree innsrc innfree avgnet

* DUT AND LOAD
* comparator fed through its own zero-volt source for its current
vcmp vdd vddc 0
xdut inp inn out vddc 0 pb nb comparator
xload out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
cload y 0 20f

.control
save v(out) v(vdd) v(inp) v(inn) v(inpfree) v(innfree) i(vcmp)
tran 20n 250u 0 20n

* TRIP POINTS
let hi = v(out) gt 0.5*v(vdd)
let ramp = time gt 50u
let n = length(time)
let toggles = (n - 1)*mean(abs(hi[1,n-1] - hi[0,n-2])*ramp[1,n-1])
echo "toggles = $&toggles"
let ramp_up = (time gt 50u) and (time lt 150u)
let ramp_dn = time gt 150u
let t_r = vecmin(time + 1*(1 - hi*ramp_up))
let t_f = vecmin(time + 1*(1 - (1 - hi)*ramp_dn))
if (t_r < 1) and (t_f < 1) and (abs(toggles - 2) < 0.5)
  meas tran v_r find v(inpfree) at=t_r
  meas tran v_f find v(inpfree) at=t_f
  meas tran n_r find v(innfree) at=t_r
  meas tran n_f find v(innfree) at=t_f
  let offset_mv = 1000*((v_r - n_r + v_f - n_f)/2)
  let hyst_mv = 1000*(v_r - n_r - v_f + n_f)
  let hold_mv = hyst_mv/2 - abs(offset_mv)
  let reach_mv = hyst_mv/2 + abs(offset_mv)
  echo "offset_mv = $&offset_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "hold_mv = $&hold_mv"
  echo "reach_mv = $&reach_mv"

* SHIFT AND KICK
* The shift is each input's settled distance from its unloaded copy with OUT low (before the
* ramp) and high (before the top), from what the source and sink do not share. The kick is the
* largest further move in the 2 us after the rising trip, and what is left of it 0.2 us later.
  let env_load = v(inp) - v(inpfree)
  let avg_load = v(inn) - v(innfree)
  meas tran env_lo avg env_load from=45u to=50u
  meas tran avg_lo avg avg_load from=45u to=50u
  meas tran env_hi avg env_load from=145u to=150u
  meas tran avg_hi avg avg_load from=145u to=150u
  let env_shift_mv = 500*(env_lo + env_hi)
  let avg_shift_mv = 500*(avg_lo + avg_hi)
  echo "env_shift_mv = $&env_shift_mv"
  echo "avg_shift_mv = $&avg_shift_mv"
  let t_k = t_r + 2u
  let t_l = t_r + 0.2u
  meas tran env_kmax max env_load from=t_r to=t_k
  meas tran env_kmin min env_load from=t_r to=t_k
  meas tran avg_kmax max avg_load from=t_r to=t_k
  meas tran avg_kmin min avg_load from=t_r to=t_k
  meas tran env_late find env_load at=t_l
  meas tran avg_late find avg_load at=t_l
  let env_kick_mv = 1000*abs(env_kmax - env_hi)
  if abs(env_kmin - env_hi) > abs(env_kmax - env_hi)
    let env_kick_mv = 1000*abs(env_kmin - env_hi)
  end
  let avg_kick_mv = 1000*abs(avg_kmax - avg_hi)
  if abs(avg_kmin - avg_hi) > abs(avg_kmax - avg_hi)
    let avg_kick_mv = 1000*abs(avg_kmin - avg_hi)
  end
  let env_kick_late_mv = 1000*abs(env_late - env_hi)
  let avg_kick_late_mv = 1000*abs(avg_late - avg_hi)
  echo "env_kick_mv = $&env_kick_mv"
  echo "avg_kick_mv = $&avg_kick_mv"
  echo "env_kick_late_mv = $&env_kick_late_mv"
  echo "avg_kick_late_mv = $&avg_kick_late_mv"

* The falling trip kicks the other way; its reference is the settled level with OUT low.
  let t_kf = t_f + 2u
  meas tran env_fmax max env_load from=t_f to=t_kf
  meas tran env_fmin min env_load from=t_f to=t_kf
  meas tran avg_fmax max avg_load from=t_f to=t_kf
  meas tran avg_fmin min avg_load from=t_f to=t_kf
  let env_kick_fall_mv = 1000*abs(env_fmax - env_lo)
  if abs(env_fmin - env_lo) > abs(env_fmax - env_lo)
    let env_kick_fall_mv = 1000*abs(env_fmin - env_lo)
  end
  let avg_kick_fall_mv = 1000*abs(avg_fmax - avg_lo)
  if abs(avg_fmin - avg_lo) > abs(avg_fmax - avg_lo)
    let avg_kick_fall_mv = 1000*abs(avg_fmin - avg_lo)
  end
  echo "env_kick_fall_mv = $&env_kick_fall_mv"
  echo "avg_kick_fall_mv = $&avg_kick_fall_mv"
end

* comparator current with OUT settled low, before the ramp
meas tran icmp avg i(vcmp) from=45u to=50u
if icmp > 0
  let icmp_ua = icmp*1e6
  echo "icmp_ua = $&icmp_ua"
end
.endc
.end

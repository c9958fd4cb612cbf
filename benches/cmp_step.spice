* comparator delay from the held state to 5 mV past the far trip point, at both ends of its input range
.include ../circuits/reference.spice
.include ../circuits/comparator.spice

* RANGE ENDS
* top = 0: ENV near 0.26 V on a 1.0 V rail (fast, 0.7 V drive)
* top = 1: ENV near 1.31 V on a 1.81 V rail (slow, 3 V drive)
.param top = 0
.param rail = {top > 0.5 ? 1.81 : 1.0}
.param cm = {top > 0.5 ? 1.31 : 0.26}

* CHIP INPUT NETWORKS
.include networks.spice

* SUPPLY
vsup vsrc 0 pwl(0 0 5u {rail})
rsup vsrc vdd 10

* BIAS
xref vdd 0 pb nb reference

* INPUTS
* phase 0: triangle of 0.8 mV/us about INN for both trip points
* phase 1: held low with INP at INN, then a step to 5 mV above the rising trip point
* phase 2: held high with INP at INN, then a step to 5 mV below the falling trip point
.param phase = 0
.param rise = 0
.param fall = 0
.param lo = {cm - 0.03}
.param hi = {cm + 0.03}
.param v1 = {phase > 1.5 ? hi : lo}
.param v2 = {phase > 0.5 ? cm : lo + 0.008}
.param v3 = {phase > 1.5 ? fall - 0.005 : (phase > 0.5 ? rise + 0.005 : lo + 0.032)}
.param v4 = {phase > 1.5 ? fall - 0.005 : (phase > 0.5 ? rise + 0.005 : hi)}
.param v5 = {phase > 0.5 ? v4 : lo}
vinn innsrc 0 {cm}
vinp inpsrc 0 pwl(0 {v1} 50u {v1} 60u {v2} 90u {v2} 90.001u {v3} 125u {v4} 200u {v5})
xinp inpsrc inp envnet
xinn innsrc inn avgnet
xinpfree inpsrc inpfree envnet

* DUT AND LOAD
xdut inp inn out vdd 0 pb nb comparator
xload out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
cload y 0 20f

.control
save v(out) v(vdd) v(inpfree)

* TRIP POINTS
tran 20n 200u 0 20n
let half = 0.5*v(vdd)
meas tran t_r when v(out)=half rise=1 from=50u
meas tran t_f when v(out)=half fall=1 from=125u
meas tran v_r find v(inpfree) at=t_r
meas tran v_f find v(inpfree) at=t_f
set rise_v = $&v_r
set fall_v = $&v_f

* RISING STEP
alterparam phase = 1
alterparam rise = $rise_v
alterparam fall = $fall_v
reset
tran 20n 100u 0 20n
let half = 0.5*v(vdd)
meas tran lowheld find v(out) at=89u
meas tran t_up when v(out)=half rise=1 from=90u
meas tran t_in_up when v(inpfree)=$rise_v rise=1 from=90u
let held = lowheld/v(vdd)[length(time) - 1]
set held_low = $&held
let delay = (t_up - 90u)*1e6
set delay_rise = $&delay

* FALLING STEP
alterparam phase = 2
reset
tran 20n 100u 0 20n
let half = 0.5*v(vdd)
meas tran highheld find v(out) at=89u
meas tran t_down when v(out)=half fall=1 from=90u
meas tran t_in_down when v(inpfree)=$fall_v fall=1 from=90u
let held = highheld/v(vdd)[length(time) - 1]
let delay_fall_us = (t_down - 90u)*1e6
let delay_rise_us = $delay_rise
if ($held_low < 0.1) and (held > 0.9)
  echo "delay_rise_us = $&delay_rise_us"
  echo "delay_fall_us = $&delay_fall_us"
  let delay_us = delay_rise_us
  if delay_fall_us > delay_rise_us
    let delay_us = delay_fall_us
  end
  echo "delay_us = $&delay_us"
end
.endc
.end

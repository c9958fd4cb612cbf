duty: clock extractor alone on the antenna, through 10% dips
.include field.spice
.include reader.spice
.include envelope_duty.spice
.include ../circuits/reference.spice
.include ../circuits/clock.spice
.param vpk = 0.7

* RAIL
* The rail that the drive gives the chip: its floor through a pause at 0.7 V drive, the
* clamped rail at 3 V drive. A row's at may set vrail itself (1.25 V, the rail at 0.7 V
* drive and tt).
.param vrail = {vpk < 1 ? 0.9 : 1.9}
vsupply supply 0 pwl(0 0 1u {vrail})
rsupply supply VDD 10

* The rest of the chip stands as its nominal input capacitance, as in the unloaded copy.
cchip LA 0 {c_chip_nom}

* DUT
xref VDD 0 PB NB reference
xdut LA 0 VDD NB CLK clock

* CLK drives a kit inverter and 20 fF
xclkload CLK 0 0 VDD VDD clkbar sky130_fd_sc_hd__inv_1
cclk CLK 0 20f

.control
save v(lafree)
ac lin 1 13.56meg 13.56meg
let scale = 1 / mag(v(lafree))
alterparam gain = $&scale
reset
save v(la) v(vdd) v(clk)
tran 1n 62u 0 1n
set wr_singlescale
set wr_vecnames
wrdata duty.dat v(la) v(vdd) v(clk)
.endc
.end

.subckt reference VDD VSS PB NB
* BIAS LINES LEAVING THIS CELL
* NB: gate voltage at which one unit sink sky130_fd_pr__nfet_01v8 w=1 l=4
*     (source and body VSS, saturated) sinks Iu = 100 nA at tt
* PB: gate voltage at which one unit source sky130_fd_pr__pfet_01v8_lvt w=1 l=4
*     (source and body VDD) sources Iu = 100 nA at tt
*     lvt unit: pfet_01v8 w=1 l=4 needs |VGS| = 1.04 V for 100 nA, above the 0.9 V rail
* Iu tracks the beta multiplier: about 0.9x to 1.3x over corners and rail

* BETA MULTIPLIER CORE
* weak inversion, Iu = n UT ln(4) / R
xm1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* K = 4, repeated unit
xm2a PB NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2b PB NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2c PB NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2d PB NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PB diode, unit source
xm3 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feeds NB diode
xm4 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEGENERATION 500 KOHM
* 51 mV at 100 nA
xr1 RS R2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xr2 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xr3 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xr4 R4 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xr5 R5 R6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xr6 R6 R7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xr7 R7 R8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xr8 R8 R9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xr9 R9 R10 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xr10 R10 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50

* START-UP
* SX low on an empty rail: injector kicks NB
xs1 NB SX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* running core pulls SX to VDD, no static path
* weak, because PB rides up with a returning rail on xcp and would release SX before the core runs
xs2 SX PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds SX low while the rail ramps
* MIM, not a MOS gate, so SX keeps its charge below a threshold after a brown-out
xs3 SX VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* DECOUPLING
* about 0.8 pF each, gate lines beside RF
xcn VSS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcp VDD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* WIRE LOAD
* estimated wire load
cw1 RS VSS 2f
* estimated wire load
cw2 SX VSS 2f
.ends reference

.subckt reference VDD VSS PB NB
* BIAS LINES LEAVING THIS CELL
* NB: gate voltage at which one unit sink sky130_fd_pr__nfet_01v8 w=1 l=4
*     (source and body VSS, saturated) sinks Iu = 100 nA at tt
* PB: gate voltage at which one unit source sky130_fd_pr__pfet_01v8_lvt w=1 l=4
*     (source and body VDD) sources Iu = 100 nA at tt
*     lvt unit: pfet_01v8 w=1 l=4 needs |VGS| = 1.04 V for 100 nA, above the 0.9 V rail
* Iu tracks the beta multiplier: about 0.9x to 1.3x over corners and rail

* BETA MULTIPLIER CORE
* weak inversion, Iu = n UT ln(4 M) / R
* Each core device is a 3 x 3 array of bias units, three strings of three in series. The array
* keeps the unit's W/L and threshold, so the w=1 l=4 copies in other blocks still carry Iu, and
* has nine units of area, so the mirror's mismatch against the drop is a third of one unit's.
* A single w=3 l=12 device has the same W/L but another threshold, and its copies carried 40% more.
* NB diode
xm1a1 NB NB M1A1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1a2 M1A1 NB M1A2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1a3 M1A2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b1 NB NB M1B1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b2 M1B1 NB M1B2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b3 M1B2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1c1 NB NB M1C1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1c2 M1C1 NB M1C2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1c3 M1C2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* K = 4, twelve strings
xm2a1 PB NB M2A1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2a2 M2A1 NB M2A2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2a3 M2A2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2b1 PB NB M2B1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2b2 M2B1 NB M2B2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2b3 M2B2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2c1 PB NB M2C1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2c2 M2C1 NB M2C2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2c3 M2C2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2d1 PB NB M2D1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2d2 M2D1 NB M2D2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2d3 M2D2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2e1 PB NB M2E1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2e2 M2E1 NB M2E2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2e3 M2E2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2f1 PB NB M2F1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2f2 M2F1 NB M2F2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2f3 M2F2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2g1 PB NB M2G1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2g2 M2G1 NB M2G2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2g3 M2G2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2h1 PB NB M2H1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2h2 M2H1 NB M2H2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2h3 M2H2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2i1 PB NB M2I1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2i2 M2I1 NB M2I2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2i3 M2I2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2j1 PB NB M2J1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2j2 M2J1 NB M2J2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2j3 M2J2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2k1 PB NB M2K1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2k2 M2K1 NB M2K2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2k3 M2K2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2l1 PB NB M2L1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2l2 M2L1 NB M2L2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2l3 M2L2 NB RS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PB diode
xm3a1 PB PB M3A1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3a2 M3A1 PB M3A2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3a3 M3A2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b1 PB PB M3B1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b2 M3B1 PB M3B2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3b3 M3B2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3c1 PB PB M3C1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3c2 M3C1 PB M3C2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3c3 M3C2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feeds NB diode
xm4a1 NB PB M4A1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a2 M4A1 PB M4A2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a3 M4A2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b1 NB PB M4B1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b2 M4B1 PB M4B2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4b3 M4B2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4c1 NB PB M4C1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4c2 M4C1 PB M4C2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4c3 M4C2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Trim string, 1/16 of a unit, so M = 1.06. A PB diode of strings sets PB about 6% stronger
* for a unit source than the NB diode sets NB for a unit sink, and this evens them out.
xm4d1 NB PB M4D1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d2 M4D1 PB M4D2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d3 M4D2 PB M4D3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d4 M4D3 PB M4D4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d5 M4D4 PB M4D5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d6 M4D5 PB M4D6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d7 M4D6 PB M4D7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d8 M4D7 PB M4D8 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d9 M4D8 PB M4D9 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d10 M4D9 PB M4D10 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d11 M4D10 PB M4D11 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d12 M4D11 PB M4D12 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d13 M4D12 PB M4D13 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d14 M4D13 PB M4D14 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d15 M4D14 PB M4D15 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4d16 M4D15 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEGENERATION 590 KOHM
* 58 mV at 100 nA; segments lengthened from l=50 to bring the unit copies back to the
* currents of the single-unit core
xr1 RS R2 VSS sky130_fd_pr__res_high_po w=0.35 l=58.5
xr2 R2 R3 VSS sky130_fd_pr__res_high_po w=0.35 l=58.5
xr3 R3 R4 VSS sky130_fd_pr__res_high_po w=0.35 l=58.5
xr4 R4 R5 VSS sky130_fd_pr__res_high_po w=0.35 l=58.5
xr5 R5 R6 VSS sky130_fd_pr__res_high_po w=0.35 l=58.5
xr6 R6 R7 VSS sky130_fd_pr__res_high_po w=0.35 l=58.5
xr7 R7 R8 VSS sky130_fd_pr__res_high_po w=0.35 l=58.5
xr8 R8 R9 VSS sky130_fd_pr__res_high_po w=0.35 l=58.5
xr9 R9 R10 VSS sky130_fd_pr__res_high_po w=0.35 l=58.5
xr10 R10 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=58.5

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
.ends reference

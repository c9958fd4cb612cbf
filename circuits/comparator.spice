.subckt comparator INP INN OUT VDD VSS PB NB
* NB unused: PMOS-input cell, kept for the shared bias port

* TAIL 8 x IU
* 800 nA, sets first-stage slew
xt1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt5 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt6 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt7 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt8 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* weak inversion, gm/ID about 25
* sigma dVth 2.2 mV at 48 um2
* body to TAIL for headroom
xm1 A INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2 B INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* LOAD DIODES
* lvt: low VGS for CM down to 0.2 V
* moderate inversion, gm/ID about 18
xm3 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 B B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* HYSTERESIS CROSS PAIR
* ratio 1.15: about 8 mV total at tt
xm6 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.3 l=2 ad=0.667 as=0.667 pd=5.18 ps=5.18
xm7 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.3 l=2 ad=0.667 as=0.667 pd=5.18 ps=5.18

* SECOND STAGE
* copy of load diode
xm5 O2 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* balances gate load on A
xm5d VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 x IU: trips at a quarter of tail
xp1 O2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 O2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTER
* lvt pull-up for 0.9 V
xo1 OUT O2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2 OUT O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD
* estimated wire load
cw1 A VSS 2f
* estimated wire load
cw2 B VSS 2f
* estimated wire load
cw3 TAIL VSS 3f
* estimated wire load
cw4 O2 VSS 2f
.ends comparator

.subckt comparator INP INN OUT VDD VSS PB NB
* NB is not used by this PMOS-input cell and stays for the shared bias port.
* Every load is one unit nfet_01v8_lvt w=4 l=0.6 (one model bin), so the cross-to-diode
* ratio k = 4/3 holds at every corner.

* TAIL 24 X IU
* 2.4 uA, because the latched side starts near VSS and must slew about 0.4 V to flip
xt1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt8 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt9 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt10 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt11 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt12 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* 98 um2 a side: sigma dVth 1.1 mV each, pair 1.55 mV
* W/L = 50, weak inversion at 1.2 uA a side: hysteresis about 2 n UT ln k
* W = 70 rather than 100: drain junction on A and B about 30 fF, not 45 fF
* body to TAIL for headroom
xm1 A INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=70 l=1.4 ad=20.3 as=20.3 pd=140.58 ps=140.58
xm2 B INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=70 l=1.4 ad=20.3 as=20.3 pd=140.58 ps=140.58

* LOAD DIODES
* 3 units, 7.2 um2: load mismatch about 1.2 mV at the input
* W/L 6.7 keeps A and B low enough for the pair to saturate at 0.26 V CM, fast 70 C
xm3a A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a B B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3b A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b B B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c B B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* HYSTERESIS CROSS PAIR
* 4 units against 3: k = 4/3, about 22 mV total at every corner
xm6a A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7a B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6b A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7b B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6c A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7c B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6d A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7d B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE
* 2 units: copies 2/3 of the B diode
xm5a O2 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b O2 B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* balances gate load on A
xm5da VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5db VSS A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 X IU: trips at 600 nA in the B diode, a quarter of tail,
* below the 0.43 of tail that B carries at the falling trip
xp1 O2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 O2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

.subckt comparator INP INN OUT VDD VSS PB NB
* The hysteresis is one tail unit that the output steers into the B diode (OUT high) or the
* A diode (OUT low), so each trip sits where the pair's currents differ by one unit in 9.5.
* That is a ratio of matched PB units, 4 n UT atanh(1/9.5) in total, and the first-stage
* nodes stay within tens of mV instead of latching across 0.4 V.

* TAIL 9.5 UNITS
xt1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt8 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt9 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half unit: two units in series
xt10a TAIL PB T10 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt10b T10 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HYSTERESIS UNIT
* same unit as the tail, so the ratio holds over corners and mismatch is that of 16 um2
xh1 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet switches in an n-well on S: an nfet from A or B at 0.45 V has no gate drive at 0.9 V
xsb B E S S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa A OUT S S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
* 98 um2 a side: sigma dVth 1.1 mV each, pair 1.55 mV
* body to TAIL for headroom
xm1 A INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=70 l=1.4 ad=20.3 as=20.3 pd=140.58 ps=140.58
xm2 B INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=70 l=1.4 ad=20.3 as=20.3 pd=140.58 ps=140.58

* LOAD DIODES
xm3 A A VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 B B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SECOND STAGE
* full copies of A and B meet at O2. A's copy turns through the long pfet mirror, because
* A carries the whole tail through a 100% pause and so keeps C alive for DEMOD's return.
xm5 C A VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 O2 B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 C C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 O2 C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THIRD STAGE
* A pfet against one NB unit trips with O2 near C, near the current density of xp1, so the
* copies see equal drains at every rail. An inverter there gave 3 mV of offset at 1.95 V.
xo1 D O2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
* lvt pull-ups for 0.9 V
xo3 E D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo4 E D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo5 OUT E VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo6 OUT E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD
* estimated wire load
cw1 A VSS 2f
* estimated wire load
cw2 B VSS 2f
* estimated wire load
cw3 TAIL VSS 3f
* estimated wire load
cw4 O2 VSS 2f
* estimated wire load
cw5 C VSS 2f
* estimated wire load
cw6 S VSS 2f
* estimated wire load
cw7 D VSS 2f
* estimated wire load
cw8 E VSS 2f
.ends comparator

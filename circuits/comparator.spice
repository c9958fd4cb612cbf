.subckt comparator INP INN OUT VDD VSS PB NB
* The hysteresis is one tail unit that the output steers into the B diode (OUT high) or the
* A diode (OUT low), so each trip sits where the pair's currents differ by one unit in ten.
* That is a ratio of matched PB units, 4 n UT atanh(1/10) in total, and the first-stage
* nodes stay within tens of mV instead of latching across 0.4 V.

* TAIL 10 UNITS
xt1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt8 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt9 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt10 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HYSTERESIS UNIT
* same unit as the tail, so the ratio holds over corners and mismatch is that of 16 um2
xh1 S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet switches in an n-well on S: an nfet from A or B at 0.45 V has no gate drive at 0.9 V
xsb B D S S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa A OUT S S sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT PAIR
* 98 um2 a side: sigma dVth 1.1 mV each, pair 1.55 mV
* body to TAIL for headroom
xm1 A INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=70 l=1.4 ad=20.3 as=20.3 pd=140.58 ps=140.58
xm2 B INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=70 l=1.4 ad=20.3 as=20.3 pd=140.58 ps=140.58

* LOAD DIODES
xm3a A A VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3b A A VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4a B B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4b B B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SECOND STAGE
* half copies of A and B meet at O2; B's copy turns through a long pfet mirror
xm5 C B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 O2 A VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 C C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 O2 C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* THIRD STAGE
* A pfet against one NB unit trips with O2 near C, at the current density of xp1, so the
* copies see equal drains at every rail. An inverter there gave 3 mV of offset at 1.95 V.
xo1 D O2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo2 D NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTER
* lvt pull-up for 0.9 V
xo3 OUT D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo4 OUT D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
.ends comparator

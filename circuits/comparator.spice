.subckt comparator INP INN OUT VDD VSS PB NB
* NB is not used by this PMOS-input cell and stays for the shared bias port.

* HYSTERESIS RESISTORS
* I_h passes through R_s one way or the other, so the pair compares INP with INN plus or minus
* I_h R_s. R_s is on AVG's side, because on ENV's side its delay with the pair's gate made DEMOD
* 0.16 us later after a 100% pause at slow (ask100 at 0.7 V), and AVG moves slowly.
* The replica R_h carries I_h the other way into H, so that INN takes only what the source and
* sink do not share, and H moves opposite to G on each toggle. Its capacitor returns to INN the
* charge that G's step draws (about 2 fC with the clamps on A).
xrs1 INN rs1 VSS sky130_fd_pr__res_high_po w=0.35 l=92 $ 4 equal segments, about 0.34 MOhm: 11.5 mV at an I_h of about 34 nA
xrs2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=0.35 l=92
xrs3 rs2 rs3 VSS sky130_fd_pr__res_high_po w=0.35 l=92
xrs4 rs3 G VSS sky130_fd_pr__res_high_po w=0.35 l=92
xrh1 INN rh1 VSS sky130_fd_pr__res_high_po w=0.35 l=92 $ as R_s
xrh2 rh1 rh2 VSS sky130_fd_pr__res_high_po w=0.35 l=92
xrh3 rh2 rh3 VSS sky130_fd_pr__res_high_po w=0.35 l=92
xrh4 rh3 H VSS sky130_fd_pr__res_high_po w=0.35 l=92
xch H VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF, as much as G takes on a toggle

* INPUT PAIR
* Body on TAIL, so that neither input has the pair's gate capacitance to the rail and its carrier
* ripple. With the body on VDD a trial with R_s on ENV's side cut the kick on AVG from 1.1 to
* 0.1 mV at tt, but the ripple through that capacitance was not run, so the body stays on TAIL.
xm1a A INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four w=12 fingers, common centroid with xm2; 72 um2: 1.8 mV pair sigma, and less gate load on ENV than 102 um2; W/L 32 for the 0.5 V at slow, 3 V drive
xm1b A INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1c A INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1d A INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2a B G TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xm1
xm2b B G TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2c B G TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2d B G TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* MIRROR LOAD
* The diode sits on INN's side, so the swing of A couples into ENV, which the follower restores,
* and not into AVG.
xm3a B B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two w=5 fingers beside xm4's; 60 um2: 1.0 mV at the input; W/L 1.7 holds B near 0.4 V for the pair at 0.26 V
xm3b B B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4a A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as xm3
xm4b A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TAIL
xt1 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 double units, 0.8 uA: what the 1.3 uA line leaves after the bias
xt2 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 TAIL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLAMPS
* In the held state A sat at 0.97 V (low state, ENV at 1.31 V) or 0.06 V (high state), and a
* 5 mV step then spent about 0.5 us slewing it back to xm5's threshold. xca holds A within a
* threshold of O2 while O2 is low. In the high state xcf holds A near D less a threshold
* (about 0.25 V). Both are off near the trip, so the trip points do not move.
xca A A O2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcs Y OB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fed from the rail (56 nA in the high state), because fed from TAIL it took tail current on the rising toggle and kicked the inputs
xcf Y D A VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SECOND STAGE
xm5 O2 A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W/L 3 against the mirror's 1.7: offset under 0.25 mV at every corner; short, to keep A light
xp1 O2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units, 0.2 uA, flows only with OUT low
xp2 O2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
* Two, so that OUT and OB both switch sharply and steer I_h at the same instant.
xo1 OB O2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pull-up for 0.9 V
xo2 OB O2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo3 OUT OB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pull-up for 0.9 V
xo4 OUT OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VGS OVER R
* The loop holds S at the VGS of xva, so R_v carries a current that falls with temperature and
* threshold. Mixed with a small PTAT share it holds the hysteresis at 22.1 to 22.7 mV over tt,
* slow and fast, where the reference's PTAT unit alone rises 25% from 0 to 70 C. R_s and R_v are both
* res_high_po, so their ratio cancels the poly's spread.
xvb D PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit, about 50 nA into xva
xva D S VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt so that D stays below the rail at slow, 1.0 V
xvf P D S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower into R_v
xvc P P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=12 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ W/L 2.5 leaves xvf about 0.09 V at slow, 1.0 V; 360 um2 for its copy
xvk D VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, dominant pole of the loop
xrv1 S rv1 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225 $ 40 segments, about 3.8 MOhm: about 84 nA at tt; l trimmed from 104, because 32 more heads add 23 kOhm
xrv2 rv1 rv2 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv3 rv2 rv3 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv4 rv3 rv4 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv5 rv4 rv5 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv6 rv5 rv6 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv7 rv6 rv7 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv8 rv7 rv8 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv9 rv8 rv9 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv10 rv9 rv10 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv11 rv10 rv11 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv12 rv11 rv12 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv13 rv12 rv13 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv14 rv13 rv14 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv15 rv14 rv15 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv16 rv15 rv16 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv17 rv16 rv17 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv18 rv17 rv18 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv19 rv18 rv19 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv20 rv19 rv20 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv21 rv20 rv21 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv22 rv21 rv22 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv23 rv22 rv23 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv24 rv23 rv24 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv25 rv24 rv25 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv26 rv25 rv26 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv27 rv26 rv27 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv28 rv27 rv28 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv29 rv28 rv29 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv30 rv29 rv30 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv31 rv30 rv31 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv32 rv31 rv32 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv33 rv32 rv33 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv34 rv33 rv34 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv35 rv34 rv35 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv36 rv35 rv36 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv37 rv36 rv37 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv38 rv37 rv38 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv39 rv38 rv39 VSS sky130_fd_pr__res_high_po w=0.35 l=103.225
xrv40 rv39 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=103.225

* MIXED CURRENT
* I_h is summed once into the N diode, and both the sink and, through the Q diode, the source
* copy that one current, so they differ only by the mismatch of large units.
xhc N P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9.5 l=12 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ 0.32 of the VGS/R current, about 27 nA; ratio set for a flat hysteresis over the corners
xhpa N PB hp_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ PTAT share, about 5 nA; trims the slope over the corners
xhpb hp_1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.45 l=20 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xhna N N hn_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_h diode; 80 um2 stacks keep the sigma of source less sink near 0.6 nA
xhnb hn_1 N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhqa Q N hq_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy into the Q diode
xhqb hq_1 N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhda Q Q hd_1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source diode; l=40 leaves Q near 0.25 V at slow, 1.0 V
xhdb hd_1 Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
* The N and Q gates (about 2 and 1.3 pF) charge from the mixed current alone in some 40 us, and
* with the sink running before the source the sink pulled its input down and DEMOD fell after field-on.
* K stays low until the source diode conducts, and xkj charges N meanwhile.
xqs K Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ senses the source diode, about 70 nA once it runs
xks K NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit, under xqs's current
xkja N K kj_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ injector; a stack of two, because a w=1 l=2 one leaked enough at fast to add 2 mV of hysteresis
xkjb kj_1 K VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP HOLDS
* A is held at VSS while K is low, from the reference's start until the source diode runs. The
* tail starts before the mirror's diode has charged its 1 pF, so A rose and DEMOD fell for 0.1 to
* 0.2 us with the rail at 1.0 to 1.3 V.
xkb KB K VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt pull-up for 0.9 V
xkn KB K VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xka A KB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.5 for low leakage on A

* After power-up Q settles 15 to 20 us after N, from the injector's overshoot, and until it has,
* the source outruns the sink. Their difference, up to 0.3 uA at 3 V drive, flows into INN and
* lifted AVG above ENV, so DEMOD fell and stayed low on the steady carrier. INN is held at VSS
* until RUN, reset while K is low, has charged to the inverter's threshold from a share of the
* VGS/R current, some 20 us after the source diode runs. The share rises without overshoot, while
* NB and PB overshoot at 3 V drive and drained a timer made from them within 4 us.
xtn RUN KB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp RUN P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 6 nA
xtk RUN VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ with some 70 fF of wiring on RUN
xhp HOLD RUN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn HOLD RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwi INN HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ INN switch, long l for low leakage on AVG

* SOURCE AND SINK
xsrca XP Q src_1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.94 l=20 ad=0.5626 as=0.5626 pd=4.46 ps=4.46 $ 3% under xhda: its drain sits far below Q, and at fast on 1.95 V it outran the sink by 1.4 nA
xsrcb src_1 Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.94 l=20 ad=0.5626 as=0.5626 pd=4.46 ps=4.46
xsnka XN N snk_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xhna
xsnkb snk_1 N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STEERING
* OUT low: the source feeds G and the sink drains H, so G sits I_h R_s above INN and INP must
* pass it to trip. A pfet switch whose gate is at VSS still passes I_h at 0.26 V, because XP
* rises until it conducts, like a cascode.
* Minimum switches, because the output's swing couples into G through the switches on G against
* the toggle. With w=1 l=0.5 switches the first 0.2 V of the swing moved G by up to 5 mV, and 3
* of 30 samples chattered on the slow ramp.
xsg G OUT XP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsh H OB XP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkg G OUT XN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt for 0.5 V of gate drive at 1.31 V
xkh H OB XN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator

.subckt envelope LA VDD VSS NB ENV AVG

* INPUT ATTENUATOR
* Two soft limiters compress the carrier toward a constant ENV step per neper of LA amplitude:
* one diode pair behind 110 um of poly sets the low knee, a two-diode lvt stack behind 2 um the high one.
* The series element is poly like the limiters' own, so the slope above each knee is a ratio of
* resistors; behind a capacitor it rose with R and C together, and slow put ENV 0.43 V over fast.
xcc1 LA ya sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dc block, 1.8 pF: 6.5 kOhm, small beside xra1
xra1 ya y VSS sky130_fd_pr__res_high_po w=0.35 l=23 $ 21 kOhm series, sets the attenuation: 50 mV per 10% dip at fast, 0.7 V
xrs1 y yl1 VSS sky130_fd_pr__res_high_po w=0.35 l=110 $ slope above the low knee: at l=45 fast, 0.7 V gave only 46 mV
xdp1 yl1 yl1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low knee, positive
xdn1 VSS VSS yl1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low knee, negative
xrs2 y yl2 VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ slope above the high knee
xdp2 yl2 yl2 yp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high knee, positive: w=8 keeps ENV at slow, 3 V under 1.31 V with the longer xrs1
xdp3 yp yp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high knee, positive
xdn2 yn yn yl2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high knee, negative
xdn3 VSS VSS yn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high knee, negative
xcc2 y x sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ dc block to the clamp

* CLAMP
* The trough of x is held one replica VGS below vc, about 0 V, so x swings peak to peak above
* VSS. That doubles the step per neper and keeps the follower's gate to drain within 1.95 V.
xmc vc vc x VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamp diode
xrb x vc VSS sky130_fd_pr__res_high_po w=0.35 l=540 $ 0.5 MOhm bleed, 0.15 us with the coupling cap
xcvc vc VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ clamp current returns through the bleed
xmrep vc vc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vc replica at iu/4, as the clamp diode

* BIAS
xmb1 pb NB nb1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu/4 stack
xmb2 nb1 NB nb2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu/4 stack
xmb3 nb2 NB nb3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu/4 stack
xmb4 nb3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu/4 stack
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos bias diode
xmpr vc pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feeds the vc replica

* FOLLOWER
* Body on source in its own p-well pocket, so ENV takes the whole gate step.
* The sink sets how fast ENV falls into a 100% pause, and so how far AVG falls before the
* carrier returns; the hold is small for that, and the two-section filter takes its ripple.
xmf VDD x envr envr sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ peak follower, 0.15 uA per um of width: a fast rise after a pause
xdpw envr VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=30e-12 perim=22e-6 $ pocket to deep n-well
xms1 envr NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu sink
xms2 envr NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu sink
xms3 envr NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu sink
xms4 envr NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu sink
xms5 envr NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu sink
xms6 envr NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu sink: 0.6 uA at tt into hold, filter and gate, ENV falls up to 0.45 V/us
xce envr VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF hold

* RIPPLE FILTER
* Two RC sections; the comparator's input gate sits on the second. The MIM on ENV also holds it
* against the carrier ripple that the comparator couples from the rail at slow, 3 V drive,
* where ENV sits near the comparator's top and the pair's tail is close to triode.
xrr envr envm VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 0.19 MOhm
xcm envm VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xrr2 envm ENV VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ 0.28 MOhm
xcenv ENV VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 0.08 pF: at 0.13 pF the rise after a pause came 0.05 us later

* AVERAGE
* The resistor takes the follower's output, so ENV carries only the filter and the comparator's
* gate and follows the follower. AVG must fall far enough in a 2.06 us pause for DEMOD to rise
* within 1 us of the carrier's return at slow, which has the longest time constant, so fast sits
* under 3 us. A longer average gives fast more swing but makes ask100 late at slow.
xra envr AVG VSS sky130_fd_pr__res_high_po w=0.35 l=1800 $ 1.6 MOhm
xca AVG VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF: 2.9 us at tt, 2.3 us at fast, 3.6 us at slow

* FIELD-ON HOLD
* The rail lifts hold through its cap while the reference is off, so AVG sits at VSS and DEMOD
* starts high. Once NB runs, the unit sink drops hold within about 2 us and AVG is released.
xch hold VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ kick from the rail
xhl hold VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off-state leak keeps hold up on a slow ramp
xhd hold NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release
xhs AVG hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ AVG switch, long l for low leakage

* ESTIMATED WIRE LOADS
cw_x x VSS 5f
cw_envr envr VSS 5f
cw_env ENV VSS 10f
cw_avg AVG VSS 10f
.ends envelope

.subckt envelope LA VDD VSS NB LM ENV AVG

* INPUT ATTENUATOR
* Two soft limiters compress the carrier toward a constant ENV step per neper of LA amplitude:
* one diode pair behind 110 um of poly sets the low knee, a two-diode lvt stack behind 2 um the high one.
* The series element is poly like the limiters' own, so the slope above each knee is a ratio of
* resistors; behind a capacitor it rose with R and C together, and slow put ENV 0.43 V over fast.
xcc1 ya LA sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dc block, 1.8 pF: 6.5 kOhm, small beside xra1, bottom plate on LA
xra1 ya y VSS sky130_fd_pr__res_high_po w=0.35 l=23 $ 21 kOhm series, sets the attenuation: 50 mV per 10% dip at fast, 0.7 V
xrs1_1 y rs1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ slope above the low knee, 5 x 22 um: at l=45 fast, 0.7 V gave only 46 mV
xrs1_2 rs1_1 rs1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=22
xrs1_3 rs1_2 rs1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=22
xrs1_4 rs1_3 rs1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=22
xrs1_5 rs1_4 yl1 VSS sky130_fd_pr__res_high_po w=0.35 l=22
xdp1 yl1 yl1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low knee, positive
xdn1 VSS VSS yl1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low knee, negative
xrs2 y yl2 VSS sky130_fd_pr__res_high_po w=0.35 l=2 $ slope above the high knee
xdp2 yl2 yl2 yp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high knee, positive: w=8 keeps ENV at slow, 3 V under 1.31 V with the longer xrs1
xdp3 yp yp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high knee, positive
xdn2 yn yn yl2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high knee, negative
xdn3 VSS VSS yn VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ high knee, negative
xcc2 x y sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ dc block to the clamp, bottom plate on y

* CLAMP
* The trough of x is held one replica VGS below vc, about 0 V, so x swings peak to peak above
* VSS. That doubles the step per neper and keeps the follower's gate to drain within 1.95 V.
xmc vc vc x VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clamp diode
xrb_1 x rb_1 VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ 0.5 MOhm bleed in 9 x 60 um, 0.15 us with the coupling cap
xrb_2 rb_1 rb_2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrb_3 rb_2 rb_3 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrb_4 rb_3 rb_4 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrb_5 rb_4 rb_5 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrb_6 rb_5 rb_6 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrb_7 rb_6 rb_7 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrb_8 rb_7 rb_8 VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrb_9 rb_8 vc VSS sky130_fd_pr__res_high_po w=0.35 l=60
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
* The pocket's junction to deep n-well is not listed: Magic extracts no diode for it, only about
* 10 fF from envr to VDD, which the extracted netlist carries.
xmf VDD x envr envr sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ peak follower, 0.15 uA per um of width: a fast rise after a pause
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
xrr_1 envr rr_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 0.19 MOhm in 4 x 50 um
xrr_2 rr_1 rr_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrr_3 rr_2 rr_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrr_4 rr_3 envm VSS sky130_fd_pr__res_high_po w=0.35 l=50
xcm envm VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xrr2_1 envm rr2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 0.28 MOhm in 6 x 50 um
xrr2_2 rr2_1 rr2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrr2_3 rr2_2 rr2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrr2_4 rr2_3 rr2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrr2_5 rr2_4 rr2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrr2_6 rr2_5 ENV VSS sky130_fd_pr__res_high_po w=0.35 l=50
xcenv ENV VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 0.08 pF: at 0.13 pF the rise after a pause came 0.05 us later

* AVERAGE
* The resistor takes the follower's output, so ENV carries only the filter and the comparator's
* gate and follows the follower. AVG must fall far enough in a 2.06 us pause for DEMOD to rise
* within 1 us of the carrier's return at slow, which has the longest time constant, so fast sits
* under 3 us. A longer average gives fast more swing but makes ask100 late at slow.
xra_1 envr ra_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 1.6 MOhm in 36 x 50 um
xra_2 ra_1 ra_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_3 ra_2 ra_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_4 ra_3 ra_4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_5 ra_4 ra_5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_6 ra_5 ra_6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_7 ra_6 ra_7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_8 ra_7 ra_8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_9 ra_8 ra_9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_10 ra_9 ra_10 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_11 ra_10 ra_11 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_12 ra_11 ra_12 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_13 ra_12 ra_13 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_14 ra_13 ra_14 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_15 ra_14 ra_15 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_16 ra_15 ra_16 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_17 ra_16 ra_17 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_18 ra_17 ra_18 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_19 ra_18 ra_19 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_20 ra_19 ra_20 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_21 ra_20 ra_21 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_22 ra_21 ra_22 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_23 ra_22 ra_23 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_24 ra_23 ra_24 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_25 ra_24 ra_25 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_26 ra_25 ra_26 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_27 ra_26 ra_27 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_28 ra_27 ra_28 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_29 ra_28 ra_29 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_30 ra_29 ra_30 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_31 ra_30 ra_31 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_32 ra_31 ra_32 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_33 ra_32 ra_33 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_34 ra_33 ra_34 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_35 ra_34 ra_35 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra_36 ra_35 AVG VSS sky130_fd_pr__res_high_po w=0.35 l=50
xca AVG VSS sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ 0.84 pF and some 45 fF that Magic extracts between the plates: at w=24.45 (1.27 pF) ask100 at slow, 0.7 V lagged 1.089 us with the drawn comparator

* FIELD-ON HOLD
* The rail lifts hold through its cap while the reference is off, so AVG sits at VSS and DEMOD
* starts high. Once NB runs, the unit sink drops hold within about 2 us and AVG is released.
xch hold VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ kick from the rail
xhl hold VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off-state leak keeps hold up on a slow ramp
xhd hold NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ release
xhs AVG hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ AVG switch, long l for low leakage

* ANSWER HOLD
* LM's load lowers LA by up to 6% at 0.7 V drive, so DEMOD fell while the tag answered, and the
* rail's slow recovery after the answer left it low on the steady carrier. LM sets busy at once,
* a quarter unit drains it about 2 us after the last pulse, and meanwhile a half unit pulls AVG
* under ENV (50 nA through 1.6 MOhm; ENV less AVG 33 to 143 mV in the answer bench), so DEMOD
* stays high. AVG is back within 7 mV of ENV about 15 us after the last pulse.
xli lmb LM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp lmb LM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt pull-up for 0.9 V
xbp busy lmb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular vt: an lvt one leaked more than the quarter unit at fast and held busy up
xbd busy NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit: busy outlasts the 0.59 us gaps between pulses
xcb busy VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 80 fF with the gates: about 2.5 us from a 1.2 V rail
xas AVG busy af_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ AVG switch, long l for low leakage
xaf af_1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit, 50 nA through AVG's 1.6 MOhm
.ends envelope

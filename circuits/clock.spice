.subckt clock LA VSS VDD NB CLK
* INPUT ATTENUATOR
xcc LA g1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ input coupling
xcp g1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ attenuator, about 0.28: a larger swing spreads the duty less, a smaller one keeps 3 V drive under 60%
xr1 g1 r_1 VSS sky130_fd_pr__res_high_po w=0.35 l=45 $ gate bias, 12 segments as drawn
xr2 r_1 r_2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xr3 r_2 r_3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xr4 r_3 r_4 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xr5 r_4 r_5 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xr6 r_5 r_6 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xr7 r_6 r_7 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xr8 r_7 r_8 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xr9 r_8 r_9 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xr10 r_9 r_10 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xr11 r_10 r_11 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xr12 r_11 g2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xrf1 g2 rf_1 VSS sky130_fd_pr__res_high_po w=0.35 l=45 $ nb isolation, 12 segments as drawn
xrf2 rf_1 rf_2 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xrf3 rf_2 rf_3 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xrf4 rf_3 rf_4 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xrf5 rf_4 rf_5 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xrf6 rf_5 rf_6 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xrf7 rf_6 rf_7 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xrf8 rf_7 rf_8 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xrf9 rf_8 rf_9 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xrf10 rf_9 rf_10 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xrf11 rf_10 rf_11 VSS sky130_fd_pr__res_high_po w=0.35 l=45
xrf12 rf_11 NB VSS sky130_fd_pr__res_high_po w=0.35 l=45
xcg g2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ ac reference

* PAIR
* One mirror between the pair and the output: the duty moved with three mirrors' offsets
* (lvt w=1 l=0.35 units, about 26 mV at the input each), on a swing of only 0.17 V at 0.7 V drive.
xm1a d1 g1 s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2: 3.9 mV pair; two fingers, A B B A with xm2
xm1b d1 g1 s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2a out g2 s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair
xm2b out g2 s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3a d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um2: 11 mV mirror; larger slows its turn-off
xm3b d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4a out d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror out
xm4b out d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1 s NB VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ tail, about 1.1 uA at tt on one short s strip, so out's pull-up is 0.8 uA against the bleed's 0.29 uA
xt2 s NB VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=4 ad=1.218 as=1.218 pd=8.98 ps=8.98

* OUTPUT BLEED
* Three units hold out low without a carrier and speed its fall while the mirror turns off.
* Their current comes off out's pull-up only, so the tail is kept well above it.
xk1a out NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1b out NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1c out NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFER
xn1 ob out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long nfet against a short pfet, so the threshold rises with the rail; regular vt, since the stronger tail otherwise lifts the duty at slow on 0.9 V
xp1 ob out VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2 CLK ob VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives inv_1 + 20f
xp2 CLK ob VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives inv_1 + 20f
.ends clock

.subckt clock LA VSS VDD NB CLK
* INPUT ATTENUATOR
xcc LA g1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ input coupling
xcp g1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ attenuator, about 0.28: a larger swing spreads the duty less, a smaller one keeps 3 V drive under 60%
xr1 g1 g2 VSS sky130_fd_pr__res_high_po w=0.35 l=540 $ gate bias
xrf g2 NB VSS sky130_fd_pr__res_high_po w=0.35 l=540 $ nb isolation
xcg g2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ ac reference

* PAIR
* One mirror between the pair and the output: the duty moved with three mirrors' offsets
* (lvt w=1 l=0.35 units, about 26 mV at the input each), on a swing of only 0.17 V at 0.7 V drive.
xm1 d1 g1 s VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2: 3.9 mV pair
xm2 out g2 s VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair
xm3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2: 11 mV mirror; larger slows its turn-off
xm4 out d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror out
xt1 s NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xt2 s NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xt3 s NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xt4 s NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xt5 s NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit

* OUTPUT BLEED
* 1.5 units hold out low without a carrier, and speed its fall while the mirror turns off,
* which otherwise lags at 3 V drive and put the duty at 66% at slow.
xk1 out NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit bleed
xo1 out NB o2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit, stacked
xo2 o2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half unit, stacked

* BUFFER
xn1 ob out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, low crowbar
xp1 ob out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ wider, faster ob rise at ss 0.9 V
xn2 CLK ob VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives inv_1 + 20f
xp2 CLK ob VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives inv_1 + 20f
.ends clock

.subckt clock LA VSS VDD NB CLK
* INPUT ATTENUATOR
xcc LA g1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ input coupling
xcp g1 VSS sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ attenuator, ~0.26 with the gated tail gates
xr1 g1 g2 VSS sky130_fd_pr__res_high_po w=0.35 l=540 $ gate bias
xrf g2 NB VSS sky130_fd_pr__res_high_po w=0.35 l=540 $ nb isolation
xcg g2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ ac reference
* PAIR
xm1 d1 g1 s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair
xm2 d2 g2 s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair
xm3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load diode
xm4 out d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull up 1x
xm5 d2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load diode
xm6 n1 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to pull down mirror
xm7 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror diode
xm8 out n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1x pull down, same slew as pull up
xo1 out NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit bleed, idle low
xt1 s NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xt2 s NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xt3 s NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit
xg1 s g1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit on g1, unit at rest, holds s down on big swings
xg2 s g1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit on g1, unit at rest, holds s down on big swings
* BUFFER
xn1 ob out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, low crowbar
xp1 ob out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ wider, faster ob rise at ss 0.9 V
xn2 CLK ob VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives inv_1 + 20f
xp2 CLK ob VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives inv_1 + 20f
.ends clock

.subckt rectifier LA RFX VDD SENSE VSS
.param w_replica = 20

* PUMP CAPACITORS
* C1 and C3 fly on LA, C2 holds N2; ten 30 x 30 um units each, about 19 pF
xc1_0 LA RFX unit_cap
xc1_1 LA RFX unit_cap
xc1_2 LA RFX unit_cap
xc1_3 LA RFX unit_cap
xc1_4 LA RFX unit_cap
xc1_5 LA RFX unit_cap
xc1_6 LA RFX unit_cap
xc1_7 LA RFX unit_cap
xc1_8 LA RFX unit_cap
xc1_9 LA RFX unit_cap
xc2_0 VSS N2 unit_cap
xc2_1 VSS N2 unit_cap
xc2_2 VSS N2 unit_cap
xc2_3 VSS N2 unit_cap
xc2_4 VSS N2 unit_cap
xc2_5 VSS N2 unit_cap
xc2_6 VSS N2 unit_cap
xc2_7 VSS N2 unit_cap
xc2_8 VSS N2 unit_cap
xc2_9 VSS N2 unit_cap
xc3_0 LA N3 unit_cap
xc3_1 LA N3 unit_cap
xc3_2 LA N3 unit_cap
xc3_3 LA N3 unit_cap
xc3_4 LA N3 unit_cap
xc3_5 LA N3 unit_cap
xc3_6 LA N3 unit_cap
xc3_7 LA N3 unit_cap
xc3_8 LA N3 unit_cap
xc3_9 LA N3 unit_cap

* PUMP DEVICES
* Each stage: drain on the cathode, source and pocket p-well on the anode.
xs1 RFX G1 VSS VDD VSS pump_stage
xs2 N2 G2 RFX VDD VSS pump_stage
xs3 N3 G3 N2 VDD VSS pump_stage
xs4 VDD G4 N3 VDD VSS pump_stage

* GATE BIAS, STAGES 1 AND 3
* Vb above the DC anode is the VGS of a diode-connected replica at about 5 nA/um, so it
* follows the pump device's threshold over corners and bounds its reverse leakage.
* About 100 nA per ladder; T2 and T4 sit a replica drop above mid-way between the DC nodes.
xra1 N2 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrb1 T2 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=3900
xmr1 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w_replica} l=0.5 ad={w_replica*0.29} as={w_replica*0.29} pd={2*(w_replica+0.29)} ps={2*(w_replica+0.29)}
xra3 VDD T4 VSS sky130_fd_pr__res_high_po w=0.35 l=1500
xrb3 T4 G3 VSS sky130_fd_pr__res_high_po w=0.35 l=3400
xmr3 G3 G3 N2 N2 sky130_fd_pr__nfet_01v8_lvt w={w_replica} l=0.5 ad={w_replica*0.29} as={w_replica*0.29} pd={2*(w_replica+0.29)} ps={2*(w_replica+0.29)}
* smoothing of the static gates
xcg1 G1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcg3 G3 N2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* GATE BIAS, STAGES 2 AND 4
* Flying anodes: gate follows its own anode through Cb, DC from the ladder taps T2, T4
xcb2 G2 RFX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb4 G4 N3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrg2 T2 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrg4 T4 G4 VSS sky130_fd_pr__res_high_po w=0.35 l=500

* OVER-VOLTAGE CLAMP
* Knee near 1.7 V at tt (1.55 fast, 1.8 slow): one pfet diode plus the nfet threshold of the gain stage.
* pfet_01v8 and nfet_01v8 spread least over corners; a pfet_01v8_lvt stack spread 0.9 V.
xmsense CG CG SENSE SENSE sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsense CG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* gain stage, 200 kOhm poly load; a loop gain near 4 and fast inner poles keep 45 deg at both ends of the shunt current
xmgain PG CG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpull VDD PG VSS sky130_fd_pr__res_high_po w=0.35 l=200
* shunt, 2 mA at 1.92 V slow; W 40 keeps its gate pole above the heavy-current crossover
xmshunt VSS PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ESTIMATED WIRE LOADS
cw_rfx RFX VSS 200f
cw_n2 N2 VSS 100f
cw_n3 N3 VSS 200f
cw_la LA VSS 300f
.ends rectifier

* One stage: nfet_01v8_lvt in its own deep n-well pocket
.subckt pump_stage cathode gate anode nwell VSS w_pump=60 l_pump=0.5
xm cathode gate anode anode sky130_fd_pr__nfet_01v8_lvt w={w_pump} l={l_pump} ad={w_pump*0.29} as={w_pump*0.29} pd={2*(w_pump+0.29)} ps={2*(w_pump+0.29)}
* pocket p-well to deep n-well and deep n-well to substrate
xdpw anode nwell sky130_fd_pr__model__parasitic__diode_pw2dn area={(w_pump+4)*6e-12} perim={2*(w_pump+10)*1e-6}
xddn VSS nwell sky130_fd_pr__model__parasitic__diode_ps2dn area={(w_pump+8)*10e-12} perim={2*(w_pump+18)*1e-6}
.ends pump_stage

* One pump capacitor unit; bottom plate to substrate as an estimated load
.subckt unit_cap top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends unit_cap

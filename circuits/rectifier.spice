.subckt rectifier LA RFX VDD SENSE VSS
.param w_replica = 20

* PUMP CAPACITORS
* C1 and C3 fly on LA, C2 holds N2; ten 30 x 30 um units each, about 19 pF, for 15 kOhm out
* Bottom plates on LA and VSS, where their substrate load costs least
xc1_0 RFX LA VSS unit_cap
xc1_1 RFX LA VSS unit_cap
xc1_2 RFX LA VSS unit_cap
xc1_3 RFX LA VSS unit_cap
xc1_4 RFX LA VSS unit_cap
xc1_5 RFX LA VSS unit_cap
xc1_6 RFX LA VSS unit_cap
xc1_7 RFX LA VSS unit_cap
xc1_8 RFX LA VSS unit_cap
xc1_9 RFX LA VSS unit_cap
xc2_0 N2 VSS VSS unit_cap
xc2_1 N2 VSS VSS unit_cap
xc2_2 N2 VSS VSS unit_cap
xc2_3 N2 VSS VSS unit_cap
xc2_4 N2 VSS VSS unit_cap
xc2_5 N2 VSS VSS unit_cap
xc2_6 N2 VSS VSS unit_cap
xc2_7 N2 VSS VSS unit_cap
xc2_8 N2 VSS VSS unit_cap
xc2_9 N2 VSS VSS unit_cap
xc3_0 N3 LA VSS unit_cap
xc3_1 N3 LA VSS unit_cap
xc3_2 N3 LA VSS unit_cap
xc3_3 N3 LA VSS unit_cap
xc3_4 N3 LA VSS unit_cap
xc3_5 N3 LA VSS unit_cap
xc3_6 N3 LA VSS unit_cap
xc3_7 N3 LA VSS unit_cap
xc3_8 N3 LA VSS unit_cap
xc3_9 N3 LA VSS unit_cap

* PUMP DEVICES
* Each stage: drain on the cathode, source and pocket p-well on the anode.
* W 60, L 0.5: lvt at L 0.5 gives 0.39 uA/um at VGS 0.5 V (tt table), so about 25 uA per
* stage at 0.15 V forward drop; the reverse charge at fast bounds W from above.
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
* 2 mA knee at 1.82 V tt, 1.70 V fast, 1.92 V slow: one pfet diode plus the nfet threshold of the gain stage.
* pfet_01v8 and nfet_01v8 spread least over corners; a pfet_01v8_lvt stack spread 0.9 V.
xmsense CG CG SENSE SENSE sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsense CG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* gain stage, 150 kOhm poly load; a loop gain near 3 and fast inner poles keep 45 deg at both ends of the shunt current
xmgain PG CG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrpull VDD PG VSS sky130_fd_pr__res_high_po w=0.35 l=150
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
* L 0.5 leaks less than L 0.15 at the same VGS (table) and keeps the halo effect small
xm cathode gate anode anode sky130_fd_pr__nfet_01v8_lvt w={w_pump} l={l_pump} ad={w_pump*0.29} as={w_pump*0.29} pd={2*(w_pump+0.29)} ps={2*(w_pump+0.29)}
* pocket p-well to deep n-well and deep n-well to substrate
xdpw anode nwell sky130_fd_pr__model__parasitic__diode_pw2dn area={(w_pump+4)*6e-12} perim={2*(w_pump+10)*1e-6}
xddn VSS nwell sky130_fd_pr__model__parasitic__diode_ps2dn area={(w_pump+8)*10e-12} perim={2*(w_pump+18)*1e-6}
.ends pump_stage

* One pump capacitor unit
.subckt unit_cap top bottom VSS
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* estimated met3 bottom plate to substrate
cw_bottom bottom VSS 27f
.ends unit_cap

.subckt rectifier LA RFX VDD SENSE VSS
.param w_replica = 20

* PUMP CAPACITORS
* C1 and C3 fly on LA, C2 holds N2; ten 30 x 30 um units each, 18.2 pF in the kit model, 16 kOhm by 4 / (f C).
* Drawn as one 7 x 8 array: these 30 units inside a ring of 26 dummies, both plates on VSS,
* which LVS drops. Bottom plates on LA and VSS, where their substrate load costs least.
xc1_0 RFX LA unit_cap
xc1_1 RFX LA unit_cap
xc1_2 RFX LA unit_cap
xc1_3 RFX LA unit_cap
xc1_4 RFX LA unit_cap
xc1_5 RFX LA unit_cap
xc1_6 RFX LA unit_cap
xc1_7 RFX LA unit_cap
xc1_8 RFX LA unit_cap
xc1_9 RFX LA unit_cap
xc2_0 N2 VSS unit_cap
xc2_1 N2 VSS unit_cap
xc2_2 N2 VSS unit_cap
xc2_3 N2 VSS unit_cap
xc2_4 N2 VSS unit_cap
xc2_5 N2 VSS unit_cap
xc2_6 N2 VSS unit_cap
xc2_7 N2 VSS unit_cap
xc2_8 N2 VSS unit_cap
xc2_9 N2 VSS unit_cap
xc3_0 N3 LA unit_cap
xc3_1 N3 LA unit_cap
xc3_2 N3 LA unit_cap
xc3_3 N3 LA unit_cap
xc3_4 N3 LA unit_cap
xc3_5 N3 LA unit_cap
xc3_6 N3 LA unit_cap
xc3_7 N3 LA unit_cap
xc3_8 N3 LA unit_cap
xc3_9 N3 LA unit_cap

* PUMP DEVICES
* Each stage: drain on the cathode, source and pocket p-well on the anode.
* W 60, L 0.5: lvt at L 0.5 gives 0.39 uA/um at VGS 0.5 V (tt table), so about 25 uA per
* stage at 0.15 V forward drop; the reverse charge at fast bounds W from above.
* Drawn as 4 fingers of 15 um; stages 2 to 4 in p-well pockets in deep n-well (ring on VDD).
xs1 RFX G1 VSS pump_stage
xs2 N2 G2 RFX pump_stage
xs3 N3 G3 N2 pump_stage
xs4 VDD G4 N3 pump_stage

* GATE BIAS, STAGES 1 AND 3
* Vb above the DC anode is the VGS of a diode-connected replica at about 5 nA/um, so it
* follows the pump device's threshold over corners and bounds its reverse leakage.
* About 100 nA per ladder; T2 and T4 sit a replica drop above mid-way between the DC nodes.
* Every ladder is a chain of equal res_high_po segments, w 0.35 l 50 (about 51 kOhm each in the kit model),
* as drawn: ra1 20 (1000 um), rb1 78 (3900 um), ra3 30 (1500 um), rb3 68 (3400 um).
xra1_0 N2 ra1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_1 ra1_1 ra1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_2 ra1_2 ra1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_3 ra1_3 ra1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_4 ra1_4 ra1_5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_5 ra1_5 ra1_6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_6 ra1_6 ra1_7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_7 ra1_7 ra1_8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_8 ra1_8 ra1_9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_9 ra1_9 ra1_10 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_10 ra1_10 ra1_11 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_11 ra1_11 ra1_12 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_12 ra1_12 ra1_13 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_13 ra1_13 ra1_14 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_14 ra1_14 ra1_15 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_15 ra1_15 ra1_16 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_16 ra1_16 ra1_17 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_17 ra1_17 ra1_18 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_18 ra1_18 ra1_19 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra1_19 ra1_19 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_0 T2 rb1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_1 rb1_1 rb1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_2 rb1_2 rb1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_3 rb1_3 rb1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_4 rb1_4 rb1_5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_5 rb1_5 rb1_6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_6 rb1_6 rb1_7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_7 rb1_7 rb1_8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_8 rb1_8 rb1_9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_9 rb1_9 rb1_10 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_10 rb1_10 rb1_11 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_11 rb1_11 rb1_12 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_12 rb1_12 rb1_13 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_13 rb1_13 rb1_14 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_14 rb1_14 rb1_15 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_15 rb1_15 rb1_16 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_16 rb1_16 rb1_17 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_17 rb1_17 rb1_18 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_18 rb1_18 rb1_19 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_19 rb1_19 rb1_20 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_20 rb1_20 rb1_21 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_21 rb1_21 rb1_22 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_22 rb1_22 rb1_23 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_23 rb1_23 rb1_24 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_24 rb1_24 rb1_25 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_25 rb1_25 rb1_26 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_26 rb1_26 rb1_27 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_27 rb1_27 rb1_28 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_28 rb1_28 rb1_29 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_29 rb1_29 rb1_30 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_30 rb1_30 rb1_31 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_31 rb1_31 rb1_32 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_32 rb1_32 rb1_33 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_33 rb1_33 rb1_34 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_34 rb1_34 rb1_35 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_35 rb1_35 rb1_36 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_36 rb1_36 rb1_37 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_37 rb1_37 rb1_38 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_38 rb1_38 rb1_39 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_39 rb1_39 rb1_40 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_40 rb1_40 rb1_41 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_41 rb1_41 rb1_42 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_42 rb1_42 rb1_43 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_43 rb1_43 rb1_44 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_44 rb1_44 rb1_45 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_45 rb1_45 rb1_46 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_46 rb1_46 rb1_47 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_47 rb1_47 rb1_48 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_48 rb1_48 rb1_49 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_49 rb1_49 rb1_50 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_50 rb1_50 rb1_51 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_51 rb1_51 rb1_52 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_52 rb1_52 rb1_53 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_53 rb1_53 rb1_54 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_54 rb1_54 rb1_55 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_55 rb1_55 rb1_56 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_56 rb1_56 rb1_57 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_57 rb1_57 rb1_58 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_58 rb1_58 rb1_59 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_59 rb1_59 rb1_60 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_60 rb1_60 rb1_61 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_61 rb1_61 rb1_62 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_62 rb1_62 rb1_63 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_63 rb1_63 rb1_64 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_64 rb1_64 rb1_65 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_65 rb1_65 rb1_66 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_66 rb1_66 rb1_67 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_67 rb1_67 rb1_68 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_68 rb1_68 rb1_69 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_69 rb1_69 rb1_70 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_70 rb1_70 rb1_71 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_71 rb1_71 rb1_72 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_72 rb1_72 rb1_73 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_73 rb1_73 rb1_74 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_74 rb1_74 rb1_75 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_75 rb1_75 rb1_76 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_76 rb1_76 rb1_77 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb1_77 rb1_77 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xmr1 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w_replica} l=0.5 ad={w_replica*0.29} as={w_replica*0.29} pd={2*(w_replica+0.29)} ps={2*(w_replica+0.29)}
xra3_0 VDD ra3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_1 ra3_1 ra3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_2 ra3_2 ra3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_3 ra3_3 ra3_4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_4 ra3_4 ra3_5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_5 ra3_5 ra3_6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_6 ra3_6 ra3_7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_7 ra3_7 ra3_8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_8 ra3_8 ra3_9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_9 ra3_9 ra3_10 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_10 ra3_10 ra3_11 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_11 ra3_11 ra3_12 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_12 ra3_12 ra3_13 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_13 ra3_13 ra3_14 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_14 ra3_14 ra3_15 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_15 ra3_15 ra3_16 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_16 ra3_16 ra3_17 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_17 ra3_17 ra3_18 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_18 ra3_18 ra3_19 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_19 ra3_19 ra3_20 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_20 ra3_20 ra3_21 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_21 ra3_21 ra3_22 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_22 ra3_22 ra3_23 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_23 ra3_23 ra3_24 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_24 ra3_24 ra3_25 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_25 ra3_25 ra3_26 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_26 ra3_26 ra3_27 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_27 ra3_27 ra3_28 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_28 ra3_28 ra3_29 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xra3_29 ra3_29 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_0 T4 rb3_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_1 rb3_1 rb3_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_2 rb3_2 rb3_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_3 rb3_3 rb3_4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_4 rb3_4 rb3_5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_5 rb3_5 rb3_6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_6 rb3_6 rb3_7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_7 rb3_7 rb3_8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_8 rb3_8 rb3_9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_9 rb3_9 rb3_10 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_10 rb3_10 rb3_11 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_11 rb3_11 rb3_12 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_12 rb3_12 rb3_13 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_13 rb3_13 rb3_14 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_14 rb3_14 rb3_15 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_15 rb3_15 rb3_16 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_16 rb3_16 rb3_17 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_17 rb3_17 rb3_18 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_18 rb3_18 rb3_19 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_19 rb3_19 rb3_20 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_20 rb3_20 rb3_21 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_21 rb3_21 rb3_22 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_22 rb3_22 rb3_23 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_23 rb3_23 rb3_24 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_24 rb3_24 rb3_25 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_25 rb3_25 rb3_26 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_26 rb3_26 rb3_27 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_27 rb3_27 rb3_28 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_28 rb3_28 rb3_29 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_29 rb3_29 rb3_30 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_30 rb3_30 rb3_31 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_31 rb3_31 rb3_32 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_32 rb3_32 rb3_33 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_33 rb3_33 rb3_34 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_34 rb3_34 rb3_35 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_35 rb3_35 rb3_36 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_36 rb3_36 rb3_37 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_37 rb3_37 rb3_38 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_38 rb3_38 rb3_39 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_39 rb3_39 rb3_40 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_40 rb3_40 rb3_41 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_41 rb3_41 rb3_42 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_42 rb3_42 rb3_43 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_43 rb3_43 rb3_44 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_44 rb3_44 rb3_45 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_45 rb3_45 rb3_46 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_46 rb3_46 rb3_47 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_47 rb3_47 rb3_48 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_48 rb3_48 rb3_49 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_49 rb3_49 rb3_50 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_50 rb3_50 rb3_51 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_51 rb3_51 rb3_52 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_52 rb3_52 rb3_53 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_53 rb3_53 rb3_54 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_54 rb3_54 rb3_55 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_55 rb3_55 rb3_56 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_56 rb3_56 rb3_57 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_57 rb3_57 rb3_58 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_58 rb3_58 rb3_59 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_59 rb3_59 rb3_60 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_60 rb3_60 rb3_61 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_61 rb3_61 rb3_62 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_62 rb3_62 rb3_63 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_63 rb3_63 rb3_64 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_64 rb3_64 rb3_65 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_65 rb3_65 rb3_66 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_66 rb3_66 rb3_67 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrb3_67 rb3_67 G3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xmr3 G3 G3 N2 N2 sky130_fd_pr__nfet_01v8_lvt w={w_replica} l=0.5 ad={w_replica*0.29} as={w_replica*0.29} pd={2*(w_replica+0.29)} ps={2*(w_replica+0.29)}
* smoothing of the static gates
xcg1 G1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcg3 G3 N2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* GATE BIAS, STAGES 2 AND 4
* Flying anodes: gate follows its own anode through Cb, DC from the ladder taps T2, T4
xcb2 G2 RFX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb4 G4 N3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* rg2 and rg4: 10 segments (500 um) each
xrg2_0 T2 rg2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg2_1 rg2_1 rg2_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg2_2 rg2_2 rg2_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg2_3 rg2_3 rg2_4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg2_4 rg2_4 rg2_5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg2_5 rg2_5 rg2_6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg2_6 rg2_6 rg2_7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg2_7 rg2_7 rg2_8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg2_8 rg2_8 rg2_9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg2_9 rg2_9 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg4_0 T4 rg4_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg4_1 rg4_1 rg4_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg4_2 rg4_2 rg4_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg4_3 rg4_3 rg4_4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg4_4 rg4_4 rg4_5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg4_5 rg4_5 rg4_6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg4_6 rg4_6 rg4_7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg4_7 rg4_7 rg4_8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg4_8 rg4_8 rg4_9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrg4_9 rg4_9 G4 VSS sky130_fd_pr__res_high_po w=0.35 l=50

* OVER-VOLTAGE CLAMP
* 2 mA knee at 1.68 V fast, 1.79 V tt, 1.87 V slow and 1.91 V at ss, 0 C with low poly: one pfet
* diode plus the nfet threshold of the gain stage. pfet_01v8 and nfet_01v8 spread least over corners;
* a pfet_01v8_lvt stack spread 0.9 V. The knee still falls by about 0.23 V from ss, 0 C to ff, 70 C,
* two thirds of it with temperature, so a knee that holds 1.91 V at the crossing leaks at 1.6 V at fast.
* Sense diode w 8: weak inversion, so its drop barely moves with the poly corner; at w 2 the knee
* reached 1.98 V at ss, 0 C with low poly
xmsense CG CG SENSE SENSE sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* rsense: 10 segments (500 um), 0.45 MOhm; CG pole above the loop's crossover with the drawn wiring on CG
xrsense_0 CG rsense_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrsense_1 rsense_1 rsense_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrsense_2 rsense_2 rsense_3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrsense_3 rsense_3 rsense_4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrsense_4 rsense_4 rsense_5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrsense_5 rsense_5 rsense_6 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrsense_6 rsense_6 rsense_7 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrsense_7 rsense_7 rsense_8 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrsense_8 rsense_8 rsense_9 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrsense_9 rsense_9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
* gain stage, 150 kOhm poly load; a loop gain near 3 and fast inner poles keep 45 deg at both ends of the shunt current
xmgain PG CG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* rpull: 3 segments (150 um)
xrpull_0 VDD rpull_1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrpull_1 rpull_1 rpull_2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrpull_2 rpull_2 PG VSS sky130_fd_pr__res_high_po w=0.35 l=50
* shunt, 2 mA at 1.87 V slow; W 28 keeps its gate pole above the heavy-current crossover
* drawn as 4 fingers of 7 um; l=0.25 halves the gate load on PG against w=40, l=0.35
xmshunt VSS PG VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.25 ad=8.12 as=8.12 pd=56.58 ps=56.58

.ends rectifier

* One stage: nfet_01v8_lvt, its p-well on its anode (a pocket in deep n-well for stages 2 to 4)
.subckt pump_stage cathode gate anode w_pump=60 l_pump=0.5
* L 0.5 leaks less than L 0.15 at the same VGS (table) and keeps the halo effect small
xm cathode gate anode anode sky130_fd_pr__nfet_01v8_lvt w={w_pump} l={l_pump} ad={w_pump*0.29} as={w_pump*0.29} pd={2*(w_pump+0.29)} ps={2*(w_pump+0.29)}
.ends pump_stage

* One pump capacitor unit, 30 x 30 um, top plate first
.subckt unit_cap top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends unit_cap

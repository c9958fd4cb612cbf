.subckt loadmod RFX LM LMT0 LMT1 VSS
* Legs of equal res_high_po units (w=1 l=5, about 2 kOhm with its head), each switch 20 um per unit
* of leg conductance per switch in series, so every leg keeps leg A's ratio over the corners.
* Each trim switch sits next to its resistor: a leg that is off then couples no carrier into LM.

* LEG A, EVERY CODE
* one unit, code 0: depth against the pump's stall, with the slow rail at 1.0 V
xra RFX A1 VSS sky130_fd_pr__res_high_po w=1 l=5
xmla A1 LM VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_a1 A1 VSS 20f

* LEG B, LMT0
* three units in series, a third of leg A: code 1, 3.86% against code 0's 3.25% at slow
xrb0 RFX B1 VSS sky130_fd_pr__res_high_po w=1 l=5
xrb1 B1 B2 VSS sky130_fd_pr__res_high_po w=1 l=5
xrb2 B2 B3 VSS sky130_fd_pr__res_high_po w=1 l=5
xmtb B3 LMT0 B4 VSS sky130_fd_pr__nfet_01v8 w=13.33 l=0.15 ad=3.87 as=3.87 pd=27.24 ps=27.24
xmlb B4 LM VSS VSS sky130_fd_pr__nfet_01v8 w=13.33 l=0.15 ad=3.87 as=3.87 pd=27.24 ps=27.24
cw_b3 B3 VSS 20f
cw_b4 B4 VSS 10f

* LEG C, LMT1
* three chains of four units, three quarters of leg A: code 2, 4.49% at slow
xrc0 RFX C01 VSS sky130_fd_pr__res_high_po w=1 l=5
xrc1 C01 C02 VSS sky130_fd_pr__res_high_po w=1 l=5
xrc2 C02 C03 VSS sky130_fd_pr__res_high_po w=1 l=5
xrc3 C03 C1 VSS sky130_fd_pr__res_high_po w=1 l=5
xrc4 RFX C11 VSS sky130_fd_pr__res_high_po w=1 l=5
xrc5 C11 C12 VSS sky130_fd_pr__res_high_po w=1 l=5
xrc6 C12 C13 VSS sky130_fd_pr__res_high_po w=1 l=5
xrc7 C13 C1 VSS sky130_fd_pr__res_high_po w=1 l=5
xrc8 RFX C21 VSS sky130_fd_pr__res_high_po w=1 l=5
xrc9 C21 C22 VSS sky130_fd_pr__res_high_po w=1 l=5
xrc10 C22 C23 VSS sky130_fd_pr__res_high_po w=1 l=5
xrc11 C23 C1 VSS sky130_fd_pr__res_high_po w=1 l=5
xmtc C1 LMT1 C2 VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmlc C2 LM VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
cw_c1 C1 VSS 20f
cw_c2 C2 VSS 10f

* LEG D, LMT0 AND LMT1
* four units in series, a quarter of leg A: code 3, 5.13% at slow. Behind C1 the legs saturate,
* so code 3 needs this leg beside B and C for a third step. Code 3's total (742 Ohm at fast) stays
* above C1's reactance (729 Ohm).
xrd0 RFX D1 VSS sky130_fd_pr__res_high_po w=1 l=5
xrd1 D1 D2 VSS sky130_fd_pr__res_high_po w=1 l=5
xrd2 D2 D3 VSS sky130_fd_pr__res_high_po w=1 l=5
xrd3 D3 D4 VSS sky130_fd_pr__res_high_po w=1 l=5
xmtd0 D4 LMT0 D5 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmtd1 D5 LMT1 D6 VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmld D6 LM VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
cw_d4 D4 VSS 20f
cw_d5 D5 VSS 10f
cw_d6 D6 VSS 10f
.ends loadmod

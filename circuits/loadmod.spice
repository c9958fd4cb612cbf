.subckt loadmod RFX LM VSS
* about 2 kOhm with heads; sets the depth against the pump's stall
xrload RFX D VSS sky130_fd_pr__res_high_po w=1 l=5
* switch well below the resistor
xmswitch D LM VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
cw_d D VSS 20f
.ends loadmod

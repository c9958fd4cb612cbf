.subckt storage VDD VSS

* MOS LAYER
* 112000 um2 of thin-oxide gate in inversion, about 0.9 nF at 1.0 V
xmos0 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=20 m=7 ad=58 as=58 pd=400.58 ps=400.58
xmos1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=20 m=7 ad=58 as=58 pd=400.58 ps=400.58
xmos2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=20 m=7 ad=58 as=58 pd=400.58 ps=400.58
xmos3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=20 m=7 ad=58 as=58 pd=400.58 ps=400.58

* MIM LAYER
* 112 units of 30 x 30 um over the gates, about 0.2 nF
xmim0 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
xmim1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
xmim2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
xmim3 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
.ends storage

.subckt envelope LA VDD VSS NB ENV AVG
* INPUT ATTENUATOR
xcc1 LA y sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ input coupling
xrs y yl VSS sky130_fd_pr__res_high_po w=0.35 l=7 $ soft limit slope
xdt yl yl VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clip positive
xdb VSS VSS yl VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clip negative
xcc2 y x sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ dc block to follower
xrb x vbf VSS sky130_fd_pr__res_high_po w=0.35 l=540 $ follower gate bias
xrf vbf NB VSS sky130_fd_pr__res_high_po w=0.35 l=540 $ nb isolation
xcf vbf VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ bias decoupling
* FOLLOWER
xmf VDD x envr VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ peak follower, low vgs
xms1 envr NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower sink
xms2 envr NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower sink
xce envr VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ rectifier hold
* RIPPLE FILTER
xrr envr ENV VSS sky130_fd_pr__res_high_po w=0.35 l=1075 $ ripple filter
xcr ENV VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ ripple filter
* BIAS
xmb1 pb NB nb1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu/4 stack
xmb2 nb1 NB nb2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu/4 stack
xmb3 nb2 NB nb3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu/4 stack
xmb4 nb3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ iu/4 stack
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos bias diode
* SLOW BIAS
xml1 VDD pb l1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 unit stack
xml2 l1 pb l2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 unit stack
xml3 l2 pb l3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 unit stack
xml4 l3 pb l4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 unit stack
xml5 l4 pb l5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 unit stack
xml6 l5 pb l6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 unit stack
xml7 l6 pb l7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 unit stack
xml8 l7 pb nl VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 unit stack
xmnl nl nl VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 unit diode
xmpl1 pl nl VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8x slow bias
xmpl2 pl pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos slow diode
* PEAK HOLD
xmtp1 tp1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota tail
xmtp2 tp pb tp1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota tail
xmp1 pd1 peak tp tp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ota input, well on the tail against rail coupling
xmp2 pd2 ENV tp tp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ota input, well on the tail against rail coupling
xmp3 pd1 pd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, long l
xmp4 pop pd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, long l
xmp5 pd2 pd2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, long l
xmp6 pn pd2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror, long l
xmp7 pn pn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rail to rail output
xmp8 pop pn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rail to rail output
xmpl pcs pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ attack limit
xmpc peak pop pcs VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charger, low leak
xmpd1 peak nl pdd VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decay ~40 pA
xmpd2 pdd nl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ decay ~40 pA
xcpk peak VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ peak hold
* VALLEY HOLD
xmtv1 tv1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota tail
xmtv2 tv pb tv1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota tail
xmv1 vd1 valley tv tv sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ota input, well on the tail against rail coupling
xmv2 vop ENV tv tv sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ota input, well on the tail against rail coupling
xmv3 vd1 vd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota mirror
xmv4 vop vd1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ota mirror
xmvc valley vop vcs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharger
xmvl1 vcs NB vl1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ attack limit
xmvl2 vl1 NB vl2 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ attack limit
xmvl3 vl2 NB vl3 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ attack limit
xmvl4 vl3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ attack limit
xcvl valley VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ valley hold
* SPACING
xmst1 st1 pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ spacing tail
xmst2 st2 pl st1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ spacing tail
xmst3 st pl st2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ spacing tail
xmsa valley valley st VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ valley side, 1 unit
xmsb VSS peak st VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ peak side, 9 units; l 2 halves its gate load on the hold
xmso1 valley nl so1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ counter sink
xmso2 so1 nl VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ counter sink
* AVERAGE
xcap peak AVG sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ midpoint divider
xcav valley AVG sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ midpoint divider
xmra peak ra ra ra sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dc leak to midpoint
xmrb AVG ra ra ra sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dc leak to midpoint
xmrc valley rc rc rc sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dc leak to midpoint
xmrd AVG rc rc rc sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dc leak to midpoint
.ends envelope
